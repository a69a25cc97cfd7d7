* The sequencer (rtl/seq.v) inside ngspice through d_cosim + Verilator (build/rtl/seq.so, `make seq-so`).
* Word 249 (the paper's z1 word: bank 3, DAC 57 = 111001b, LSB first 1,0,0,1,1,1). Prints:
*   FIG sample_us  the sample period (phi1 to phi1)      FIG tck_us  the S period
*   FIG n_sb / n_sbn / n_t  S pulses with bit 1 / bit 0, T pulses in one sample (high time / half a period)
*   FIG gap_ns  the non-overlap from the fall of phi2 to the rise of phi3
.param tck=2.97619u
.csparam tck={tck}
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
aseq [dck drst d7 d6 d5 d4 d3 d2 d1 d0] [dp1 dp2 dp3 dsoc deoc dsb dsbn dt dc0 dc1] NULL seqm
.model seqm d_cosim simulation="@SO@"
adac [dp1 dp2 dp3 dsoc deoc dsb dsbn dt dc0 dc1] [p1 p2 p3 soc eoc sb sbn t c0 c1] dacb
.model dacb dac_bridge(out_low=0 out_high=3.3 t_rise=5n t_fall=5n)
.control
tran 20n 200u
meas tran tp1a when v(p1)=1.65 rise=2
meas tran tp1b when v(p1)=1.65 rise=3
meas tran tta when v(t)=1.65 rise=2
meas tran ttb when v(t)=1.65 rise=3
meas tran tp2f when v(p2)=1.65 fall=2
meas tran tp3r when v(p3)=1.65 rise=2
* pulses in one whole sample (2nd to 3rd rise of phi1): time high / half a clock period
meas tran isb integ v(sb) from=tp1a to=tp1b
meas tran isbn integ v(sbn) from=tp1a to=tp1b
meas tran it integ v(t) from=tp1a to=tp1b
let nsb = isb / (3.3 * tck / 2)
let nsbn = isbn / (3.3 * tck / 2)
let nt = it / (3.3 * tck / 2)
let sample_us = (tp1b - tp1a) * 1e6
let tck_us = (ttb - tta) * 1e6
let gap_ns = (tp3r - tp2f) * 1e9
echo "FIG sample_us $&sample_us"
echo "FIG tck_us $&tck_us"
echo "FIG n_sb $&nsb"
echo "FIG n_sbn $&nsbn"
echo "FIG n_t $&nt"
echo "FIG gap_ns $&gap_ns"
.endc
.end
