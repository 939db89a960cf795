* front: the input chopper and the input pair, the core that is drawn later (hand-written level above
* the leaves chop_in and pair). Until it is drawn, the estimated wire and well loads stand here, each
* as the kit's corner-following wire capacitor (cparasitic), with its reason.
.subckt front vdda vssa inp inn ca cb ga gb cm d1 d2 vbp vbpc chop_en chop_en_b
* chop_en, chop_en_b (vdda levels): low / high at rest, where chop_in ties every node of the chopper
* (design review R15).
xchop inp inn g1 g2 ca cb ga gb vssa cm chop_en chop_en_b chop_in
xpair vdda g1 g2 d1 d2 vbp vbpc tail pair
* cap_cmim bottom plates (ca, cb side): 169 um2 of lower MIM plate at ~0.02 fF/um2 to substrate, plus
* its strap: 5 fF each. The kit's cap_cmim has no bottom-plate parasitic, so it is estimated here.
xcbpa ca vssa cparasitic c=5f
xcbpb cb vssa cparasitic c=5f
* gate nodes ga, gb: ~20 um of Metal2 from each cap's top plate to two switch gates and a clamp: 3 fF.
* Kept equal on both sides: any difference injects net charge into the inputs.
xcwga ga vssa cparasitic c=3f
xcwgb gb vssa cparasitic c=3f
* switch outputs to the pair's gates g1, g2: ~40 um of Metal2 each: 6 fF.
xcwg1 g1 vssa cparasitic c=6f
xcwg2 g2 vssa cparasitic c=6f
* cm: the switches' and clamps' shared n-well (~150 um2 and ~60 um of edge) to substrate: 30 fF.
xcwcm cm vssa cparasitic c=30f
* tail: the pair's n-well (2 x 200 um x 2 um devices in ~1200 um2 of well) to substrate: 120 fF.
xcwtail tail vssa cparasitic c=120f
* folding-node wires d1, d2 to the fold (~60 um of Metal2): 8 fF.
xcwd1 d1 vssa cparasitic c=8f
xcwd2 d2 vssa cparasitic c=8f
.ends front
