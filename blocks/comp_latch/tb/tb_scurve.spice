* comp_latch input-referred noise from the decision probability vs input (S-curve), with transient noise.
* Device noise is not in ngspice's transient: a seeded random source in series with the + input carries the
* pre-amplifier's input-referred noise, sized from .noise as in tb_noise_est (static copy of the input pair at
* the stage-1 operating point, sinc^2 window of the integration time): white density S_eq = sig_est^2 * 2 T_int.
* The source is trrandom type 1 (uniform in +-nu, nu = sqrt(3) na: the variance of trnoise's na; a new value every
* nt = 5 ns, held), not trnoise: ngspice draws trnoise from a Gaussian pool filled at start-up from the process
* id, which no seed reaches (two runs differed by up to 30 %), and trrandom's Gaussian type keeps a second value
* of each pair across `setseed` (measured: the first value after it differed run to run); the uniform type draws
* from the stream `setseed @SEED@` sets, and the same seed gives the same figure (tests/run.tcl). A held sequence
* averaged over T_int >> nt has the variance of the interpolated one, na^2 nt / T_int, and the sum of the
* T_int/nt ~ 10 uniform values the pre-amplifier integrates is close to Gaussian.
* Then @NMC@ decisions (after 2 uncounted warm-up decisions) at each of 7 inputs mu + k*sig_est, k = -3..3 (clock period 0.3 us, mu = the noise-free threshold). For a Gaussian S-curve, integral p(1-p) dv = sigma/sqrt(pi):
*   noise_rms_mv = sqrt(pi) * sum_k p_k (1-p_k) N/(N-1) * dv      (unbiased p(1-p) from N decisions)
* Prints the S-curve as SCURVE lines (input mV, probability) and INFO noise_est_mv for the comparison.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@ na=0 nt=5n
vdd vdd 0 {vdd}
vp inpx 0 1.66
vnz inp inpx dc 0 trrandom(1 {nt} 0 {sqrt(3)*na} 0)
vn inn 0 1.64
* clock edges off the 5 ns noise grid (coincident breakpoints stall the transient)
vck clk 0 pulse(0 {vdd} 0.1003u 1n 1n 0.12u 0.3u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
.ic v(q)=0 v(qb)={vdd}
* the static copy of the input pair for .noise is written to static_copy.cir and loaded
* (source) inside .control after the transient
* (a static copy in this deck stalled the transient: timestep too small at the clock edge with reltol 1e-5)
.option method=gear reltol=1e-5 vntol=1e-8
* rshunt: the R+C netlist's starting solve (vdd's resistor network) failed at tt and ff_cold without it
.option rshunt=1e12
.control
let half = @VDD@/2
let ncyc = @NMC@
* values crossing plots are kept in shell variables (set): vectors live in the plot that was current
* --- 1. integration time and stage-1 operating point (vid = 20 mV)
* (second clock cycle, as in tb_noise_est: the first starts from the DC operating point)
* a transient that stops early ("timestep too small", seen at x1.pdb) is rerun with other steps (S-curve: 1, 2.5,
* 0.5 ns); if it still stops, no figure (before, the decisions after the stop were read as stale values)
let bad = 0
let tend = 0
tran 0.2n 1.0u 0 0.5n
let tend = time[length(time)-1]
if tend < 0.999u
  destroy all
  tran 0.1n 1.0u 0 0.1n
  let tend = time[length(time)-1]
  if tend < 0.999u
    let bad = 1
  end
end
let osum = v(x1.go)
meas tran tf when osum=$&half rise=1 from=0.4u
let tint = tf - 0.4008u
let tm = 0.4008u + tint/2
meas tran sxm find v(x1.sx) at=$&tm
meas tran dnm find v(x1.dn) at=$&tm
meas tran dpm find v(x1.dp) at=$&tm
let vdm = (dnm + dpm)/2
set tintv = "$&tint"
set vsxv = "$&sxm"
set vdmv = "$&vdm"
destroy all
setplot const
echo "* static copy of the input pair at the stage-1 operating point" > static_copy.cir
echo ".lib cornerMOShv.lib @MOS@" >> static_copy.cir
echo ".temp @TEMP@" >> static_copy.cir
echo "vg0 g0 0 1.65" >> static_copy.cir
echo "vin gin g0 dc 0 ac 1" >> static_copy.cir
echo "vs ns 0 $vsxv" >> static_copy.cir
echo "vdp nd1 0 $vdmv" >> static_copy.cir
echo "vdn nd2 0 $vdmv" >> static_copy.cir
echo "XA1 nd1 gin ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1" >> static_copy.cir
echo "XA2 nd1 gin ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1" >> static_copy.cir
echo "XB1 nd2 g0 ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1" >> static_copy.cir
echo "XB2 nd2 g0 ns 0 sg13_hv_nmos w=10u l=4u ng=1 m=1" >> static_copy.cir
echo "hout out 0 poly(2) vdp vdn 0 1e6 -1e6" >> static_copy.cir
echo ".end" >> static_copy.cir
source static_copy.cir
noise v(out) vin dec 20 1 10g
setplot noise1
let tint = $tintv
let x = pi*frequency*tint
let s = inoise_spectrum^2 * (sin(x)/x)^2
let cum = integ(s)
let sig = sqrt(cum[length(cum)-1])
let sigmv = sig*1000
let na = sqrt(sig^2 * 2*tint / (2*5n))
set sigv = "$&sig"
set nav = "$&na"
echo "INFO noise_est_mv $&sigmv"
destroy all
setplot const
* back to the comparator deck
setcirc 2
* --- 2. the S-curve is centred on its own threshold without noise (10-step binary search over +-5 mV, 10 uV): a
*     curve centred on 0 V misses the transition when the threshold is a few sig_est away and reads a small sigma.
*     Each step reads the THIRD decision of a three-cycle run at the curve's 0.3 us period: the first decisions from
*     the DC operating point (the 62.5 us sample period's start, which tb_offset measures) differ (measured, C
*     netlist, ff_cold: +0.57 mV from the first decision, -0.05 mV from the second; R+C netlist, tt: the second
*     2.27 mV, the fourth 2.11 mV). The curve itself skips its first NWARM decisions for the same reason.
*     7 inputs at 1 sig_est steps cover +-3 sig_est (p(1-p) sum within 1 % of the integral)
alterparam na = 0
reset
let nwarm = 2
let lo = -5m
let hi = 5m
repeat 10
  let mid = (lo+hi)/2
  let vpv = 1.65 + mid/2
  let vnv = 1.65 - mid/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 5n 0.9u 0 5n
  let tend = time[length(time)-1]
  foreach st 1n 2.5n 0.5n
    if tend < 0.899u
      destroy all
      tran $st 0.9u 0 $st
      let tend = time[length(time)-1]
    end
  end
  if tend < 0.899u
    let bad = 1
  end
  meas tran qv find v(q) at=0.8u
  if qv > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  setplot const
end
let mu = (lo+hi)/2
let mumv = mu*1000
echo "INFO scurve_centre_mv $&mumv"
* --- 3. S-curve with the noise on; the seed is set here, so the noise does not depend on how many noise-free
*     transients the search above needed (reruns)
alterparam na = $nav
setseed @SEED@
reset
let sig = $sigv
let dv = 1.0*sig
let acc = 0
let tstop = 0.1u + (ncyc+nwarm)*0.3u
let nretry = 0
let nloose = 0
let k = -3
while k <= 3
  let vid = mu + k*dv
  let vpv = 1.65 + vid/2
  let vnv = 1.65 - vid/2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 5n $&tstop 0 5n
  let tend = time[length(time)-1]
  foreach st 1n 2.5n 0.5n
    if tend < tstop - 1n
      let nretry = nretry + 1
      destroy all
      tran $st $&tstop 0 $st
      let tend = time[length(time)-1]
    end
  end
  * last resort: reltol 1e-4 for this point (about 0.02 mV at the input, against sigma ~0.2 mV)
  if tend < tstop - 1n
    let nretry = nretry + 1
    let nloose = nloose + 1
    destroy all
    option reltol=1e-4
    tran 5n $&tstop 0 5n
    option reltol=1e-5
    let tend = time[length(time)-1]
  end
  if tend < tstop - 1n
    let bad = 1
  end
  let cnt = 0
  let c = 0
  while c < ncyc
    let ts = 0.2u + (c+nwarm)*0.3u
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
* no figure unless the estimate and the curve are real (a missing figure fails the row, a zero would pass it) and
* every transient ran to its end (one that stops early, "timestep too small", leaves decisions unread)
echo "INFO scurve_rerun $&nretry reltol_1e-4 $&nloose aborted $&bad"
if sig > 0
  if acc > 0
    if bad < 0.5
      echo "FIG noise_rms_mv $&srms"
    end
  end
end
.endc
.end
