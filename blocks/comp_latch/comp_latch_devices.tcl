# Device table of comp_latch: the single source for the schematic (tools/gen_sch.tcl) and the layout
# (layout/comp_latch.tcl). Rows: name n|p drain gate source bulk w(um) l(um) ng  |  name c plus minus w(um) l(um)
# Dynamic-bias double-tail latched comparator (README.md, "Circuit").
set PINS {vdd vss inp inn clk pd q qb}
set DEVICES {
  {MI1P p clkn clk  vdd  vdd 0.5   0.5  1}
  {MI1N n clkn clk  vss  vss 0.5  0.5  1}
  {MG1P p g1   pd   vdd  vdd 1    0.5  1}
  {MG2P p clki clkn g1   vdd 1    0.5  1}
  {MG1N n clki pd   vss  vss 0.5  0.5  1}
  {MG2N n clki clkn vss  vss 0.5  0.5  1}
  {MI2P p clkb clki vdd  vdd 0.5   0.5  1}
  {MI2N n clkb clki vss  vss 0.5  0.5  1}
  {M1A  n dn   inp  sx   vss 10   4    1}
  {M1B  n dn   inp  sx   vss 10   4    1}
  {M2A  n dp   inn  sx   vss 10   4    1}
  {M2B  n dp   inn  sx   vss 10   4    1}
  {M3   p dn   clki vdd  vdd 0.5   0.5  1}
  {M4   p dp   clki vdd  vdd 0.5   0.5  1}
  {MT   n sx   clki tl   vss 0.5  4    1}
  {MTR  n tl   clkb vss  vss 1    0.5  1}
  {CT   c tl   vss  6    6}
  {M5   p xp   dn   vdd  vdd 4    1    1}
  {M6   p xn   dp   vdd  vdd 4    1    1}
  {M7   p op   on   xp   vdd 1    0.5  1}
  {M8   p on   op   xn   vdd 1    0.5  1}
  {M9   n op   on   vss  vss 1    0.5  1}
  {M10  n on   op   vss  vss 1    0.5  1}
  {MR1  n op   clkb vss  vss 0.5  0.5  1}
  {MR2  n on   clkb vss  vss 0.5  0.5  1}
  {MR3  n xp   clkb vss  vss 0.5  0.5  1}
  {MR4  n xn   clkb vss  vss 0.5  0.5  1}
  {MB1P p opb  clki vdd  vdd 0.5  0.5  1}
  {MB1K p opb  onb  vdd  vdd 0.5  0.5  1}
  {MB1N n opb  op   e1   vss 0.5  0.5  1}
  {MB1F n e1   clki vss  vss 0.5  0.5  1}
  {MB2P p onb  clki vdd  vdd 0.5  0.5  1}
  {MB2K p onb  opb  vdd  vdd 0.5  0.5  1}
  {MB2N n onb  on   e2   vss 0.5  0.5  1}
  {MB2F n e2   clki vss  vss 0.5  0.5  1}
  {MS1P p q    opb  vdd  vdd 0.5  0.5  1}
  {MS2P p q    qb   vdd  vdd 0.5  0.5  1}
  {MS1N n q    opb  s1   vss 0.5  0.5  1}
  {MS2N n s1   qb   vss  vss 0.5  0.5  1}
  {MS3P p qb   onb  vdd  vdd 0.5  0.5  1}
  {MS4P p qb   q    vdd  vdd 0.5  0.5  1}
  {MS3N n qb   onb  s2   vss 0.5  0.5  1}
  {MS4N n s2   q    vss  vss 0.5  0.5  1}
}
