# Device table of comp_latch: the single source for the schematic (tools/gen_sch.tcl) and the layout
# (layout/comp_latch.tcl). Rows: name n|p drain gate source bulk w(um) l(um) ng  |  name c plus minus w(um) l(um)
# Dynamic-bias double-tail latched comparator (README.md, "Circuit").
set PINS {vdd vss inp inn clk pd q qb}
set DEVICES {
  {MP0P p pdb  pd   vdd  vdd 0.3  0.5  1}
  {MP0N n pdb  pd   vss  vss 0.3  0.5  1}
  {MG1P p clkb clk  vdd  vdd 0.3  0.5  1}
  {MG2P p clkb pdb  vdd  vdd 0.3  0.5  1}
  {MG1N n clkb clk  g1   vss 0.3  0.5  1}
  {MG2N n g1   pdb  vss  vss 0.3  0.5  1}
  {MI2P p clki clkb vdd  vdd 0.3  0.5  1}
  {MI2N n clki clkb vss  vss 0.3  0.5  1}
  {M1A  n dn   inp  sx   vss 10   4    1}
  {M1B  n dn   inp  sx   vss 10   4    1}
  {M2A  n dp   inn  sx   vss 10   4    1}
  {M2B  n dp   inn  sx   vss 10   4    1}
  {M3   p dn   clki vdd  vdd 0.5   0.5  1}
  {M4   p dp   clki vdd  vdd 0.5   0.5  1}
  {MT   n sx   clki tl   vss 0.5  2    1}
  {MTR  n tl   clkb vss  vss 0.5  0.5  1}
  {CT   c tl   vss  6.5  6.5}
  {MT2  n t2   tl   vss  vss 0.5  6  1}
  {MA1  n t2   go   vss  vss 0.5  0.5  1}
  {MA2  p go   opb  gs   vdd 0.5  0.5  1}
  {MA3  p go   onb  gs   vdd 0.5  0.5  1}
  {MA4  n go   clkb vss  vss 0.5  0.5  1}
  {MA5  p gs   clkb vdd  vdd 0.5  0.5  1}
  {M5   n xp   dp   t2   vss 2    0.5  1}
  {M6   n xn   dn   t2   vss 2    0.5  1}
  {M7 n opb onb xp vss 0.5  0.5 1}
  {M8 n onb opb xn vss 0.5  0.5 1}
  {M9 p opb onb vdd vdd 0.5  0.5 1}
  {M10 p onb opb vdd vdd 0.5  0.5 1}
  {MR1  p opb  clki vdd  vdd 0.5  0.5  1}
  {MR2  p onb  clki vdd  vdd 0.5  0.5  1}
  {MR3  p xp   clki vdd  vdd 0.5  0.5  1}
  {MR4  p xn   clki vdd  vdd 0.5  0.5  1}
  {MBP1 p sp   opb  vdd  vdd 0.3  0.5  1}
  {MBN1 n sp   opb  vss  vss 0.3  0.5  1}
  {MBP2 p sn   onb  vdd  vdd 0.3  0.5  1}
  {MBN2 n sn   onb  vss  vss 0.3  0.5  1}
  {MS1P p a1   sn   vdd  vdd 0.3  0.5  1}
  {MS2P p q    qb   a1   vdd 0.3  0.5  1}
  {MS1N n q    sn   vss  vss 0.3  0.5  1}
  {MS2N n q    qb   vss  vss 0.3  0.5  1}
  {MS3P p a2   sp   vdd  vdd 0.3  0.5  1}
  {MS4P p qb   q    a2   vdd 0.3  0.5  1}
  {MS3N n qb   sp   vss  vss 0.3  0.5  1}
  {MS4N n qb   q    vss  vss 0.3  0.5  1}
}
