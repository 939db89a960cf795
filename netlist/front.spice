* front: the input chopper and the input pair, the core that is drawn (layout/front.tcl). Hand-written
* level above the leaves chop_in and pair; make joins the three into build/xschem/front.spice, the
* drawn cell's schematic. Its wire and well loads are those of the extracted layout, so none is
* estimated here.
.subckt front vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b
* chop_en, chop_en_b (vdda levels): low / high at rest, where chop_in ties every node of the chopper
* (design review R15).
xchop inp inn g1 g2 ca cb ga gb vssa cm chop_en chop_en_b chop_in
xpair vdda g1 g2 d1 d2 vbp vbpc tail pair
.ends front
