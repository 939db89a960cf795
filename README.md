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
| out | 0.3 V to vdda − 0.3 V | output; high impedance in shutdown |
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

Every figure below comes from the **schematic** (leaf xschem netlists, estimated wire loads, no
layout yet), simulated in ngspice through `signoff` (configuration of kind models). None comes from
an extracted layout or from the model (neither exists yet). Runs, all on 2026-12-22 (figures from the schematic):

- **E**: `bash .ci/run` on a fresh clone (commit 6b7788f) with an empty HOME, which ran
  `make test` and so `signoff run signoff/gwalen.toml` whole: SIGNOFF OPEN, 1781 s on 8 cores,
  266 CPU-min of ngspice (each bench's time and the total are in the run's last lines);
- **F**: `make iin-mc` (`doc/iin_mc.md`); **H**: `make iin-mechanism` (`doc/iin_mechanism.md`);
  **J**: `make crossings`, `make r1-check`, `make trim-ends` (`doc/crossings.md`,
  `doc/r1_check.md`, `doc/trim_ends.md`): all on the design of run E less its last bench change
  (the transients' start), which moves no figure of these records;
- **G**: `make trim-sweep` and **I**: `make iin-tolerance`, `make inn-trace`: from the previous
  work, not rerun on this design (no rest devices, 100 kHz clk).

| Row (specification) | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Input current, worse pin, 0.5-1.6 V, after trim | ≤ 100 pA | 1.32 | 1.50 | 1.38 | E |
| Slope of input current over 0.5-1.6 V | ≤ 20 pA/V | 0.145 | 0.159 | 0.152 | E |
| Input current over mismatch, inp, mean ± 3σ, 10 samples | ±100 pA | −15.8 … 11.0 | — | — | E |
| Input current over mismatch, inn, mean ± 3σ, 10 samples | ±100 pA | −10.9 … 15.8 | — | — | E |
| — the same over 30 samples, inp, σ 4.58 pA | | −16.1 … 11.4 | — | — | F |
| Stretch: input current at typical | ≤ 20 pA | 1.32 | — | — | E |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ, code 8 | ±20 µV | 1.2 … 8.5 | — | — | E |
| Offset with clk at 45 % duty, two samples (project row, R12) | ±20 µV | 5.43, 4.16 | — | — | E |
| ck's high less low time, clk at 40 / 60 % (project rows, R12) | ≤ 1 ns | 0.086 / 0.086 | — | — | E |
| Noise floor at 100 kHz (.noise estimate, static) | ≤ 30 nV/√Hz | 25.5 | 21.9 | 28.2 | E |
| Wake-up, en to output within 0.1 %, ready after it (R13) | ≤ 150 µs | 94.8 | 94.8 | 84.8 | E |
| Wake-up, en just before a clk edge (project row, R13) | ≤ 150 µs | — | 95.2 | — | E |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | E |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.49 | E |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.023 | −0.019 | −0.036 | E |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | E |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.51 | 0.61 | 0.46 | E |
| Trim: committed code minus best code | 0 | no figure (pending) | — | — | E, G |
| Model against transistors | ≤ 20 pA | not built | | | — |
| Sequencer bench, reset test, flow (route, slack) | 0 / ≥ 0 | not built | | | — |

The planted start-up fault (a start-up that never switches off) is caught by the startup row
(run E, faults check). Figures in brackets are printed by the bench but judged by no row (the supply row is typical
only). The mismatch rows give the signed current at each pin, mean ± 3σ with σ in brackets. The
input current is differential: at typical, 1.0 V, I(inp) is −0.98 pA and I(inn) +1.00 pA (run E).
The spread over mismatch is set by the input switches (run H: one 1 µm switch unit's 3 nm of
channel-length mismatch moves 0.98 pA; with the first cut's single 8 µm switches the core alone
spreads with σ 15.2 pA, as designed 4.0 pA). The trim row gives no figure: across the 16 codes the
worse pin moves from 0.84 to 1.12 pA (run G), flatter than the trim bench's 0.1 pA resolution,
and the untrimmed code 8 is held (`doc/attempts/trim.md`). Each bench's CPU time is printed by
`.ci/run`.

Known behaviour, seen in the runs above:

- The input current is a differential current of about 1 pA between the pins (the switches hand
  the pair's gate capacitance between the inputs while the loop's chopped residual, a few µV, sits
  across them: `make inn-trace`, `doc/inn_trace.md`). The iin benches read each pin with a charge
  meter; halving their tolerances moves both pins by at most 0.02 pA (`make iin-tolerance`).
- Over mismatch the pins spread with a sigma of a few pA (`make iin-mc`, `doc/iin_mc.md`), set by
  the input switches' channel-length mismatch (`make iin-mechanism`, `doc/iin_mechanism.md`); each
  switch is four 1 µm units for that reason.
- The trim has nothing to cancel in the balanced core: the worse pin's current changes by about
  0.02 pA a code (`make trim-sweep`; codes 0, 8 and 15 at slow and fast in `doc/trim_ends.md`),
  flatter than the trim bench resolves, so the untrimmed code 8 is held and the trim row stands
  pending (`doc/attempts/trim.md`).
- Wake-up (the sequencer's timeline at 200 kHz, en just after a clk edge at t0): bias and clock
  amplitude start at en, with the pair's gates resting on inn (the network takes their charge)
  and stage 2 off, so out rests at V_cm; at t0 + 20 µs chop_en closes the loop in a static phase A
  on the electrode; at t0 + 65 µs the chopping clock runs; at t0 + 120 µs ready rises, 20-25 µs
  after the slowest settling (95.2 µs with en just before a clk edge, slow). The bench wakes the
  part from a settled shutdown. **The first enable after a power-up** waits longer: the supplies'
  ramp moves the electrode's node by about -12 mV, which settles with the electrode's own time
  constant (1 MΩ and ~15 pF, 16 µs); allow about 120 µs between the supplies reaching their range
  and en, or expect the output to settle that much later.
- The static benches (noise, stability) solve their operating point with no .nodeset and refuse a
  point that is no solution (`doc/failures.md`, entry 25). At two corner crossings outside the
  locked corners no true solution is found (listed in `signoff/pending`).
- At the corner crossings (`make crossings`, `doc/crossings.md`) the bias current moves by -21 and
  +25 %, ampgen's code 15 passes vdda - 0.3 V with ss transistors and bcs passives at 3.0 V, and
  the noise floor is 31.0 nV/√Hz with ff transistors and wcs passives; each is listed in
  `signoff/pending`. Design review R1's checks pass (`make r1-check`, `doc/r1_check.md`).

The plots below are drawn by `tools/plots.py` from run E (input current, wake-up) and run G (trim; the previous design).

![Input current against the trim code](doc/img/trim_sweep.png)
![Input current against common mode](doc/img/iin_vcm.png)
![Wake-up](doc/img/wakeup.png)

## Layout

![The drawn input core](doc/img/front_layout.png)

The input core `front` (the input chopper, its coupling and filter capacitors, its rest devices
and the input pair with its tail) is one cell, 148.7 µm × 201.0 µm (29,900 µm² in its bounding
box; signoff's own area figure is in the CI log), drawn by `layout/front.tcl` in Magic with the
kit's Magic generators for every MOS and MIM and the kit's KLayout PCells for the three resistors
(`layout/res_cells.py`); `make layout` builds it into `build/layout/front.gds` and `make
layout-png` draws the picture above from that GDS (KLayout, the kit's layer colours). From the top: R_s
and C_s of each input (four 29 µm MIM squares each) as mirror images; the switch row in its n-well
on cm, with ip on the left half and in on the right half, ga and gb under it and g1/g2 crossing
once at the axis; the clamps, rest devices and C1 (ga), C2 (gb) on the axis; R_sense and C3 on inn's
side; the input pair, a 2 × 10 checkerboard of 20 µm units with a dummy at each row end, in its
n-well on the tail; the tail devices in their n-well on vdda; a substrate ring on vssa. The
comments at the head of `layout/front.tcl` say what is matched and what the circuit leaves
asymmetric. `signoff/front.toml` judges the cell: KLayout's DRC, Magic and netgen's LVS,
capacitance-only extraction, and the row core_iin on the core alone. Ports are labelled on metal
where their nets run inside the cell, not at its edge: the level above is not drawn yet.

## Use

Tools this project needs, all on this machine's kind (`chip`): ngspice 45 with the kit's OSDI
models, xschem, Icarus Verilog 13 (ngspice's d_cosim runs the sequencer through it), Magic and
KLayout (the drawn core; KLayout also runs the kit's PCells for its resistors), Python 3 with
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
  `make blocks`, `make r9-check`, `make crossings`, `make r1-check`, `make trim-ends`: longer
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
| `signoff/` | the configurations (`front.toml`, the drawn core; `gwalen.toml`, the whole IP), the locked limits (copied unchanged) and the pending list; `benches/crossings.toml` is the corner-crossings record's, outside CI |
| `tests/` | unit tests; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults (patches applied to a copy by signoff) |
| `doc/` | design review table, design failures, recorded runs; `doc/attempts/` the recorded attempts at a row not met |
