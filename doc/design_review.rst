Gwalen design review
====================

The plan was reviewed once before design work (the architecture's design review, R1 to R11), by
working concrete cases through it; the architecture carries each fix. This table keeps the result
in the project's terms, with the test or run of this project that covers each finding. Severity:
H high, M medium, L low. "Later" names the part of the work that brings a check not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R1
     - Offset, tt, 30 samples: unchopped NMOS cascodes after CH2 and a break-before-make gap at the
       folding nodes give 21-64 uV against 20 uV.
     - H
     - CH2 at the NMOS cascode drains and CH3 over the PMOS mirror and its cascodes (fold), so every
       device between the choppers is chopped; A1 >= 80 dB. The folding nodes are never switched.
       CH2/CH3 are break-before-make by ~1.6 ns, not make-before-break: with CH2 at the cascode
       drains an overlap bridges o1 to the mirror's diode node (gain error -0.57 %, see the failures
       list); a 1.6 ns gap moves the floating cascode drains by ~0.1 V only.
     - offset row (30 samples, tt); clkdrv block bench (pgap_min_ns, never_both_on, inside_gap);
       make r1-check (doc/r1_check.md, outside CI, nominal devices): 1 mV on one NMOS cascode
       gate shifts the offset by +0.002 uV, on one sink +0.42 uV, on one PMOS mirror gate
       -0.20 uV (limit 1 uV); the folding nodes dip by 44.4 / 49.2 / 39.2 mV at tt / slow / fast
       per edge (limit 50 mV; the larger part at the input chopper's make edge, CH2's own
       24.6-26.9 mV).
   * - R2
     - iin at slow and fast with the typical code held: an amplitude ratiometric to vdda misses the
       switch's threshold by 3-5 codes.
     - H
     - ampgen: a replica of the switch (L 0.45 um, n-well on source) and a PMOS follower, so that
       two abs(V_GS) track the switch's threshold, plus an rppd string's I*R whose tap is the trim
       (the first cut's V_GS multiplier tracked so hard that no range fitted every corner: R20).
     - iin rows at slow and fast with the committed code; ampgen block bench (vamp per code and
       corner); make trim-ends (doc/trim_ends.md, outside CI): codes 0, 8 and 15 at 1.0 V, slow
       and fast: the worse pin 1.27 / 1.41 / 1.58 pA at slow and 1.22 / 1.32 / 1.40 pA at fast,
       so the held code 8 lies 0.14 and 0.10 pA above the best of the three (code 0).
   * - R3
     - A dead circuit passes: bias that never starts, a clock that never runs, a trim search on a
       current of one sign.
     - H
     - Every bench refuses a figure without signs of life: startup's final current within 10 % of
       the corner's expected value (else it prints t_bias = 1e6 us, a figure that fails); closed, iin, wakeup and offset need ga and gb chopping with at
       least 0.8 of the expected swing and out on target; wakeup needs ready; trim needs the worse
       pin's current at c below both neighbours' by more than its 0.1 pA resolution (R20).
     - tests/test_gwmeas.py (constant-zero, rail-stuck, missing and garbled inputs must fail);
       the benches' post scripts; planted circuit fault one (a start-up that never switches off,
       tests/faults/startup_slip.patch: the startup row refuses it at every corner). Later: the
       clock held, and the other planted faults.
   * - R4
     - Shutdown at fast, V_cm 1.6 V: out pulled low drains the network (1.6 uA).
     - H
     - stage2 pulls o1 to vdda in shutdown (driver off) and its load's gate is at vssa: out is high
       impedance; the logic has its own ground vssd.
     - shutdown row (fast, 1.6 V, network and electrode attached, max of abs I(vdda), abs I(vssa)).
   * - R5
     - CI time: tight tolerances and a serial trim search reach 230-480 CPU-min.
     - M
     - Trim bench runs c-1, c, c+1 in parallel; tolerances stated in each deck (xtrtol 7, reltol
       1e-4); the 16-code sweep is a make target.
     - CI prints each bench's time; make iin-tolerance (tolerances halved, doc/iin_tolerance.md):
       both pins move by at most 0.02 pA since the charge meters (R18). The offset bench's deck
       was run for two mismatch samples at typical, then again with reltol, abstol, vntol and
       chgtol halved (a copy of signoff's deck, outside make): 3.85 and 3.86 uV, 4.07 and 4.08 uV,
       against the 0.5 uV asked; no make target holds that check yet.
   * - R6
     - Noise at fast: electrode's real part and a 10 kOhm network push the floor to 33.5 nV.
     - M
     - Noise bench with a 0 Ohm source and Rg = one rhigh unit, Rf = 99 units.
     - noise row at all corners; the deck prints the output noise beside the input-referred figure.
   * - R7
     - Level shifter at ss, -40 C, vddd 1.08 V, vdda 3.6 V sticks with < 1.6x pull-down margin.
     - M
     - lshift pull-downs 4u/0.45u against 0.5u/2u cross-coupled PMOS: 3.9x at that crossing.
     - lshift block bench at that crossing (signoff sim ... lshift_blk --corner slow --at vdd=3.6
       --at vddd=1.08), recorded in doc/blocks.md.
   * - R8
     - Gain rows at fast: Rf and Rg of different lengths give 98.48, -0.52 % from the network alone.
     - M
     - Rf = 99 identical rhigh units, Rg = one; the gain is judged against the network's own ratio
       measured in the run; the network and the electrode return to the one V_cm source.
     - closed rows at all corners (network_ratio printed); tests/test_gwmeas.py (99.00 and 98.48
       give the same IP error).
   * - R9
     - Static-phase benches forcing gb while CH2/CH3 rest in phase A invert the first stage.
     - M
     - ga is forced (phase A); the stability bench asserts L(0) > 0 and out at V_cm at .op, the noise
       bench out at V_cm and a closed-loop gain of 100 +- 5 %.
     - stability and noise rows; the run with gb forced (force_gb = 1) is recorded below.
   * - R10
     - Wake-up at slow: floating pair gates and the first edge's kick into the electrode.
     - L
     - At rest ca, cb are high (all switches off); chop_en rises while ck is low, so the first edge
       is a fall of ca into phase A (clkdrv bench: first_edge_ok).
     - wakeup row at all corners with en just after a clk edge; q_first_pc printed.
   * - R11
     - Seven level shifters for six signals.
     - L
     - chop_en has its own shifter: seven instances in netlist/gwalen.spice, each its own.
     - the top-level netlist (xlsen, xlsce, xlsck, xlst0-3).

Findings on the first cut: input current over mismatch, the inn current and the trim
------------------------------------------------------------------------------------------

The first cut was run outside CI before these repairs (the architecture's review of the first cut,
R14, R18, R20 and R21). Each fix below was made in this project and is covered as named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R14
     - Input current over mismatch, tt, 1.0 V: sigma about 22 pA at each pin, of opposite sign at
       the two pins, beyond the trim's reach.
     - H
     - The switches' channel charge sets it: a part of each switch's charge leaves on the pair's
       gate node and reaches the other input at the next phase. The kit's 3 nm of channel-length
       mismatch per device dominates (7.6 pA per sigma for one 8 um switch; threshold, width,
       clamps, capacitors, resistors and the pair each under 0.5 pA). Each switch is now four
       separate 1 um units, 4 um in all: sigma 15.2 -> 4.0 pA at each pin on the core alone.
     - iin_mismatch_inp and iin_mismatch_inn (10 samples, tt, whole IP); make iin-mechanism
       (doc/iin_mechanism.md: one device moved at a time, and 30 samples of the core as designed,
       with mismatch in the switches only, and with the first cut's switches); make iin-mc
       (doc/iin_mc.md, 30 samples of the whole IP).
   * - R18
     - inn carried a steady -18 to -22 pA, moving 4.6 pA with the tolerances halved.
     - M
     - Not a circuit current: the iin bench's trapezoid average of gear-integrated ammeter currents
       was wrong by about -20 pA at inn. Each pin now has a charge meter (the ammeter current
       integrated by ngspice itself), checked at inp against the electrode's own current. The true
       current is differential: 1.7 pA on the first cut, 0.95 pA as designed now (typical, code
       8). The switches hand the pair's gate capacitance between the inputs while the loop's
       residual sits across them; no supply path carries more than 0.02 pA.
     - make inn-trace (doc/inn_trace.md: every terminal of chop_in, the pair and the network, by
       meter, trapezoid and method=trap); make iin-tolerance (doc/iin_tolerance.md: both pins move
       by at most 0.02 pA with the tolerances halved).
   * - R20
     - The trim could not be chosen: the worse pin's curve had no minimum inside the range, and
       ampgen's code 11 passed vdda - 0.3 V at slow.
     - H
     - ampgen: the replica (four switch units) is a diode at the foot of a current-fed rppd
       string, and the code picks a tap: code 0 >= 1.61 V (R_on <= 3 kOhm), code 15 <= 2.65 V
       (vdda - 0.3 V at slow) at every corner and at the 3.0 V fast and 3.6 V slow crossings. The
       trim bench gives a figure only when the worse pin's current at the committed code lies
       0.1 pA below both neighbours. With the balanced core the curve rises 0.02 pA a code and
       has no such minimum: the untrimmed code 8 is held and the trim row stays pending.
     - ampgen block bench (bounds checked in the deck); make trim-sweep (doc/trim_sweep.md); the
       trim row (pending with three attempts, doc/attempts/trim-1.md to trim-3.md).
   * - R21
     - A max-only row on the worse pin's magnitude judges a folded normal and misses the negative
       tail.
     - H
     - Two signed rows, one a pin, min -100 and max 100 pA, statistic 3sigma over ten samples,
       sigma printed by signoff; the 30-sample record whenever the core changes.
     - iin_mismatch_inp, iin_mismatch_inn; make iin-mc (doc/iin_mc.md).

Findings on the first cut: clock duty, ready, rest state, wake-up and the corners
------------------------------------------------------------------------------------

The second half of the architecture's review of the first cut (R12, R13, R15, R16, R19, R22, R23,
R24), and the two cases of the second review of the plan that they hold (cases 1 and 2 are R12 and
R13). Figures are from signoff sim runs of this work on the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R12
     - The chopping phases followed clk: a 49 % clk leaves Vos*(2D-1) of the pair's offset, and
       the offset bench's exact 50 % clock could not show it.
     - H
     - clk is 200 kHz with any duty from 40 to 60 %; the sequencer divides it by two on its
       rising edges into ck, a flop output, so ck's high and low times are each one clk period.
       The wake-up counts are in clk periods.
     - seq_duty40 and seq_duty60 rows (the sequencer through d_cosim with clk at 40 and 60 %:
       0.086 ns between ck's high and low times, against 1000 ns with the old sequencer);
       offset_duty45 row (the offset bench with clk at 45 %, two mismatch samples).
   * - R13
     - ready was not tied to settling: it rose 20-30 us before the output's band.
     - H
     - The wakeup post script gives no figure unless ready rises after the end of the output's
       last period outside its band and within 150 us of en. N_READY = 12 clk periods: ready at
       119.8 us (115.2 us with en just before an edge), 20-25 us after the slowest settling.
     - wakeup row (all corners) and wakeup_early row (slow, en 0.2 us before a clk edge): 94.8 us
       at each corner, 95.2 us early at slow.
   * - R15
     - At rest ga, gb and the pair's gates floated; the static benches needed .nodeset lines, a
       1 nH short and 5000 iterations.
     - M
     - Rest devices in the input chopper: both pair gates on the filtered inn, ga and gb on cm
       (their gate from a small inverter between cm and vssa), every node with a DC path in
       shutdown and through the bias phase. The static benches solve the .op with no .nodeset (gmin
       stepping from the start, reltol 1e-6) and refuse a point that is no solution; the
       .nodeset solution of the first cut was one (failures list, entry 25).
     - noise and stability rows at every corner, R9's check (both still fail with gb forced).
       The .op is still refused at two crossings outside CI (listed in signoff/pending).
   * - R16
     - Wake-up 119.8 / 129.8 / 119.8 us, set by the electrode's 16 us tail after chopping starts.
     - M
     - Stage 2 is off through the bias phase (out high impedance, so the network holds inn at
       V_cm); two clk periods after the synchroniser, chop_en rises with ck held low, a static
       phase A that closes the loop on the electrode; ck runs eight clk periods later. The
       electrode then meets only the pair's gate charge times V_in. Wake-up 94.8 / 94.8 / 94.8 us.
       The bench now wakes the part from a settled shutdown (en 120 us after the supplies' ramp):
       the ramp moves the electrode's node by about -12 mV (failures list, entry 29).
     - wakeup and wakeup_early rows; q_first_pc printed (0.010-0.011 pC).
   * - R19
     - Leaf schematics as grids of devices joined by labels; four generated from device lists.
     - L
     - Each leaf redrawn with wires, the generator retired (R30).
     - See R30.
   * - R22
     - A power-up with en already high leaves the sequencer's flops anywhere.
     - H
     - The pins' rule: en low while vdda or vddd ramps, rising only once both are in range (the
       README's pin table). Every transient bench keeps en low through the ramp.
     - The benches' timelines (rig, rig_static with rest = 1). Later: the sequencer's reset test.
   * - R23
     - CI time: the added rows and faults reach about 373 CPU-min.
     - M
     - The en-before-edge case at slow only, the duty case in the sequencer's bench plus two
       offset samples, the start-up fault on the short start-up bench.
     - CI prints each bench's CPU time and the total (tools/bench_times.py).
   * - R24
     - The repairs as one work order needed about 160 min of simulation before any design.
     - M
     - Split into two orders: mismatch, inn and trim first; then duty, ready, rest state, wake-up
       and the corners (this work), each ending with its own CI run.
     - The order of the work.

The drawn input core
--------------------

The input chopper, its capacitors and rest devices, and the input pair are drawn as one cell,
front (layout/front.tcl, Magic; the resistors from the kit's KLayout PCells by
layout/res_cells.py), checked and extracted by signoff/front.toml, and every whole-IP bench now
simulates its extracted netlist (capacitance only). The rows below are the findings that the
drawing answers, and the one that it raised. Figures name their run: "core" is the core alone
(core_iin, signoff sim on the extracted front), the whole-IP figures are from the CI run recorded
in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R2
     - The input-current budget gave mismatch and layout 20 pA together, with nothing measured for
       the layout.
     - H
     - Drawn with the matching written out: the chopper mirror-symmetric about the axis between
       the inputs (ip left, in right; ga, gb and cm each symmetric about it; g1 and g2 cross once),
       C1 and C2 on the axis, the pair a 2 x 10 checkerboard with dummies, R_s and C_s mirror
       images. The layout's own share at 1.0 V, typical: core alone 1.16 -> 2.60 pA (schematic ->
       extracted); whole IP at code 8 1.32 -> 2.93 pA (trim sweep, doc/trim_sweep.md).
     - core_iin at tt, slow and fast (2.60 / 2.96 / 2.20 pA, extracted); the whole-IP iin rows
       on the extracted core (CI run K: 2.96 / 3.32 / 2.58 pA).
   * - R14
     - Input current over mismatch set by the switches' channel charge.
     - H
     - Each switch is four separate 1 um units in the drawing as in the schematic (each its own
       mismatch draw); the pair's twenty 20 um units alternate g1 / g2 along and between rows.
     - iin_mismatch_inp and iin_mismatch_inn on the extracted core (CI run K: -7.75 ... 16.04 and
       -15.97 ... 7.85 pA); make iin-mc, 30 samples on the extracted core (doc/iin_mc.md: sigma
       4.45 pA, against 4.58 on the schematic).
   * - L1
     - The first drawing read 46.3 pA on the core alone (design failures, entry 35): gb coupled
       0.26 fF more into g2 than into g1, through a Metal5 run above the pair's gate tracks and
       Metal4 runs 2 um from g1's and g2's. A clock's coupling must be equal into the two gates,
       not only into the two inputs.
     - H
     - The gate tracks change order between the pair's rows; gb's runs keep 20 um and 6 um from
       the gate wires; gb couples 0.651 / 0.669 fF into g1 / g2 (ga 0.176 / 0.172).
     - core_iin; the planted layout fault gb_route_slip (one gb run 0.6 um from g2's: DRC-clean,
       LVS-equal, 504 pA at tt) must fail it (signoff/front.toml's faults check).
   * - R23
     - CI time with the extracted core in every whole-IP run.
     - M
     - The core adds 24 pair units and the extracted wiring; CI prints each bench's time and the
       total for both configurations: 306 CPU-min in all (305.5 whole IP, 0.7 the core alone),
       2125 s on 8 cores, against 266 CPU-min and 1781 s on the schematic.
     - CI's last lines (README, run K).

The review of the drawn core
----------------------------

The architecture's review of the drawn core (R25, R29, R34, R36). Figures name their run: "core"
is the core alone (signoff sim signoff/front.toml core on the extracted front, each corner), the
records are the make targets named, and the whole-IP figures are from the CI run in the README
(run P).

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R36
     - gb coupled 0.65 / 0.67 fF into g1 / g2, ga 0.18 / 0.17 fF: most of the drawn core's
       current (core 2.60 / 2.96 / 2.20 pA, tt / slow / fast).
     - M
     - gb's feed from C2 turns up at x = +-10.8, 13 um inside g1's and g2's runs, and its track
       stops short of them as ga's does: gb 0.115 / 0.115 fF, ga 0.176 / 0.172 fF (design
       failures, entry 40). The load stays unequal (gb about 9 fF more): equalising it would cost
       ga's swing, and R36 found it worth under 0.01 pA.
     - core_iin (core 0.28 / 0.22 / 0.44 pA; whole IP 0.60 / 0.74 / 0.67 pA, run P); the layout
       fault gb_route_slip re-aimed (gb's right
       run 0.6 um from g2's: 494 to 643 pA, caught); make iin-mc and make trim-sweep on this
       drawing (doc/iin_mc.md, doc/trim_sweep.md).
   * - R25
     - The trim has no minimum to choose.
     - M
     - Code 8 held; the row is out of reach in the lock with its three records
       (doc/attempts/trim-1.md, trim-2.md, trim-3.md). The trim bench prints code_delta = 0 only
       at a resolved minimum, else the held code minus the least of the three codes it ran, or no
       figure when the held code reads least. On this drawing the sweep is 0.50 to 0.61 pA with
       every step under the 0.1 pA resolution.
     - trim row (printed, pending); make trim-sweep (doc/trim_sweep.md); unit tests of the
       bench's rule (tests/test_benches.py).
   * - R29
     - CI over its 30-minute aim (2196 s, 326 CPU-min).
     - M
     - The iin deck runs to 260 us and its meters read four periods from 217.5 us, against eight
       before: make iin-window (doc/iin_window.md) ran the three points to 300 us at the three
       corners and no pin moved by more than 0.0103 pA, under the bench's 0.03 pA. The offset
       bench keeps its 150-190 us window: make offset-window (doc/offset_window.md) found its
       110-150 us window 0.0147 uV off on one of six samples, over the 0.0136 uV that halving the
       tolerances moves it (design failures, entry 41).
     - CI's printed total (README, run P: 285.7 CPU-min of ngspice, 1932 s on 8 cores, against
       306 CPU-min and 2125 s in run K).
   * - R34
     - The budget for the model and the flow did not close, and CI printed ngspice's time only.
     - M
     - As R29; CI prints each bench's ngspice time with each command bench's wall time beside
       it, the planted faults' reruns as their own rows, and one total over both configurations
       (tools/bench_times.py).
     - CI's last lines; tests/test_bench_times.py.

The review of the model
-----------------------

The architecture's review of the model (R26, R32, R33). The model is ``model/gwalen.py``; the
``model`` bench (``benches/model.py``) fits it at each corner from block runs that it makes and
compares it with one whole-IP run. Figures name their run: "CI" is the clean-clone run in the
README (run U), "records" is ``make model-records`` (run T, ``doc/model/``), both with the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R26
     - A model that predicts zero passes the 20 pA row on a current of about 0.6 pA.
     - H
     - The model states its agreement on its own figures, each in its own record: the current
       at codes 0, 8 and 15 at three corners (largest difference 0.47 pA), the common-mode
       curve, the spread over mismatch, noise by device group, wake-up with 5 to 50 pF from the
       pad, and the voltage-drop reading. Its equations are tested on known answers (1 fC a
       period at 100 kHz is 100 pA, 0.1 % takes 6.9 tau, noise adds in power, shot noise 2qI in
       weak inversion, the steady ripple's charge tends to I R) and its readers refuse a
       missing, garbled or incomplete block run.
     - tests/test_model.py; the model bench's printed figures (CI); doc/model/agree_*.md
       (records).
   * - R32
     - The spread over mismatch was written as S / sqrt(units), and S came from a schematic run
       outside CI.
     - H
     - sigma = sqrt(8 (S_own^2 + S_other^2)), which is S sqrt(16) when the two sides match, with
       S from a run of the drawn core inside the model bench: one ip-side switch unit, found in
       the extracted netlist by its terminals (gate ga, ends g1 and ip), moved by 5 sigma of
       channel length. S_own / S_other = 0.76 / -0.76 pA at tt: sigma 3.0 pA against make
       iin-mc's 4.4 pA. The length alone gives 0.69 of the spread; the rest is in pending
       (model_offset_spread), with the offset's spread, which the length does not explain.
     - The model bench (CI, model_sigma_pa); doc/model/agree_mismatch.md (records).
   * - R33
     - A Miller capacitor at a quarter leaves PM near 75-80 degrees: no short row would catch
       it.
     - H
     - Planted circuit fault two: stage 2's C1 drawn 6.3 um a side for 63 um. The loop's
       crossover moves from about 42 kHz to about 0.8 MHz and PM to -2.5 / -7.7 / 0.4 degrees
       (tt / slow / fast), and the model's loop time constant from 3.8 us to about 0.2 us. The
       design is unchanged.
     - Fault cc_slip (tests/faults/cc_slip.patch): the stability row fails at every corner (CI).

The review of the sequencer and the closed-loop gain
---------------------------------------------------

The architecture's review of the sequencer's own verification and build (R28, R31) and of gains
other than 100 (R17, R27). Figures name their run: "CI" is the clean-clone run in the README
(run V), "seq-flow" is ``make seq-flow`` (run W, ``doc/seq_flow.md``), "least-gain" is
``make least-gain`` (run X, ``doc/least_gain.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R31
     - The sequence was stated three ways (clk periods with a static phase, ck periods with none,
       and ready N_READY chopping periods after run), and a cycle-exact compare with en and clk
       rising in one step tests a simulator race.
     - H
     - One statement in clk periods (architecture, block 9). tb/seq_tb.sv's model reads the
       design's own parameters at run time and counts n, the clk rising edges with en high since
       en rose: chop_en from n = 2 + N_BIAS, ck high for odd n - (2 + N_BIAS + N_STATIC) > 0,
       ready from n = 2 + N_BIAS + N_STATIC + N_READY. The design must follow n + c for one c
       through a sequence: c = 0 always, c = -1 or +1 only where en rose within 1 ns before or
       after the edge (the kit's slow Liberty: the reset flop's recovery up to 0.80 ns, removal
       0.03 ns). No rise is in an edge's own time step. A directed sequence at each duty checks
       the stated times: chop_en at t0 + 20 us, first ck rise at t0 + 65 us, ready at t0 + 120 us.
     - seq_bench (failures = 0 over 2872 checks: 77 rises of en, 17 within 1 ns before an edge
       and 26 within 1 ns after; en dropped 18 / 18 / 18 / 23 times in bias, static, chopping and
       ready; clk at 50, 40 and 60 %; trim changed while running and in shutdown). Any output
       change away from a clk rising edge, en or trim fails, and so does a ck half-period other
       than one clk period (431 timed). The planted logic fault ready_early (ready's compare one
       count early) is caught with failures = 313 (CI's faults check). seq_reset: en low from
       time 0 with no initial values, a full sequence, every output checked for x and z after
       en's first fall and at every clk edge (72 checks, unknown_outputs = 0).
   * - R17, R27
     - At gain 1 the loop oscillates, and at some gains and corners the static benches' .op is not
       found; the least stable gain was not stated.
     - M
     - Not a change in the design: the least gain with PM >= 60 deg at every corner is stated in
       the pin table (out) and, later, the datasheet. benches/stability_gain.sp runs the
       stability bench's circuit at gains 1, 2, 5, 10, 20 and 100, with networks of the same
       rhigh units (at gain 1 out wired to inn), by the bench's break and by double injection.
       Every .op is a checked solution: the bench's solver where it holds, else Newton from a
       .nodeset of the nearest gain solved at the same corner (gain 1 at every corner, gain 2 at
       slow and fast, gain 20 at slow), checked by the network's equation, the forcing and the
       break's own DC equation. Least stable gain: 10 (PM 67.9 / 66.5 / 68.1 deg by the break,
       73.3 / 70.2 / 76.0 by double injection); gain 5 misses at slow (46.6 / 57.6 deg); gain 1
       has PM -23.4 / -25.9 / -22.1 deg and a gain margin of -3.7 to -4.1 dB near 2 MHz. A
       unity-gain compensation mode comes after the specification is built.
     - least-gain (doc/least_gain.md, doc/img/loop_least_gain.png); the stability row at gain 100
       (CI) now also checks the break's DC equation.
   * - R28
     - en is asynchronous and clears every flop. The stock flow would time its release as
       recovery and removal against clk, though only the synchroniser's first flop samples a
       changing value.
     - M
     - flow/seq.sdc says what en is. en takes clk with a zero input delay only so that the port
       is constrained. A 20 ns bound with no clock latency replaces that relation: to every
       flop's clear, and through gates to bias_en and trim_q. There is no hold or removal check
       on en. Every other flop's D equals its cleared Q at release, and sync2 resolves sync1. trim
       (static) takes the same bound. Outputs have a 5 ns budget for the level shifter after
       them. The bench drives en at every offset from a clk edge (R31).
     - seq_route, seq_setup, seq_hold (CI; seq-flow: 0 violations, setup 14.09 ns over all paths
       (the en and trim bounds), 4998.55 ns between registers, hold 0.117 ns at fast, 5 % derate
       at slow and fast); seq_bench.

The review of the model and the sequencer after they landed
-----------------------------------------------------------

The architecture's review of the model and the sequencer after they landed (R38 to R48, R51).
Figures name their run: "CI" is the clean-clone run in the README (run Y), "resolution" is
``make model-resolution`` (``doc/model/resolution.md``), "records" is ``make model-records``
(``doc/model/``), "seq-flow" is ``make seq-flow`` (``doc/seq_flow.md``), all with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R38
     - The model's current was the run it was compared at: q = (I - I_leak) / f_ch and
       I = f_ch q + I_leak cancel, and the quadratic passed through the core-alone runs, so a
       model that returns zero passed the 20 pA row. The core alone with bench clocks gave
       -0.17 / +0.29 pA at tt against the whole IP's -0.48 / +0.57 pA.
     - H
     - q = q0 + k_amp (dV - dV_held) + k_cm (V_cm - 1.0 V) per pin, the charge that each period's
       edges leave at the pin (channel charge with the overdrive, gate and junction charge with
       the common mode), fitted by least squares on the core on the IP's own clock path, bias and
       fold (``benches/front_clk_run.sp``: level shifter, clock driver, ampgen, bias, the fold
       with CH2 and CH3, o1 held at its .op level) at codes 0 and 15 and at 0.5 and 1.6 V, and
       judged at 1.0 V and code 8, which it never sees. The fold was the missing part (failures
       list, entry 56). At tt the model reads -0.448 / +0.540 pA, its own block at the held
       point -0.445 / +0.540, the whole IP -0.481 / +0.571 (resolution). A project row holds
       abs(model - IP) to the floor plus 25 % of abs(IP), worse pin, at every corner; the
       planted model fault (2 f_ch q for f_ch q) fails it.
     - model_agree (CI, every corner: 0.119 / 0.049 / 0.235 at tt / slow / fast, floor 0.153 pA; the fault reads 1.60 at tt); fault model_slip (CI); doc/model/resolution.md
       (the fit's residuals, the held block run); tests/test_model.py (the plane fit predicts a
       point it was not fitted on, refuses runs on one line or one common mode).
   * - R39
     - The voltage-drop reading counted the pin current twice: -3.085 pA against the whole IP's
       -2.749 pA.
     - M
     - One sign convention, the procedure's (the current out of the pin, as the reference's
       section 4.2 takes it): the reading is the pin's drop, -I R_m, plus the intrinsic offset's
       change, over R_m, both from the core alone's runs. The model reads -2.745 pA at tt.
     - tests/test_model.py: a pure pin current reads -I through the procedure and through the
       model; doc/model/agree_vdrop.md (records).
   * - R40
     - chop_en's kick was metered at the pin (C_s sits behind R_s), the same kick served every
       electrode, and C_s was typed from its area.
     - M
     - The kick is read at the electrode's node, from its decay at 25 and 45 us after chop_en
       (where the first chopping edge comes), once with the bench's 5 pF from the pad and once
       with 50 pF; the charge shares with the gate side as Q = Q_inf C / (C + C_x) between the
       two. C_s is the sum of the kit's cmim capacitances on the filtered input, read at the
       .op, and the extracted wiring to vssa: 5.086 pF at tt. The decays read 14.8 and 59.7 us
       against 15.1 and 60.1 us of R_m (C_m + C_p + C_s) at tt.
     - doc/model/agree_wakeup.md (records: the whole IP at 20 pF and 35 pF from the pad, which
       the kick runs were not fitted on, with the N_READY each needs); tests/test_model.py.
   * - R41
     - The error budget understated the spreads (9.42 pA against 13.77; 5.78 uV against 12.9),
       its offset figures were typed in, and the current's offset term used sqrt(2) sigma where
       the pins are anti-correlated.
     - M
     - The budget reads the recorded spreads, make iin-mc's (doc/iin_mc.md) and make offset-mc's
       (doc/offset_mc.md), where the model's own mismatch is incomplete, and says so; the
       current's offset term is 10 kOhm times 4 abs(S_own - S_other).
     - doc/model/budget.md (records); tests/test_model.py (the difference sigma).
   * - R42
     - The sequencer's bench read the design's parameters and checked 1 ps after each event with
       exact times: 3746 false failures on the netlist at slow.
     - M
     - The bench takes N_BIAS, N_STATIC, N_READY as its own parameters and checks on a strobe
       20 ns after each event with windows. The flow's final netlist runs through it and the
       reset test with the flow's SDF at slow and fast (Icarus with the kit's cell models;
       OpenSTA's COND operators rewritten for Icarus in the work copy).
     - seq_net_bench, seq_net_reset (CI: 0 and 0 at slow and fast); seq_bench.
   * - R43
     - Reset-to-Q arcs were untimed, and the printed setup figure was a port bound.
     - M
     - Clear arcs enabled before the flow's final reports; output delays on the clocked outputs
       only; the asynchronous bound's slack printed as its own figure.
     - seq_async (CI: 13.53 ns), seq_setup (from registers), seq_hold.
   * - R44
     - The reset test passed only through en's x-to-0 edge at time 0; unreset flops went unseen.
     - M
     - The flops clear on en's level (failures list, entry 52); the test starts with en low
       and clk stopped and checks every flop, on the RTL and on the netlist.
     - seq_reset, seq_net_reset (CI).
   * - R45
     - Directed times were the defaults'; N_BIAS = 0 built and never raised chop_en.
     - L
     - Directed times from the parameters; seq.sv stops at elaboration with N_BIAS < 1 (Icarus
       and slang both stop on it); a second set (N_READY 20) runs in the bench.
     - seq_bench (CI: both sets); fault ready_early (640 failures over the two sets).
   * - R46
     - The sequencer was floorplanned as a chip: 20,733 um2 with a TopMetal ring.
     - M
     - A macro: Metal1 rails, Metal4 straps as its power pins, CORE_UTILIZATION 45.
     - seq_die (CI: 2,099 um2), seq_route.
   * - R47
     - The output carries a 100 kHz triangle of up to about 190 mV at gain 100 over mismatch,
       which no period-averaged row sees.
     - H
     - The offset bench prints each sample's peak-to-peak ripple and its 100 kHz component over
       its window, for the datasheet that comes next; the ripple-reduction loop comes after.
     - The offset bench's figures (CI, 30 samples: 6.7 to 290 mV peak to peak, mean 104 and sigma
       67 mV; 100 kHz component 2.7 to 126 mV); doc/offset_mc.md (10 samples, make offset-mc).
   * - R48
     - CI's budget was stated three ways while CI printed 343.1 CPU-min.
     - H
     - One figure, ngspice <= 330 CPU-min as CI prints it, with the flow's and Icarus's wall time
       beside it. ngspice's analysis time, which CI adds up, is elapsed time: with more ngspice runs than cores it grew (a deck read 31 s alone, 57 s with 12 at once), so the command benches run one deck at a time; the wake-up benches stop at 340 us and the iin, trim and iin_mc meters start earlier, each where a record shows the figure unmoved. Run Y: 237.7 CPU-min with the new model bench and its fault (was 337.0 in run V), the flow 46 s and Icarus 0.2 s of wall time.
     - CI's last lines (tools/bench_times.py).
   * - R51
     - A floor of 0.1 pA on a current under 0.75 pA is near the comparison's own resolution.
     - M
     - The floor is the larger of 0.1 pA and three times the comparison's resolution, the model's
       and the whole IP's moves added when their tolerances are halved: 0.051 pA at slow, so a floor of 0.153 pA.
     - doc/model/resolution.md (resolution), read by the model bench.

The schematics and the datasheet
--------------------------------

The architecture's review of the views that the IP ships with (R30, R35, R37, R52), with R19,
which they close. "equiv" is ``make redraw-equiv`` (``doc/redraw_equiv.md``); "CI" is the
clean-clone run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R30
     - R19 stands: four leaf schematics come from a generator and all eight are label grids, and
       most files open with long summaries.
     - L
     - The generator and its device lists are gone. Each leaf's ``.sch`` is drawn with wires inside
       each stage and labels at ports, bias lines and between stages, the reason for each size beside
       its device. File openings and comments trimmed to the specification's style, with no change
       of code (each file compared with the commit before, comments and docstrings taken out).
     - equiv; the unit test that every leaf has wires and no multiplier; LVS of the drawn core
       (run AA); CI figures unchanged but for the input current's numerical moves (R52).
   * - R35
     - A text compare of the redrawn netlists fails a correct redraw, since wired nets get new names.
     - M
     - netgen compares each leaf's old and new netlist as circuits with the kit's setup, and the
       port line, the devices' order and sizes, and the nets that benches name are compared beside it.
     - equiv: every leaf equal.
   * - R37
     - ready is a count set for the bench's electrode; a larger source time constant settles after it.
     - M
     - ready stays a count. The datasheet gives, from the model's wake-up record checked against
       whole-IP runs, the largest source time constant that the default count serves at every corner
       (30.6 us) and the N_READY that larger ones need, with the model's one-period miss at 35 pF.
     - doc/model/wakeup_rc.md, doc/model/agree_wakeup.md; the datasheet's wake-up table.
   * - R52
     - If the kit draws mismatch in netlist order, a redraw moves every fixed-seed sample.
     - L
     - The redraw keeps every device's instance line in its old order, so the netlists list the
       devices in the same order with the same sizes and the samples do not move.
     - equiv (devices in order: same); run AA: the mismatch rows read run Y's samples (inp
       -11.008 ... 12.521 against -11.01 ... 12.52 pA, the offset 2.23 ... 12.90 uV as before).
       The input-current rows moved by up to 0.022 pA with the nets' new names alone (ngspice's
       node order), within the benches' resolution (failures list, entry 62).

The run of R9's check
---------------------

Run once with ``make r9-check`` (``signoff sim signoff/gwalen.toml stability noise --corner tt
--at force_gb=1``), output kept in ``doc/r9_check.txt``. With gb forced low instead of ga, the
input chopper sits in phase B while CH2/CH3 rest in phase A, and the first stage's sign is
inverted. Both benches then give no figure, as they must:

- noise: out at .op is 3.23 V (the rail), the closed-loop gain at 1 kHz is -0.109, so the deck's
  negative-feedback check refuses vn_nv;
- stability: the loop gain never crosses 0 dB, its crossover and phase measures find nothing, and
  pm_deg is not printed.

With ga forced (the product's static phase) the same benches give pm_deg = 87.7 and vn_nv = 25.5
at tt (signoff sim, schematic, in the work on the rest state). The check was run again after the
static benches' last change (their .op solved with no .nodeset by gmin stepping from the start, to
reltol 1e-6, and checked as a solution); with gb forced noise's out at .op is 3.23 V and its
closed-loop gain -0.109 (doc/r9_check.txt), and stability's loop gain never crosses 0 dB.

The wake-up at the bottom of the output range
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 4 32 27

   * - #
     - Failing case
     - Sev.
     - Fix in the design
     - Test or run that covers it
   * - R55
     - At 0.5 V and slow, PMOS rest devices gated from 0 V cannot release ga: the static phase opens.
     - M
     - NMOS beside MR1, MR2 and MR5 (MR8-MR10).
     - wakeup_low row; make wakeup-range.
   * - R56
     - The datasheet said ready means settled and gave the wake-up figure without its conditions;
       at 0.3 V output ready rises with no margin.
     - M
     - ready described as a count; each figure names its common mode and output.
     - datasheet; run AB.
