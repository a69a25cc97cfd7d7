* planted: m_short.spice, the .subckt line of pc changed
.subckt pc a b c
MM1 a b c d sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
