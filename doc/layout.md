# The drawn input core

![The drawn input core](img/front_layout.png)

The input core `front` (the input chopper, its coupling and filter capacitors, its rest devices
and the input pair with its tail) is one cell, 148.7 µm × 201.0 µm (29,903 µm², signoff's figure in run P), drawn by `layout/front.tcl` in Magic with the
kit's Magic generators for every MOS and MIM and the kit's KLayout PCells for the three resistors
(`layout/res_cells.py`); `make layout` builds it into `build/layout/front.gds` and `make
layout-png` draws the picture above from that GDS (KLayout, the kit's layer colours). From the top: R_s
and C_s of each input (four 29 µm MIM squares each) as mirror images; the switch row in its n-well
on cm, with ip on the left half and in on the right half, ga and gb under it and g1/g2 crossing
once at the axis; the NMOS halves of the rest devices MR1 and MR2 (MR9, MR10) outside the well at the
right ends of the in, g1 and g2 tracks, with two NMOS dummies on vssa at the left ends, and MR8 (the
NMOS half of MR5) below the well beside MR6 and MR7; the clamps, rest devices and C1 (ga), C2 (gb) on the axis, ga's feed straight up
the axis and gb's up either side of C1 at x = ±10.8 µm, 13 µm inside g1's and g2's runs, so that
each couples equally into g1 and g2 (gb 0.115 / 0.115 fF, ga 0.176 / 0.172 fF, extracted); R_sense and C3 on inn's
side; the input pair, a 2 × 10 checkerboard of 20 µm units with a dummy at each row end, in its
n-well on the tail; the tail devices in their n-well on vdda; a substrate ring on vssa. The
comments at the head of `layout/front.tcl` say what is matched and what the circuit leaves
asymmetric. `signoff/front.toml` judges the cell: KLayout's DRC, Magic and netgen's LVS,
capacitance-only extraction, and the row core_iin on the core alone. Ports are labelled on metal
where their nets run inside the cell, not at its edge: the level above is not drawn yet.
