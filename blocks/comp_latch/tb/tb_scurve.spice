* comp_latch input-referred noise from the decision probability vs input (S-curve), with transient noise.
* Device noise is not in ngspice's transient: a trnoise source in series with the + input carries the
* pre-amplifier's input-referred noise, sized from .noise as in tb_noise_est (static copy of the input pair at
* the stage-1 operating point, sinc^2 window of the integration time): white density S_eq = sig_est^2 * 2 T_int.
* Then @NMC@ decisions at each of 13 inputs k*0.6*sig_est, k = -6..6 (clock period 0.6 us). For a Gaussian S-curve, integral p(1-p) dv = sigma/sqrt(pi):
*   noise_rms_mv = sqrt(pi) * sum_k p_k (1-p_k) N/(N-1) * dv      (unbiased p(1-p) from N decisions)
* Prints the S-curve as SCURVE lines (input mV, probability) and INFO noise_est_mv for the comparison.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@ na=0 nt=1n
vdd vdd 0 {vdd}
vp inpx 0 1.66
vnz inp inpx dc 0 trnoise({na} {nt} 0 0)
vn inn 0 1.64
* clock edges off the 1 ns trnoise grid (coincident breakpoints stall the transient)
vck clk 0 pulse(0 {vdd} 0.1003u 1n 1n 0.25u 0.6u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
.ic v(q)=0 v(qb)={vdd}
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
hout1 out mid vdp 1e6
hout2 mid 0 vdn -1e6
.option method=gear reltol=1e-5 vntol=1e-8
.control
let half = @VDD@/2
let ncyc = @NMC@
* values crossing plots are kept in shell variables (set): vectors live in the plot that was current
* --- 1. integration time and stage-1 operating point (vid = 20 mV)
* (second clock cycle, as in tb_noise_est: the first starts from the DC operating point)
tran 0.1n 1.0u 0 0.2n
let osum = v(x1.go)
meas tran tf when osum=$&half rise=1 from=0.7u
let tint = tf - 0.7008u
let tm = 0.7008u + tint/2
meas tran sxm find v(x1.sx) at=$&tm
meas tran dnm find v(x1.dn) at=$&tm
meas tran dpm find v(x1.dp) at=$&tm
let vdm = (dnm + dpm)/2
set tintv = "$&tint"
set vsxv = "$&sxm"
set vdmv = "$&vdm"
destroy all
setplot const
alter vs dc = $vsxv
alter vdp dc = $vdmv
alter vdn dc = $vdmv
noise v(out) vin dec 20 1 10g
setplot noise1
let tint = $tintv
let x = pi*frequency*tint
let s = inoise_spectrum^2 * (sin(x)/x)^2
let cum = integ(s)
let sig = sqrt(cum[length(cum)-1])
let sigmv = sig*1000
let na = sqrt(sig^2 * 2*tint / (2*1n))
set sigv = "$&sig"
set nav = "$&na"
echo "INFO noise_est_mv $&sigmv"
destroy all
setplot const
* --- 2. the S-curve is centred on 0 V (offset is measured in tb_offset); 13 inputs cover +-3.6 sig_est
* --- 3. S-curve with the noise on
alterparam na = $nav
reset
let sig = $sigv
let mu = 0
let dv = 0.6*sig
let acc = 0
let tstop = 0.1u + ncyc*0.6u
let k = -6
while k <= 6
  let vid = mu + k*dv
  let vpv = 1.65 + vid/2
  let vnv = 1.65 - vid/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 1n $&tstop 0 1n
  let cnt = 0
  let c = 0
  while c < ncyc
    let ts = 0.5u + c*0.6u
    meas tran qv find v(q) at=$&ts
    if qv > half
      let cnt = cnt + 1
    end
    let c = c + 1
  end
  let p = cnt/ncyc
  let acc = acc + p*(1-p)*ncyc/(ncyc-1)
  let vmv = vid*1000
  echo "SCURVE $&vmv $&p"
  destroy all
  setplot const
  let k = k + 1
end
let srms = sqrt(pi)*acc*dv*1000
* no figure unless the estimate and the curve are real (a missing figure fails the row, a zero would pass it)
if sig > 0
  if acc > 0
    echo "FIG noise_rms_mv $&srms"
  end
end
.endc
.end
