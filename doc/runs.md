# Runs and what they showed

The runs that the README's and the datasheet's figures name, and the notes that came with them.

Every whole-IP figure below comes from ngspice through `signoff` (configuration of kind models)
with the **input core (front) extracted from its layout** (capacitance only) and every other leaf
from its **schematic** (xschem netlists; no other block is drawn yet); the core_iin row is the
extracted core alone. The model row compares the model (fitted at each corner from block runs
that its bench makes) with one whole-IP run; the model's own records are in `doc/model.md`. The
core is the second drawing:
gb's feed from C2 moved away from the pair's gate runs (design review R36; `doc/failures.md`,
entry 40). Runs, on 2026-12-22 (K to U), 2026-12-23 (V to Z, L, M, O, AA) and 2026-12-24 (AB, AC).
Runs AB and AC simulate the core with the rest devices' NMOS halves MR8-MR10 (design review
R55); the others simulate it without them.

- **AC**: `bash .ci/run` on a fresh clone (commit c0e0080) with an empty HOME: SIGNOFF PASS on
  `signoff/front.toml`, SIGNOFF OPEN on `signoff/gwalen.toml` (only the trim row open, out of
  reach), all five planted faults caught, 3774 s on 8 cores, 312.5 CPU-min of ngspice (the new
  wakeup_low bench 12.4 of it), the flow 56.3 s and Icarus 0.3 s of wall time. Against run AA:
  iin 0.631 / 0.714 / 0.715 pA, its slope 0.104 / 0.095 / 0.104 pA/V, core_iin 0.290 / 0.236 /
  0.493 pA, the model row 0.033 / 0.020 / 0.080 pA and model_agree 0.118 / 0.069 / 0.258; the
  wake-up at slow 84.8 µs and with en before a clk edge 85.2 µs (74.8 and 75.2 in run AA,
  `doc/failures.md`, entry 63); wakeup_low 104.8 / 114.8 / 114.8 µs; the mismatch rows drew new
  samples (the kit draws in the netlist's device order): inp −11.02 … 11.44 pA, inn −11.30 …
  11.12 pA, the offset 3.19 … 12.46 µV. Every other row read run AA's figure. A first clean-clone
  run of commit ae4ba57 stopped the start-up bench at slow (`doc/failures.md`, entry 64) and
  printed 347.9 CPU-min;
- **AB**: `make wakeup-range` (`doc/wakeup_range.md`, commit acdfa81: the rest devices' NMOS
  halves MR8-MR10 drawn into the core): the wake-up bench wakeup_low at V_cm 0.5 and 1.6 V with
  the output settling to 0.3 and 2.7 V at the three corners, with en just before a clk edge, at
  the four corner crossings and on five mismatch samples at typical;
- **AA**: `bash .ci/run` on a fresh clone (commit c722437: the schematics redrawn with wires, the
  generator retired, the files in the specification's style) with an empty HOME: SIGNOFF PASS on
  `signoff/front.toml`, SIGNOFF OPEN on `signoff/gwalen.toml` (only the trim row open, out of
  reach), all five planted faults caught, 2999 s on 8 cores, 238.3 CPU-min of ngspice, the flow
  46.3 s and Icarus 0.2 s of wall time. Every row read run Y's figure (the mismatch rows' samples
  did not move, since the devices kept their order) except the input-current rows: iin 0.603 /
  0.766 / 0.674 pA (Y: 0.604 / 0.744 / 0.674), its slope 0.085 / 0.19 / 0.098 pA/V (Y: 0.083 /
  0.134 / 0.100), core_iin 0.288 / 0.214 / 0.464 pA (0.275 / 0.223 / 0.443 at commit 1a11bcb),
  the model row 0.032 / 0.007 / 0.063 pA and model_agree 0.118 / 0.025 / 0.236. The wired nets'
  new names change ngspice's node order: the core bench at tt read 0.288 pA on the redrawn tree
  and 0.275 pA on the same tree with the old netlists (`doc/failures.md`, entry 62);
- **equiv**: `make redraw-equiv` (`doc/redraw_equiv.md`): every leaf's netlist at commit 1a11bcb
  against the redrawn one, by netgen, with the ports, the devices' order and sizes and the probed
  nets compared beside it: every leaf equal;
- **Y**: `bash .ci/run` on a fresh clone (commit 5be703b, the model's and the sequencer's repairs)
  with an empty HOME: SIGNOFF PASS on `signoff/front.toml`, SIGNOFF OPEN on `signoff/gwalen.toml`
  (only the trim row open, out of reach), all five planted faults caught, 2984 s on 8 cores,
  237.7 CPU-min of ngspice (under the 330 of the budget; the model bench 42.2 of it at three
  corners and its fault 13.5 more), the flow 46 s and Icarus 0.2 s of wall time. Every row that
  run P measured read the same figure in run Y but the iin rows, whose meters now start at
  207.5 µs (run S's record);
- **Z**: `make model-resolution` and `make model-records` (`doc/model/`, commit 5be703b's
  sources): the model at tt, slow and fast as CI runs it and with its tolerances halved, the
  agreement row's floor, the held point on the model's own block, the crossings, and whole-IP
  runs (iin at three corners, the voltage-drop pair, wake-up with 5, 20 and 35 pF from the pad);
- **L**: `make offset-mc` (`doc/offset_mc.md`): the offset bench over ten mismatch samples, each
  sample's offset and output ripple;
- **M**: `make wakeup-window`, `make iin-window-point` and `make closed-window`
  (`doc/wakeup_window.md`, `doc/iin_window_point.md`, `doc/closed_window.md`): the records behind
  the shorter wake-up, trim and iin_mc transients, and the closed bench's kept timeline;
- **O**: `make seq-flow` (`doc/seq_flow.md`, `doc/img/seq_layout.png`, commit acc0ab3): the
  sequencer through the stock flow as a macro, its netlist in the bench at slow and fast;
- **P**: `bash .ci/run` on a fresh clone (commit 955efe6) with an empty HOME, which ran `make test`
  and so `signoff run` on `signoff/front.toml` (SIGNOFF PASS: DRC, LVS, extraction, core_iin, the
  planted layout fault) and on `signoff/gwalen.toml` (SIGNOFF OPEN): 1932 s on 8 cores, 285.7
  CPU-min of ngspice (284.0 for gwalen.toml, 1.7 for front.toml, the planted faults' reruns
  included; each bench's time and the total are in the run's last lines);
- **U**: `bash .ci/run` on a fresh clone (commit 6cacb65, the model's) with an empty HOME:
  SIGNOFF PASS on `signoff/front.toml`, SIGNOFF OPEN on `signoff/gwalen.toml`, 2144 s on 8 cores,
  325.9 CPU-min of ngspice, of which 34.4 for the model bench at its three corners. Every row that
  run P measured read the same figure in run U; the model row and the model's planted fault are
  run U's;
- **V**: `bash .ci/run` on a fresh clone (commit fe03640, the sequencer's verification and flow)
  with an empty HOME: SIGNOFF PASS on `signoff/front.toml`, SIGNOFF OPEN on `signoff/gwalen.toml`
  (only the trim row open, out of reach), 2254 s on 8 cores, 337.0 CPU-min of ngspice, over the
  architecture's 330 (listed in `signoff/pending`, ci_budget). The flow took 96 s of wall time
  and Icarus 0.4 s. Every analog row read the same figure as in runs P and U. The five
  sequencer rows and the planted logic fault are run V's;
- **W**: `make seq-flow` (`doc/seq_flow.md`, `doc/img/seq_layout.png`, commit a004ec8): the
  sequencer through the stock flow, each corner's slack;
- **X**: `make least-gain` (`doc/least_gain.md`, `doc/img/loop_least_gain.png`, commit a99d705):
  the stability loop at gains 1 to 100, three corners, on the extracted core;
- **Q**: `make trim-sweep` (`doc/trim_sweep.md`) and **R**: `make iin-mc` (`doc/iin_mc.md`), on
  this drawing (commits 6ccc9f4 to bd8b8b7: the same circuit and iin deck as run P);
- **S**: `make iin-window` (`doc/iin_window.md`) and `make offset-window` (`doc/offset_window.md`),
  on this drawing: the records behind the iin bench's shorter transient (R29);
- **K**: the previous work's CI run (commit 8f07112), on the first drawing: its figures beside
  this drawing's below;
- **N**: `make iin-mechanism` (`doc/iin_mechanism.md`), on the schematic (`--schematic`: it moves
  chop_in's devices one at a time, which only the schematic names);
- **T**: `make model-records` (`doc/model/`): the model's fit at the three corners and four
  crossings, with the iin bench at three corners, the voltage-drop pair and four wake-up runs on
  the whole IP for its agreement records; and `make trim-ends` (`doc/trim_ends.md`), on this
  drawing;
- **J**: `make crossings`, `make r1-check` and **I**: `make iin-tolerance`, `make inn-trace`: from
  earlier work on the schematic, not rerun on the drawn core.

What moved with the redrawing (run K, the first drawing, against run P, this one; tt / slow /
fast where the row has three corners):

| Row | First drawing (K) | This drawing (P) | Why |
|---|---|---|---|
| Input current, worse pin | 2.96 / 3.32 / 2.58 pA | 0.599 / 0.739 / 0.673 pA | gb no longer couples four times as much as ga into the pair's gates, nor more into g2 than into g1 (0.651 / 0.669 fF → 0.115 / 0.115 fF; ga 0.176 / 0.172 fF); the sign turned again: at 1.0 V, typical, I(inp) +2.93 → −0.48 pA, I(inn) −2.85 → +0.57 pA |
| Core alone (core_iin) | 2.60 / 2.96 / 2.20 pA | 0.275 / 0.223 / 0.443 pA | as above |
| Slope | 0.084 / 0.138 / 0.138 pA/V | 0.088 / 0.132 / 0.096 pA/V | |
| Over mismatch, inp / inn, 10 samples | −7.75 … 16.04 / −15.97 … 7.85 pA | −11.01 … 12.53 / −12.45 … 11.12 pA | the same spread (σ 4.45 → 4.42 pA over 30 samples, run R), now centred within 0.8 pA of zero |
| Residual offset, 30 samples | 2.1 … 12.9 µV | 2.23 … 12.90 µV | |
| Wake-up | 74.8 / 84.8 / 64.8 µs | 74.8 / 74.8 / 74.8 µs | the output's last exit from the ±0.1 % band moved by one chopping period at slow and fast (the band is judged on 10 µs period averages); not traced further |
| Wake-up, en before a clk edge | 85.2 µs | 75.2 µs | as above |
| Trim | no figure | 1 (unmet, out of reach) | the bench now prints its measured figure (R25) |

The planted faults are caught (runs P, U, V and Y, faults checks): the logic fault (ready's
compare one count early in `rtl/seq.sv`, ready at t0 + 115 µs) by seq_bench with 640 failures over
its two count sets (run Y), the model fault (run Y: the pin current taken as 2 f_ch q, so the
prediction nearly doubles) by model_agree_tt at 1.60, the start-up fault (a start-up that
never switches off) by the startup row at all three corners, circuit fault two (run U: stage 2's
Miller capacitor drawn 6.3 µm a side for 63 µm; PM −2.5 / −7.7 / 0.4° and the model's loop time
constant 3.8 → 0.2 µs in `signoff sim` on the patched copy, this work) by the stability row at all
three corners, and the layout fault (gb's right Metal4 run
and its feed drawn 0.6 µm from g2's run; DRC-clean and LVS-equal) by core_iin at 494 to 643 pA. The
drawn core's area is 29,903 µm² (signoff's figure, run P) and its extracted wiring 471 fF in all.
The mismatch rows give the signed current at each pin, mean ± 3σ. The input current is
differential: at typical, 1.0 V, I(inp) is −0.48 pA and I(inn) +0.57 pA (run P). The spread over
mismatch is set by the input switches (run N, schematic: one 1 µm switch unit's 3 nm of
channel-length mismatch moves 1.15 pA; with the first cut's single 8 µm switches the core alone
spreads with σ 17.6 pA, as designed 4.57 pA). The trim row is unmet and out of reach, with its
three attempts in `doc/attempts/trim-1.md` to `trim-3.md`: across the 16 codes the worse pin moves
from 0.51 to 0.61 pA (run Q), every step under the trim bench's resolution, and the untrimmed
code 8 is held (run Q read the deck's own window from 217.5 µs; the trim bench now reads from
187.5 µs, about 0.008 pA higher). CI's budget (design review R48) is one figure, ngspice's summed
analysis time as CI prints it, ≤ 330 CPU-min; that time is elapsed time, so it grows when more
ngspice runs than cores share the machine (`doc/failures.md`, entry 58), and the command benches
now run one deck at a time. Each transient was cut only where a record shows its figure unmoved
(run M): the iin bench reads four chopping periods from 207.5 µs (run S, `doc/iin_window.md`:
within 0.025 pA at slow, under the bench's 0.03 pA), trim and iin_mc from 187.5 µs
(`doc/iin_window_point.md`: within 0.016 pA on the nominal circuit and six mismatch samples), and
the wake-up benches stop at 340 µs (`doc/wakeup_window.md`: t_wake unchanged, the final value
within what halving the tolerances moves it). The offset bench keeps its window (run S: the
earlier window was 0.0147 µV off on one of six samples, over the 0.0136 µV that halving its
tolerances moves it), and so does the closed bench (`doc/closed_window.md`: 40 µs less moved the
gain error by twelve times its tolerances' move).

## Known behaviour

Seen in the runs above:

- The input current is a differential current of about 0.5 pA between the pins on the extracted
  core (about 1 pA on the schematic, where `make inn-trace` showed the switches handing the pair's
  gate capacitance between the inputs; that trace meters the schematic's devices and was not rerun
  on the drawn core). What is left on the drawn core comes from its other asymmetries between the
  inputs (g1 to ip 3.36 fF against g2 to in 3.74 fF, and the like; `doc/failures.md`, entry 40),
  not traced further. Halving the iin bench's tolerances moved both pins by at most 0.02 pA on
  the schematic (`make iin-tolerance`, run I; not rerun on the drawn core).
- Over mismatch the pins spread with a sigma of about 4.4 pA (`make iin-mc`, `doc/iin_mc.md`), set
  by the input switches' channel-length mismatch (`make iin-mechanism`, `doc/iin_mechanism.md`);
  each switch is four 1 µm units for that reason.
- The trim has nothing to cancel: the worse pin's current grows by about 0.007 pA a code on
  average from code 1 (`make trim-sweep`, extracted core; codes 0, 8 and 15 at slow and fast in
  `doc/trim_ends.md`, run T), so the untrimmed code 8 is held and
  the trim row stands unmet, out of reach (`doc/attempts/trim-3.md`).
- The co-simulated sequencer toggles ck about 9 ns late at some clk edges (its flop sees clk's
  edge at the end of ngspice's analog step): a duty error of about 0.1 % for that period, which
  moves a mismatch sample's offset by up to about 0.4 µV over a 40 µs window
  (`doc/offset_window.md`; `doc/failures.md`, entry 41). It is a bench effect, listed in
  `signoff/pending`; no figure is corrected for it.
- Wake-up (the sequencer's timeline at 200 kHz, en just after a clk edge at t0): bias and clock
  amplitude start at en, with the pair's gates resting on inn (the network takes their charge)
  and stage 2 off, so out rests at V_cm; at t0 + 20 µs chop_en closes the loop in a static phase A
  on the electrode; at t0 + 65 µs the chopping clock runs; at t0 + 120 µs ready rises, about 45 µs
  after settling (75.2 µs with en just before a clk edge, slow; run P). The bench wakes the part from a
  settled shutdown. **The first enable after a power-up** waits longer: the supplies' ramp moves
  the electrode's node by about -12 mV, which settles with the electrode's own time constant
  (1 MΩ and ~15 pF, 16 µs); allow about 120 µs between the supplies reaching their range and en,
  or expect the output to settle that much later (measured on the schematic).
- The static benches (noise, stability) solve their operating point with no .nodeset and refuse a
  point that is no solution (`doc/failures.md`, entries 25 and 38). At two corner crossings
  outside the locked corners no true solution was found (on the schematic; listed in
  `signoff/pending`).
- At the corner crossings (`make crossings`, `doc/crossings.md`, schematic, not rerun on the
  extracted core) the bias current moves by -21 and +25 %, ampgen's code 15 passes vdda - 0.3 V
  with ss transistors and bcs passives at 3.0 V, and the noise floor is 31.0 nV/√Hz with ff
  transistors and wcs passives; each is listed in `signoff/pending`. Design review R1's checks
  pass (`make r1-check`, `doc/r1_check.md`, schematic).
