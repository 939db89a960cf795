# Gwalen datasheet

Gwalen is a chopper operational amplifier IP for IHP SG13G2, built on sg13_hv devices from a
3.0–3.6 V supply over −40 to 85 °C. It is meant for electrochemical and ion-selective electrodes
with a source impedance near 1 MΩ, where input current turns directly into error: Gwalen holds its
period-averaged input current at well under 1 pA at every corner (limit 100 pA) over 0.5–1.6 V of
common mode while chopping at 100 kHz. The input chopper is a capacitively coupled PMOS chopper
whose gate clock rides on the input through MIM capacitors, with a 4-bit trimmed clock amplitude.

It is the front end of a duty-cycled sensor chip. A wake-up sequencer on the chip's 1.2 V logic
supply brings up the bias, closes the loop, starts chopping after a set count of clocks and
raises `ready`. The user adds the gain network (the benches use rhigh resistors, Rf/Rg = 99, into
10 pF), the 200 kHz clock, `en` and the trim code.

Every figure below names its run (the README's results list the runs) and its view: the model,
the schematic, or the extracted layout. "Extracted core" means a whole-IP simulation in which the
input core (chop_in and pair, drawn in Magic) is its extracted netlist, capacitance only, and every
other leaf is its schematic.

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

## Pins

| Pin | Type | Direction | Range | Notes |
|---|---|---|---|---|
| vdda, vssa | supply | — | 3.0–3.6 V | analog supply and ground |
| vddd, vssd | supply | — | 1.08–1.32 V | the sequencer's supply and ground, always on |
| inp | analog | in | 0.5–1.6 V | the electrode |
| inn | analog | in | 0.5–1.6 V | the feedback network |
| out | analog | out | 0.3 V to vdda − 0.3 V | high impedance in shutdown; closed-loop gain ≥ 10 into 10 pF |
| en | vddd logic | in | — | enable, low is shutdown; power-up rule below |
| clk | vddd logic | in | 200 kHz, duty 40–60 % | divided by two inside: the chopping clock is 100 kHz at 50 % |
| trim[3:0] | vddd logic | in | static | clock-amplitude code; hold 8 |
| ready | vddd logic | out | — | N_READY clk periods after chopping starts: a count, not a sign that the output has settled (see Wake-up) |

**Power-up rule.** Hold en low while vdda or vddd ramps, and raise it only once both are in
range. The sequencer's flops are cleared by en low and have no other reset, so a power-up with en
already high leaves them in an arbitrary state (design review R22). Every bench keeps en low
through the supplies' ramp.

## Operating conditions

| Condition | Range | Corners simulated |
|---|---|---|
| vdda | 3.0–3.6 V | tt 3.3 V, slow 3.0 V, fast 3.6 V |
| vddd | 1.08–1.32 V | tt 1.2 V, slow 1.08 V, fast 1.32 V |
| Temperature | −40 to 85 °C | tt 27 °C, slow −40 °C, fast 85 °C |
| Process | sg13_hv, kit corners | tt with typical passives; slow: ss with wcs passives; fast: ff with bcs passives |
| Source | ~1 MΩ electrode | benches: 1 MΩ ∥ 5 pF, 5 pF from the pad to ground |
| Load | 10 pF | with the gain network |
| Clock | 200 kHz, 40–60 % duty | |

The corner crossings outside the three corners (slow and cold at 3.6 V, fast and hot at 3.0 V,
passives against transistors) were run on the schematic (`doc/crossings.md`, run J); what misses
there is listed in `signoff/pending`.

## Electrical characteristics

Run AC is the clean-clone CI run of commit c0e0080 (`signoff run` on both configurations), the
first with the rest devices' NMOS halves (MR8-MR10 in chop_in, design review R55), which are off
while chopping; runs before it (AA, Y and the records named below) simulated the core without
them. The specification's rows, with their limits:

| Row | Limit | tt | slow | fast | View | Run |
|---|---|---|---|---|---|---|
| Input current, worse pin, 0.5–1.6 V, after trim | ≤ 100 pA | 0.631 | 0.714 | 0.715 | extracted core | AC |
| Slope of input current over 0.5–1.6 V | ≤ 20 pA/V | 0.104 | 0.095 | 0.104 | extracted core | AC |
| Input current of the drawn core alone, worse pin, 1.0 V | ≤ 100 pA | 0.290 | 0.236 | 0.493 | extracted (core alone) | AC |
| Input current over mismatch, inp, 1.0 V, mean ± 3σ of 10 samples | ±100 pA | −11.02 … 11.44 | — | — | extracted core | AC |
| Input current over mismatch, inn, the same | ±100 pA | −11.30 … 11.12 | — | — | extracted core | AC |
| Stretch: input current at typical | ≤ 20 pA | 0.631 | — | — | extracted core | AC |
| Residual offset, mean ± 3σ of 30 samples, 10 kΩ sources, untrimmed | ±20 µV | 3.19 … 12.46 | — | — | extracted core | AC |
| Noise floor at 100 kHz (.noise, choppers static) | ≤ 30 nV/√Hz | 25.4 | 21.9 | 28.1 | extracted core | AC |
| Wake-up, en to output within 0.1 %, gain 100, 1.0 V common mode, output settling to 1.5 V (64.8–84.8 µs for outputs from 1.5 to 2.7 V, up to 114.8 µs at 0.3 V: Wake-up below) | ≤ 150 µs | 74.8 | 84.8 | 74.8 | extracted core | AC |
| Supply current while chopping | ≤ 160 µA | 89.1 | — | — | extracted core | AC |
| Shutdown current (vdda and vssa), 1.6 V, network attached | ≤ 100 nA | — | — | 3.24 | extracted core | AC |
| Gain error, gain 100, chopping, sequencer acting | ±0.5 % | −0.022 | −0.019 | −0.034 | extracted core | AC |
| Phase margin, gain-100 loop into 10 pF (static) | ≥ 60° | 87.7 | 87.5 | 87.7 | extracted core | AC |
| Bias start-up, en to within 5 % | ≤ 20 µs | 0.52 | 0.63 | 0.46 | extracted core | AC |
| Trim: committed code less the code of least current | 0 | 1 (unmet, out of reach) | — | — | extracted core | AC, Q |
| Model against transistors, input current at 1.0 V | ≤ 20 pA | 0.033 | 0.020 | 0.080 | model; extracted core | AC |

Mismatch as mean and σ (the kit's mismatch draws, fixed seeds, typical). The kit draws mismatch in
the netlist's device order, so MR8-MR10 gave run AC new samples:

| Quantity | Samples | Mean | σ | Run |
|---|---|---|---|---|
| I(inp), 1.0 V, code 8 | 10 | 0.21 pA | 3.74 pA | AC |
| I(inn), 1.0 V, code 8 | 10 | −0.09 pA | 3.74 pA | AC |
| I(inp) / I(inn), the same | 30 | −0.41 / 0.51 pA | 4.42 / 4.42 pA | R (`doc/iin_mc.md`) |
| Residual offset, 10 kΩ sources | 30 | 7.83 µV | 1.54 µV | AC |
| Residual offset, 10 kΩ sources | 10 | 7.72 µV | 1.08 µV | L (`doc/offset_mc.md`) |

The pins' currents over mismatch are nearly equal and opposite (the chopper hands charge between
the inputs), and their spread is set by the input switches' channel-length mismatch: each switch
is four 1 µm units so that four draws average (`doc/iin_mechanism.md`, run N, schematic).

Project rows beside the specification's (extracted core unless said):

| Row | Limit | Figure | Run |
|---|---|---|---|
| Offset with clk at 45 % duty, two samples | ±20 µV | 8.54, 3.85 | AC |
| ck's high less low time, clk at 40 / 60 % (co-simulation) | ≤ 1 ns | 0.086 / 0.086 | AC |
| Wake-up with en just before a clk edge, slow | ≤ 150 µs | 85.2 | AC |
| Wake-up at the bottom of the output range: 0.5 V common mode, output settling to 0.3 V, tt / slow / fast | ≤ 150 µs | 104.8 / 114.8 / 114.8 | AC |
| Model against the whole IP where it was not fitted, tt / slow / fast | ≤ 1 | 0.118 / 0.069 / 0.258 | AC |
| Sequencer bench and reset test, RTL and the flow's netlist at slow and fast SDF | 0 | 0 failures, 0 unknown | AC |
| Sequencer through the stock flow: routing violations; setup, async and hold slack | 0; ≥ 0 ns | 0; 4994.2, 13.53, 0.122 ns | AC |

### The model beside the transistors

The model (`model/gwalen.py`) is fitted at each corner on four block runs of the drawn core on
the IP's own clock path, bias and fold, at trim codes 0 and 15 and at 0.5 and 1.6 V, and is judged
at 1.0 V and code 8, which it never sees:

| Figure at 1.0 V, code 8 | tt | slow | fast | Run |
|---|---|---|---|---|
| I(inp) / I(inn), model, pA | −0.448 / 0.540 | −0.544 / 0.665 | −0.366 / 0.596 | Z |
| I(inp) / I(inn), whole IP, pA | −0.481 / 0.571 | −0.559 / 0.677 | −0.427 / 0.661 | Z |
| Codes 0 and 15 against the whole IP, worse difference, pA | 0.095 / 0.041 | 0.065 / 0.043 | 0.141 / 0.009 | Z |
| Noise, model / .noise, nV/√Hz | 26.1 / 25.4 | 22.6 / 21.9 | 28.8 / 28.1 | Z |

Its spread over mismatch holds the input switches' channel length alone (3.0 pA a pin against
4.4 pA recorded), and its offset spread is mostly missing (0.16 µV against 1.08 µV recorded):
the error budget below takes the recorded spreads, and the gap stands in `signoff/pending`
(model_offset_spread).

## Input current

The pins' meters integrate each pin's current over whole chopping periods. At typical, 1.0 V,
code 8, I(inp) is −0.48 pA and I(inn) +0.57 pA (run Z): a differential current, since the
chopper's edges hand the pair's gate charge between the inputs, plus what the switches' channel
and overlap charge leaves at each pin. Over the common-mode range it moves by at most 0.104 pA/V (run AC). Figures closer than about
0.03 pA are not different: renaming nets alone moved them by up to 0.022 pA (`doc/failures.md`,
entry 62).

The reference's voltage-drop procedure (section 4.2, Equation 22 of the technique's reference)
measures the current as the output's change between a 1 Ω source and the 1 MΩ electrode, divided
by the electrode's resistance and the gain. On the whole IP at typical it reads −2.748 pA, in the
procedure's sign (current out of the pin), where the pin meter reads −0.480 pA into inp (run Z,
`doc/model/agree_vdrop.md`). The model accounts for the difference: its reading, −2.745 pA, is the
pin's own drop (+0.45 pA in the procedure's sign) plus the change of the core's intrinsic offset
between the two sources (−3.2 µV over 1 MΩ), which the procedure cannot tell apart from a current.
An integrator who measures input current on silicon this way should expect a few pA that are
offset, not current.

The error budget from the model (run Z, `doc/model/budget.md`; the recorded spreads at typical
taken at every corner):

| Corner | Input current, model + 3σ, pA (≤ 100) | Offset, µV (≤ 20) | Noise, nV/√Hz (≤ 30) | Wake-up at 1.0 V, output 1.5 V, µs (≤ 150) |
|---|---|---|---|---|
| tt | 13.80 | 8.57 | 26.13 | 74.8 |
| slow | 13.92 | 7.13 | 22.59 | 74.8 |
| fast | 13.85 | 10.61 | 28.82 | 74.8 |

The offset column understates the offset by about 2.4 µV (the model's mean is under the
recorded mean); the recorded offset is 7.72 + 3 × 1.08 = 10.96 µV at typical.

![Input current against common mode, three corners](img/iin_vcm.png)
![Input current over mismatch](img/iin_mc.png)

## Trim

The trim code sets ampgen's clock amplitude vamp in 16 steps of about 36 mV (schematic, run of
`make blocks`, `doc/blocks.md`):

| Code | tt, V | slow, V | fast, V |
|---|---|---|---|
| 0 | 1.846 | 2.080 | 1.611 |
| 8 | 2.134 | 2.384 | 1.886 |
| 15 | 2.387 | 2.649 | 2.127 |

Its effect on the input current is small at every corner (extracted core):

| Code | tt, I(inp) / I(inn), pA (run Q) | slow (run T) | fast (run T) |
|---|---|---|---|
| 0 | −0.42 / 0.51 | −0.46 / 0.57 | −0.43 / 0.65 |
| 8 (held) | −0.48 / 0.57 | −0.56 / 0.67 | −0.43 / 0.66 |
| 15 | −0.51 / 0.61 | −0.65 / 0.75 | −0.44 / 0.67 |

At typical the worse pin moves from 0.51 to 0.61 pA across the 16 codes (least 0.50 pA at code 1),
every step under the trim bench's 0.1 pA resolution (run Q, `doc/trim_sweep.md`; slow and fast
at three codes in `doc/trim_ends.md`). Per code, the model (run Z, `doc/model/iin_trim.md`, fitted
at codes 0 and 15 and linear between them) moves the worse pin by 0.016 pA a code at tt, 0.018
at slow and 0.009 at fast, each the same sign: more amplitude, more current. Code 8 is held: the curve has no minimum that the bench
can resolve, so no code is better than another by more than the measurement, and the middle code
keeps the most headroom for vamp at both ends of the corners (code 0 must stay above the
switches' threshold at fast, code 15 below vdda − 0.3 V at slow). The specification's trim row
therefore stands unmet and out of reach after three recorded attempts (`doc/attempts/`).

![Input current against the trim code](img/trim_sweep.png)

## Wake-up and ready

The sequencer counts rising edges of clk (T = 5 µs). With en rising just after a clk edge t0:

```
 clk    _|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_ ...
 en     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 bias_en__|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   at en
 chop_en_____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   t0 + (2 + N_BIAS) T   = 20 µs
 ck     ______________________________________________|‾‾‾‾|____|‾‾‾‾|____ ...   t0 + (3 + N_BIAS + N_STATIC) T = 65 µs
 ready  ______________________________________________________________|‾‾‾‾‾   t0 + (2 + N_BIAS + N_STATIC + N_READY) T = 120 µs
```

| RTL parameter | Default | What it counts |
|---|---|---|
| N_BIAS | 2 | clk periods from the synchroniser to chop_en: bias and clock amplitude settle |
| N_STATIC | 8 | clk periods of static phase A with the loop closed: the electrode settles |
| N_READY | 12 | clk periods of chopping before ready |

en low clears every flop at once: ck, chop_en, ready and the trim register go low. bias_en
follows en with no clock. The chopping clock is clk divided by two on its rising edges, so it is
50 % at any clk duty from 40 to 60 %.

With the bench's electrode (1 MΩ ∥ 5 pF, 5 pF from the pad, τ 15.6 µs) and gain 100, the time
from en to the period-averaged output within 0.1 % of its final value depends on where the output
settles. The band is 0.1 % of the output, while what is left to settle is a fixed charge: the
input switches take about 7 fC from the electrode when they first turn on at chop_en, and the
first chopping edge leaves a smaller one, each settling with τ. The lower the output, the
narrower the band and the later the output enters it. With en just after a clk edge (run AB,
`make wakeup-range`, `doc/wakeup_range.md`, and the CI run AC for 1.5 V; extracted core):

| Common mode, final output | tt, µs | slow, µs | fast, µs | ready after settling, µs |
|---|---|---|---|---|
| 1.6 V, 2.7 V | 64.8 | 74.8 | 64.8 | 45 to 55 |
| 0.5 V, 2.7 V | 74.8 | 74.8 | 74.8 | 45 |
| 1.0 V, 1.5 V (the wakeup row, run AC) | 74.8 | 84.8 | 74.8 | 35 to 45 |
| 1.6 V, 0.3 V | 94.8 | 94.8 | 94.8 | 25 |
| 0.5 V, 0.3 V (the wakeup_low row) | 104.8 | 114.8 | 114.8 | 5 to 15 |

At the corner crossings (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against
transistors) the bottom case reads 104.8 to 114.8 µs. With en just before a clk edge it reads
75.2 / 115.2 / 105.2 µs, and at slow ready rises as the output enters its band (0.001 µs
after it). Over five mismatch samples at typical, two settled at 124.8 µs, 5 µs after ready, and
three gave no figure: they settled 6 to 12 mV from 0.3 V, outside the bench's 1 % check of the
final value. That is the gain network's own mismatch (Rg is one rhigh unit; the same samples at
1.0 V sit 18 to 27 mV from 1.5 V, the same ratio error), which the check takes at its nominal
ratio (wakeup_mismatch_check in `signoff/pending`).

**Ready for other electrodes (design review R37).** ready is a count of clk periods, N_READY
after chopping starts; it does not look at the output. Whether the output has settled when it
rises depends on the source's time constant and on the output level. At 1.0 V common mode with
the output settling to 1.5 V, the model's wake-up record (run Z, `doc/model/wakeup_rc.md`, made
before MR8-MR10), checked against whole-IP runs with 20 pF from the pad at tt and slow and 35 pF
at slow (`doc/model/agree_wakeup.md`), gives:

| Source: R_m, C_p from the pad | τ, µs | Settled at 1.0 V, output 1.5 V, tt / slow / fast, µs (model) | N_READY needed |
|---|---|---|---|
| 1 MΩ, 5 pF (the bench's) | 15.6 | 74.8 / 74.8 / 74.8 | 3 |
| 1 MΩ, 10 pF | 20.6 | 84.8 / 84.8 / 84.8 | 5 |
| 1 MΩ, 20 pF | 30.6 | 104.8 / 114.8 / 104.8 | 11 |
| 1 MΩ, 30 pF | 40.6 | 124.8 / 134.8 / 124.8 | 15 |
| 1 MΩ, 50 pF | 60.6 | 154.8 / 164.8 / 154.8 | 21 |
| 3 MΩ, 20 pF | 91.8 | 274.8 / 284.8 / 264.8 | 45 |
| 10 MΩ, 20 pF | 305.9 | 854.8 / 884.8 / 834.8 | 165 |

τ is R_m (C_m + C_p + C_s) with C_s the core's 5.1 pF. **At 1.0 V common mode with the output
settling to 1.5 V, the default count serves source time constants up to 30.6 µs at every
corner**; with 20 pF at slow the margin is 5 µs. Above that, set N_READY to at least
(t_settle − 59.8 µs) / 5 µs from the table, and add margin: the model read one chopping period
early against the whole IP with 35 pF at slow (134.8 against 144.8 µs; the IP needed N_READY 17
where the model gave 15). A chip with a cable of tens of pF should take N_READY from a whole-IP
run at its own electrode and output level.

**At the bottom of the output range ready can rise before the output has settled, even with the
bench's own electrode** (τ 15.6 µs, 0.5 V common mode, output settling to 0.3 V, run AB): ready
rises only 5 µs after the output has settled at slow and fast, as the output enters its band with
en just before a clk edge at slow, and 5 µs before the output has settled on two of five mismatch
samples at typical. A chip that reads an output near 0.3 V to 0.1 % should wait two clk periods
beyond ready there, or build the sequencer with N_READY 14, which covers every run of the record.

**The output during wake-up** (run Y, wake-up bench, extracted core; gain 100, final value 1.5 V):

| Interval | tt | slow | fast |
|---|---|---|---|
| en to chop_en: out, V | 0.43 … 1.00 | 0.43 … 1.00 | 0.43 … 1.00 |
| 5 µs after chop_en: least out, V | 0.086 | 0.050 | 0.130 |
| time below the pin's 0.3 V range after chop_en, µs | 1.2 | 1.4 | 1.0 |

When stage 2 turns on at chop_en, out dips below the pin's 0.3 V range for about 1–1.5 µs, to
0.05 V at slow. A load that must not see this should ignore out until ready. The first enable
after a power-up waits longer than the table: the supplies' ramp moves the electrode's node by
about −12 mV, which settles with the electrode's own time constant (measured on the schematic);
allow about 120 µs between the supplies reaching their range and en.

![Wake-up](img/wakeup.png)

## Output ripple

The chopped amplifier leaves a ripple at the chopping frequency on out. Over the offset bench's 30
mismatch samples at gain 100 (run AC, extracted core, typical):

| Ripple | Mean | σ | Least | Largest |
|---|---|---|---|---|
| peak to peak, mV | 103 | 69 | 11.9 | 251 |
| 100 kHz component, mV | 45 | 30 | 4.9 | 109 |

The ripple scales with the residual offset before demodulation and so differs part to part. A
reading averaged over whole chopping periods (10 µs) removes it, as the benches do; a filter
after out needs a corner well under 100 kHz. A ripple-reduction loop is the next step of the IP
(the architecture, "After the specification") and is not in this release.

## Stability

The least stable closed-loop gain is the one to avoid. Of the gains run (1, 2, 5, 10, 20 and 100),
**gain 10 is the least with PM ≥ 60° at every corner** (66.5° at slow by the stability bench's
break, 70.2° by double injection). Gain 5 misses (46.6° / 57.6° at slow) and a follower oscillates
(−25.9° / −16.7° at slow). Gains between 5 and 10 were not run (`doc/least_gain.md`, run X,
extracted core). Use Gwalen at a closed-loop gain of 10 or more into 10 pF.

![Loop gain at the least stable gain](img/loop_least_gain.png)

## Noise

The noise floor is a .noise estimate with the choppers static (ngspice has no periodic noise
analysis): 25.4 / 21.9 / 28.1 nV/√Hz at 100 kHz at tt / slow / fast (runs Y and AC). The curve below is
run Y's noise decks swept from 10 Hz to 10 MHz (`make plots`): below the chopping frequency it
shows the amplifier's own flicker noise, which chopping moves up to 100 kHz and beyond, so it is
not the chopped amplifier's density at low frequency.

![Noise density, choppers static](img/noise_density.png)

## Supply and shutdown current

| Current | Figure | View | Run |
|---|---|---|---|
| vdda while chopping, tt | 89.1 µA | extracted core | AC |
| vdda and vssa in shutdown, fast, 1.6 V, network attached | 3.24 nA | extracted core | AC |
| vddd leakage, the sequencer (slow library, 1.08 V, 125 °C) | 58.7 nW, about 54 nA | the flow's report_power on the routed sequencer | O |
| vddd leakage, the sequencer (fast library, 1.32 V, −40 °C) | 37.0 nW, about 28 nA | the same | O |

The shutdown row meters vdda and vssa only. The sequencer is co-simulated as logic in ngspice, so
vddd's current is not simulated; its leakage is OpenSTA's figure from the kit's liberty files, at
the flow's corners (the slow library is characterised at 125 °C, above the IP's range).

## Area

| Part | Area | Source |
|---|---|---|
| Input core (chop_in, pair), drawn | 148.7 µm × 201.0 µm = 29,903 µm² | signoff's figure, run P |
| Sequencer as a macro | 2,099 µm² die, 1,065 µm² of cells | the stock flow, run O |
| Other leaves (clkdrv, ampgen, bias, 7 × lshift, fold, stage2) | about 68,000 µm², an estimate | their devices' drawn W × L from the schematics, 19,000 µm² (10,800 of it ampgen's and 4,000 stage 2's MIM), times 3.6, the drawn core's ratio of cell area to device area (29,903 to 8,303 µm²) |

The whole IP is therefore an estimated 0.1 mm². The estimate is not a layout: fold, stage2 and
the rest are not drawn yet.

![The drawn input core](img/front_layout.png)
![The sequencer, routed](img/seq_layout.png)

## Schematics

Each leaf is an xschem schematic (`blocks/NAME/NAME.sch`) with the reason for each size beside its
device. The pictures are xschem's own export (`make schematic-png`). Two limits of the pictures,
found while drawing them: xschem 3.4.7 prints the kit's rppd and rhigh values as the symbol's
unevaluated expression (the long `R=expr_eng(...)` lines), and its SVG export fits the page to the
devices and wires only, so a text outside them is cut off. Every netlist is unaffected.

![chop_in](img/sch_chop_in.png)
![pair](img/sch_pair.png)
![fold](img/sch_fold.png)
![stage2](img/sch_stage2.png)
![clkdrv](img/sch_clkdrv.png)
![ampgen](img/sch_ampgen.png)
![bias](img/sch_bias.png)
![lshift](img/sch_lshift.png)

## What was not verified

- No silicon. Every figure is a simulation with the kit's models.
- No periodic noise analysis: the noise floor is a static .noise estimate.
- Only the input core is drawn and extracted; the other leaves are schematics with estimated wire
  loads, and the area of the rest is an estimate.
- The extraction is capacitance only: no resistance of the core's wires.
- Mismatch was run at typical only (10 and 30 samples); the corners run the nominal die.
- The wake-up rows are the nominal die's: over mismatch the bench's check of the final value
  takes the gain network at its nominal ratio (wakeup_mismatch_check, pending).
- The corner crossings were run on the schematic, not on the extracted core (`doc/crossings.md`);
  the misses there are listed in `signoff/pending`.
- The trim has no resolvable minimum (out of reach, above).
- The model's mismatch holds only the input switches' length, and its offset spread is mostly
  missing (model_offset_spread, pending).
- The co-simulated sequencer toggles ck about 9 ns late at some clk edges, a bench effect
  (cosim_ck_edges, pending).
- vddd's current is not simulated (the sequencer is logic in ngspice).
- Gains between 5 and 10, and loads other than 10 pF, were not run for stability.
- Source time constants above 30.6 µs were judged on the model with three whole-IP checks, not on
  the transistors at every point, and at 1.0 V common mode with the output settling to 1.5 V only.
