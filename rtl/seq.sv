`timescale 1ns/1ps
// Gwalen wake-up sequencer (architecture, block 9). Kit standard cells on vddd.
//
//   en ──────────────► bias_en               (combinational: bias starts at once)
//   en ─► sync1 ─► sync2 ─► count clk rising edges
//                           N_BIAS edges later:   chop_en rises (on a clk rising edge); ck held
//                                                 low: the clock driver holds phase A, so the
//                                                 loop is closed before chopping (static phase A)
//                           N_STATIC edges later: run rises; ck rises on the next edge and then
//                                                 toggles on every clk rising edge (clk / 2, a
//                                                 flop: 50 % at any clk duty)
//                           N_READY edges after run: ready rises
//   en low: every flop clears asynchronously; ck, chop_en, ready, trim_q go low at once.
//
// clk is 200 kHz (T = 5 us), any duty from 40 to 60 %; only its rising edges are used, so ck is
// 100 kHz with high and low times of exactly T each. Timing with en just after a clk rising
// edge t0 (en at t0 + δ):
//   sync2 at t0 + 2T, chop_en at t0 + (2 + N_BIAS)T, first ck rise at
//   t0 + (3 + N_BIAS + N_STATIC)T, ready at t0 + (2 + N_BIAS + N_STATIC + N_READY)T.
// Outputs come in true/complement pairs for the differential level shifters.
module seq #(
    // Set from the wake-up bench's slowest case (benches/wakeup.sp, wakeup_early.sp):
    parameter int N_BIAS   = 2,  // clk periods from sync2 to chop_en: bias and clock amplitude up
    parameter int N_STATIC = 8,  // clk periods of static phase A: the electrode settles from the
                                 // pair's gates moving onto it, with the loop closed
    parameter int N_READY  = 12  // clk periods of chopping before ready: the output settled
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

    // N_BIAS 0 would never raise chop_en. $error with one string in a generate block: an
    // elaboration task that both Icarus (no formatted arguments there) and slang stop on.
    if (N_BIAS < 1) begin : g_n_bias_check
        $error("seq: N_BIAS must be 1 or more");
    end

    localparam int NRUN = N_BIAS + N_STATIC;  // count at which the chopping clock starts
    localparam int NCNT = NRUN + N_READY;     // count at which the sequence ends
    localparam int CW   = $clog2(NCNT + 1);

    logic          sync1, sync2;             // en synchroniser (two flops)
    logic          run;                      // ck may toggle
    logic [CW-1:0] cnt;                      // clk edges since sync2, saturating at NCNT

    // Bias follows en with no clock: the bias phase starts at once. Two inverters (a buffer),
    // and a net of its own: an output port that is only an alias of the input port en is not
    // seen by the d_cosim shim (its value-change callback never fires).
    assign bias_en_b = ~en;
    assign bias_en   = ~bias_en_b;

    // Trim is static: passed through while en is high, 0 in shutdown.
    assign trim_q   = trim & {4{en}};
    assign trim_q_b = ~trim_q;

    // en as the flops' clear. The cells clear on its level, an event control only on its edge:
    // always_comb runs once at time zero, after the flops' process has started, so en held low
    // from time 0 clears them in simulation too. The same net in synthesis.
    logic clr_n;
    always_comb clr_n = en;

    // Synchroniser, counter and clock divider, all on clk's rising edge and cleared by en low.
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            sync1   <= 1'b0;
            sync2   <= 1'b0;
            cnt     <= '0;
            chop_en <= 1'b0;
            ready   <= 1'b0;
            run     <= 1'b0;
            ck      <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (sync2 && cnt != CW'(NCNT))
                cnt <= cnt + 1'b1;
            // chop_en rises N_BIAS edges after sync2, run N_STATIC edges later, ready N_READY
            // edges after run.
            if (sync2 && cnt == CW'(N_BIAS - 1))
                chop_en <= 1'b1;
            if (sync2 && cnt == CW'(NRUN - 1))
                run <= 1'b1;
            if (sync2 && cnt == CW'(NCNT - 1))
                ready <= 1'b1;
            // Divide by two from the edge after run: until then chop_en is high with ck low, and
            // the clock driver holds phase A.
            if (run)
                ck <= ~ck;
        end
    end

    assign chop_en_b = ~chop_en;
    assign ck_b      = ~ck;

endmodule
