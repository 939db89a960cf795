# Gwalen

Gwalen is a chopper operational amplifier IP for IHP SG13G2 (sg13_hv devices, 3.0–3.6 V,
−40 to 85 °C) for ion-selective and electrochemical electrodes of about 1 MΩ. Its input current
stays under 100 pA (under 1 pA in simulation) over 0.5–1.6 V of common mode at every corner while
chopping at 100 kHz. It uses a capacitively coupled PMOS input chopper, whose gate clock rides on
the input through MIM capacitors, and a 4-bit trimmed clock amplitude. A SystemVerilog wake-up
sequencer powers it up, starts chopping after a set count of clocks and raises `ready`.

The datasheet, `doc/datasheet.md`, is what to read first: pins, operating conditions, every
figure with the run that made it, wake-up and ready, ripple, stability, trim, area and what was
not verified.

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

The leaves are xschem schematics in `blocks/`; `netlist/` holds the hand-written SPICE above
them. The input core (chop_in and pair) is drawn in Magic (`layout/front.tcl`), and every
whole-IP bench simulates its extracted netlist.

## Results

Run AA is the clean-clone CI run of commit c722437 (the schematics redrawn with wires); the other
runs are make targets whose records are in `doc/` (`doc/runs.md` lists every run). "Extracted
core" means the input core's extracted netlist (capacitance only) with every other leaf as its
schematic. Run AA read the figures of run Y, the run before the redraw, except the input-current
rows, which moved by up to 0.022 pA: the wired nets' new names change ngspice's node order, and
with it the numerical path of the transient (`doc/failures.md`, entry 62).

| Row (specification) | Limit | tt | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Input current, worse pin, 0.5–1.6 V, after trim | ≤ 100 pA | 0.603 | 0.766 | 0.674 | extracted core | AA |
| Input current of the drawn core alone, worse pin, 1.0 V | ≤ 100 pA | 0.288 | 0.214 | 0.464 | extracted core alone | AA |
| Slope of input current over 0.5–1.6 V | ≤ 20 pA/V | 0.085 | 0.19 | 0.098 | extracted core | AA |
| Input current over mismatch, inp, mean ± 3σ, 10 samples | ±100 pA | −11.01 … 12.52 | — | — | extracted core | AA |
| Input current over mismatch, inn, mean ± 3σ, 10 samples | ±100 pA | −12.45 … 11.13 | — | — | extracted core | AA |
| Stretch: input current at typical | ≤ 20 pA | 0.603 | — | — | extracted core | AA |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ sources | ±20 µV | 2.23 … 12.90 | — | — | extracted core | AA |
| Noise floor at 100 kHz (.noise, choppers static) | ≤ 30 nV/√Hz | 25.4 | 21.9 | 28.1 | extracted core | AA |
| Wake-up, en to output within 0.1 %, gain 100, 1.0 V common mode, output settling to 1.5 V (64.8–74.8 µs for outputs from 1.5 to 2.7 V) | ≤ 150 µs | 74.8 | 74.8 | 74.8 | extracted core | AA |
| Wake-up at the bottom of the output range: 0.5 V common mode, output settling to 0.3 V | ≤ 150 µs | 104.8 | 114.8 | 114.8 | extracted core | AB |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | extracted core | AA |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.24 | extracted core | AA |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.022 | −0.019 | −0.034 | extracted core | AA |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | extracted core | AA |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.52 | 0.63 | 0.46 | extracted core | AA |
| Trim: committed code less the code of least current | 0 | 1 (unmet, out of reach) | — | — | extracted core | AA, Q |
| Model against transistors, input current at 1.0 V | ≤ 20 pA | 0.032 | 0.007 | 0.063 | model; extracted core | AA |
| Model against the whole IP where not fitted (project rows) | ≤ 1 | 0.118 | 0.025 | 0.236 | model; extracted core | AA |
| Sequencer bench and reset test, RTL and routed netlist, failures and unknowns | 0 | 0 | — | — | RTL; routed sequencer | AA |
| Sequencer through the stock flow: routing violations / setup / hold slack | 0 / ≥ 0 / ≥ 0 ns | 0 / 4994.23 / 0.122 | — | — | routed sequencer | AA |

The trim row stands unmet and out of reach (three recorded attempts in `doc/attempts/`): the
input current moves less than the trim bench can resolve across the 16 codes, so code 8 is held.
All five planted faults (two circuit, one layout, one logic, one model) are caught in run AA.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Use

- `make sim`: the set-up (xschem netlists, the sequencer's Icarus build, the core's layout), then
  the closed bench at typical.
- `make test`: the unit tests, then `signoff run` on `signoff/front.toml` (the drawn core) and on
  `signoff/gwalen.toml` (the whole IP). This is the test command; `.ci/run` calls it.

The longer records are make targets listed in `doc/records.md`.

Tools: ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13, Magic, KLayout, netgen,
OpenROAD-flow-scripts under `$FLOW_HOME` (OpenROAD and Yosys), Python 3 with numpy and pytest
(matplotlib and rsvg-convert for the pictures only), GNU make, the kit ihp-sg13g2 under
`$PDK_ROOT`, and **`signoff`**, the project's sign-off command. Only a last line of
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

## Repository

| Folder | What |
|---|---|
| `blocks/NAME/` | leaf schematics and symbols (xschem) |
| `netlist/` | hand-written SPICE above the leaves and the sequencer's d_cosim wrapper |
| `layout/` | the drawn input core (Magic, and the kit's resistor PCells in KLayout) |
| `rtl/`, `tb/`, `flow/` | the sequencer, its self-checking bench and reset test, its stock-flow build |
| `benches/` | ngspice decks, command benches and measurement code; `benches/blocks/` each block's own bench |
| `model/` | the model, fitted by the model bench (`benches/model.py`) |
| `signoff/` | the configurations, the locked limits (copied unchanged) and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `tools/` | record writers and the pictures' generators |
| `doc/` | the datasheet, design review, design failures, records of runs |
