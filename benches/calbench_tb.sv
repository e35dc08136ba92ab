`timescale 1ns/1ps
module calbench_tb;
    real         vdd;
    logic        CLK = 1'b0, EN = 1'b0, WE = 1'b0, RE = 1'b0;
    logic        RSTN;                    // unknown until the initial block drives it low, as at power-up
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    wire  [15:0] Q;
    wire         READY;

    sram256_model dut (.VDD(vdd), .CLK(CLK), .EN(EN), .RSTN(RSTN), .A(A), .WE(WE), .RE(RE), .D(D),
                       .Q(Q), .READY(READY));

    always #5 CLK = ~CLK;                 // 100 MHz: rises at 5, 15, ...; falls at 10, 20, ...

    integer expect_c1, expect_c0, expect_trim;
    integer failures = 0, reset_unknowns = 0, logic_unknowns = 0, q_events = 0, q_unknowns_unread = 0;
    logic   q_decided = 1'b0;             // a read or a calibration read has fired the column SAs
    real    worst_cycles = 0.0;
    logic [15:0] stored [16];             // what the array must hold

    always @(Q) q_events = q_events + 1;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %.1f ns: %s", $realtime, what);
    endtask

    function automatic integer unknown_bits(input logic [15:0] value, input integer width);
        unknown_bits = 0;
        for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown_bits++;
    endfunction

    // every output of the model, and of the cal logic inside it. Q is an SRAM's data output, which no
    // reset defines: before the first SA decision its unknown bits are counted apart (q_unknowns_unread).
    task automatic count_unknowns(input string when);
        integer model_bits, cal_bits;
        model_bits = unknown_bits(READY, 1);
        if (q_decided) model_bits = model_bits + unknown_bits(Q, 16);
        else q_unknowns_unread = q_unknowns_unread + unknown_bits(Q, 16);
        cal_bits = unknown_bits(dut.rdr1, 1) + unknown_bits(dut.rdr0, 1) + unknown_bits(dut.trim, 4)
                 + unknown_bits(dut.cal_ready, 1);
        reset_unknowns = reset_unknowns + model_bits + cal_bits;
        logic_unknowns = logic_unknowns + cal_bits;
        if (model_bits + cal_bits > 0)
            $display("UNKNOWN at %.1f ns, %s: Q %b READY %b RDR1 %b RDR0 %b TRIM %b", $realtime, when,
                     Q, READY, dut.rdr1, dut.rdr0, dut.trim);
    endtask

    function automatic integer trial(input integer code, input integer bit_index);
        trial = (code & ~((2 << bit_index) - 1)) | (1 << bit_index);
    endfunction

    // From a release or an EN rise at t0: the SAR's trial codes on R1 and R0 at each CLK fall,
    // the midpoint code and READY with it; returns the cycles taken.
    task automatic calibration(input string name, input real t0, output real cycles);
        integer falls, r1_trials, r0_trials, code;
        falls = 0;
        r1_trials = 0;
        r0_trials = 0;
        cycles = -1.0;
        while (READY !== 1'b1 && falls < 30) begin
            @(negedge CLK);
            falls++;
            #0.5;
            code = dut.trim;
            if (dut.rdr1 === 1'b1 && dut.rdr0 === 1'b1)
                fail({name, ": RDR1 and RDR0 both high"});
            else if (dut.rdr1 === 1'b1) begin
                if (r1_trials > 3) fail($sformatf("%s: R1 fired a %0dth time", name, r1_trials + 1));
                else if (code !== trial(expect_c1, 3 - r1_trials))
                    fail($sformatf("%s: R1 trial %0d at code %0d, expected %0d", name, r1_trials + 1, code,
                                   trial(expect_c1, 3 - r1_trials)));
                r1_trials++;
            end else if (dut.rdr0 === 1'b1) begin
                if (r1_trials != 4) fail($sformatf("%s: R0 fired after %0d R1 trials", name, r1_trials));
                if (r0_trials > 3) fail($sformatf("%s: R0 fired a %0dth time", name, r0_trials + 1));
                else if (code !== trial(expect_c0, 3 - r0_trials))
                    fail($sformatf("%s: R0 trial %0d at code %0d, expected %0d", name, r0_trials + 1, code,
                                   trial(expect_c0, 3 - r0_trials)));
                r0_trials++;
            end else if (dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0)
                fail({name, ": RDR1 or RDR0 unknown"});
        end
        if (READY !== 1'b1) begin
            fail({name, ": READY never rose"});
            return;
        end
        cycles = ($realtime - 0.5 - t0) / 10.0;
        if (r1_trials != 4 || r0_trials != 4)
            fail($sformatf("%s: %0d R1 and %0d R0 trials, expected 4 and 4", name, r1_trials, r0_trials));
        if (dut.trim !== expect_trim[3:0])
            fail($sformatf("%s: TRIM %0d with READY, expected %0d", name, dut.trim, expect_trim));
        if (unknown_bits(Q, 16) != 0)
            fail($sformatf("%s: Q %b after the calibration reads, which fire the column SAs", name, Q));
        q_decided = 1'b1;
        if (cycles > 10.0)
            fail($sformatf("%s: midpoint loaded %.2f cycles after the start, limit 10", name, cycles));
        $display("%s: TRIM %0d (expected %0d) %.2f cycles after the start", name, dut.trim, expect_trim, cycles);
    endtask

    // release RSTN with EN high, at a delay after the CLK edge given
    task automatic reset_and_calibrate(input string name, input logic after_rise, input real delay);
        real t0, cycles;
        RSTN = 1'b0;
        EN = 1'b1;
        repeat (2) @(posedge CLK);
        if (after_rise) @(posedge CLK); else @(negedge CLK);
        #(delay) RSTN = 1'b1;
        t0 = $realtime;
        count_unknowns({name, ", at the release"});
        calibration(name, t0, cycles);
        if (cycles > worst_cycles) worst_cycles = cycles;
    endtask

    // one access: inputs set 1 ns after CLK falls, taken at the rise; returns 1 ns after the next fall
    task automatic access(input logic we, input logic re, input logic [3:0] row, input logic [15:0] data);
        @(negedge CLK);
        #1;
        WE = we;
        RE = re;
        A = row;
        D = data;
        @(negedge CLK);
        #1;
        WE = 1'b0;
        RE = 1'b0;
    endtask

    task automatic read_check(input logic [3:0] row, input string name);
        access(1'b0, 1'b1, row, 16'd0);
        if (Q !== stored[row])
            fail($sformatf("%s: row %0d read %h, holds %h", name, row, Q, stored[row]));
    endtask

    task automatic write(input logic [3:0] row, input logic [15:0] data);
        access(1'b1, 1'b0, row, data);
        stored[row] = data;
    endtask

    task automatic q_held(input string name, input integer events_before, input logic [15:0] q_before);
        if (q_events != events_before || Q !== q_before)
            fail($sformatf("%s: Q moved from %h to %h", name, q_before, Q));
    endtask

    integer events_before, trim_kept;
    logic [15:0] q_before;
    real t0, cycles;
    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("c1=%d", expect_c1)
            || !$value$plusargs("c0=%d", expect_c0) || !$value$plusargs("trim=%d", expect_trim))
            $fatal(1, "calbench_tb: +vdd, +c1, +c0 and +trim are needed");

        // power-up: RSTN low from time 0, EN low
        RSTN = 1'b0;
        #2 count_unknowns("in reset at power-up");
        #20 count_unknowns("in reset, clock running");

        // calibration from RSTN release, at the latest phase and 1 ns after a rise
        reset_and_calibrate("release 0.5 ns after CLK fall", 1'b0, 0.5);
        reset_and_calibrate("release 1 ns after CLK rise", 1'b1, 1.0);

        // writes and reads after READY; Q holds through a write and an idle cycle
        for (int r = 0; r < 16; r++) write(r, 16'hA5C3 ^ (16'h1111 * r));
        for (int r = 0; r < 16; r++) read_check(r, "read after READY");
        events_before = q_events;
        q_before = Q;
        write(4'd0, stored[0]);
        access(1'b0, 1'b0, 4'd0, 16'd0);
        q_held("write and idle after a read", events_before, q_before);

        // WE with RE: the write wins, Q holds
        events_before = q_events;
        q_before = Q;
        access(1'b1, 1'b1, 4'd5, ~stored[5]);
        stored[5] = ~stored[5];
        q_held("WE with RE", events_before, q_before);
        read_check(4'd5, "read after WE with RE");

        // EN low after the trim: READY drops at once, TRIM kept, READY back on the 2nd fall with EN high
        trim_kept = dut.trim;
        @(posedge CLK);
        #1 EN = 1'b0;
        #0.1 if (READY !== 1'b0) fail("EN low after the trim: READY did not drop at once");
        repeat (3) @(negedge CLK);
        #0.5;
        if (dut.trim !== trim_kept[3:0]) fail("EN low after the trim: TRIM not kept in standby");
        if (dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0) fail("EN low after the trim: replica rows fired");
        @(posedge CLK);
        #1 EN = 1'b1;
        @(negedge CLK);
        #0.5 if (READY !== 1'b0) fail("wake: READY back 1 cycle after EN, expected 2");
        @(negedge CLK);
        #0.5 if (READY !== 1'b1) fail("wake: READY not back 2 cycles after EN");
        if (dut.trim !== trim_kept[3:0]) fail("wake: TRIM moved");
        if (dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0) fail("wake: replica rows fired");
        read_check(4'd0, "read after wake");

        // EN low mid-SAR (R0 under trial): the SAR clears, and cal restarts 2 cycles after EN returns;
        // a write and a read before READY are ignored and Q holds
        RSTN = 1'b0;
        @(posedge CLK);
        #1 RSTN = 1'b1;
        repeat (7) @(negedge CLK);
        #0.5 if (dut.rdr0 !== 1'b1) fail("EN low mid-SAR: R0 not under trial 7 falls after the release");
        @(posedge CLK);
        #1 EN = 1'b0;
        @(negedge CLK);
        #0.5;
        if (dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0 || dut.trim !== 4'd0 || READY !== 1'b0)
            fail($sformatf("EN low mid-SAR: SAR not cleared (RDR1 %b RDR0 %b TRIM %b READY %b)",
                           dut.rdr1, dut.rdr0, dut.trim, READY));
        repeat (2) @(negedge CLK);
        #0.5 if (dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0 || dut.trim !== 4'd0) fail("EN low mid-SAR: SAR ran with EN low");
        @(posedge CLK);
        #1 EN = 1'b1;
        t0 = $realtime;
        events_before = q_events;
        q_before = Q;
        fork
            calibration("restart after EN low mid-SAR", t0, cycles);
            begin
                access(1'b1, 1'b0, 4'd3, ~stored[3]);
                access(1'b0, 1'b1, 4'd3, 16'd0);
                if (READY !== 1'b0) fail("access before READY: READY already high");
                q_held("access before READY", events_before, q_before);
            end
        join
        read_check(4'd3, "read after the ignored write");

        // RSTN in standby: everything cleared, no unknown; nothing runs until EN rises
        @(posedge CLK);
        #1 EN = 1'b0;
        @(posedge CLK);
        #1 RSTN = 1'b0;
        #0.1 count_unknowns("reset in standby");
        if (READY !== 1'b0 || dut.trim !== 4'd0 || dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0)
            fail("reset in standby: READY, TRIM, RDR1 and RDR0 not cleared");
        @(negedge CLK);
        #0.5 count_unknowns("reset in standby, after a CLK fall");
        @(posedge CLK);
        #1 RSTN = 1'b1;
        count_unknowns("released in standby");
        repeat (3) @(negedge CLK);
        #0.5 if (READY !== 1'b0 || dut.trim !== 4'd0 || dut.rdr1 !== 1'b0 || dut.rdr0 !== 1'b0)
            fail("released in standby: cal ran with EN low");
        @(posedge CLK);
        #1 EN = 1'b1;
        calibration("EN rise after a reset in standby", $realtime, cycles);
        for (int r = 0; r < 16; r++) read_check(r, "read after the reset in standby");

        $display("failures = %0d", failures);
        $display("cycles = %.2f", worst_cycles);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_unknowns_logic = %0d", logic_unknowns);
        $display("q_unknowns_unread = %0d", q_unknowns_unread);
        $display("calbench done");
        $finish;
    end
endmodule
