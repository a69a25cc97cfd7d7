# deliberate test fault of the view leafpex's binding (tests/run.tcl, leafpex_bind_planted): applied to a copy of the
# unit cell fz_cu's extraction, it draws its capacitor 1 % wide (w = 8.08 um for 8 um), a unit that is not the size
# it stands for; scripts/leafpex.tcl must refuse it (one cap_cmim of the unit's size).
# lines changed: 1
s/^(X[0-9]+ t b cap_cmim l=8u) w=8u$/\1 w=8.08u/
