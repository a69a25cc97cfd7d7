* comp_latch input-referred noise estimate of the pre-amplifying stage from .noise (schematic view).
* 1. transient of the comparator at vid = 20 mV: the integration time T_int (clock 50 % to the stage-2 accelerator node go
*    crossing VDD/2, the end of the stage-1 integration) and the stage-1 operating point at T_int/2 (tail sx, drains dn/dp);
* 2. a static copy of the input pair (same devices: 2 x W=10u L=4u per side) biased at that point, its
*    drain-current noise read through noiseless current probes: input-referred density S_in(f) (.noise);
* 3. the integrating pre-amplifier weights S_in by |sinc(pi f T_int)|^2:
*    noise_est_mv = sqrt( integral S_in(f) sinc^2(pi f T_int) df ), 1 Hz .. 10 GHz (flicker included).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vp inp 0 1.66
vn inn 0 1.64
vck clk 0 pulse(0 {vdd} 0.1u 1n 1n 0.4u 1u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
.ic v(q)=0 v(qb)={vdd}
* static copy of the input pair
vg0 g0 0 1.65
vin gin g0 dc 0 ac 1
vs nsx 0 1.0
rsx nsx ns 1
vdp nd1x 0 3.0
rd1 nd1x nd1 1
vdn nd2x 0 3.0
rd2 nd2x nd2 1
XA1 nd1 gin ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
XA2 nd1 gin ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
XB1 nd2 g0 ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
XB2 nd2 g0 ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1
* differential drain current -> voltage (1 V per uA); 1 Ohm in series with the bias sources (a static copy
* biased by ideal sources alone stalls the transient when a trnoise source is present)
hout out 0 poly(2) vdp vdn 0 1e6 -1e6
.option method=gear reltol=1e-5 vntol=1e-8
.control
let half = @VDD@/2
let tint = 0
let vsx = 0
let vdd_ = 0
* the second clock cycle is measured: the first one starts from the DC operating point, whose floating tail
* node sx is not the state the comparator sees in operation (at ff_cold stage 2 does not fire in that cycle)
tran 0.1n 1.6u 0 0.2n
let osum = v(x1.go)
meas tran tf when osum=$&half rise=1 from=1.1u
let tint = tf - 1.1005u
let tm = 1.1005u + tint/2
meas tran sxm find v(x1.sx) at=$&tm
meas tran dnm find v(x1.dn) at=$&tm
meas tran dpm find v(x1.dp) at=$&tm
let vsx = sxm
let vdd_ = (dnm + dpm)/2
destroy all
alter vs dc = $&vsx
alter vdp dc = $&vdd_
alter vdn dc = $&vdd_
noise v(out) vin dec 20 1 10g
setplot noise1
let f = frequency
let x = pi*f*tint
let w = (sin(x)/x)^2
let s = inoise_spectrum^2 * w
let cum = integ(s)
let n = length(cum) - 1
let sig = sqrt(cum[n])*1000
let swhite = inoise_spectrum[60]^2
let tns = tint*1e9
echo "INFO t_int_ns $&tns"
echo "INFO vsx_mid_v $&vsx"
echo "INFO sin_white_v2hz $&swhite"
if tint > 0
  echo "FIG noise_est_mv $&sig"
end
.endc
.end
