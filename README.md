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

Run AC is the clean-clone CI run of commit c0e0080 (the input chopper's rest devices made
transmission gates, MR8-MR10, so that the wake-up holds at the bottom of the output range); run
AB is the wake-up record over the common-mode and output ranges; the other runs are make targets
whose records are in `doc/` (`doc/runs.md` lists every run). "Extracted core" means the input
core's extracted netlist (capacitance only) with every other leaf as its schematic.

| Row (specification) | Limit | tt | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Input current, worse pin, 0.5–1.6 V, after trim | ≤ 100 pA | 0.631 | 0.714 | 0.715 | extracted core | AC |
| Input current of the drawn core alone, worse pin, 1.0 V | ≤ 100 pA | 0.290 | 0.236 | 0.493 | extracted core alone | AC |
| Slope of input current over 0.5–1.6 V | ≤ 20 pA/V | 0.104 | 0.095 | 0.104 | extracted core | AC |
| Input current over mismatch, inp, mean ± 3σ, 10 samples | ±100 pA | −11.02 … 11.44 | — | — | extracted core | AC |
| Input current over mismatch, inn, mean ± 3σ, 10 samples | ±100 pA | −11.30 … 11.12 | — | — | extracted core | AC |
| Stretch: input current at typical | ≤ 20 pA | 0.631 | — | — | extracted core | AC |
| Residual offset, mean ± 3σ, 30 samples, 10 kΩ sources | ±20 µV | 3.19 … 12.46 | — | — | extracted core | AC |
| Noise floor at 100 kHz (.noise, choppers static) | ≤ 30 nV/√Hz | 25.4 | 21.9 | 28.1 | extracted core | AC |
| Wake-up, en to output within 0.1 %, gain 100, 1.0 V common mode, output settling to 1.5 V (64.8–84.8 µs for outputs from 1.5 to 2.7 V, runs AB and AC) | ≤ 150 µs | 74.8 | 84.8 | 74.8 | extracted core | AC |
| Wake-up at the bottom of the output range: 0.5 V common mode, output settling to 0.3 V | ≤ 150 µs | 104.8 | 114.8 | 114.8 | extracted core | AC |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | extracted core | AC |
| Shutdown current, 1.6 V, network attached | ≤ 100 nA | — | — | 3.24 | extracted core | AC |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.022 | −0.019 | −0.034 | extracted core | AC |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | extracted core | AC |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.52 | 0.63 | 0.46 | extracted core | AC |
| Trim: committed code less the code of least current | 0 | 1 (unmet, out of reach) | — | — | extracted core | AC, Q |
| Model against transistors, input current at 1.0 V | ≤ 20 pA | 0.033 | 0.020 | 0.080 | model; extracted core | AC |
| Model against the whole IP where not fitted (project rows) | ≤ 1 | 0.118 | 0.069 | 0.258 | model; extracted core | AC |
| Sequencer bench and reset test, RTL and routed netlist, failures and unknowns | 0 | 0 | — | — | RTL; routed sequencer | AC |
| Sequencer through the stock flow: routing violations / setup / hold slack | 0 / ≥ 0 / ≥ 0 ns | 0 / 4994.2 / 0.122 | — | — | routed sequencer | AC |

The wake-up at 1.0 V common mode reads 84.8 µs at slow in run AC where run AA read 74.8 µs: its
first chopping period now ends just outside the 1.5 mV band (`doc/failures.md`, entry 63). The
trim row stands unmet and out of reach (three recorded attempts in `doc/attempts/`): the input
current moves less than the trim bench can resolve across the 16 codes, so code 8 is held. All
five planted faults (two circuit, one layout, one logic, one model) are caught in run AC.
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
