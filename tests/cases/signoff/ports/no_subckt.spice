* planted: no_subckt.spice, the .subckt line of pc changed
.subckt pcx a b c d
MM1 a b c d sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
