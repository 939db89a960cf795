`timescale 1ns/1ps
// Gwalen wake-up sequencer (architecture, block 9). Kit standard cells on vddd.
//
//   en ──────────────► bias_en               (combinational: bias starts at once)
//   en ─► sync1 ─► sync2 ─► count clk edges
//                           N_BIAS edges later:  chop_en rises (on a clk rising edge)
//                           next clk low phase:  clock-gate latch opens, ck runs from
//                                                the following rising edge (whole pulses)
//                           N_READY edges later: ready rises
//   en low: every flop and the latch clear asynchronously; ck, chop_en, ready, trim_q
//   go low at once.
//
// Timing at 100 kHz with en just after a clk rising edge t0 (en at t0 + δ):
//   sync2 at t0 + 2T, chop_en at t0 + (2 + N_BIAS)T, first ck rise at t0 + (3 + N_BIAS)T,
//   ready at t0 + (2 + N_BIAS + N_READY)T.
// Outputs come in true/complement pairs for the differential level shifters.
module seq #(
    parameter int N_BIAS  = 2,   // clocks of bias settling before chopping (>= 1)
    parameter int N_READY = 10   // clocks of chopping before ready (>= 1)
) (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] trim,
    output logic       bias_en,
    output logic       bias_en_b,
    output logic       chop_en,
    output logic       chop_en_b,
    output logic       ck,
    output logic       ck_b,
    output logic [3:0] trim_q,
    output logic [3:0] trim_q_b,
    output logic       ready
);

    localparam int NCNT = N_BIAS + N_READY;  // count at which the sequence ends
    localparam int CW   = $clog2(NCNT + 1);

    logic          sync1, sync2;             // en synchroniser (two flops)
    logic [CW-1:0] cnt;                      // clk edges since sync2, saturating at NCNT
    logic          gate_q;                   // clock-gate latch, transparent while clk is low

    // Bias follows en with no clock: the bias phase starts at once. Two inverters (a buffer),
    // and a net of its own: an output port that is only an alias of the input port en is not
    // seen by the d_cosim shim (its value-change callback never fires).
    assign bias_en_b = ~en;
    assign bias_en   = ~bias_en_b;

    // Trim is static: passed through while en is high, 0 in shutdown.
    assign trim_q   = trim & {4{en}};
    assign trim_q_b = ~trim_q;

    // Synchroniser and counter, all cleared by en low.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync1   <= 1'b0;
            sync2   <= 1'b0;
            cnt     <= '0;
            chop_en <= 1'b0;
            ready   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (sync2 && cnt != CW'(NCNT))
                cnt <= cnt + 1'b1;
            // chop_en rises N_BIAS edges after sync2, ready N_READY edges after chop_en.
            if (sync2 && cnt == CW'(N_BIAS - 1))
                chop_en <= 1'b1;
            if (sync2 && cnt == CW'(NCNT - 1))
                ready <= 1'b1;
        end
    end

    assign chop_en_b = ~chop_en;

    // Glitch-free clock gate: the latch follows chop_en only while clk is low, so ck starts
    // and stops on whole clk pulses; chop_en is high while ck is still low before ck's first
    // rising edge (the clock driver starts phase A from chop_en & !ck).
    always_latch begin
        if (!en)
            gate_q = 1'b0;
        else if (!clk)
            gate_q = chop_en;
    end

    assign ck   = clk & gate_q;
    assign ck_b = ~ck;

endmodule
