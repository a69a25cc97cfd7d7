# Device table of qpdac_cu: one unit capacitor drawn by layout/qpdac.tcl exactly as the units of the array are drawn
# (plate tab, strap, drops, tracks and trunks). Its extracted netlist is the charge reference (4 C_u V_e) of the
# pex-view benches, so that the parasitics every drawn unit carries in parallel with its plates (Magic reports
# ~0.8 fF top-to-bottom on a bare kit cap_cmim 8 x 8 um cell, more with the strap) are in the reference as they would
# be in C0 of the filter, drawn the same way; the schematic-view reference is the bare cap_cmim.
# vcm: the unit's two tracks get the vcm shield between them that every pair of capacitor tracks of the cell has
# (without it the unit's reference charge carried 0.5 fF more top-to-bottom wiring capacitance than a unit of the array)
set PINS {t b vcm}
set DEVICES [list [list CU c t b 8.0 8.0]]
set EXTRA_SENSITIVE {t b}
