# Device table of fz_cuh, the zero module's half unit (5.62 x 5.62 um cap_cmim: C0A and C0B of each half, the
# schematic's size), drawn and extracted as fz_cu (fz_cu.tcl): the view leafpex (scripts/leafpex.tcl) places it for
# C0A and C0B.
set PINS {t b vcm}
set DEVICES [list [list CU c t b 5.62 5.62]]
set EXTRA_SENSITIVE {t b}
