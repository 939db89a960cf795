"""bias: device list for tools/schgen.py (the schematic blocks/bias/bias.sch is drawn from it).

  bias: self-biased current reference, I*R = VGS(MN1) + VGS(MN3) - VGS(MN2), distributing unit gate voltages
  unit PMOS 8u/4u on vbp and unit NMOS 4u/4u on vbn carry 5 uA; core branches 2.5 uA each, cascode branches 1.25 uA
  en low: vbp, vbpc at vdda, vbn, vbnc, nt at vssa, start-up disarmed; only leakage flows
"""

BLOCK = dict(
    name="bias",
    title="bias: self-biased current reference, I*R = VGS(MN1) + VGS(MN3) - VGS(MN2), distributing unit gate voltages",
    ports=[('vdda', 'io'), ('vssa', 'io'), ('en', 'in'), ('en_b', 'in'), ('vbp', 'out'), ('vbpc', 'out'), ('vbn', 'out'), ('vbnc', 'out')],
    ncol=6,
    devices=[
        ('pmos', 'MP2', 'vbp', 'vbp', 'vdda', 'vdda', '4u', '4u', 'half unit (8u/4u at 5 uA): 2.5 uA diode, vbp'),
        ('nmos', 'MN2a', 'vbp', 'nt', 'ns', 'vssa', '2u', '4u', '4 x MN3: weaker VGS so I*R keeps a beta term (flat over T)'),
        ('nmos', 'MN2b', 'vbp', 'nt', 'ns', 'vssa', '2u', '4u', '4 x MN3: weaker VGS so I*R keeps a beta term (flat over T)'),
        ('nmos', 'MN2c', 'vbp', 'nt', 'ns', 'vssa', '2u', '4u', '4 x MN3: weaker VGS so I*R keeps a beta term (flat over T)'),
        ('nmos', 'MN2d', 'vbp', 'nt', 'ns', 'vssa', '2u', '4u', '4 x MN3: weaker VGS so I*R keeps a beta term (flat over T)'),
        ('pmos', 'MP1', 'nt', 'vbp', 'vdda', 'vdda', '4u', '4u', 'mirror of MP2, 2.5 uA into the diode stack'),
        ('nmos', 'MN3', 'nt', 'nt', 'vbn', 'vssa', '2u', '4u', "cancels MN2's VGS: I*R ~ VGS(MN1)"),
        ('nmos', 'MN1', 'vbn', 'vbn', 'vssa', 'vssa', '2u', '4u', 'half unit (4u/4u at 5 uA): 2.5 uA diode, vbn'),
        ('rppd', 'R1', 'ns', 'r1', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R2', 'r1', 'r2', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R3', 'r2', 'r3', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R4', 'r3', 'r4', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R5', 'r4', 'r5', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R6', 'r5', 'r6', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R7', 'r6', 'r7', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('rppd', 'R8', 'r7', 'vssa', 'vssa', '0.5e-6', '105e-6', '8 x 105u rppd ~ 440k: 2.5 uA at ~1.1 V'),
        ('pmos', 'MPC', 'vbnc', 'vbp', 'vdda', 'vdda', '2u', '4u', 'quarter unit: 1.25 uA into MNC'),
        ('nmos', 'MNC', 'vbnc', 'vbnc', 'vssa', 'vssa', '1u', '24u', 'long weak diode: vbnc = VGS(casc) + ~0.5 V, sink drain 0.5 V'),
        ('nmos', 'MNP', 'vbpc', 'vbn', 'vssa', 'vssa', '1u', '4u', 'quarter unit: 1.25 uA out of MPP'),
        ('pmos', 'MPP', 'vbpc', 'vbpc', 'vdda', 'vdda', '1u', '8u', 'long weak diode: unit V_SD ~0.4 V under a 8u/1u cascode'),
        ('pmos', 'MS1', 'vbp', 'en', 'vdda', 'vdda', '1u', '0.45u', 'en low: vbp to vdda (PMOS off)'),
        ('pmos', 'MS2', 'vbpc', 'en', 'vdda', 'vdda', '1u', '0.45u', 'en low: vbpc to vdda'),
        ('nmos', 'MS3', 'vbn', 'en_b', 'vssa', 'vssa', '1u', '0.45u', 'en low: vbn to vssa (NMOS off)'),
        ('nmos', 'MS4', 'vbnc', 'en_b', 'vssa', 'vssa', '1u', '0.45u', 'en low: vbnc to vssa'),
        ('nmos', 'MS5', 'nt', 'en_b', 'vssa', 'vssa', '1u', '0.45u', "en low: core's top node to vssa"),
        ('pmos', 'MU3', 'x', 'en', 'vdda', 'vdda', '1u', '0.45u', 'arms x (high) while en is low'),
        ('nmos', 'MU1', 'vbp', 'x', 'sx', 'vssa', '1u', '1u', 'kick: pulls vbp down, pushes nt up'),
        ('nmos', 'MU2', 'sx', 'en', 'nt', 'vssa', '1u', '0.45u', 'open while en low: no shutdown path'),
        ('nmos', 'MU4', 'x', 'vbn', 'vssa', 'vssa', '1u', '1u', 'core up: x to vssa, start-up off (no static current)'),
        ('cmim', 'CU', 'x', 'vdda', '8e-6', '8e-6', '~100 fF: vdda ramping with en already high also lifts x (start-up kick); lower plate on vdda, so its parasitic goes to an AC ground'),
    ],
)
