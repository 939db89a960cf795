# Gwalen

Gwalen is a chopper operational amplifier IP for IHP SG13G2 (sg13_hv devices, 3.0-3.6 V,
-40 to 85 °C) for ion-selective and electrochemical electrodes of about 1 MΩ. Its headline is
input current: at most 100 pA over 0.5-1.6 V of common mode at every corner while chopping at
100 kHz. It does this with a capacitively coupled PMOS input chopper, whose gate clock is
AC-coupled through cap_cmim so that it rides on the input, and a 4-bit trimmed clock amplitude.
It is the front end of a duty-cycled sensor chip: a wake-up sequencer powers it up, starts
chopping after a set count of clocks and raises `ready`.

This is the first cut: every block on transistors (schematics, no layout yet), the sequencer in
SystemVerilog (co-simulated in ngspice), and a bench for every transistor row of the
specification. What is not met or not built yet stands in `signoff/pending`.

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

`netlist/front.spice` (chop_in + pair, the core to be drawn), `netlist/opamp.spice` and
`netlist/gwalen.spice` are hand-written SPICE above the leaf schematics in `blocks/`.

## Results

Every figure below comes from the **schematic** (leaf xschem netlists, estimated wire loads, no
layout yet), simulated in ngspice through `signoff` (configuration of kind models). None comes from
an extracted layout or from the model (neither exists yet). Runs, both on 2026-12-21:

- **D**: `bash .ci/run` on a fresh clone with an empty HOME, which ran `make test` and so
  `signoff run signoff/gwalen.toml` whole: SIGNOFF OPEN, 1195 s on 8 cores, 193 CPU-min of
  ngspice (each bench's time is in the run's last lines);
- **C**: `signoff sim signoff/gwalen.toml trim_sweep --corner tt`, what `make trim-sweep` runs (all
  16 codes at 1.0 V, typical; recorded in `doc/trim_sweep.md`).

| Row (specification) | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Input current, worse pin, 0.5-1.6 V, after trim | ≤ 100 pA | 18.9 | 21.7 | 21.3 | D |
| — of which at inp (the electrode's pin) | | ≤ 1.06 | ≤ 1.01 | ≤ 0.99 | D |
| Slope of input current over 0.5-1.6 V | ≤ 20 pA/V | 2.10 | 2.63 | 0.48 | D |
| Stretch: input current at typical | ≤ 20 pA | 18.9 | — | — | D |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ, code 8 | ±20 µV | −0.04 … 10.8 | — | — | D |
| Noise floor at 100 kHz (.noise estimate, static) | ≤ 30 nV/√Hz | 24.8 | 21.3 | 27.5 | D |
| Wake-up, en to output within 0.1 % (period averages) | ≤ 150 µs | 119.8 | 129.8 | 119.8 | D |
| Supply current while chopping | ≤ 160 µA | 96.4 | (91.7) | (102.3) | D |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.43 | D |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.023 | −0.020 | −0.035 | D |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.6 | 87.8 | D |
| Bias start-up, en to within 5 % | ≤ 20 µs | 13.5 | 7.7 | 17.3 | D |
| Trim: committed code minus best code | 0 | 0 (code 11) | — | — | D, C |
| Model against transistors | ≤ 20 pA | not built | | | — |
| Sequencer bench, reset test, flow (route, slack) | 0 / ≥ 0 | not built | | | — |

Figures in brackets are printed by the bench but judged by no row (the supply row is typical
only). The trim code 11 is held at every corner; at typical, I(inp) is +0.23, −0.006 and −0.33 pA
at codes 10, 11 and 12 (run D). The inn pin carries a steady 18-22 pA (the network side); at inp it is
under 1.1 pA at every corner and common mode. Each bench's CPU time is printed by `.ci/run`.

Known behaviour of this first cut, seen in the runs above and left for the corners issue:

- During the bias phase (about 38 µs from en, before chopping starts) the input chopper is open,
  so the loop is open and out falls to vssa; it returns once chopping closes the loop. This costs
  about 20 µs of the wake-up time (see the wake-up plot).
- The inn pin carries a steady 18-22 pA out of the IP at every corner, about 15 times what inp
  carries; it moves with the clock amplitude (-8.6 pA at code 0 to -14.4 pA at code 7, typical) but
  not with common mode. Its path has not been traced yet (the chopper's static leakage is in the fA
  range, a DC run of chop_in alone).
- With the iin bench's tolerances halved (`make iin-tolerance`, `doc/iin_tolerance.md`), I(inp)
  moves by at most 0.64 pA but I(inn) by up to 4.6 pA (to 14-15 pA): the inn figure is not yet
  resolved to the 2 pA that the architecture asks of the iin bench, so the inn figures above carry
  that uncertainty. The whole trim range spans only +2 to -1.1 pA at inp (typical), so the choice
  of code 11 over its neighbours is within the same resolution.

The plots below are drawn by `tools/plots.py` from run D (input current, wake-up) and run C (trim).

![Input current against the trim code](doc/img/trim_sweep.png)
![Input current against common mode](doc/img/iin_vcm.png)
![Wake-up](doc/img/wakeup.png)

## Use

Tools this project needs, all on this machine's kind (`chip`): ngspice 45 with the kit's OSDI
models, xschem, Icarus Verilog 13 (ngspice's d_cosim runs the sequencer through it), Python 3 with
numpy and pytest, GNU make, the kit ihp-sg13g2 under `$PDK_ROOT` — and **`signoff`**, the
project's sign-off command. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: all the set-up (xschem netlists, the sequencer's Icarus build), then the closed bench
  at typical: gain error and supply current.
- `make test`: the unit tests, then `signoff run signoff/gwalen.toml`, whole (about 20 minutes on
  8 cores, 193 CPU-min of ngspice: run D). This is the test command; `.ci/run` calls it.
- `signoff sim signoff/gwalen.toml BENCH --corner tt`: one bench at one corner, while working.
- `make trim-sweep`, `make iin-tolerance`, `make blocks`, `make r9-check`: longer records, written
  to `doc/`.

## Layout of the repository

| Folder | What |
|---|---|
| `blocks/NAME/` | leaf schematics and symbols (xschem); lshift, clkdrv, bias and ampgen are drawn by `tools/schgen.py` from `NAME_devices.py` |
| `netlist/` | hand-written SPICE above the leaves (front, opamp, gwalen) and the sequencer's d_cosim wrapper |
| `benches/` | plain ngspice decks, their post scripts, the command benches (iin, trim) and the measurement code |
| `benches/blocks/` | each block's own bench |
| `rtl/` | the sequencer (SystemVerilog) |
| `signoff/` | the configuration, the locked limits (copied unchanged) and the pending list |
| `tests/` | unit tests; `tests/cases/` holds the inputs they read |
| `doc/` | design review table, design failures, recorded runs |
