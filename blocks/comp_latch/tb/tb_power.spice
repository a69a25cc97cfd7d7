* comp_latch supply current and energy at fs = 16 kS/s (clock 16 kHz, high for one T_ck = 2.98 us), vid = 1 mV.
* Charge from VDD over one decision: 0.5 us .. 5 us (clock rises at 1 us, falls at 3.98 us: the decision, the
* hold and the reset edge), max time step 1 ns (coarser steps mis-integrate the switching charge); the run starts
* in the settled reset state, whose leakage (operating point) covers the rest of the 62.5 us sample.
*   energy_pj = VDD * Q(0.5..5 us);  idd_ua = (Q(0.5..5 us) + I_leak * 58 us) / 62.5 us
* INFO: the leakage in reset and the power-down current (pd = 1).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vp inp 0 1.6505
vn inn 0 1.6495
vck clk 0 pulse(0 {vdd} 1u 1n 1n 2.98u 62.5u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
* the output SR latch starts in a defined state (an operating point may otherwise sit at its metastable point)
.ic v(q)=0 v(qb)={vdd}
* gear integration: the trapezoidal rule rings on the supply current of this switching circuit
.option method=gear reltol=1e-5 vntol=1e-8
.control
let ileak = 0
let qs = 0
tran 1n 5u 0 1n
let ivdd = -i(vdd)
meas tran qsm integ ivdd from=0.5u to=5u
meas tran ilm find ivdd at=0.4u
let qs = qsm
let ileak = ilm
let e = qs*@VDD@*1e12
let idd = (qs + ileak*58u)/62.5u*1e6
let ilk = ileak*1e9
echo "INFO ileak_reset_na $&ilk"
echo "FIG energy_pj $&e"
echo "FIG idd_ua $&idd"
alter vpd dc = @VDD@
tran 1n 5u 0 1n
let ivdd = -i(vdd)
meas tran qpd integ ivdd from=0.5u to=5u
let ipd = qpd/4.5u*1e9
echo "INFO idd_powerdown_na $&ipd"
.endc
.end
