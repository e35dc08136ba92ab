`timescale 1ns/1ps
module model_tb;
    real         vdd = 0.0;
    logic        CLK = 1'b0, EN = 1'b0, RSTN = 1'b0, WE = 1'b0, RE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    wire  [15:0] Q;
    wire         READY;

    int  errors = 0, reads = 0;
    real t_rise, worst_access = 0.0;

    sram256_model dut (.VDD(vdd), .CLK(CLK), .EN(EN), .RSTN(RSTN), .A(A), .WE(WE), .RE(RE),
                       .D(D), .Q(Q), .READY(READY));

    always #5 CLK = ~CLK;

    logic read_cycle = 1'b0;
    always @(posedge CLK) begin
        t_rise = $realtime;
        read_cycle = (RE === 1'b1);
    end

    // access: CLK rise to the last Q bit that moved in a read cycle
    always @(Q) if (read_cycle && $realtime - t_rise < 5.0 && $realtime - t_rise > worst_access)
        worst_access = $realtime - t_rise;

    // inputs move 0.7 ns before the rising edge
    task automatic cycle(input logic we, input logic re, input logic [3:0] row, input logic [15:0] data);
        @(posedge CLK);
        #4.3;
        WE = we;
        RE = re;
        A = row;
        D = data;
        @(posedge CLK);
        #0.3;
        WE = 1'b0;
        RE = 1'b0;
    endtask

    task automatic check_read(input logic [3:0] row, input logic [15:0] expected);
        cycle(1'b0, 1'b1, row, 16'd0);
        #6;
        reads++;
        if (Q !== expected) begin
            errors++;
            $display("read of row %0d: Q = %h, expected %h", row, Q, expected);
        end
    endtask

    initial begin
        #1 vdd = dut.vdd_v;
        EN = 1'b1;
        #21 RSTN = 1'b1;

        // an access before READY is ignored
        cycle(1'b1, 1'b0, 4'd3, 16'hbeef);
        wait (READY === 1'b1);
        check_read(4'd3, 16'hxxxx);

        // far row: 1s and 0s, each read after the other value
        cycle(1'b1, 1'b0, 4'd15, 16'hffff);
        check_read(4'd15, 16'hffff);
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        check_read(4'd15, 16'h0000);
        cycle(1'b1, 1'b0, 4'd0, 16'haaaa);
        cycle(1'b1, 1'b0, 4'd15, 16'h5555);
        check_read(4'd0, 16'haaaa);
        check_read(4'd15, 16'h5555);
        check_read(4'd0, 16'haaaa);

        // write with read: the write wins, Q holds
        cycle(1'b1, 1'b1, 4'd15, 16'h1234);
        #6;
        if (Q !== 16'haaaa) begin
            errors++;
            $display("Q moved in a write-with-read cycle: %h", Q);
        end
        check_read(4'd15, 16'h1234);

        // standby: READY drops, a read is ignored and Q holds; READY returns with the trim kept
        @(posedge CLK);
        #4.3 EN = 1'b0;
        cycle(1'b0, 1'b1, 4'd0, 16'd0);
        #6;
        if (READY !== 1'b0 || Q !== 16'h1234) begin
            errors++;
            $display("standby: READY = %b, Q = %h", READY, Q);
        end
        EN = 1'b1;
        wait (READY === 1'b1);
        check_read(4'd0, 16'haaaa);

        cycle(1'b0, 1'b0, 4'd0, 16'd0);
        $display("model_reads = %0d", reads);
        $display("model_errors = %0d", errors);
        $display("c1 = %0d", dut.cal.c1);
        $display("trim = %0d", dut.trim);
        $display("t_access_ns = %.4f", worst_access);
        $display("t_access_sum_1_ns = %.4f", dut.t_access_1_ns);
        $display("t_access_sum_0_ns = %.4f", dut.t_access_0_ns);
        $display("ref_error_mv = %.3f", 1e3 * dut.ref_error_v);
        $display("leak_ua = %.4f", dut.leak_standby_ua);
        $display("active_ua = %.3f", dut.leak_active_ua);
        $finish;
    end
endmodule
