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
    typedef struct packed {
        logic       en_seen;   // one CLK fall with EN high seen
        logic       trimmed;   // TRIM holds the midpoint code
        logic       rdy;       // READY before the EN gate
        logic       rdr1;
        logic       rdr0;
        logic [3:0] trim;
        logic [3:0] mask;      // one-hot: the bit under trial
        logic [3:0] c1;        // trip code of the R1 replica
    } state_t;

    state_t     state, next_if_above, next_if_below, next;
    logic [7:0] answered;      // TRIM and c1 after the replica SA's answer
    logic [3:0] c1;            // trip code of the R1 replica, for the benches

    function automatic state_t step(input state_t s, input logic en, input logic below);
        logic [3:0] kept;      // trial code after this cycle's decision
        logic [4:0] sum;       // c0 + c1 + 1
        kept = below ? (s.trim & ~s.mask) : s.trim;
        sum  = {1'b0, kept} + {1'b0, s.c1} + 5'd1;
        step = s;
        if (!en) begin
            step.en_seen = 1'b0;
            step.rdy     = 1'b0;
            if (!s.trimmed) begin               // clear the SAR; TRIM kept once loaded
                step.rdr1 = 1'b0;
                step.rdr0 = 1'b0;
                step.trim = 4'd0;
                step.mask = 4'd0;
            end
        end else if (!s.en_seen) begin
            step.en_seen = 1'b1;
        end else if (s.trimmed) begin
            step.rdy = 1'b1;                    // wake: READY on the 2nd fall with EN high
        end else if (!s.rdr1 && !s.rdr0) begin
            step.rdr1 = 1'b1;                   // start: first trial on R1
            step.trim = 4'b1000;
            step.mask = 4'b1000;
        end else if (!s.mask[0]) begin
            step.trim = kept | (s.mask >> 1);   // decide this bit, try the next
            step.mask = s.mask >> 1;
        end else if (s.rdr1) begin
            step.c1   = kept;                   // c1 known: same 4 steps on R0
            step.rdr1 = 1'b0;
            step.rdr0 = 1'b1;
            step.trim = 4'b1000;
            step.mask = 4'b1000;
        end else begin
            step.trim    = sum[4:1];            // (c0 + c1 + 1) >> 1
            step.rdr0    = 1'b0;
            step.mask    = 4'd0;
            step.trimmed = 1'b1;
            step.rdy     = 1'b1;
        end
    endfunction

    // SA_REP comes late in the half cycle, so it meets only the mux of sram256_cal_answer
    assign next_if_above = step(state, EN, 1'b0);
    assign next_if_below = step(state, EN, 1'b1);

    sram256_cal_answer answer (
        .SA_REP  (SA_REP),
        .if_above({next_if_above.trim, next_if_above.c1}),
        .if_below({next_if_below.trim, next_if_below.c1}),
        .next    (answered)
    );

    always_comb begin
        next = next_if_above;
        {next.trim, next.c1} = answered;
    end

    assign c1    = state.c1;
    assign RDR1  = state.rdr1;
    assign RDR0  = state.rdr0;
    assign TRIM  = state.trim;
    assign READY = state.rdy & EN;

    always_ff @(negedge CLK or negedge RSTN)
        if (!RSTN) state <= '0;
        else       state <= next;
endmodule

// kept whole through synthesis, so that no logic but this mux lies between SA_REP and the registers
(* keep_hierarchy *)
module sram256_cal_answer (
    input  logic       SA_REP,
    input  logic [7:0] if_above,
    input  logic [7:0] if_below,
    output logic [7:0] next
);
    assign next = SA_REP ? if_below : if_above;
endmodule
