# Design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Figures are from the schematic
(kind-models configuration) unless stated.

## Issue: the whole circuit on transistors (first cut)

1. **Input current about 1 nA at inp, with no zero across the clock amplitude** (the core alone
   with ideal clock and bias sources, a run outside the benches; tt, V_cm 1.0 V: -0.45 nA at
   vamp 1.4 V to -1.36 nA at 2.6 V; I(inn) = -I(inp)).
   Cause: each input switch's channel charge splits at turn-off between its two terminals by their
   impedances. The switches on inp see the electrode's capacitance (low impedance at the edge), the
   switches on inn the feedback network's resistance (2.5 kOhm); the pair's gate nodes g1, g2 then
   carry the difference from inn to inp every period. Fix: R_s (rppd, ~4 kOhm) and C_s (cmim, 5 pF)
   on each input inside chop_in, so both switch pairs see the same local capacitance at the edge
   (R_s C_s = 20 ns against 1-3 ns edges). Result: -16 to -39 pA with 10 ns edges, -7 to -10 pA
   with 1-3 ns edges (the same kind of run); it costs about 8 nV/rtHz of noise and adds 5 pF to
   the electrode.
   In the whole circuit I(inp) then runs from +2.0 pA (code 0) to -1.1 pA (code 15) at typical and
   crosses zero at code 11, the committed code (trim sweep, doc/trim_sweep.md).

2. **Stability and noise benches: no operating point.** Cause: in the static phase the gate node
   that is not forced (gb) floats; the cross-coupled clamps then leave ga half-way and the
   constant-gm bias has a zero-current solution that Newton's steps fall into. Fix: force both gate
   nodes through 1 GOhm noiseless resistors (ga to V_cm - dV, gb to V_cm) and give the .op a start
   near the bias's running state (.nodeset on the bias lines).

3. **Whole-circuit transient: no operating point (all nodes NaN).** Cause: in shutdown the IP's
   gates and wells float by design and the co-simulated logic holds both outputs of each pair low at
   the .op, so the DC solution is not unique. Fix: the transient benches start with `uic` from a
   power-up (supplies ramped over 2 us) and set the slow nodes (electrode, network, chopper nodes)
   by .ic to where a long shutdown at V_cm leaves them.

4. **Whole-circuit transient too slow** (70 us took 64 s; 3,500 time points a chopping period, steps
   down to 1 fs). Cause: ngspice cuts the truncation-error tolerance to 1 when XSPICE devices are
   present (the co-simulated sequencer), and abstol 1 pA, vntol 1 uV, chgtol 1e-17 C were tighter
   than needed. Fix: xtrtol 7, abstol 10 pA, vntol 10 uV, chgtol 1 fC, reltol kept at 1e-4, at most
   100 ns a step: 2.4 times faster; the iin bench keeps a make target that halves the tolerances.

5. **Gain error -0.57 % at typical** (closed bench, tt: input error +46 uV at out 1.5 V and +97 uV
   at out 0.5 V, with a 1 Ohm source too, so not the input current). Cause: the output choppers sit
   at the cascode drains and were make-before-break with a 37 ns overlap: each overlap bridged o1 to
   the mirror's diode node x, a switched conductance of about 0.3 uS at o1 that cut the chopped
   first stage's gain to about 54 dB. Fix: CH2/CH3 break-before-make by ~1.6 ns (a NOR pair with
   delayed cross-feedback in clkdrv, switching at G/4 inside the input chopper's gap); the cascode
   drains n1, n2, m1, m2 then float for 1.6 ns only (about 0.1 V at 5 uA into ~60 fF).

6. **Static benches lost their operating point again at some corners** (first whole sign-off run:
   noise at tt converged to out = 0.48 V through ngspice's transient fallback; stability at tt and
   slow found no .op), once the committed trim code moved from 8 to 11. Cause: the nodesets on the
   bias lines alone left the high-gain loop's internal nodes to Newton's first steps. Fix: nodesets
   on o1 and the mirror's node x (vdda - 1.1 V) and up to 500 .op iterations (itl1); both benches
   then give figures at the three corners.

7. **Start-up bench refused the slow corner** (final supply current 94.7 uA against an expected
   108 +- 10 %). Cause: the expected currents were an estimate from the block budgets that left out
   the real unit currents (4.74 uA at slow). Fix: the expected values are the currents that the
   first whole run measured at each corner (102.1 / 94.7 / 112.9 uA), so a bias that is off, stuck
   or 10 % away from its unit current is still refused.

8. **CI run: noise at typical found no .op, shutdown at fast stopped at 0.76 us** (the first clean-clone
   CI run; both had passed in the runs before, with the same decks and an unchanged circuit but for
   a cmim's plate order in bias and one wire load). Cause: ngspice's convergence on this circuit is
   sensitive to small changes (a matrix entry, a node's order): the static .op has no unique easy
   path (the bias's two solutions, the floating chopper gates), and during the 2 us power-up ramp
   the time step collapsed (1e-19 s) at the enable shifter's latch node. Fix: the noise bench hangs
   the network on out through a 1 nH short (the stability bench's topology) and allows 5000 .op
   iterations; the shutdown bench ramps the supplies over 5 us. Each was run at every corner it
   serves before the next CI run. This fragility stays a risk for every bench until the corners
   issue makes the .op robust (a defined state for every node in shutdown and at rest).

## Failures met inside the blocks (each block's own bench)

9. **lshift pull-down margin** (R7 crossing: ss, -40 C, vdda 3.6 V, vddd 1.08 V): 2u pull-downs gave
   2.24x the cross-coupled PMOS, short of the 2x margin's intent at sf. Fix: 4u pull-downs, 3.9x.
10. **lshift skew 1.5 ns**: the first output inverter switched at mid-rail on the slow rise of the
   internal node. Fix: a low switching point (1.5u PMOS, 4u NMOS): 0.04-0.49 ns.
11. **clkdrv gap 92 ns at typical** (slow would pass 100 ns). Fix: shorter delay-line resistors
   (91/182 um): 59-84 ns over the corners.
12. **bias current spread -25 % / +36 % over corners** with a plain constant-gm core (its units in
   strong inversion follow 1/(mu R^2)), which would push the supply current over 160 uA at fast.
   Fix: a level-shift diode in the core (I R = V_GS(MN1) + V_GS(MN3) - V_GS(MN2)): -4 % / +5 %.
13. **ampgen dead** (vamp 0.07 V): the enable switches' gates were on en instead of en_b. Fixed.
14. **ampgen droop**: a 4 pF reservoir droops 150 mV under 0.6 pC edges; 16.2 pF keeps it under 50 mV.
15. **Sequencer's bias_en never rose in co-simulation**: an output that is only an alias of an input
    (`assign bias_en = en`) never fires the co-simulator's value-change callback. Fix: a net of its
    own (two inversions).
16. **ngspice control scripts**: `<` and `>` inside `let`/`if` are read as redirection (use lt, gt);
    a `let` after one analysis is lost at the next (name it with its plot, op1.x); a failed `meas`
    keeps its old value (preset, or check it); brace expressions in `.option` fail to parse.

## Issue: input current over mismatch, the inn current and the trim's choice

17. **Input current spread over mismatch, sigma about 22 pA at each pin** (first cut, whole IP, 8
    fixed-seed samples at typical; R14). Cause: the switches' channel charge. At each opening a part
    of a switch's charge stays on the pair's gate node and goes to the other input at the next
    phase, so an inp switch that carries more charge than its inn twin pumps the difference across.
    The kit draws each device's channel length with 3 nm of sigma whatever its size, 0.67 % of
    0.45 um, and that term alone moved 7.6 pA per sigma for one 8 um switch; threshold, width,
    clamps, capacitors, resistors and the pair moved under 0.5 pA (core bench, make
    iin-mechanism, doc/iin_mechanism.md). Fix: each switch four separate 1 um units (4 um in all,
    the least width that keeps R_on <= 3 kOhm from dV = 1.45 V at every corner), so the error charge
    Cox W (dV - V_T) dL halves and four draws of dL average: sigma 15.2 -> 4.0 pA at each pin (core
    alone, 30 samples) and 4.6 pA (whole IP, 30 samples, code 8; doc/iin_mc.md). The noise floor at
    fast rose from 27.5 to 28.2 nV/rtHz with the switches' higher R_on.
18. **The iin bench read -18 to -22 pA at inn, and 4.6 pA less with its tolerances halved.** Cause:
    the bench averaged the sampled 0 V ammeter current by trapezoids, while ngspice integrated the
    circuit with gear: under gear with changing steps the capacitors' currents do not add up to their
    charge by the trapezoid rule, and the chopper's edge spikes (about 185 fC a gate an edge) made
    that error -20 pA at inn and +1.9 pA at inp (typical, 1.0 V, code 11). Fix: a charge meter at each
    pin (the ammeter's current copied into 10 fF, integrated by ngspice with the circuit's own formula
    and steps), read between chopping edges over whole periods and checked at inp against the
    electrode's own current. The true current is +1.8 pA at inn and -1.8 pA at inp, differential (the
    chopper hands the pair's gate capacitance between the inputs), and moves 0.03 pA with the
    tolerances halved (doc/inn_trace.md, doc/iin_tolerance.md, both from the schematic).
19. **ampgen range unbounded over the corners** (R20; first cut, ampgen_blk at tt/slow/fast): code 0
    gave 1.13 V at fast (below the 1.56 V that keeps R_on <= 3 kOhm) while slow passed vdda - 0.3 V
    from code 10 and saturated its follower source; no code range met both bounds. Cause: vamp =
    m*|VGS(replica)| + |VGS(follower)| with m = 1.2..3.2, so 2.2 to 4.2 |V_GS| tracked |V_T| and vamp
    at a code was 1.47x higher at slow than at fast. Fix: the replica (four switch units) becomes a
    diode at the foot of a current-fed rppd string (m = 1) and the code picks a string tap: vamp =
    |VGS(MFO)| + |VGS(MR)| + I*R, the follower at 5 uA/um. I*R follows the bias's own I*R_rppd
    (+-5 %), so the bench now takes vbp from the bias block (an ideal 5 uA would give +-9 %).
    Result (block bench, schematic): code 0 >= 1.610 V, code 15 <= 2.649 V at every corner and at
    the 3.0 V fast / 3.6 V slow crossings, 36 mV steps at typical.
20. **Trim code 11 chosen by integration error** (R20). Cause: the first cut's sweep crossed zero
    at code 11 only through the estimator's error (entry 18). With the charge meters the whole IP's
    worse-pin current rises 0.02 pA a code (0.84 to 1.12 pA), flatter than the trim bench's
    0.1 pA resolution. Fix: no code is chosen from it; the untrimmed code 8 is held and the trim row
    stands pending with three attempts (doc/attempts/trim-1.md to trim-3.md). The trim bench now gives a figure
    only at a resolved minimum of the worse pin's current.
21. **Noise bench found no .op at fast with the new switches** (signoff sim noise --corner fast:
    gmin and source stepping and the transient .op all failed, NaN at every node). Cause, as far as
    the runs show (not traced further): the static benches held ga and gb through 1 GOhm only, so
    their level rested on the switches' and clamps' leakage, which is largest at fast and 85 C;
    with the sixteen switch units Newton's steps lost it (the same deck converged with the first
    cut's switches, and with 10 or 100 MOhm forcing). A .nodeset of
    vamp passed at code 11 and failed again at code 8. Fix: the forcing resistors are 10 MOhm,
    noiseless; noise and stability converge at the three corners without a vamp nodeset, and the
    noise figure moves by 0.02 nV/rtHz. The static .op stays fragile until the rest state is
    defined (R15, the next issue).
22. **R9 check failed: the noise bench gave a figure with gb forced** (make r9-check, typical,
    while the vamp nodeset of entry 21 was in). Cause: the .op settled on the positive-feedback
    loop's balance point, where out sits at V_cm and the closed-loop gain's magnitude is 100, the
    two things the bench checked. Fix: the bench also requires the closed loop's phase to lag at
    10 kHz (a right-half-plane pole leads); with gb forced it now gives no figure (out at the rail
    once the forcing resistors changed, and the phase check stands for the case where it is not).
23. **Core bench's data refused: "time does not increase"** (core_mech, typical). Cause: at the
    bench pulses' breakpoints ngspice takes steps of a few fs, and wrdata's 10 digits print two
    times alike. Fix: the deck sets numdgt to 15 before wrdata; the reader's check stays.
24. **Start-up bench refused every corner** (clean-clone CI run of this issue: final supply current
    87.7 / 84.2 / 92.2 uA against the expected 102.1 / 94.7 / 112.9 uA). Cause: the expected values
    were measured on the first cut while the static benches held ga through 1 GOhm, which lost it
    to about 2 nA of leakage in the start-up transient: ga rose from -0.6 to 1.38 V, the chopper left
    phase A and out sat at the rail (3.22 V at typical), so stage 2 and the fold ran off their rest
    currents (97.2 uA at typical with the new ampgen). With the 10 MOhm forcing of entry 21, ga stays
    at -0.6 V and out at V_cm at every corner. Fix: the expected currents are those of the correct
    rest state, measured in that run at each corner.


## Issue: clock duty, ready, rest state and wake-up, and the corners closed

25. **Static benches: the .op was accepted at points that are no solution** (noise and stability,
    tt and slow, once the .nodeset lines were taken out; signoff sim noise stability). Cause: with
    ngspice's first plain Newton pass, or with reltol 1e-4, the .op stopped where nA of current
    was missing at the 10 MOhm-forced ga, gb and at cm: out 1.033 V (noise, slow), 2.92 V
    (stability, slow), and the .nodeset solution of the first cut (out 1.077 V at typical) was one
    of them too: a transient started from it moved out to 1.0001 V within 20 us. Fix: the benches
    solve the .op by gmin stepping from the start (noopiter) to reltol 1e-6 and vntol 1 nV, with no
    .nodeset, and check it as a solution before any figure (the network's equation at inn within
    20 uV, the forcing resistors' ends within 1 mV). Every corner then gives out = V_cm + 8..12 uV.
26. **Start-up bench: no first time point at typical** (startup, rest state of R15, supplies at
    full value at t = 0 with uic). Cause: every node at 0 V under a 3.3 V supply at the first step.
    Fix: the start-up bench ramps vdda from 0 over 2 us with en low, as the pins' power-up rule asks.
27. **Planted start-up fault not caught: the bias started without its kick** (first try of planted
    fault one: MU2's gate on en_b, so that the start-up's kick path is open; startup bench, tt).
    The bias started anyway (87.7 uA, 0.56 us) in the bench's power-up, so the slip was invisible
    to the row. Fix: the planted fault is now a start-up that never switches off (MU4's gate on
    vssa), which the row catches at every corner (55.7 / 33.0 / 104.3 uA against the rest state's
    45.8 / 44.0 / 48.2 uA +- 10 %). Whether the bias would stay off without its kick in some
    power-up is shown by no bench: listed in signoff/pending.
28. **Wake-up grew to 124.8 us with the pair's gates on the electrode at rest** (wakeup, tt; rest
    devices tying g1 to inp and g2 to inn through the bias phase). Cause: when the bias starts, the
    pair's gate charge moves by ~0.4 pC; on inp (1 MOhm and ~15 pF) that is +43 mV, which took the
    loop's output to the rail for 20 us and settled with the electrode's 16 us. With both gates on
    the filtered inn instead (the network takes the kick), the first phase A still moved ~12 fC
    into inp (g1 14 mV off inp while out rested at a rail), and the electrode's 16 us tail set
    124.8 us again. Fix: both gates rest on inn while the bias starts; the sequencer then raises
    chop_en two clk periods after its synchroniser with ck held low, so the clock driver holds a
    static phase A: the loop is closed on the electrode and the first move of the gates settles
    through N_STATIC clk periods before ck runs. That gave 114.8 us at typical: g1 still met inp
    14 mV off, since out rested at the low rail (inn = V_cm - 9 mV). Stage 2 is now off until
    chop_en (out high impedance, inn held at V_cm by the network), so g1 meets inp within V_in.
29. **The wake-up bench timed the power-up too** (wakeup, all corners; en 8 us after the supplies'
    ramp). The ramp moves the electrode's node by about -12 mV (the IP's wells and junctions on inp
    start from 0 V and its rest devices come up with the supply), and that settles with the
    electrode's 16 us only, so the bench's figure held the power-up's settling as well as the
    wake-up's. Fix: the wake-up benches raise en 120 us after the ramp (a part in use wakes from a
    settled shutdown); the datasheet states the first enable after a power-up separately. With
    this and entry 28: 94.8 us at every corner, 95.2 us with en just before a clk edge (slow).
30. **Stability bench: broken .ac at slow after stage 2's load switch went in** (pm_deg 167.6,
    loop gain rising above 10 kHz). Cause: the switch, 8u/0.45u, fully on at V_DS ~ 12 mV and
    -40 C, gives an .ac response that is no circuit's (removing it, or 16u/1u or 4u/0.45u, restore
    87.5 deg). Fix: 16u/1u, 0.3 kOhm on as before.
31. **Static benches at two crossings: the .op is refused** (make crossings, outside CI): noise at
    ss -40 C 3.6 V (out 1.071 V, 35 mV across a forcing resistor) and stability at ss with bcs
    passives (out 2.90 V, 12 mV). The solution check refuses both, as it must; gmin stepping found
    no true solution there. Not fixed: listed in signoff/pending.
32. **iin bench stopped during the power-up** (clean-clone CI runs of this work: "timestep too
    small" at 0.73 us at fast, 1.6 V, at the bias_en shifter's latch; with vddd ramped before vdda,
    at the first step at typical, 0.5 V, and at 2.4 us at slow, 1.6 V). Cause: the transient started
    with uic from an unsolved state, and with some orders and tolerances the first step or a
    shifter's latch during the ramp could not be solved; the truncation tolerance at 1 passed but
    cost 1.6x the time. Fix: the whole-IP transients start from an operating point at t = 0 (both
    supplies at 0 V, the .ic values held during it), with both supplies ramping together; every
    bench's first 8 us then ran at every corner and common mode (the CI run's decks, rerun by hand).
33. **The planted start-up fault was no catch** (same CI run: "no item of spec:startup went from pass
    to fail"). Cause: the start-up bench refused a figure when the current was off its expected
    value, and signoff counts a run with no figure as a crash, not a fail. Fix: the bench prints
    t_bias_us = 1e6 (the bias never reached its operating point), which the row fails with a figure.
34. **The inn_trace bench could no longer run** (its decks written alone, without ngspice, at
    commit 3a39e3b, while listing front as one cell). Cause: it edits the iin deck's transient line, and still looked
    for `tran 10n 300u 0 100n uic` after entry 32 took uic out of that deck, so it stopped before
    simulating ("the iin deck no longer has one line matching"). Fix: it matches the line without
    uic (its runs then start from the same operating point as the iin bench's); it also refuses,
    with that reason, a netlist with no chop_in (the extracted front), since it meters the
    schematic's devices.
35. **The first extracted core read 46.3 pA** (core_iin at tt on the extracted front, against 1.16 pA
    on its schematic; inp +46.3, inn -46.2 pA). Cause: gb's Metal5 run from C2 passed 2 um above
    the pair's upper gate track, which was g2 in both rows, and gb's Metal4 runs passed 2 um outside
    g1's and g2's: gb coupled 0.26 fF more into g2 than into g1. A clock that couples unequally into
    the two gates hands charge from one input to the other each period (the charge put on g2 at
    gb's edges leaves through the other input's switch in the next phase). The dummies' cm riser
    also ran 0.3 um beside g1's Metal4. Fix: the gate tracks change order between the pair's rows,
    gb's Metal5 run sits 20 um above them and its Metal4 runs 6 um outside g1's and g2's, and the
    dummies' cm riser moved to their outer stripe. gb now couples 0.651 / 0.669 fF into g1 / g2
    (ga 0.176 / 0.172), and core_iin reads 2.60 / 2.96 / 2.20 pA (tt / slow / fast, extracted).
36. **KLayout's deck refused the drawn R_sense** (pSD.b and EXTB.b, 0.31 um: two notches at its
    terminals). Cause: the kit's rhigh PCell with its segments 0.4 um apart leaves 0.04 um between
    a terminal's implant and the first bend's. Fix: segments 0.8 um apart, each 28.35 um long so
    that the extracted length stays the schematic's 360 um (Magic reads 1.8 um more a bend).
37. **Latch-up rules LU.a and LU.b on the first drawing**: the middle of the pair's well lay more
    than 20 um from a well tie, and MR6, MR7 (the only n+ outside a well) more than 20 um from a
    substrate tie. Fix: a well-tie strip between the pair's two rows, and a substrate-tie strip
    under MR6 and MR7 on the vssa line.
38. **Noise at slow gave no figure on the extracted core** (clean-clone CI run of this work, commit
    b87dd9a: "the .op is no solution", 38.5 mV across ga's forcing resistor, 91 uV of error in the
    network's equation). Cause: at reltol 1e-6 gmin stepping and source stepping both gave up on
    the extracted netlist at ss, -40 C, 3.0 V, and ngspice's transient fallback (10 us) ended short
    of the operating point; the deck's solution check refused it, as it must. Fix: reltol 1e-5,
    where dynamic gmin stepping completes at all three corners and the point passes the check
    (21.91 / 25.45 / 28.14 nV/rtHz, slow / tt / fast, against 21.94 / 25.48 / 28.2 on the
    schematic); at reltol 1e-4 the first version of this bench had accepted false points.
39. **The planted start-up fault crashed instead of failing at slow** (same CI run: "timestep too
    small" at 0.41 us, during the supply ramp, on the extracted core). Cause: the start-up bench
    still began with uic from an unsolved state, as the whole-IP benches did before entry 32.
    Fix: it starts from an operating point at t = 0 with vdda at 0 V (vdda's dc value in
    rig_static follows the ramp's start when rest = 1), the .ic values held during it; the
    faulty copy then fails the row with a figure at all three corners (t_bias_us = 1e6; final
    current 33.0 / 55.7 / 104.3 uA against 44.0 / 45.8 / 48.2 expected, slow / tt / fast), and
    the design gives 0.63 / 0.52 / 0.46 us.

## Issue: the drawn core's gate nodes matched, the trim row settled, CI within its budget

40. **The drawn core's clock gates coupled unequally into the pair's gates** (design review R36;
    extraction of the first drawing: gb 0.651 / 0.669 fF into g1 / g2, ga 0.176 / 0.172 fF; core
    alone 2.60 / 2.96 / 2.20 pA, whole IP 2.96 / 3.32 / 2.58 pA, tt / slow / fast). Cause: gb's
    feed from C2 ran along Metal5 to x = +-30 and up on Metal4 6 um outside g1's and g2's Metal4
    runs for 45 um, crossed them on Metal5, and gb's track crossed them under the switch row;
    ga's feed runs 9 um up the axis and crosses neither. Deleting pieces of the drawing one at a
    time and extracting each showed the shares: the two Metal4 runs about 0.4 fF each gate, the
    Metal5 crossing 0.09 fF, the track's crossing 0.05 fF. Fix (layout/front.tcl): gb's feed
    turns up at x = +-10.8, between switch units 2 and 3, 13 um inside g1's and g2's runs, and its
    track stops short of them as ga's does: gb 0.115 / 0.115 fF, ga unchanged; the core alone
    reads 0.28 / 0.22 / 0.44 pA (signoff sim signoff/front.toml core, each corner). gb keeps about
    9 fF more load than ga (its feed passes C1; equalising it would add 9 fF to ga and cut its
    swing for nothing; R36 found the load worth under 0.01 pA). The remaining difference between
    ga and gb (0.06 fF into each gate, from ga's track lying next to the switch row) was tried
    away in the extracted netlist (0.061 and 0.058 fF added from gb to g1 and g2): the core at tt
    then read -0.69 / +0.85 pA against -0.17 / +0.28 pA, so the drawing's other asymmetries
    between the two inputs (g1 to ip 3.36 fF against g2 to in 3.74 fF, and the like) now set the
    residue; they were not traced further. The planted layout fault was re-aimed: gb's right
    Metal4 run drawn at x = 23.0 with its feed, 0.6 um from g2's run; it reads 494 to 643 pA.
41. **The chopping clock had edges about 10 ns late in the whole-IP benches** (make
    offset-window, this work: a sample's period-averaged offset rose by up to 1.2 uV for one
    period after ck edges at 135 and 155 us, with both windows of 40 us around them moving by
    0.1 to 0.4 uV; halving the tolerances moved the same periods by 0.014 uV, so it is no
    tolerance effect). Cause: ck's edges at 135.0106 and 155.0106 us against 135.0013 us for the
    others (rising and falling edges of the level-shifted ck_h, sample 1): the co-simulated
    sequencer sees clk's rising edge when ngspice's analog step passes it, and at those two edges
    the step was about 9 ns long, so ck toggled late; each late edge gives one period a duty
    error of about 0.1 %, which passes the pair's offset through (design review R12). In silicon
    the flop's delay is fixed. Not fixed: the offset figures of every bench carry this error,
    up to about 0.4 uV a sample over a 40 us window; listed in signoff/pending (cosim_ck_edges).
    It also kept the offset bench's transient as it was: its window of 110-150 us read within
    0.015 uV of 150-190 us on six samples, but not within the 0.014 uV that halving the
    tolerances moves it, so that cut of design review R29 was not taken.
42. **The model bench's first leakage reading broke the core's transient** (benches/model.py,
    this work: the core alone read 6.8 pA at inp and 50 pA at inn at 0.5 V, 24 and 214 pA at
    1.6 V, against -0.17 and 0.28 pA at 1.0 V). Cause: the pins' leakage was read from an `op`
    put before the core deck's transient; the deck's charge meters are capacitors alone, so that
    .op was singular (gmin and source stepping failed) and its 47 nA "leakage" was no solution;
    the transient after it read the currents above. Fix: no .op in the core deck; the leakage
    comes from an idle run of the same deck (both clock plates held high, every switch off, run
    to 60 us, meters over the last four periods): 0.02 and 0.05 pA at 1.0 V, typical.
43. **The first wake-up model was a period late** (model_fit at tt, this work: 84.8 us against
    the wakeup bench's 74.8 us, run P). It took chop_en's kick (6.2 fC from the electrode, the
    switch units turning on) decaying with R_m (C_m + C_p + C_s) to the first chopping edge,
    where 100 x 6.2 fC / 15 pF x exp(-3) left the first chopping period's average at the band's
    edge. The whole IP's wakeup data show the output back inside the band in that period: the
    first chopping edge gives back part of the kick (the charge into inp at the first two edges
    reads -0.58 and +0.66 fC, the core alone's steady edges -0.62 and +0.62 fC). Fix
    (model/gwalen.py): the electrode's error at the first edge is the kick decayed less the
    charge that the steady edges before it would have left (q_a x + q_b x^2) / (1 - x^2),
    x = exp(-T / 2 tau); the model then reads 74.8 us. A first version of the core's
    demodulation also took phase B's half period for phase A (the window started at a B edge),
    which flipped the residual offset's sign; a unit test on a made-up waveform now holds the
    sign (tests/test_model.py).
44. **The sequencer's first SDC left its ports untimed** (flow/seq.sdc, make seq-flow, this
    work: check_setup listed 5 inputs with no input delay, 10 outputs with no output delay and
    10 unconstrained endpoints). So en to bias_en and trim to trim_q were never timed, and the
    flow's slack covered the register paths only. Fix: en and trim take clk with a zero input
    delay only so that every port is constrained. A 20 ns bound with no clock latency replaces
    that relation, with no hold check: en is asynchronous, and trim is static. Every output has
    a budget for the level shifter after it (5 ns, min 0). The rows now judge the worse corner
    over all paths (setup 14.09 ns, set by those bounds; register paths 4998.55 ns).
45. **Hold at fast was 0.074 ns on sync1 to sync2** (flow with HOLD_SLACK_MARGIN 0.05, this
    work). There is no logic between the synchroniser's two flops, and the flow's slack has
    been seen to differ from sign-off's by up to 25 ps. Fix: HOLD_SLACK_MARGIN 0.1, so the flow
    adds delay there: 0.117 ns after routing (make seq-flow, run W: doc/seq_flow.md).
46. **The flow hung in synthesis under CI's environment** (benches/seq_flow.py, this work: no
    output after "Executing ABC pass" for 240 s, with TERM unset and a long TMPDIR, as CI runs
    it). Cause: yosys-abc stalls in that environment. Fix: flow/run.sh exports TMPDIR=/tmp, and
    the bench makes the flow's work folder under /tmp, outside the project's tree.
47. **The first floorplan's core was 99.8 x 94.5 um** (CORE_AREA 20 20 120 120): the rows are
    3.78 um high and the sites 0.48 um wide, and a core under 100 um has no room for the
    platform's power ring. Fix: die and core on the site grid, with a core of 100.32 x
    102.06 um at least 20 um inside the die. CORE_UTILIZATION is not set, because the stock
    floorplan refuses it beside the two areas; about 7 % of the core is used.
48. **The reset test counted one unknown output on known outputs** (tb/seq_tb.sv, this work:
    unknown_outputs = 1 at 177.5 us, every output printed 0 or 1). Cause: Icarus 13's
    $isunknown misreads a concatenation (it gave 1 for {1'b0, 1'b1}). Fix: the test takes the
    XOR of the concatenation, which is x whenever any bit is x or z.
49. **Low-gain loops read unloaded** (make least-gain, this work: PM 10.1 deg at gain 2, tt, by
    the stability bench's break, against 52.6 deg by double injection). Cause: the break moves
    the network from out to net, so out drives its 10 pF alone; near crossover out's impedance
    is comparable to a low-gain network (5 kOhm at gain 2), and the loop reads too much gain.
    Fix: the record gives double injection (a voltage, then a current, injected at the same
    point) beside the break. The two agree at gain 100 (87.7 against 87.8 deg at tt), and both
    give 10 as the least stable gain.
50. **The static .op at other gains had two kinds of wrong answer** (make least-gain, this
    work). At slow (gains 1, 2, 20), ngspice's transient fallback ran after gmin and source
    stepping failed. It never lets the 1 MH and 1 F of the break settle, and left net near
    0 V with out at 2.94 V: no DC solution. At tt (gain 1) and fast (gains 1 and 2), gmin
    stepping found a second, real DC state of the static fixture: out at 2.7-3.5 V, inn past
    the input range, ga pulled against its 10 MOhm forcing. So R15's single operating point
    does not hold for the static fixture at low gains. Which points fail moves with small
    netlist details. Fix: Newton from a .nodeset of every node of the nearest gain solved at
    the same corner, checked by the same equations and by the break's own DC equation (out =
    net within 20 uV); CI's stability bench now has that break check too (0 uV at gain 100).
51. **The first double-injection deck read PM 360 deg at gain 100, tt** (crossover 224 kHz;
    slow and fast were right). It switched the injection path with a 1e-20 F capacitor into a
    node tied to net by a 0 V source; the cause was not traced further. Fix: the injection
    source sits in series with the break's inductor and only L and C values change, so the DC
    circuit and its .op stay the same; the break then reads 87.679 deg, as CI's bench.
52. **The RTL's flops cleared only on en's edge** (tb/seq_tb.sv's reset test with en low from
    time 0 and clk stopped, this work: every output and flop unknown on the RTL, though the
    kit's cells clear on the level; design review R44). Cause: `always_ff @(negedge en)` sees
    no edge when en starts low. Fix: the flops clear on `clr_n`, driven by `always_comb clr_n
    = en`, which runs once at time zero; the same net in synthesis. The reset test now starts
    with no edge on en and checks the flops as well as the outputs.
53. **The sequencer's bench was bound to the RTL** (design review R42, R45). It read the
    design's counts by hierarchical name, checked 1 ps after each event with exact times and
    used the default counts' directed times, so the flow's netlist with its SDF gave false
    failures at slow and a retuned N_READY failed a correct design. Fix: the bench takes the
    counts as its own parameters, checks on a strobe 20 ns after each event with windows, and
    computes its directed times from the counts; a second set (N_READY 20) runs too.
54. **The flow left en's clear paths untimed, and its setup figure came from a port bound**
    (design review R43). Cause: OpenSTA skips reset-to-Q arcs unless asked, and every output had
    a clk-relative delay. Fix: the clear arcs are enabled before the final reports, output
    delays sit on the clocked outputs only, and the asynchronous bound's slack is its own figure.
55. **The sequencer was floorplanned as a chip** (design review R46: 20,733 um2 for 1,081 um2 of
    cells, and a TopMetal ring over the analog top's upper metals). Fix: a macro grid (Metal1
    rails, Metal4 straps as the power pins) and a core by CORE_UTILIZATION 45: 2,099 um2.
56. **The model's current was the core alone's, and matched nothing it was not fitted on**
    (design review R38). The core alone with bench clocks and its drains held gave -0.17 /
    +0.29 pA at tt against the whole IP's -0.48 / +0.57 pA. The IP's own clock path (level
    shifter, clock driver, ampgen and bias) moved it little (-0.19 / +0.28 pA in a trial run
    with the drains still held); the fold did (-0.45 / +0.53 pA once the pair's drains went
    into the fold with CH2 and CH3 switching, o1 held at its .op level). How the fold moves the
    pins' current was not traced; a likely path is the pair's drains, which CH2's edges move,
    coupled through the pair's gate-drain capacitance to the gates that the switches hand to
    the pins. Fix: the model's block run is the core on the IP's own
    clock path, bias and fold (benches/front_clk_run.sp), fitted at codes 0 and 15 and at 0.5
    and 1.6 V, and judged at 1.0 V and code 8, where it was not fitted. A 2.475 kOhm source in
    place of the electrode gave +0.35 pA at inp: the pin's source impedance at the edges sets
    part of the charge, so the block run keeps the bench's electrode.
57. **chop_en's kick read at 5 us was a mix of fast and slow settling** (the model's kick run,
    this work: the electrode's node decayed with 7.5 us between 2 and 8 us after chop_en, and
    with 13.8 us with 50 pF from the pad, against 15 and 60 us of R_m (C_m + C_p + C_s)). Cause:
    the loop and the filtered inputs settle within a few us after chop_en, and only then does
    the node decay with the electrode alone. Fix: the kick is read from that decay at 25 and
    45 us (where the first chopping edge comes): 14.8 and 59.7 us, as the electrodes' own.
58. **CI's printed ngspice time was elapsed time, not CPU time** (this work, design review R48).
    ngspice's `rusage all` prints "Total analysis time", which on this build counts elapsed time:
    a front_clk deck cut to 90 us read 31.3 s alone and with 4 or 6 copies at once, 37.8 s with
    8 and 56.9 s with 12 on the 8 cores (user time 33 s). signoff runs several benches at once and
    the command benches ran three or four decks each beside them, so the figure that CI adds up grew
    with the machine's load (identical iin_mc runs had read 246 to 500 s). Fix: the command benches
    that CI runs (iin, trim, model) run their decks one after another, so that fewer ngspice runs
    share the cores; CI's figure keeps its name and meaning (the sum of ngspice's analysis times).
59. **The first wake-up cut moved the final value more than halving the tolerances did** (make
    wakeup-window: to 300 us the final value moved 3.1 uV at tt against 2.2 uV; to 320 us, 1.55 uV
    at fast against 1.51 uV). Fix: the bench stops at 340 us, within the tolerances' move at every
    corner and at slow with en before a clk edge.
60. **A shorter closed-loop timeline moved the gain error by twelve times its tolerances' move**
    (make closed-window: 0.00036 % against 0.00003 %): the gain error is set by how far each level
    has settled, not by the tolerances. Fix: none; the closed bench keeps its timeline.
61. **The first ripple DFT gave a figure from a run that ended before its window** (offset bench):
    ngspice clamps a vector's index range silently and `meas pp` takes whatever data there is.
    Fix: a length check before the DFT. `ripple_pp_mv` also printed empty after `linearize`,
    since a vector belongs to its plot: the value is carried in a `set` variable first.
62. **The redrawn schematics moved the input-current figures by up to 0.02 pA although the circuit
    is the same** (run AA against run Y: iin at slow 0.744 → 0.766 pA, its slope 0.134 → 0.19 pA/V;
    core_iin 0.275 / 0.223 / 0.443 → 0.288 / 0.214 / 0.464 pA). netgen finds every leaf the same
    circuit with its devices in the same order (make redraw-equiv), and the mismatch rows' samples
    did not move. Nets drawn as wires get new names, which changes ngspice's node order and so its
    numerical path through the transient. Shown on the core bench at tt: the redrawn tree gives
    0.288 pA, the same tree with the old netlists (old net names) 0.275 pA; the iin bench at slow on
    commit 1a11bcb, rerun, reads 0.744 pA again, so the runs are repeatable. The moves are within what
    halving the benches' tolerances moves them (0.03 pA, doc/iin_window.md). Fix: none needed;
    the figures are quoted from run AA, and a figure under about 0.03 pA apart is not a difference.

## Issue: wake-up at the bottom of the output range

63. **Wake-up missed 150 us at slow with the output at the bottom of its range** (wakeup_low: 0.5 V
    common mode, output settling to 0.3 V, en just after a clk edge; extracted core: 124.8 / 164.8 /
    134.8 us at tt / slow / fast, ready 5 / 45 / 15 us before the output settled). The wake-up
    benches had run 1.0 V common mode alone, where the 0.1 % band is five times wider. Cause: the
    rest devices were PMOS with their gates at 0 V, so their drive was V_cm alone, about 0.4 V
    under threshold at 0.5 V and slow. When chop_en rose, MR5 could not pull gr up to cm: gr was
    coupled to -0.48 V and stayed below 0 V, so MR3 stayed on and drained ga from cm - dV back to
    cm within about 25 us of the static phase. The input switches opened, the pair's gates floated,
    the output wandered between 0.0 and 0.9 V, and when ck started the gates' difference went to
    the electrode, which settled with its 16 us: 13 mV off at the output, 0.32 mV still at 154.8 us.
    MR1 and MR2 were as weak at rest: the bias start's kick left g1 14 mV off in at chop_en.
    Attempts (a signoff sim run of the drawn core with devices added to its extracted netlist, each
    at 0.5 V and the three corners):
    - an NMOS beside MR5 alone: slow 104.8 us, but tt and fast unchanged (124.8 and 134.8 us, ready
      still early), their tail the electrode's settling from chop_en;
    - NMOS beside MR1, MR2 and MR5, 1 um / 0.45 um: 94.8 / 114.8 / 114.8 us;
    - the same with 0.3 um NMOS beside MR1 and MR2: 104.8 / 114.8 / 114.8 us (their channel charge
      is not what is left).

    Fix (chop_in, schematic and layout): MR8 beside MR5 and MR9, MR10 beside MR1, MR2, hv NMOS of
    the switch unit's size with their gates on the complement, so each rest device is a
    transmission gate whose drive does not fall with the common mode. What is left at the bottom of
    the range is the switches' own channel charge at chop_en (about 7 fC from the electrode) and the
    first chopping edge's, each settling with the electrode's time constant. At 1.0 V and slow the
    first chopping period now ends just outside the 1.5 mV band, so the wakeup row moved from 74.8
    to 84.8 us (1.514 mV off) and wakeup_early from 75.2 to 85.2 us (1.57 mV off), run AC.
64. **The start-up bench stopped at slow after MR8-MR10 went in** (the first clean-clone CI run of
    this work: "Timestep too small" at 0.41 us, during the supplies' ramp). Cause: the static
    fixture held chop_en_b at vdd from time 0 while vdda ramped from 0 V, so MR9's and MR10's gates
    sat up to 3 V above the supply that a level shifter would give them. Fix (rig_static.spice):
    chop_en_b ramps with vdda, as the level shifter's output does; the start-up row reads 0.52 /
    0.63 / 0.46 us as before, and its planted fault is still caught at every corner (signoff sim on
    a patched copy, this work).
