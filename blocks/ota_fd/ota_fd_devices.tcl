# Device table of ota_fd: the single source for the schematic generator (gen_sch.tcl).
# Each row: name type drain gate source bulk w(total, um) l(um) ng
# Folded cascode, nmos input (W 8u: half the gate capacitance of 16u, for the feedback factor); continuous CMFB with two long (stacked) nmos pairs for a wide linear range;
# bias from one reference current (50 nA into pin ibias); power-down pin pd.
set PINS {vdd vss inp inn outp outn vcm ibias pd}
set DEVICES {
  {MB1  n ibias ibias vss  vss  0.5  8   1}
  {MB2  n vbp   ibias vss  vss  0.5  8   1}
  {MB3  p vbp   vbp   vdd  vdd  0.5  8   1}
  {MB4  n vbpc  ibias vss  vss  0.5  8   1}
  {MB5  p vbpc  vbpc  mb5a vdd  0.5  10  1}
  {MB5B p mb5a  vbpc  mb5b vdd  0.5  10  1}
  {MB5C p mb5b  vbpc  mb5c vdd  0.5  10  1}
  {MB5D p mb5c  vbpc  mb5d vdd  0.5  10  1}
  {MB5E p mb5d  vbpc  vdd  vdd  0.5  10  1}
  {MB6  p vbnc  vbp   vdd  vdd  0.5  8   1}
  {MB7  n vbnc  vbnc  mb7a vss  0.5  10  1}
  {MB7B n mb7a  vbnc  mb7b vss  0.5  10  1}
  {MB7C n mb7b  vbnc  mb7c vss  0.5  10  1}
  {MB7D n mb7c  vbnc  mb7d vss  0.5  10  1}
  {MB7E n mb7d  vbnc  vss  vss  0.5  10  1}
  {M0   n tail  ibias vss  vss  5    8   10}
  {M1   n fa    inp   tail vss  8    1   4}
  {M2   n fb    inn   tail vss  8    1   4}
  {M3   p fa    vbp   vdd  vdd  4.5  8   9}
  {M4   p fb    vbp   vdd  vdd  4.5  8   9}
  {M5   p outn  vbpc  fa   vdd  4    1   2}
  {M6   p outp  vbpc  fb   vdd  4    1   2}
  {M7   n outn  vbnc  na   vss  4    1   2}
  {M8   n outp  vbnc  nb   vss  4    1   2}
  {M9   n na    cmy   vss  vss  1.38 8   2}
  {M10  n nb    cmy   vss  vss  1.38 8   2}
  {MTA  n sa    ibias vss  vss  0.75 8   1}
  {MTB  n sb    ibias vss  vss  0.75 8   1}
  {MX   p x     x     vdd  vdd  0.5  8   1}
  {MXM  p cmy   x     vdd  vdd  0.5  8   1}
  {MXR  p xr    xr    vdd  vdd  0.5  8   1}
  {MC6  n cmy   cmy   vss  vss  0.5  8   1}
  {MP1  p vbp   pdb   vdd  vdd  0.5  0.6 1}
  {MP2  p x     pdb   vdd  vdd  0.5  0.6 1}
  {MN1  n ibias pd    vss  vss  0.5  0.6 1}
  {MN2  n cmy   pd    vss  vss  0.5  0.6 1}
  {MI1  p pdb   pd    vdd  vdd  0.5  0.6 1}
  {MI2  n pdb   pd    vss  vss  0.5  0.6 1}
}
# CMFB pair devices: each a stack of NSTK nmos W=0.15 L=10 (gate, drain at top, source at bottom)
set NSTK 6
foreach {pfx g d s} {CAP outp x sa  CAR vcm xr sa  CBN outn x sb  CBR vcm xr sb} {
    set top $d
    for {set i 1} {$i <= $NSTK} {incr i} {
        set bot [expr {$i == $NSTK ? $s : "[string tolower $pfx]$i"}]
        lappend DEVICES [list ${pfx}$i n $top $g $bot vss 0.15 10 1]
        set top $bot
    }
}
