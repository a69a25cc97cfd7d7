* planted: ext_swap.spice, the .subckt line of pc changed
.subckt sg13_hv_nmos_X B D S G
.ends
.subckt pc a b
+ d c
X0 a b c d sg13_hv_nmos w=1u l=1u
.ends
