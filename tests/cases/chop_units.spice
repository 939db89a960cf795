.subckt chop_in inp inn g1 g2 ca cb ga gb vssa cm
XM1a g1 ga ip cm sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM1b g1 ga ip cm sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM2a g2 ga in cm sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM2b g2 ga in cm sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XM5 ga gb cm cm sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XC1 ga ca cap_cmim w=13e-6 l=13e-6 m=1
XR2 inp ip vssa rppd w=1e-6 l=15e-6 m=1 b=0
.ends
