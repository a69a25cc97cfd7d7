* The zero-module sequencer (rtl/seq_zero.v) inside ngspice through d_cosim + Verilator (build/rtl/seq_zero.so,
* make -C blocks/fir_zero seq). Word 249. At the middle of every phase of samples 0..3 it prints
*   ROT <sample> <phase 1..3> phi1 phi2 phi3 smp0 smp1 smp2 rd0 rd1 rd2      (levels in V: 0 or 3.3)
* tests/run.tcl holds them against the rotation of docs/hand-analysis.md section 1: in phi1 of sample n
* (m = n mod 3) smp_m and rd_(m+1) mod 3, in phi2 rd_(m+2) mod 3, in phi3 neither (and the phases one at a time).
.param tck=2.97619u
vck ck 0 pulse(0 3.3 0 1n 1n {tck/2-1n} {tck})
vrst rst 0 pwl(0 3.3 5u 3.3 5.01u 0)
vw7 w7 0 3.3
vw6 w6 0 3.3
vw5 w5 0 3.3
vw4 w4 0 3.3
vw3 w3 0 3.3
vw2 w2 0 0
vw1 w1 0 0
vw0 w0 0 3.3
aadc [ck rst w7 w6 w5 w4 w3 w2 w1 w0] [dck drst d7 d6 d5 d4 d3 d2 d1 d0] adcb
.model adcb adc_bridge(in_low=1.0 in_high=2.3)
aseq [dck drst d7 d6 d5 d4 d3 d2 d1 d0] [dp1 dp2 dp3 dsb dsbn dt dc0 dc1 ds0 ds1 ds2 dr0 dr1 dr2] NULL seqm
.model seqm d_cosim simulation="@SO@"
adac [dp1 dp2 dp3 dsb dsbn dt dc0 dc1 ds0 ds1 ds2 dr0 dr1 dr2] [p1 p2 p3 sb sbn t c0 c1 s0 s1 s2 r0 r1 r2] dacb
.model dacb dac_bridge(out_low=0 out_high=3.3 t_rise=5n t_fall=5n)
.control
tran 50n 260u
let n = 0
while n < 4
  let j = 0
  while j < 3
    let tk = 15.6u + 20.833u*j + 62.5u*n
    let ph = j + 1
    meas tran vp1 find v(p1) at=$&tk
    meas tran vp2 find v(p2) at=$&tk
    meas tran vp3 find v(p3) at=$&tk
    meas tran vs0 find v(s0) at=$&tk
    meas tran vs1 find v(s1) at=$&tk
    meas tran vs2 find v(s2) at=$&tk
    meas tran vr0 find v(r0) at=$&tk
    meas tran vr1 find v(r1) at=$&tk
    meas tran vr2 find v(r2) at=$&tk
    echo "ROT $&n $&ph $&vp1 $&vp2 $&vp3 $&vs0 $&vs1 $&vs2 $&vr0 $&vr1 $&vr2"
    let j = j + 1
  end
  let n = n + 1
end
.endc
.end
