"""The front's resistors from the kit's KLayout PCells, written to build/layout/res_cells.gds for
layout/front.tcl to read with 'gds readonly true' (Magic's own resistor generator leaves EXTBlock
and, for rhigh, nSD out of its GDS).
  klayout -b -r layout/res_cells.py        (from the project's root; make layout runs it)
Cells:
  r_sense  R1, rhigh 0.5 um wide, 12 segments joined by 11 bends, 0.8 um apart (at 0.4 um the
           PCell leaves a 0.04 um notch in pSD and EXTBlock at its terminals, which KLayout's
           deck refuses). Magic measures a bent rhigh along its centre line, 1.8 um a bend
           longer than the PCell's straight segments (read on this kit: 12 x 30 um gave
           379.8 um), so the segments are 28.35 um for the schematic's 360 um.
  r_s      R2 and R3, rppd 1 um x 15 um, straight.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

OUT = os.path.join("build", "layout", "res_cells.gds")
CELLS = {
    "r_sense": ("rhigh", {"w": "0.5u", "l": "28.35u", "b": 11, "ps": "0.8u"}),
    "r_s": ("rppd", {"w": "1u", "l": "15u", "b": 0}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, params) in CELLS.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"res_cells: the kit has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    print(f"res_cells: {name} {pcell} {params} bbox {static.bbox()}")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
