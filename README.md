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

Every whole-IP figure below comes from ngspice through `signoff` (configuration of kind models)
with the **input core (front) extracted from its layout** (capacitance only) and every other leaf
from its **schematic** (xschem netlists; no other block is drawn yet); the core_iin row is the
extracted core alone. None comes from the model (not built yet). Runs, all on 2026-12-22:

- **K**: `bash .ci/run` on a fresh clone (commit 8f07112) with an empty HOME, which ran `make test`
  and so `signoff run` on `signoff/front.toml` (SIGNOFF PASS: DRC, LVS, extraction, core_iin, the
  planted layout fault) and on `signoff/gwalen.toml` (SIGNOFF OPEN): 2125 s on 8 cores,
  306 (305.5 for gwalen.toml, 0.7 for front.toml) CPU-min of ngspice (each bench's time and the total are in the run's last lines);
- **L**: `make iin-mc` (`doc/iin_mc.md`) and **M**: `make trim-sweep` (`doc/trim_sweep.md`), on
  the extracted core (commit b87dd9a's design: run K's differs from it only in two benches'
  solver start, noise and startup, which these runs do not use);
- **N**: `make iin-mechanism` (`doc/iin_mechanism.md`), on the schematic (`--schematic`: it moves
  chop_in's devices one at a time, which only the schematic names);
- **E**: the previous work's CI run (commit 6b7788f), everything on the schematic with estimated
  wire loads: the schematic figures beside the extracted ones below;
- **J**: `make crossings`, `make r1-check`, `make trim-ends` and **I**: `make iin-tolerance`,
  `make inn-trace`: from earlier work on the schematic, not rerun on the extracted core.

| Row (specification) | Limit | tt | slow | fast | Netlist | Run |
|---|---|---|---|---|---|---|
| Input current, worse pin, 0.5-1.6 V, after trim | ≤ 100 pA | 2.96 | 3.32 | 2.58 | extracted core | K |
| Input current of the drawn core alone, worse pin, 1.0 V (core_iin, own configuration) | ≤ 100 pA | 2.60 | 2.96 | 2.20 | extracted core | K |
| Slope of input current over 0.5-1.6 V | ≤ 20 pA/V | 0.084 | 0.138 | 0.138 | extracted core | K |
| Input current over mismatch, inp, mean ± 3σ, 10 samples | ±100 pA | −7.75 … 16.04 | — | — | extracted core | K |
| Input current over mismatch, inn, mean ± 3σ, 10 samples | ±100 pA | −15.97 … 7.85 | — | — | extracted core | K |
| — the same over 30 samples, inp / inn, σ 4.45 / 4.46 pA | | −10.4 … 16.3 / −16.2 … 10.5 | — | — | extracted core | L |
| Stretch: input current at typical | ≤ 20 pA | 2.96 | — | — | extracted core | K |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ, code 8 | ±20 µV | 2.1 … 12.9 | — | — | extracted core | K |
| Offset with clk at 45 % duty, two samples (project row, R12) | ±20 µV | 9.22, 7.68 | — | — | extracted core | K |
| ck's high less low time, clk at 40 / 60 % (project rows, R12) | ≤ 1 ns | 0.086 / 0.086 | — | — | sequencer (co-simulation) | K |
| Noise floor at 100 kHz (.noise estimate, static) | ≤ 30 nV/√Hz | 25.4 | 21.9 | 28.1 | extracted core | K |
| Wake-up, en to output within 0.1 %, ready after it (R13) | ≤ 150 µs | 74.8 | 84.8 | 64.8 | extracted core | K |
| Wake-up, en just before a clk edge (project row, R13) | ≤ 150 µs | — | 85.2 | — | extracted core | K |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | extracted core | K |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.24 | extracted core | K |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.022 | −0.019 | −0.035 | extracted core | K |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | extracted core | K |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.52 | 0.63 | 0.46 | extracted core | K |
| Trim: committed code minus best code | 0 | no figure (pending) | — | — | extracted core | K, M |
| Model against transistors | ≤ 20 pA | not built | | | | — |
| Sequencer bench, reset test, flow (route, slack) | 0 / ≥ 0 | not built | | | | — |

What moved against the schematic (run E, the previous work's schematic with estimated wire loads,
against run K, the extracted core; tt / slow / fast where the row has three corners):

| Row | Schematic (E) | Extracted core (K) | Why |
|---|---|---|---|
| Input current, worse pin | 1.32 / 1.50 / 1.38 pA | 2.96 / 3.32 / 2.58 pA | the core alone rises the same way (core_iin 1.16 → 2.60 pA at tt), so it comes from the drawn core's parasitics; the layout's remaining asymmetries (gb couples 0.651 / 0.669 fF into g1 / g2; the rest devices and R_sense sit on inn's side, as the circuit puts them) are the likely share, not traced device by device; the sign turned: at 1.0 V, typical, I(inp) −0.98 → +2.93 pA, I(inn) +1.00 → −2.85 pA |
| Slope | 0.145 / 0.159 / 0.152 pA/V | 0.084 / 0.138 / 0.138 pA/V | |
| Over mismatch, inp / inn, 10 samples | −15.8 … 11.0 / −10.9 … 15.8 pA | −7.75 … 16.04 / −15.97 … 7.85 pA | the same spread (σ 4.58 → 4.45 pA over 30 samples, runs F → L), centred about 3 pA off zero like the nominal current |
| Residual offset, 30 samples | 1.2 … 8.5 µV | 2.1 … 12.9 µV | the mean moved by about +3 µV (7.5 µV against 4.9 µV); not traced: no bench splits the residual offset by its source |
| Offset at 45 % duty | 5.43, 4.16 µV | 9.22, 7.68 µV | as above |
| Wake-up | 94.8 / 94.8 / 84.8 µs | 74.8 / 84.8 / 64.8 µs | the output leaves the ±0.1 % band one or two chopping periods sooner (the band is judged on 10 µs period averages); not traced further; ready still rises at 119.8 µs (115.2 µs early), now 30-55 µs after settling |
| Wake-up, en before a clk edge | 95.2 µs | 85.2 µs | as above |
| Core alone (core_iin), not a row before | 1.16 / 1.25 / 1.25 pA (schematic, this work) | 2.60 / 2.96 / 2.20 pA | as for the input current |

The planted faults are caught (run K, faults checks): the start-up fault (a start-up that never
switches off) by the startup row at all three corners, and the layout fault (one of gb's Metal4
runs drawn 0.6 µm from g2's; DRC-clean and LVS-equal) by core_iin at 436 to 569 pA. The drawn
core's area is 29,903 µm² (signoff's figure, run K) and its extracted wiring 473 fF in all. The
mismatch rows give the signed current at each pin, mean ± 3σ. The input current is differential:
at typical, 1.0 V, I(inp) is +2.93 pA and I(inn) −2.85 pA (run K). The spread over mismatch is
set by the input switches (run N, schematic: one 1 µm switch unit's 3 nm of channel-length
mismatch moves 1.15 pA; with the first cut's single 8 µm switches the core alone spreads with σ
17.6 pA, as designed 4.57 pA). The trim row gives no figure: across the 16 codes the worse pin
rises from 2.52 to 3.29 pA (run M), with no interior minimum, and the untrimmed code 8 is held
(`doc/attempts/trim.md`). Each bench's CPU time is printed by `.ci/run`.

Known behaviour, seen in the runs above:

- The input current is a differential current of about 3 pA between the pins on the extracted
  core (about 1 pA on the schematic, where `make inn-trace` showed the switches handing the pair's
  gate capacitance between the inputs; that trace meters the schematic's devices and was not rerun
  on the extracted core). Halving the iin bench's tolerances moved both pins by at most 0.02 pA on
  the schematic (`make iin-tolerance`, run I; not rerun on the extracted core).
- Over mismatch the pins spread with a sigma of about 4.5 pA (`make iin-mc`, `doc/iin_mc.md`), set
  by the input switches' channel-length mismatch (`make iin-mechanism`, `doc/iin_mechanism.md`);
  each switch is four 1 µm units for that reason.
- The trim has nothing to cancel: the worse pin's current rises by 0.03-0.07 pA a code from code 0
  (`make trim-sweep`, extracted core; codes 0, 8 and 15 at slow and fast in `doc/trim_ends.md`,
  schematic), so the untrimmed code 8 is held and the trim row stands pending
  (`doc/attempts/trim.md`).
- Wake-up (the sequencer's timeline at 200 kHz, en just after a clk edge at t0): bias and clock
  amplitude start at en, with the pair's gates resting on inn (the network takes their charge)
  and stage 2 off, so out rests at V_cm; at t0 + 20 µs chop_en closes the loop in a static phase A
  on the electrode; at t0 + 65 µs the chopping clock runs; at t0 + 120 µs ready rises, 30-55 µs
  after settling (85.2 µs with en just before a clk edge, slow). The bench wakes the part from a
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

The plots below are drawn by `tools/plots.py` from run K (input current, wake-up) and run M
(trim), all with the extracted core.

![Input current against the trim code](doc/img/trim_sweep.png)
![Input current against common mode](doc/img/iin_vcm.png)
![Wake-up](doc/img/wakeup.png)

## Layout

![The drawn input core](doc/img/front_layout.png)

The input core `front` (the input chopper, its coupling and filter capacitors, its rest devices
and the input pair with its tail) is one cell, 148.7 µm × 201.0 µm (29,903 µm², signoff's figure in run K), drawn by `layout/front.tcl` in Magic with the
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
