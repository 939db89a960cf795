"""lshift: device list for tools/schgen.py (blocks/lshift/lshift.sch is drawn from it)."""

WN, LN = "4u", "0.45u"       # input pull-downs
WP, LP = "0.5u", "2u"        # cross-coupled loads
BLOCK = dict(
    name="lshift",
    title="lshift: vddd to vdda level shifter (cross-coupled hv PMOS, hv NMOS pull-downs, inverter buffers)",
    ports=[("vdda", "io"), ("vssa", "io"), ("in", "in"), ("in_b", "in"), ("out", "out"), ("out_b", "out")],
    ncol=4,
    devices=[
        ("nmos", "M1", "n1", "in", "vssa", "vssa", WN, LN,
         "4u/0.45u: at vddd 1.08 V it sinks 3.9x what M3 sources at ss -40C vdda 3.6 V (R7 asks >= 2)"),
        ("nmos", "M2", "n2", "in_b", "vssa", "vssa", WN, LN,
         "mirror of M1"),
        ("pmos", "M3", "n1", "n2", "vdda", "vdda", WP, LP,
         "0.5u/2u: long and narrow, weak against M1; off once latched, so no static current"),
        ("pmos", "M4", "n2", "n1", "vdda", "vdda", WP, LP,
         "mirror of M3"),
        ("pmos", "M5", "out", "n1", "vdda", "vdda", "1.5u", "0.45u",
         "1.5u: weaker than M6, so the threshold sits low; out rises in 3.4 ns (tt), 6.5 ns (slow) into 0.3 pF"),
        ("nmos", "M6", "out", "n1", "vssa", "vssa", "4u", "0.45u",
         "4u: low threshold, out falls early on the slow rise of n1: rise/fall skew < 0.5 ns"),
        ("pmos", "M7", "out_b", "n2", "vdda", "vdda", "1.5u", "0.45u",
         "mirror of M5"),
        ("nmos", "M8", "out_b", "n2", "vssa", "vssa", "4u", "0.45u",
         "mirror of M6"),
    ],
)
