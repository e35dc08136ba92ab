// sram256_cal -- power-up trim of the shared sense reference VREF of sram256.
//
// Reads the replica row R1 (cell tied to 1: replica RBL falls by dV at SAE_REP) for a 4-step
// successive approximation of its trip code c1, then the replica row R0 (cell tied to 0: RBL stays
// at VDD) for c0, and loads TRIM = (c0 + c1 + 1) >> 1, the ladder tap nearest the midpoint of the
// two read-bitline levels. TRIM = k selects VREF = VDD - (15.5 - k) * LSB.
//
// One trial a cycle: TRIM and RDR1/RDR0 move on a CLK fall, the row decoder latches RDR1/RDR0 while
// CLK is low, the replica row fires after the next CLK rise, the replica SA gives SA_REP
// (1 when replica RBL < VREF) and holds it, and the following CLK fall samples it.
// SA_REP = 0 (RBL above VREF): VREF is still below the replica level, keep the trial bit.
// SA_REP = 1: clear it. Then the next lower bit is tried.
//
// Timing from RSTN release with EN high: 2 CLK falls with EN high, then 4 + 4 trials: TRIM and
// READY are loaded on the 10th CLK fall after release (9 to 10 cycles, depending on the release's
// phase). EN low before the trim is loaded clears the SAR; it restarts once EN has been high 2
// cycles. After the trim, EN low drops READY at once (READY = rdy & EN), and READY returns on the
// second CLK fall with EN high; TRIM is kept.
// All state moves on CLK fall; RSTN is asynchronous, active low.
`timescale 1ns/1ps
module sram256_cal (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       EN,
    input  logic       SA_REP,
    output logic       RDR1,
    output logic       RDR0,
    output logic [3:0] TRIM,
    output logic       READY
);
    logic       en_seen;   // one CLK fall with EN high seen
    logic       trimmed;   // TRIM holds the midpoint code
    logic       rdy;       // READY before the EN gate
    logic [3:0] mask;      // one-hot: the bit under trial
    logic [3:0] c1;        // trip code of the R1 replica
    logic [3:0] kept;      // trial code after this cycle's decision
    logic [4:0] sum;       // c0 + c1 + 1

    assign kept  = SA_REP ? (TRIM & ~mask) : TRIM;
    assign sum   = {1'b0, kept} + {1'b0, c1} + 5'd1;
    assign READY = rdy & EN;

    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            en_seen <= 1'b0;
            trimmed <= 1'b0;
            rdy     <= 1'b0;
            RDR1    <= 1'b0;
            RDR0    <= 1'b0;
            TRIM    <= 4'd0;
            mask    <= 4'd0;
            c1      <= 4'd0;
        end else if (!EN) begin
            en_seen <= 1'b0;
            rdy     <= 1'b0;
            if (!trimmed) begin                 // clear the SAR; TRIM kept once loaded
                RDR1 <= 1'b0;
                RDR0 <= 1'b0;
                TRIM <= 4'd0;
                mask <= 4'd0;
            end
        end else if (!en_seen) begin
            en_seen <= 1'b1;
        end else if (trimmed) begin
            rdy <= 1'b1;                        // wake: READY on the 2nd fall with EN high
        end else if (!RDR1 && !RDR0) begin
            RDR1 <= 1'b1;                       // start: first trial on R1
            TRIM <= 4'b1000;
            mask <= 4'b1000;
        end else if (!mask[0]) begin
            TRIM <= kept | (mask >> 1);         // decide this bit, try the next
            mask <= mask >> 1;
        end else if (RDR1) begin
            c1   <= kept;                       // c1 known: same 4 steps on R0
            RDR1 <= 1'b0;
            RDR0 <= 1'b1;
            TRIM <= 4'b1000;
            mask <= 4'b1000;
        end else begin
            TRIM    <= sum[4:1];                // (c0 + c1 + 1) >> 1
            RDR0    <= 1'b0;
            mask    <= 4'd0;
            trimmed <= 1'b1;
            rdy     <= 1'b1;
        end
    end
endmodule
