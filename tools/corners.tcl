# Corner set shared by every bench: name -> MOS section, CAP section, temperature (C), supply (V).
# Extremes combine the slow/fast process with the hot/cold end and the low/high supply (VDD +-10 %),
# so that one run covers the worst case for speed/gain (ss_hot) and for leakage/current (ff_cold).
# Mismatch corners take the kit's *_mismatch sections; the bench loops over seeds itself.
set CORNERS {
    tt       {mos mos_tt          cap cap_typ          temp 27   vdd 3.3}
    ss_hot   {mos mos_ss          cap cap_wcs          temp 125  vdd 2.97}
    ff_cold  {mos mos_ff          cap cap_bcs          temp -40  vdd 3.63}
    sf       {mos mos_sf          cap cap_typ          temp 27   vdd 3.3}
    fs       {mos mos_fs          cap cap_typ          temp 27   vdd 3.3}
    tt_lowv  {mos mos_tt          cap cap_typ          temp 27   vdd 2.97}
    tt_highv {mos mos_tt          cap cap_typ          temp 27   vdd 3.63}
    tt_hot   {mos mos_tt          cap cap_typ          temp 125  vdd 3.3}
    tt_cold  {mos mos_tt          cap cap_typ          temp -40  vdd 3.3}
    mc_tt    {mos mos_tt_mismatch cap cap_typ_mismatch temp 27   vdd 3.3}
}
