* Drawn input core, the input chopper and the input pair as one cell
* make joins chop_in, pair and this level into the cell's schematic.
* No wire loads here, since the extracted layout carries them.
.subckt front vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b
* at rest (chop_en low) chop_in ties every node of the chopper (R15)
xchop inp inn g1 g2 ca cb ga gb vssa cm chop_en chop_en_b chop_in
xpair vdda g1 g2 d1 d2 vbp vbpc tail pair
.ends front
