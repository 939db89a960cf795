// Gwalen's wake-up sequencer: bias at en, then chop_en, the chopping clock and ready after set counts of clk.
`timescale 1ns/1ps
module seq #(
    // Counts in clk periods, set from the wake-up bench's slowest case.
    parameter int N_BIAS   = 2,  // to chop_en: bias and clock amplitude up
    parameter int N_STATIC = 8,  // static phase A, loop closed: the electrode settles
    parameter int N_READY  = 12  // chopping before ready: the output settled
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

    // Trim, 0 in shutdown
    assign trim_q   = trim & {4{en}};
    assign trim_q_b = ~trim_q;

    // en as the flops' clear. The cells clear on its level, an event control only on its edge:
    // always_comb runs once at time zero, after the flops' process has started, so en held low
    // from time 0 clears them in simulation too. The same net in synthesis.
    logic clr_n;
    always_comb clr_n = en;

    // Synchroniser, counter and clock divider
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
            if (sync2 && cnt == CW'(N_BIAS - 1))
                chop_en <= 1'b1;
            if (sync2 && cnt == CW'(NRUN - 1))
                run <= 1'b1;
            if (sync2 && cnt == CW'(NCNT - 1))
                ready <= 1'b1;
            // Divide by two from the edge after run; until then ck low holds phase A.
            if (run)
                ck <= ~ck;
        end
    end

    assign chop_en_b = ~chop_en;
    assign ck_b      = ~ck;

endmodule
