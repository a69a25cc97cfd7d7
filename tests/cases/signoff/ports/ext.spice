* planted: the extraction of pc, its .subckt line continued
.subckt sg13_hv_nmos_X B D S G
.ends
.subckt pc a b
+ c d
X0 a b c d sg13_hv_nmos w=1u l=1u
.ends
