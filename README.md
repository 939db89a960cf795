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
 inp ──R_s─┬┤ chop_in: 4 PMOS switches,   │ pair: PMOS,   │ fold: sinks, NMOS cascodes, CH2,│ stage2:    │
 inn ──R_s─┼┤ Cc onto ga/gb, clamps, cm   ├─g1,g2─► tail ─┼─d1,d2─► PMOS mirror with CH3 ───o1─► class A, ├─► out
          C_s  (R_sense from inn)        │ 20 µA         │ (chopped mirror)                 │ Miller Cc  │
            │   ▲ ca, cb (0…vamp)                          ▲ p1_b, p2_b (0…vdda)                        │
            │ clkdrv: break-before-make (input, 60-84 ns gap; output, ~1.6 ns) ◄── ck, chop_en         │
            │ ampgen: replica-V_GS multiplier, rppd taps = trim, PMOS follower ──► vamp               │
            │ bias: self-biased reference with start-up ──► vbp, vbpc, vbn, vbnc (every block)        │
            └────────────▲─────────────────▲──────────────────▲──────────────────────────────────────┘
                 lshift ×7 (vddd → vdda): ck, chop_en, bias_en, trim_q[3:0]
                         ▲
 clk, en, trim[3:0] ──► seq (SystemVerilog, vddd 1.08-1.32 V) ──► ready
```

`netlist/front.spice` (chop_in + pair, the core to be drawn), `netlist/opamp.spice` and
`netlist/gwalen.spice` are hand-written SPICE above the leaf schematics in `blocks/`.

## Results

RESULTS_TABLE

## Use

Tools this project needs, all on this machine's kind (`chip`): ngspice 45 with the kit's OSDI
models, xschem, Icarus Verilog 13 (ngspice's d_cosim runs the sequencer through it), Python 3 with
numpy and pytest, GNU make, the kit ihp-sg13g2 under `$PDK_ROOT` — and **`signoff`**, the
project's sign-off command. Only a last line of **SIGNOFF PASS** from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: all the set-up (xschem netlists, the sequencer's Icarus build), then the closed bench
  at typical: gain error and supply current.
- `make test`: the unit tests, then `signoff run signoff/gwalen.toml`, whole (about 30 minutes on
  8 cores). This is the test command; `.ci/run` calls it.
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
