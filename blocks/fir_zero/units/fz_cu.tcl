# Device table of fz_cu, the zero module's unit capacitor C_u (8 x 8 um cap_cmim: H0..H2, C1's four units, C5's two),
# drawn by blocks/qpdac/layout/qpdac.tcl as the qpdac draws the units of its array (plate tab, strap, drops, tracks,
# trunks, the vcm shield between the two tracks). Its extraction stands for every such unit of the module in the
# view leafpex (scripts/leafpex.tcl), so that both sides of every ratio carry a per-unit plate parasitic, as they
# will in fir_zero's own layout.
set PINS {t b vcm}
set DEVICES [list [list CU c t b 8.0 8.0]]
set EXTRA_SENSITIVE {t b}
