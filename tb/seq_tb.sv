// Self-checking testbench of the wake-up sequencer, on the RTL or (NETLIST defined) the flow's netlist.
`timescale 1ns/1ps
module seq_tb #(
    // The flow's netlist has no parameters: give the ones it was built with.
    parameter int N_BIAS   = 2,
    parameter int N_STATIC = 8,
    parameter int N_READY  = 12
);

    localparam real T = 5000.0;  // clk period, ns (200 kHz)
    // Recovery window of en's release around a clk edge at the pins, ns: the kit's slow Liberty
    // gives the reset flop (sg13g2_dfrbp_1) a recovery of up to 0.80 ns and a removal of up to
    // 0.03 ns; in the routed netlist at slow, en reaches the clears about 0.75 ns after the pin and
    // clk the flops about 0.3 ns after its pin, so a release up to about 0.75 ns before a clk edge
    // misses it.
    localparam real W = 1.0;
    // Outputs settle within WINDOW of the clk rising edge, en or trim change that moves them, and
    // are checked on a strobe WINDOW after it: en's bound in the flow's constraints is 20 ns.
    localparam real WINDOW = 20.0;
    // ck's high and low times may each differ from T by CK_TOL: high minus low then stays within
    // the 1 ns of the project's clock-duty rows.
    localparam real CK_TOL = 0.5;
    localparam int SEED = 20261223;
    localparam int RUNS_PER_DUTY = 24;

    // The design's counts, from the bench's own parameters.
    localparam int R_RUN = 2 + N_BIAS + N_STATIC;     // model count of run's rise
    localparam int NCNT  = N_BIAS + N_STATIC + N_READY;
    localparam int CW    = $clog2(NCNT + 1);          // the design's counter width

    // en low and clk stopped from time 0, with no edge at time 0 (the reset test's start).
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [3:0] trim = 4'd8;
    wire        bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, ready;
    wire  [3:0] trim_q, trim_q_b;

`ifdef NETLIST
    seq dut (.*);
    string sdf;
    initial if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
`else
    seq #(.N_BIAS(N_BIAS), .N_STATIC(N_STATIC), .N_READY(N_READY)) dut (.*);
`endif

    // The design's flops: on the RTL by name, on the netlist by the flops' Q pins (seq_flops.svh,
    // written from the netlist by the bench that runs it).
    wire          q_sync1, q_sync2, q_run, q_chop_en, q_ck, q_ready;
    wire [CW-1:0] q_cnt;
`ifdef NETLIST
    `include "seq_flops.svh"
`else
    assign q_sync1   = dut.sync1;
    assign q_sync2   = dut.sync2;
    assign q_run     = dut.run;
    assign q_chop_en = dut.chop_en;
    assign q_ck      = dut.ck;
    assign q_ready   = dut.ready;
    assign q_cnt     = dut.cnt;
`endif
    wire [CW+5:0] flops = {q_sync1, q_sync2, q_run, q_chop_en, q_ck, q_ready, q_cnt};

    int seed = SEED;
    int failures = 0, checks = 0, skipped = 0, reported = 0;

    // --- Clock: period T, high for duty * T, only while clk_on --------------------------------
    real duty = 0.5;
    bit clk_on = 1'b0;
    realtime t_pos = -1.0, t_en = 0.0, t_last = 0.0;  // t_last: last clk rise, en or trim change
    initial forever begin
        wait (clk_on);
        #(T * (1.0 - duty));
        t_pos = $realtime;
        t_last = $realtime;
        clk = 1'b1;
        #(T * duty);
        clk = 1'b0;
    end

    // --- Reference model ----------------------------------------------------------------------
    // n counts clk rising edges seen with en high since en rose. The design is right if its
    // outputs follow n + c for one c throughout the sequence: c = 0 always, c = -1 (the first edge
    // missed) where en rose within W before that edge, c = +1 (the edge before counted) where en
    // rose within W after it.
    int  n;
    bit  alive[3];  // index c + 1
    realtime t_rise;

    function automatic bit exp_chop(int k);  return k >= 2 + N_BIAS; endfunction
    function automatic bit exp_ck(int k);    return k > R_RUN && ((k - R_RUN) % 2 == 1); endfunction
    function automatic bit exp_ready(int k); return k >= R_RUN + N_READY; endfunction

    function automatic bit follows(int k);
        return chop_en === exp_chop(k) && ck === exp_ck(k) && ready === exp_ready(k);
    endfunction

    function automatic bit pairs_ok();
        return bias_en === en && bias_en_b === ~en && chop_en_b === ~chop_en && ck_b === ~ck
            && trim_q === (en ? trim : 4'd0) && trim_q_b === ~trim_q;
    endfunction

    task automatic fail(string what);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("seq_tb: FAIL at %0.6f us: %s (en=%b n=%0d chop_en=%b ck=%b ready=%b trim=%h trim_q=%h bias_en=%b flops=%b)",
                     $realtime / 1000, what, en, n, chop_en, ck, ready, trim, trim_q, bias_en, flops);
        end
    endtask

    // One check of every output against the model; a candidate that misses once is dropped.
    task automatic check(string where);
        bit any = 1'b0;
        checks++;
        if (!pairs_ok()) fail({where, ": bias_en, trim_q or a complement wrong"});
        if (!en) begin
            if (chop_en !== 1'b0 || ck !== 1'b0 || ready !== 1'b0) fail({where, ": en low, outputs not cleared"});
            if (flops !== '0) fail({where, ": en low, a flop not cleared"});
            return;
        end
        for (int c = -1; c <= 1; c++) begin
            if (alive[c + 1] && !follows(n + c)) alive[c + 1] = 1'b0;
            any |= alive[c + 1];
        end
        if (!any) fail({where, ": no cycle alignment of the model matches"});
    endtask

    // --- Reset test: en low from time 0 with no edge, clk stopped, then running ---------------
    int unknown_outputs = 0, reset_checks = 0;
    bit reset_phase = 1'b1;

    // Every output and flop known; while en is low, every flop and output cleared as well.
    task automatic check_known(string where);
        reset_checks++;
        // An x or z bit makes the XOR x (Icarus 13's $isunknown misreads a concatenation).
        if ((^{bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, trim_q, trim_q_b, ready, flops}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("seq_tb: unknown at %0.6f us (%s): bias_en=%b/%b chop_en=%b/%b ck=%b/%b ready=%b trim_q=%b/%b flops=%b",
                         $realtime / 1000, where, bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, ready, trim_q,
                         trim_q_b, flops);
        end else if (!en && (flops !== '0 || {bias_en, chop_en, ck, ready, trim_q} !== '0
                             || {bias_en_b, chop_en_b, ck_b, trim_q_b} !== '1)) begin
            fail({where, ": reset test, en low, a flop or output not cleared"});
        end
    endtask

    // A strobe WINDOW after its event; left to the later event's strobe where another clk rise, en
    // or trim change came within WINDOW before it (the outputs may still be moving).
    task automatic strobe(string where);
        if ($realtime - t_last < WINDOW - 0.0005) skipped++;
        else check(where);
        if (reset_phase) check_known(where);
    endtask

    // The model's count at each rising edge; the checks WINDOW after each edge.
    always @(posedge clk) begin
        if (en) begin
            if (n == 0 && t_pos - t_rise < W) ;                     // within W before: c = -1 stays
            else if (n == 0) alive[0] = 1'b0;
            n++;
        end
        #(WINDOW) strobe("after a clk rising edge");
    end
    always @(negedge clk) #(WINDOW) strobe("after a clk falling edge");

    // Outputs may change only within WINDOW of a clk rising edge, en or trim change.
    always @(chop_en or chop_en_b or ck or ck_b or ready or trim_q or trim_q_b or bias_en or bias_en_b)
        if ($realtime - t_last > WINDOW)
            fail($sformatf("an output changed %0.3f ns after the last clk rising edge, en or trim change",
                           $realtime - t_last));

    // ck: high and low for T each once it runs (50 % at any clk duty).
    realtime t_ck = -1.0;
    int ck_halves = 0;
    always @(ck) begin
        if (en && t_ck >= 0 && t_ck > t_en + WINDOW) begin
            ck_halves++;
            if ($realtime - t_ck < T - CK_TOL || $realtime - t_ck > T + CK_TOL)
                fail($sformatf("ck held %0.3f ns, not one clk period", $realtime - t_ck));
        end
        t_ck = $realtime;
    end

    // --- Stimulus ------------------------------------------------------------------------------
    int rises = 0, rises_before = 0, rises_after = 0;
    int drops[4] = '{0, 0, 0, 0};  // en dropped in bias, static, chopping, ready

    // Each change of en or trim is followed by its strobe, so two such changes are WINDOW apart.
    task automatic set_en(logic v);
        if (!v && en)
            drops[n < 2 + N_BIAS ? 0 : n <= R_RUN ? 1 : n < R_RUN + N_READY ? 2 : 3]++;
        if (v && !en) begin
            rises++;
            if (t_pos >= 0 && $realtime - t_pos < W) rises_after++;
            if (t_pos >= 0 && t_pos + T - $realtime < W) rises_before++;
            t_rise = $realtime;
            n = 0;
            alive[1] = 1'b1;
            alive[0] = 1'b1;                                          // judged at the first edge
            alive[2] = (t_pos >= 0 && $realtime - t_pos < W);
        end
        t_en = $realtime;
        t_last = $realtime;
        en = v;
        #(WINDOW) strobe(v ? "after en rose" : "after en fell");
    endtask

    task automatic set_trim(logic [3:0] v);
        t_last = $realtime;
        trim = v;
        #(WINDOW) strobe("after trim changed");
    endtask

    function automatic int urange(int lo, int hi);  // fixed-seed uniform integer in [lo, hi]
        int r = $random(seed) & 32'h7fff_ffff;
        return lo + r % (hi - lo + 1);
    endfunction

    // en rises at a chosen offset after a clk rising edge, never in the edge's own time step.
    task automatic rise_at(real offset);
        @(posedge clk);
        #(offset);
        set_en(1'b1);
    endtask

    // Offsets after a clk rising edge: anywhere, just after it, or within W before the next one.
    function automatic real pick_offset();
        case (urange(0, 3))
            0: return 0.001 * urange(1, 999);                        // within W after the edge
            1: return T - 0.001 * urange(1, 999);                    // within W before the next
            default: return 0.001 * urange(1000, int'(T * 1000) - 1000);
        endcase
    endfunction

    // Wait until the model's count reaches k (clk rising edges), then a random offset more.
    task automatic run_to(int k);
        while (n < k) begin
            @(posedge clk);
            #0.002;                                                   // the model has counted
        end
        #(pick_offset());
    endtask

    // First rises after en rose, for the directed sequence.
    realtime t_chop_up, t_ck_up, t_ready_up;
    always @(posedge chop_en) if (t_chop_up < 0) t_chop_up = $realtime;
    always @(posedge ck)      if (t_ck_up < 0)   t_ck_up = $realtime;
    always @(posedge ready)   if (t_ready_up < 0) t_ready_up = $realtime;

    // The architecture's times with en just after an edge t0: chop_en at t0 + (2 + N_BIAS)T, first
    // ck rise at t0 + (3 + N_BIAS + N_STATIC)T, ready at t0 + (2 + N_BIAS + N_STATIC + N_READY)T;
    // each rise within WINDOW after its clk edge.
    function automatic bit on_time(realtime t, realtime due);
        return t >= due && t <= due + WINDOW;
    endfunction

    task automatic directed();
        realtime t0, due_chop, due_ck, due_ready;
        @(posedge clk);
        t0 = $realtime;
        due_chop = t0 + (2 + N_BIAS) * T;
        due_ck = t0 + (R_RUN + 1) * T;
        due_ready = t0 + (R_RUN + N_READY) * T;
        t_chop_up = -1.0;
        t_ck_up = -1.0;
        t_ready_up = -1.0;
        #1.5 set_en(1'b1);
        run_to(R_RUN + N_READY + 4);
        if (!on_time(t_chop_up, due_chop) || !on_time(t_ck_up, due_ck) || !on_time(t_ready_up, due_ready))
            fail($sformatf("directed: chop_en, ck, ready rose at t0 + %0.4f, %0.4f, %0.4f us, not %0.0f, %0.0f, %0.0f",
                           (t_chop_up - t0) / 1000, (t_ck_up - t0) / 1000, (t_ready_up - t0) / 1000,
                           (due_chop - t0) / 1000, (due_ck - t0) / 1000, (due_ready - t0) / 1000));
        $display("seq_tb: duty %0.0f %%: chop_en at t0 + %0.4f us, first ck rise at t0 + %0.4f us, ready at t0 + %0.4f us",
                 duty * 100, (t_chop_up - t0) / 1000, (t_ck_up - t0) / 1000, (t_ready_up - t0) / 1000);
        // With the flow's SDF these are the netlist's delays from the clk pin (0 on the RTL).
        $display("seq_tb: duty %0.0f %%: outputs rose %0.4f, %0.4f, %0.4f ns after their clk edges", duty * 100,
                 t_chop_up - due_chop, t_ck_up - due_ck, t_ready_up - due_ready);
        set_en(1'b0);
    endtask

    // Random sequences: en dropped in each phase in turn (bias, static, chopping, ready), held low
    // for a random time, raised at a random offset; trim changed at random while running.
    task automatic random_runs(int runs);
        int phase, k;
        for (int r = 0; r < runs; r++) begin
            phase = r % 4;
            rise_at(pick_offset());
            case (phase)
                0: k = urange(0, 1 + N_BIAS);                         // bias: chop_en low
                1: k = urange(2 + N_BIAS, R_RUN);                     // static: chop_en, no ck
                2: k = urange(R_RUN + 1, R_RUN + N_READY - 1);        // chopping, not ready
                default: k = urange(R_RUN + N_READY, R_RUN + N_READY + 8);  // ready
            endcase
            if (urange(0, 1)) begin                                   // trim changed mid-run
                run_to(urange(0, k));
                set_trim(urange(0, 15));
            end
            run_to(k);
            set_en(1'b0);
            if (urange(0, 2) == 0) set_trim(urange(0, 15));           // and in shutdown
            #(0.001 * urange(1, int'(3 * T * 1000)));
        end
    endtask

    initial begin
        $display("seq_tb: N_BIAS %0d, N_STATIC %0d, N_READY %0d", N_BIAS, N_STATIC, N_READY);
        // clk stopped: the flops clear on en's level alone.
        #(WINDOW) check_known("en low, clk stopped");
        repeat (8) begin
            #(T / 2);
            check_known("en low, clk stopped");
        end
        // clk running with en low: the flops stay cleared.
        clk_on = 1'b1;
        repeat (3) @(posedge clk);
        // A full sequence from power-up, 50 % duty, every output and flop checked at every clk edge.
        rise_at(2000.0);
        run_to(R_RUN + N_READY + 6);
        set_en(1'b0);
        repeat (2) @(posedge clk);
        #(2 * WINDOW);
        reset_phase = 1'b0;
        $display("seq_tb: reset test: %0d checks", reset_checks);

        for (int d = 0; d < 3; d++) begin
            duty = (d == 0) ? 0.5 : (d == 1) ? 0.4 : 0.6;
            repeat (2) @(posedge clk);
            directed();
            random_runs(RUNS_PER_DUTY);
            $display("seq_tb: duty %0.0f %%: %0d random sequences done, failures so far %0d", duty * 100,
                     RUNS_PER_DUTY, failures);
        end
        // A long run in ready: ck keeps toggling.
        rise_at(pick_offset());
        run_to(R_RUN + N_READY + 40);
        set_en(1'b0);
        if (ck_halves < 100) fail($sformatf("ck toggled only %0d times over the bench", ck_halves));

        $display("seq_tb: %0d checks (%0d strobes left to a later one), %0d ck half-periods timed, %0d reset checks",
                 checks, skipped, ck_halves, reset_checks);
        $display("seq_tb: en rose %0d times, %0d within W before a clk edge and %0d within W after one", rises,
                 rises_before, rises_after);
        $display("seq_tb: en dropped in bias %0d, static %0d, chopping %0d, ready %0d times", drops[0], drops[1],
                 drops[2], drops[3]);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("seq_tb: end");
        $finish;
    end

endmodule
