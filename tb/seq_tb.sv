`timescale 1ns/1ps
// Self-checking bench of the wake-up sequencer against a reference model of the sequence.
module seq_tb;

    localparam real T = 5000.0;  // clk period, ns (200 kHz)
    // Recovery window of en's release around a clk edge, ns: the kit's slow Liberty gives the
    // reset flop (sg13g2_dfrbp_1) a recovery of up to 0.80 ns and a removal of up to 0.03 ns.
    localparam real W = 1.0;
    localparam int SEED = 20261223;
    localparam int RUNS_PER_DUTY = 24;

    logic       clk = 1'b0;
    logic       en;
    logic [3:0] trim;
    wire        bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, ready;
    wire  [3:0] trim_q, trim_q_b;

    seq dut (.*);

    // The model takes the design's own parameters (read at run time, not overridden).
    int n_bias, n_static, n_ready, r_run;
    int seed = SEED;
    int failures = 0, checks = 0, reported = 0;

    // --- Clock: period T, high for duty * T; t_pos is set before the edge is driven -----------
    real duty = 0.5;
    realtime t_pos = -1.0, t_en = -1.0, t_trim = -1.0;
    initial forever begin
        #(T * (1.0 - duty));
        t_pos = $realtime;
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

    function automatic bit exp_chop(int k);  return k >= 2 + n_bias; endfunction
    function automatic bit exp_ck(int k);    return k > r_run && ((k - r_run) % 2 == 1); endfunction
    function automatic bit exp_ready(int k); return k >= r_run + n_ready; endfunction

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
            $display("seq_tb: FAIL at %0.6f us: %s (en=%b n=%0d chop_en=%b ck=%b ready=%b trim=%h trim_q=%h bias_en=%b)",
                     $realtime / 1000, what, en, n, chop_en, ck, ready, trim, trim_q, bias_en);
        end
    endtask

    // One check of every output against the model; a candidate that misses once is dropped.
    task automatic check(string where);
        bit any = 1'b0;
        checks++;
        if (!pairs_ok()) fail({where, ": bias_en, trim_q or a complement wrong"});
        if (!en) begin
            if (chop_en !== 1'b0 || ck !== 1'b0 || ready !== 1'b0) fail({where, ": en low, outputs not cleared"});
            return;
        end
        for (int c = -1; c <= 1; c++) begin
            if (alive[c + 1] && !follows(n + c)) alive[c + 1] = 1'b0;
            any |= alive[c + 1];
        end
        if (!any) fail({where, ": no cycle alignment of the model matches"});
    endtask

    // The model's count, then the check, just after each rising edge (the flops' updates are in).
    always @(posedge clk) begin
        if (en) begin
            if (n == 0 && t_pos - t_rise < W) ;                     // within W before: c = -1 stays
            else if (n == 0) alive[0] = 1'b0;
            n++;
        end
        #0.001 check("after a clk rising edge");
    end
    always @(negedge clk) #0.001 check("after a clk falling edge");

    // Outputs may change only in the time step of a clk rising edge, of en or of trim.
    always @(chop_en or ck or ready or trim_q or bias_en)
        if (en !== 1'bx && $realtime != t_pos && $realtime != t_en && $realtime != t_trim)
            fail("an output changed away from a clk rising edge, en or trim");

    // ck: high and low for exactly T each once it runs (50 % at any clk duty).
    realtime t_ck = -1.0;
    int ck_halves = 0;
    always @(ck) begin
        if (en && t_ck >= 0 && $realtime - t_en > 0.001 && t_ck > t_en) begin
            ck_halves++;
            if ($realtime - t_ck < T - 0.001 || $realtime - t_ck > T + 0.001)
                fail($sformatf("ck held %0.3f ns, not one clk period", $realtime - t_ck));
        end
        t_ck = $realtime;
    end

    // --- Stimulus ------------------------------------------------------------------------------
    int rises = 0, rises_before = 0, rises_after = 0;
    int drops[4] = '{0, 0, 0, 0};  // en dropped in bias, static, chopping, ready

    task automatic set_en(logic v);
        if (!v && en)
            drops[n < 2 + n_bias ? 0 : n <= r_run ? 1 : n < r_run + n_ready ? 2 : 3]++;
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
        en = v;
        #0.001 check(v ? "after en rose" : "after en fell");
    endtask

    task automatic set_trim(logic [3:0] v);
        t_trim = $realtime;
        trim = v;
        #0.001 check("after trim changed");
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

    // One directed sequence: en just after an edge t0, the architecture's times for the default
    // parameters (chop_en at t0 + 20 us, first ck rise at t0 + 65 us, ready at t0 + 120 us).
    task automatic directed();
        realtime t0;
        @(posedge clk);
        t0 = $realtime;
        t_chop_up = -1.0;
        t_ck_up = -1.0;
        t_ready_up = -1.0;
        #1.5 set_en(1'b1);
        run_to(r_run + n_ready + 4);
        if (t_chop_up - t0 != 20000.0 || t_ck_up - t0 != 65000.0 || t_ready_up - t0 != 120000.0)
            fail($sformatf("directed: chop_en, ck, ready rose at t0 + %0.3f, %0.3f, %0.3f us, not 20, 65, 120",
                           (t_chop_up - t0) / 1000, (t_ck_up - t0) / 1000, (t_ready_up - t0) / 1000));
        $display("seq_tb: duty %0.0f %%: chop_en at t0 + %0.3f us, first ck rise at t0 + %0.3f us, ready at t0 + %0.3f us",
                 duty * 100, (t_chop_up - t0) / 1000, (t_ck_up - t0) / 1000, (t_ready_up - t0) / 1000);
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
                0: k = urange(0, 1 + n_bias);                         // bias: chop_en low
                1: k = urange(2 + n_bias, r_run);                     // static: chop_en, no ck
                2: k = urange(r_run + 1, r_run + n_ready - 1);        // chopping, not ready
                default: k = urange(r_run + n_ready, r_run + n_ready + 8);  // ready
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

    // --- Reset test: en low from time 0, no initial values -----------------------------------
    int unknown_outputs = 0, reset_checks = 0;
    bit reset_phase = 1'b1;

    task automatic check_known(string where);
        reset_checks++;
        // An x or z bit makes the XOR x (Icarus 13's $isunknown misreads a concatenation).
        if ((^{bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, trim_q, trim_q_b, ready}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("seq_tb: unknown output at %0.6f us (%s): bias_en=%b/%b chop_en=%b/%b ck=%b/%b ready=%b trim_q=%b/%b",
                         $realtime / 1000, where, bias_en, bias_en_b, chop_en, chop_en_b, ck, ck_b, ready, trim_q, trim_q_b);
        end
    endtask
    always @(clk) if (reset_phase && $realtime > 0) #0.001 check_known("at a clk edge");

    initial begin
        n_bias = dut.N_BIAS;
        n_static = dut.N_STATIC;
        n_ready = dut.N_READY;
        r_run = 2 + n_bias + n_static;
        trim = 4'd8;
        en = 1'b0;                                                    // en's first fall (x to 0)
        t_en = 0.0;
        #0.001 check_known("after en's first fall");
        // A full sequence from power-up, 50 % duty, every output checked at every clk edge.
        #(3 * T) rise_at(2000.0);
        run_to(r_run + n_ready + 6);
        set_en(1'b0);
        repeat (2) @(posedge clk);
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
        run_to(r_run + n_ready + 40);
        set_en(1'b0);
        if (ck_halves < 100) fail($sformatf("ck toggled only %0d times over the bench", ck_halves));

        $display("seq_tb: %0d checks, %0d ck half-periods timed, %0d reset checks", checks, ck_halves, reset_checks);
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
