// cal_tb -- self-checking Icarus bench of rtl/sram256_cal.sv.
// The replica read is a comparator model: the R1 replica RBL sits at a level L1 in LSB units on the
// TRIM scale (RBL = VDD - (15.5 - L1) * LSB), so the replica SA gives SA_REP = 1 (RBL < VREF) when
// TRIM > L1; R0 sits at VDD (L0 = 15.5 + margin, never trips) unless a case sets L0 lower.
// The model answers 1.5 ns after the CLK rise of a cycle whose RDR1/RDR0 was set and holds SA_REP
// otherwise, as the SR latch of the replica SA does.
// Checks: no X after reset; c1, c0 and TRIM = (c0 + c1 + 1) >> 1 for several levels; the time from
// RSTN release to READY; RDR1 and RDR0 never both high; EN low mid-SAR clears it and a full restart
// follows; after the trim EN low drops READY at once, TRIM is kept, READY returns 2 cycles after EN.
// Prints failures = N, cycles = X (worst release-to-READY time in 10 ns cycles), reset_unknowns = N.
`timescale 1ns/1ps
module cal_tb;
    logic CLK = 1'b0, RSTN, EN = 1'b0, SA_REP = 1'b0;   // RSTN starts unknown, as at power-up
    wire  RDR1, RDR0, READY;
    wire  [3:0] TRIM;
    real  L1 = 2.54, L0 = 16.0;           // replica levels in LSB units on the TRIM scale
    integer failures = 0, reset_unknowns = 0;
    real  worst_cycles = 0.0;

    sram256_cal dut (.CLK(CLK), .RSTN(RSTN), .EN(EN), .SA_REP(SA_REP),
                     .RDR1(RDR1), .RDR0(RDR0), .TRIM(TRIM), .READY(READY));

    always #5 CLK = ~CLK;                 // 100 MHz: rises at 5, 15, ...; falls at 10, 20, ...

    always @(posedge CLK) begin           // replica column + replica SA model
        #1.5;
        if (RDR1)      SA_REP = (TRIM > L1);
        else if (RDR0) SA_REP = (TRIM > L0);
    end

    always @(RDR1 or RDR0)
        if (RDR1 === 1'b1 && RDR0 === 1'b1) fail("RDR1 and RDR0 both high");

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %.1f ns: %s", $realtime, what);
    endtask

    function automatic integer expect_code(input real l);
        integer k;
        expect_code = 0;
        for (k = 0; k < 16; k = k + 1) if (!(k > l)) expect_code = k;  // largest k not tripping
    endfunction

    task automatic check_unknowns(input string when);
        if ((^{RDR1, RDR0, TRIM, READY}) === 1'bx) begin
            reset_unknowns = reset_unknowns + 1;
            $display("FAIL at %.1f ns: unknown output %s: RDR1=%b RDR0=%b TRIM=%b READY=%b",
                     $realtime, when, RDR1, RDR0, TRIM, READY);
        end
    endtask

    // Wait for READY after a release (or EN rise) at t0; check the codes and the time taken.
    task automatic run_cal(input real l1, input real l0, input real t0, input string name);
        integer c1x, c0x, trimx;
        real cyc;
        c1x = expect_code(l1);
        c0x = expect_code(l0);
        trimx = (c0x + c1x + 1) >> 1;
        fork : wait_ready
            begin @(posedge READY); disable wait_ready; end
            begin #200; fail({name, ": READY never rose"}); disable wait_ready; end
        join
        cyc = ($realtime - t0) / 10.0;
        if (cyc > worst_cycles) worst_cycles = cyc;
        if (dut.c1 !== c1x[3:0]) fail($sformatf("%s: c1 = %0d, expected %0d", name, dut.c1, c1x));
        if (TRIM !== trimx[3:0]) fail($sformatf("%s: TRIM = %0d, expected %0d", name, TRIM, trimx));
        if (cyc > 10.0 || cyc < 9.0)
            fail($sformatf("%s: READY %.1f cycles after release, expected 9 to 10", name, cyc));
        if (RDR1 !== 1'b0 || RDR0 !== 1'b0) fail({name, ": RDR1/RDR0 not low after the trim"});
        $display("%s: L1=%.2f L0=%.2f c1=%0d TRIM=%0d expected %0d, READY after %.1f cycles",
                 name, l1, l0, dut.c1, TRIM, trimx, cyc);
    endtask

    task automatic reset_and_cal(input real l1, input real l0, input string name);
        real t0;
        RSTN = 1'b0; EN = 1'b1; L1 = l1; L0 = l0;
        #3 check_unknowns({name, " in reset"});
        @(posedge CLK); #1; RSTN = 1'b1; t0 = $realtime;
        check_unknowns({name, " after release"});
        run_cal(l1, l0, t0, name);
    endtask

    integer i, trim_kept, seen_r0;
    real t1;
    initial begin
        RSTN = 1'b0;                      // asserted from time 0 (an edge from unknown)
        SA_REP = 1'bx;                    // the replica SA is unknown at power-up
        #2 check_unknowns("in reset, EN low, SA_REP unknown");
        #20 check_unknowns("in reset, clock running");
        SA_REP = 1'b0;

        // 1. c1 over the range, R0 at VDD (c0 = 15); the middle case is the design point.
        reset_and_cal(2.54, 16.0, "design point");
        reset_and_cal(0.30, 16.0, "deep R1");
        reset_and_cal(-2.0, 16.0, "R1 below the bottom tap");
        reset_and_cal(7.70, 16.0, "shallow R1");
        reset_and_cal(14.6, 16.0, "R1 near the top");
        // 2. R0 below the top tap (not physical; exercises the SAR on R0 and the sum).
        reset_and_cal(5.20, 11.4, "R0 low, odd sum");
        reset_and_cal(6.20, 11.4, "R0 low, even sum");

        // 3. EN low mid-SAR (during R0): SAR cleared, full restart 2 cycles after EN returns.
        RSTN = 1'b0; EN = 1'b1; L1 = 4.4; L0 = 16.0;
        @(posedge CLK); #1; RSTN = 1'b1;
        seen_r0 = 0;
        for (i = 0; i < 7; i = i + 1) @(negedge CLK);
        #1 if (RDR0 !== 1'b1) fail("restart case: not on R0 after 7 falls");
        @(posedge CLK); #1 EN = 1'b0;
        @(negedge CLK); #1;
        if (RDR1 !== 1'b0 || RDR0 !== 1'b0 || READY !== 1'b0 || TRIM !== 4'd0)
            fail("EN low mid-SAR did not clear the SAR");
        repeat (2) @(negedge CLK);
        #1 if (RDR1 !== 1'b0 || RDR0 !== 1'b0) fail("SAR ran with EN low");
        @(posedge CLK); #1 EN = 1'b1; t1 = $realtime;
        run_cal(4.4, 16.0, t1, "restart after EN low");

        // 4. After the trim: EN low drops READY at once, TRIM kept, READY 2 cycles after EN.
        trim_kept = TRIM;
        @(posedge CLK); #2 EN = 1'b0;
        #0.1 if (READY !== 1'b0) fail("READY did not drop at once with EN low");
        repeat (3) @(negedge CLK);
        #1 if (TRIM !== trim_kept[3:0]) fail("TRIM not kept in standby");
        if (RDR1 !== 1'b0 || RDR0 !== 1'b0) fail("replica rows fired in standby after the trim");
        @(posedge CLK); #1 EN = 1'b1;
        @(negedge CLK); #1 if (READY !== 1'b0) fail("READY back after 1 cycle, expected 2");
        @(negedge CLK); #1 if (READY !== 1'b1) fail("READY not back 2 cycles after EN rose");
        if (TRIM !== trim_kept[3:0]) fail("TRIM moved on wake");
        if (RDR1 !== 1'b0 || RDR0 !== 1'b0) fail("replica rows fired on wake after the trim");

        // 5. Reset in standby after a trim: all cleared, no X.
        #3 RSTN = 1'b0; EN = 1'b0;
        #1 check_unknowns("reset in standby");
        if (TRIM !== 4'd0 || READY !== 1'b0) fail("reset did not clear TRIM/READY");

        $display("failures = %0d", failures + reset_unknowns);
        $display("cycles = %.1f", worst_cycles);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end
endmodule
