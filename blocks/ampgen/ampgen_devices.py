"""ampgen: device list for tools/schgen.py (the schematic blocks/ampgen/ampgen.sch is drawn from it).

  ampgen: vamp = |VGS(MFO)| + |VGS(MR)| + I*R(tap), I = 2.5 uA (half unit from vbp)
  MR replicates one input switch (four 1u/0.45u sg13_hv_pmos units, n-well on source) as a diode at
  the foot of an rppd string; the string carries MR's current, and t3..t0 pick its tap
  (16 equal steps). A PMOS follower (MFO) buffers the tap to vamp, with a cmim reservoir.
  Tracking: one |VGS| of the replica and one of the follower (about +-0.23 V at slow/fast); the
  string's drop does not track, since I*R follows the bias's own I*R_rppd (about +-5 %).
  The first cut's multiplier (m = 1.2..3.2 on the replica, vamp 1.47x higher at slow than at fast)
  left no code range that met both bounds at every corner (R20).
  en low: feeds open (MSB, MSF), string top and vamp to vssa (d, taps and g follow through the
  string); only leakage flows
"""

# string: base 5 x 31u (d to tp0, 77 kOhm: sets code 0), steps 15 x 28.3u (14.5 kOhm: ~36 mV a code)
BASE_L, STEP_L = "31e-6", "28.3e-6"

DEVICES = [
    ('row', 'feed, replica and string'),
    ('pmos', 'MB', 'fb', 'vbp', 'vdda', 'vdda', '4u', '4u', "half unit: twin of the bias's 4u/4u diode, 2.5 uA into string and replica"),
    ('pmos', 'MSB', 'tp15', 'en_b', 'fb', 'vdda', '4u', '0.45u', 'en low: feed off'),
    ('nmos', 'MDT', 'tp15', 'en_b', 'vssa', 'vssa', '1u', '0.45u', 'en low: string to vssa'),
    ('pmos', 'MR1', 'vssa', 'vssa', 'd', 'd', '1u', '0.45u', 'replica: switch unit 1u/0.45u, n-well on source; 4 units at 0.63 uA/um, near V_T'),
    ('pmos', 'MR2', 'vssa', 'vssa', 'd', 'd', '1u', '0.45u', 'replica unit 2 of 4'),
    ('pmos', 'MR3', 'vssa', 'vssa', 'd', 'd', '1u', '0.45u', 'replica unit 3 of 4'),
    ('pmos', 'MR4', 'vssa', 'vssa', 'd', 'd', '1u', '0.45u', 'replica unit 4 of 4'),
    ('row', 'string: base d to tp0, then 15 equal steps to tp15 (0.5u wide, as the bias resistor: I*R tracks it)'),
]
for i in range(5):
    a = 'd' if i == 0 else f'rb{i}'
    b = 'tp0' if i == 4 else f'rb{i + 1}'
    DEVICES.append(('rppd', f'RB{i + 1}', a, b, 'vssa', '0.5e-6', BASE_L, 'base: code 0 >= 1.56 V at fast'))
for k in range(15):
    DEVICES.append(('rppd', f'RS{k + 1}', f'tp{k}', f'tp{k + 1}', 'vssa', '0.5e-6', STEP_L, 'step: code 15 <= vdda - 0.3 V at slow'))

# mux: a binary tree of hv transmission gates, t0 at the taps, t3 at g
DEVICES.append(('row', 'tap mux: hv transmission gates, t0 at the taps, t3 next to g'))
lvl = [f'tp{k}' for k in range(16)]
for s in range(4):
    nxt = []
    for j in range(len(lvl) // 2):
        out = f'a{s + 1}_{j}' if s < 3 else 'g'
        for h, src in ((0, lvl[2 * j]), (1, lvl[2 * j + 1])):
            on, off = (f't{s}_b', f't{s}') if h == 0 else (f't{s}', f't{s}_b')
            why = f"bit t{s} {'low' if h == 0 else 'high'}: pass {src}"
            DEVICES.append(('nmos', f'MN{s + 1}_{2 * j + h}', out, on, src, 'vssa', '1u', '0.45u', why))
            DEVICES.append(('pmos', f'MP{s + 1}_{2 * j + h}', out, off, src, 'vdda', '1u', '0.45u', why))
        nxt.append(out)
    lvl = nxt

DEVICES += [
    ('row', 'follower and reservoir'),
    ('pmos', 'MF1', 'ff', 'vbp', 'vdda', 'vdda', '8u', '4u', 'unit: 5 uA follower bias; saturated to vamp = vdda - 0.3 V at slow'),
    ('pmos', 'MSF', 'vamp', 'en_b', 'ff', 'vdda', '8u', '0.45u', 'en low: off; wide, ~5 mV of headroom'),
    ('pmos', 'MFO', 'vssa', 'g', 'vamp', 'vamp', '1u', '0.45u', 'follower: switch unit, n-well on source; 5 uA/um, its |VGS| spreads +-0.10 V'),
    ('nmos', 'MDA', 'vamp', 'en_b', 'vssa', 'vssa', '1u', '0.45u', 'en low: vamp to vssa'),
    ('cmim', 'CR1', 'vamp', 'vssa', '52e-6', '52e-6', 'reservoir 4 x 4 pF: 0.6 pC per edge -> droop < 50 mV'),
    ('cmim', 'CR2', 'vamp', 'vssa', '52e-6', '52e-6', 'reservoir 2 of 4'),
    ('cmim', 'CR3', 'vamp', 'vssa', '52e-6', '52e-6', 'reservoir 3 of 4'),
    ('cmim', 'CR4', 'vamp', 'vssa', '52e-6', '52e-6', 'reservoir 4 of 4'),
]

BLOCK = dict(
    name="ampgen",
    title="ampgen: vamp = |VGS(MFO)| + |VGS(MR)| + I*R(tap), I = 2.5 uA; t3..t0 pick one of 16 equal string taps",
    ports=[('vdda', 'io'), ('vssa', 'io'), ('en', 'in'), ('en_b', 'in'), ('vbp', 'in'), ('t0', 'in'), ('t0_b', 'in'), ('t1', 'in'), ('t1_b', 'in'), ('t2', 'in'), ('t2_b', 'in'), ('t3', 'in'), ('t3_b', 'in'), ('vamp', 'io')],
    ncol=6,
    devices=DEVICES,
)
