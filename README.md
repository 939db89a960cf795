# Gwalen

Gwalen is a chopper operational amplifier IP for IHP SG13G2 (sg13_hv devices, 3.0-3.6 V,
-40 to 85 °C) for ion-selective and electrochemical electrodes of about 1 MΩ. Its headline is
input current: at most 100 pA over 0.5-1.6 V of common mode at every corner while chopping at
100 kHz. It does this with a capacitively coupled PMOS input chopper, whose gate clock is
AC-coupled through cap_cmim so that it rides on the input, and a 4-bit trimmed clock amplitude.
It is the front end of a duty-cycled sensor chip: a wake-up sequencer powers it up, starts
chopping after a set count of clocks and raises `ready`.

Every block is on transistors: the input core (the input chopper, its capacitors and the input
pair) is drawn in Magic, checked and extracted, and every whole-IP bench simulates its extracted
netlist; the other blocks are schematics. The sequencer is SystemVerilog, co-simulated in ngspice.
There is a bench for every transistor row of the specification. What is not met or not built yet
stands in `signoff/pending`.

## Pins

| Pin | Level | Meaning |
|---|---|---|
| vdda, vssa | 3.0–3.6 V | analog supply and ground (sg13_hv devices only) |
| vddd, vssd | 1.08–1.32 V | the sequencer's kit standard cells (always on), with their own ground |
| inp, inn | 0.5–1.6 V | inputs: the electrode drives inp, the feedback network inn |
| out | 0.3 V to vdda − 0.3 V | output; high impedance in shutdown. **Closed-loop gain ≥ 10** into 10 pF: of the gains 1, 2, 5, 10, 20 and 100, 10 is the least with PM ≥ 60° at every corner (66.5° at slow by the stability bench's break, 70.2° by double injection); gain 5 misses (46.6° / 57.6° at slow) and a follower oscillates (PM −26° / −17° at slow). Gains between 5 and 10 were not run (`make least-gain`, run X, `doc/least_gain.md`; R17, R27) |
| en | vddd logic | enable; low is shutdown. **Power-up rule:** en must be low while vdda or vddd ramps, and may rise only once both are in range. The sequencer's flops are cleared by en low and have no other reset, so a power-up with en already high leaves them in any state (design review R22). Every bench keeps en low through the supplies' ramp |
| clk | vddd logic, 200 kHz, duty 40–60 % | the sequencer divides it by two on its rising edges, so the chopping clock is 100 kHz at 50 % whatever clk's duty (R12) |
| trim[3:0] | vddd logic, static | clock-amplitude code; 8 is the held code |
| ready | vddd logic | the output has settled: it rises after the output's last exit from its 0.1 % band and within 150 µs of en (R13) |

## Block diagram

```
            ┌──────────────────────────── opamp (analog, vdda 3.0-3.6 V) ──────────────────────────────┐
 inp ──R_s─┬┤ chop_in: 4 PMOS switches of │ pair: PMOS,   │ fold: sinks, NMOS cascodes, CH2,│ stage2:    │
 inn ──R_s─┼┤ 4×1 µm units, Cc, clamps, cm├─g1,g2─► tail ─┼─d1,d2─► PMOS mirror with CH3 ───o1─► class A, ├─► out
          C_s  (R_sense from inn)        │ 20 µA         │ (chopped mirror)                 │ Miller Cc  │
            │   ▲ ca, cb (0…vamp)                          ▲ p1_b, p2_b (0…vdda)                        │
            │ clkdrv: break-before-make (input, 60-84 ns gap; output, ~1.6 ns) ◄── ck, chop_en         │
            │ ampgen: replica diode + current-fed rppd string, tap = trim, PMOS follower ──► vamp     │
            │ bias: self-biased reference with start-up ──► vbp, vbpc, vbn, vbnc (every block)        │
            └────────────▲─────────────────▲──────────────────▲──────────────────────────────────────┘
                 lshift ×7 (vddd → vdda): ck, chop_en, bias_en, trim_q[3:0]
                         ▲
 clk, en, trim[3:0] ──► seq (SystemVerilog, vddd 1.08-1.32 V) ──► ready
```

`netlist/front.spice` (chop_in + pair, the core drawn as one cell), `netlist/opamp.spice` and
`netlist/gwalen.spice` are hand-written SPICE above the leaf schematics in `blocks/`. `front` is
one leaf cell to `signoff` (`make netlists` joins chop_in, pair and front into
`build/xschem/front.spice`): its extracted layout is simulated, or its schematic with `--schematic`.

## Results

Every whole-IP figure below comes from ngspice through `signoff` (configuration of kind models)
with the **input core (front) extracted from its layout** (capacitance only) and every other leaf
from its **schematic** (xschem netlists; no other block is drawn yet); the core_iin row is the
extracted core alone. The model row compares the model (fitted at each corner from block runs
that its bench makes) with one whole-IP run; the model's own records are listed under "The
model" below. The core is the second drawing:
gb's feed from C2 moved away from the pair's gate runs (design review R36; `doc/failures.md`,
entry 40). Runs, on 2026-12-22 (K to U) and 2026-12-23 (V to Z, L, M, O):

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

| Row (specification) | Limit | tt | slow | fast | Netlist | Run |
|---|---|---|---|---|---|---|
| Input current, worse pin, 0.5-1.6 V, after trim | ≤ 100 pA | 0.604 | 0.744 | 0.674 | extracted core | Y |
| Input current of the drawn core alone, worse pin, 1.0 V (core_iin, own configuration) | ≤ 100 pA | 0.275 | 0.223 | 0.443 | extracted core | P, Y |
| Slope of input current over 0.5-1.6 V | ≤ 20 pA/V | 0.083 | 0.134 | 0.100 | extracted core | Y |
| Input current over mismatch, inp, mean ± 3σ, 10 samples | ±100 pA | −11.01 … 12.53 | — | — | extracted core | P, Y |
| Input current over mismatch, inn, mean ± 3σ, 10 samples | ±100 pA | −12.45 … 11.12 | — | — | extracted core | P, Y |
| — the same over 30 samples, inp / inn, σ 4.42 / 4.42 pA | | −13.66 … 12.84 / −12.75 … 13.77 | — | — | extracted core | R |
| Stretch: input current at typical | ≤ 20 pA | 0.604 | — | — | extracted core | Y |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ, code 8 | ±20 µV | 2.23 … 12.90 | — | — | extracted core | P, Y |
| Offset with clk at 45 % duty, two samples (project row, R12) | ±20 µV | 9.24, 7.77 | — | — | extracted core | P, Y |
| ck's high less low time, clk at 40 / 60 % (project rows, R12) | ≤ 1 ns | 0.086 / 0.086 | — | — | sequencer (co-simulation) | P, Y |
| Noise floor at 100 kHz (.noise estimate, static) | ≤ 30 nV/√Hz | 25.4 | 21.9 | 28.1 | extracted core | P, Y |
| Wake-up, en to output within 0.1 %, ready after it (R13) | ≤ 150 µs | 74.8 | 74.8 | 74.8 | extracted core | P, Y |
| Wake-up, en just before a clk edge (project row, R13) | ≤ 150 µs | — | 75.2 | — | extracted core | P, Y |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | extracted core | P, Y |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.24 | extracted core | P, Y |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.022 | −0.019 | −0.034 | extracted core | P, Y |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | extracted core | P, Y |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.52 | 0.63 | 0.46 | extracted core | P, Y |
| Trim: committed code minus the code of least current (out of reach, R25) | 0 | 1 (unmet: code 7 reads 0.027 pA less than code 8, under the 0.1 pA resolution) | — | — | extracted core | P, Q, Y |
| Model against transistors, input current at 1.0 V, worse pin | ≤ 20 pA | 0.033 | 0.014 | 0.065 | model; extracted core | Y |
| Model against the whole IP where it was not fitted, abs(model − IP) / (0.153 pA + 25 % of abs(IP)), worse pin (project rows model_agree_*, R38, R51) | ≤ 1 | 0.119 | 0.049 | 0.235 | model; extracted core | Y |
| Sequencer self-checking bench, failures (seq_bench; clk at 40, 50 and 60 %, the design's counts and N_READY 20) | 0 | 0 | — | — | RTL (Icarus) | Y |
| Sequencer reset test, outputs and flops unknown (seq_reset; en low and clk stopped from time 0) | 0 | 0 | — | — | RTL (Icarus) | Y |
| The flow's netlist in the same bench and reset test, worse of slow and fast SDF (project rows seq_net_bench, seq_net_reset, R42, R44) | 0 | 0 / 0 | — | — | routed sequencer (Icarus) | Y |
| Sequencer through the stock OpenROAD flow, routing violations (seq_route) | 0 | 0 | — | — | routed sequencer | Y |
| — worst setup slack from registers, worse of slow and fast, 5 % derate (seq_setup; 4998.52 ns between registers) | ≥ 0 ns | 4994.23 | — | — | routed sequencer | Y |
| — en's and trim's 20 ns bound, clear arcs timed (project row seq_async, R43) | ≥ 0 ns | 13.53 | — | — | routed sequencer | Y |
| — worst hold slack, worse of slow and fast, 5 % derate (seq_hold; at fast) | ≥ 0 ns | 0.122 | — | — | routed sequencer | Y |
| — die area as a macro (project row seq_die, R46) | ≤ 3,000 µm² | 2,099 | — | — | routed sequencer | Y |
| Output ripple at gain 100, 30 offset samples (printed, no row; R47): peak to peak / 100 kHz component, mean (σ) and largest | — | 104 (67), 290 / 45 (29), 126 mV | — | — | extracted core | Y |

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

Known behaviour, seen in the runs above:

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

The plots below are drawn by `tools/plots.py` from run P (input current, wake-up) and run Q
(trim), all with the extracted core.

![Input current against the trim code](doc/img/trim_sweep.png)
![Input current against common mode](doc/img/iin_vcm.png)
![Wake-up](doc/img/wakeup.png)

## The model

`model/gwalen.py` is the model: plain numpy, one function an equation, each named with its unit.
Input current at each pin I = f_ch · q(ΔV, V_cm) + I_leak(V_cm), with the charge per chopping
period q = q0 + k_amp (ΔV − ΔV_held) + k_cm (V_cm − 1.0 V): each period's edges leave at the pin
the part of the switches' channel and overlap charge that does not come back, which grows with
the overdrive (the switches' n-well sits on cm, so V_T does not move with the common mode), and
hand the pair's gate charge between the pins, which moves with V_cm. The `model` bench fits q by
least squares on four runs of the drawn core on the IP's own clock path, bias and fold
(`benches/front_clk_run.sp`: ck's level shifter, the clock driver, ampgen at the code, the bias,
and the fold with CH2 and CH3, o1 held at its .op level) at codes 0 and 15 and at 0.5 and 1.6 V,
and I_leak on the idle core at the same common modes. It then predicts 1.0 V at the held code 8,
a point it never sees, and runs the whole IP there once: the locked model row (≤ 20 pA) and
the project's rows model_agree_tt, _slow and _fast, abs(model − IP) ≤ floor + 25 % of abs(IP)
on the worse pin, with the floor the larger of 0.1 pA and three times the comparison's
resolution (0.153 pA, `doc/model/resolution.md`, design review R51). The core alone, which the
first model fitted, gives a third to a half of the whole IP's current at tt; the fold is what it lacked
(`doc/failures.md`, entry 56). The rest of the model: its spread over mismatch
σ = √(8 (S_own² + S_other²)) a pin and 4·abs(S_own − S_other) for the pins' difference, S from
one switch unit's channel length moved in the extracted core; the electrode's error I·R_m and the
voltage-drop procedure's reading, in the procedure's own sign (current out of the pin); the
offset's terms; noise from each device's gm, I_D and knee at the .op; wake-up from the
sequencer's counts, chop_en's kick read from the electrode's own decay (C_s from the netlist,
shared with the gate side between runs at 5 and 50 pF from the pad), the chopping edges' steady
charges and the loop's 1/(2π f_c). CI's `model` bench makes only the runs its rows need (12.5
to 16.3 CPU-min a corner in run Y, one deck at a time); `make model-resolution` and `make model-records` add
the rest. The unit tests (`tests/test_model.py`) hold its equations to known answers and its
readers to refusing a missing or garbled run.

What it agrees with, where it was not fitted (run Z, `doc/model/`, extracted core):

| figure | tt | slow | fast | record |
|---|---|---|---|---|
| current at 1.0 V, code 8, I(inp) / I(inn): model, pA | −0.448 / 0.540 | −0.544 / 0.665 | −0.366 / 0.596 | `resolution.md` |
| the same, whole IP, pA | −0.481 / 0.571 | −0.559 / 0.677 | −0.427 / 0.661 | `resolution.md` |
| the same, the model's own block run there, pA | −0.445 / 0.540 | −0.525 / 0.634 | −0.357 / 0.588 | `resolution.md` |
| largest fit residual over the four fit runs, pA | 0.004 | 0.005 | 0.004 | `resolution.md` |
| current at codes 0 and 15 (1.0 V) against the whole IP, worse difference, pA | 0.095 / 0.041 | 0.065 / 0.043 | 0.141 / 0.009 | `agree_current.md` |
| voltage-drop reading, model / whole IP, pA | −2.745 / −2.748 | — | — | `agree_vdrop.md` |
| noise, model / .noise, nV/√Hz | 26.1 / 25.4 | 22.6 / 21.9 | 28.8 / 28.1 | `agree_noise.md` |

Wake-up (`agree_wakeup.md`) against whole-IP runs with 20 pF from the pad at tt and slow and
35 pF at slow, which the kick runs were not fitted on: the model gives the same settling time
at 20 pF (104.8 and 114.8 µs), and 134.8 µs against 144.8 µs at 35 pF, where it is one period
early: ready then needs N_READY 17 where the model says 15. With the default count ready rises
5 µs after settling with 20 pF at slow and 25 µs before it with 35 pF (`wakeup_rc.md` holds the
model's table over R_m and C_p; it serves source time constants up to 30.6 µs at every corner).
The spread over mismatch is 3.0 pA a pin against make iin-mc's 4.4 pA (`agree_mismatch.md`: the
switches' length alone), and the offset's spread is mostly not in the model, so the error budget
(`budget.md`) takes the recorded spreads, make iin-mc's and make offset-mc's (`doc/offset_mc.md`),
and says so; both stand in `signoff/pending` (model_offset_spread). The current over 0.5–1.6 V in
0.05 V steps is `iin_vcm.md`, against the trim code `iin_trim.md`.

![Input current over common mode, the model](doc/img/model_iin_vcm.png)
![Input current against the trim code, the model](doc/img/model_iin_trim.png)

## Layout

![The drawn input core](doc/img/front_layout.png)

The input core `front` (the input chopper, its coupling and filter capacitors, its rest devices
and the input pair with its tail) is one cell, 148.7 µm × 201.0 µm (29,903 µm², signoff's figure in run P), drawn by `layout/front.tcl` in Magic with the
kit's Magic generators for every MOS and MIM and the kit's KLayout PCells for the three resistors
(`layout/res_cells.py`); `make layout` builds it into `build/layout/front.gds` and `make
layout-png` draws the picture above from that GDS (KLayout, the kit's layer colours). From the top: R_s
and C_s of each input (four 29 µm MIM squares each) as mirror images; the switch row in its n-well
on cm, with ip on the left half and in on the right half, ga and gb under it and g1/g2 crossing
once at the axis; the clamps, rest devices and C1 (ga), C2 (gb) on the axis, ga's feed straight up
the axis and gb's up either side of C1 at x = ±10.8 µm, 13 µm inside g1's and g2's runs, so that
each couples equally into g1 and g2 (gb 0.115 / 0.115 fF, ga 0.176 / 0.172 fF, extracted); R_sense and C3 on inn's
side; the input pair, a 2 × 10 checkerboard of 20 µm units with a dummy at each row end, in its
n-well on the tail; the tail devices in their n-well on vdda; a substrate ring on vssa. The
comments at the head of `layout/front.tcl` say what is matched and what the circuit leaves
asymmetric. `signoff/front.toml` judges the cell: KLayout's DRC, Magic and netgen's LVS,
capacitance-only extraction, and the row core_iin on the core alone. Ports are labelled on metal
where their nets run inside the cell, not at its edge: the level above is not drawn yet.

## Use

Tools this project needs, all on this machine's kind (`chip`): ngspice 45 with the kit's OSDI
models, xschem, Icarus Verilog 13 (ngspice's d_cosim runs the sequencer through it), Magic and
KLayout (the drawn core; KLayout also runs the kit's PCells for its resistors), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (the sequencer's build), Python 3 with
numpy and pytest (matplotlib for `tools/plots.py` only), GNU make, the kit ihp-sg13g2 under `$PDK_ROOT` — and **`signoff`**, the
project's sign-off command. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: all the set-up (xschem netlists, the sequencer's Icarus build, the core's layout),
  then the closed bench at typical: gain error and supply current.
- `make test`: the unit tests, then `signoff run` on every configuration in `signoff/`:
  `signoff/front.toml` (the drawn core: DRC, LVS, extraction, core_iin and the planted layout
  fault) and `signoff/gwalen.toml` (the whole IP). This is the test command; `.ci/run` calls it.
- `signoff sim signoff/front.toml core --corner tt`: the drawn core alone, extracted (about 20 s).
- `signoff sim signoff/gwalen.toml BENCH --corner tt`: one bench at one corner, while working.
- `make trim-sweep`, `make iin-tolerance`, `make inn-trace`, `make iin-mc`, `make iin-mechanism`,
  `make blocks`, `make r9-check`, `make crossings`, `make r1-check`, `make trim-ends`, `make iin-window`, `make offset-window`, `make model-records`, `make model-resolution`, `make offset-mc`, `make wakeup-window`, `make iin-window-point`, `make closed-window`, `make seq-flow`, `make least-gain`: longer
  records, written to `doc/` (the Makefile's head lists what each holds). Rerun `make iin-mc` and `make iin-mechanism` whenever the input core changes.

## Layout of the repository

| Folder | What |
|---|---|
| `layout/` | the drawn input core: `front.tcl` (Magic) and `res_cells.py` (the kit's resistor PCells, KLayout) |
| `blocks/NAME/` | leaf schematics and symbols (xschem); lshift, clkdrv, bias and ampgen are drawn by `tools/schgen.py` from `NAME_devices.py` |
| `netlist/` | hand-written SPICE above the leaves (front, opamp, gwalen) and the sequencer's d_cosim wrapper |
| `benches/` | plain ngspice decks, their post scripts, the command benches (iin, trim, iin_mc, the input core alone, the trace) and the measurement code |
| `benches/blocks/` | each block's own bench |
| `rtl/` | the sequencer (SystemVerilog) |
| `tb/` | the sequencer's self-checking bench and reset test (Icarus; the seq_tb bench, `benches/seq_tb.py`) |
| `flow/` | the sequencer through the kit's stock OpenROAD flow: `config.mk`, `seq.sdc`, `run.sh` and its hooks (the seq_flow bench, `benches/seq_flow.py`) |
| `model/` | the model (`gwalen.py`), fitted by the model bench (`benches/model.py`) |
| `signoff/` | the configurations (`front.toml`, the drawn core; `gwalen.toml`, the whole IP), the locked limits (copied unchanged) and the pending list; `benches/crossings.toml` is the corner-crossings record's, outside CI |
| `tests/` | unit tests; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults (patches applied to a copy by signoff) |
| `doc/` | design review table, design failures, recorded runs; `doc/attempts/` the recorded attempts at a row not met |
