* comp_latch kickback on the filter output. Each input is driven through the OTA output model (1 MOhm || 0.5 pF)
* and loaded by the pole-module capacitor (cap_cmim 18.3 x 18.3 um = 0.5 pF); vcm = 1.65 V, vid = +-1 mV.
* kickback_mv = peak |vd(t) - vd(before the clock)| of the differential filter output over the decision and the
* reset edge (the decision-dependent disturbance the fully differential filter sees); the larger of vid = +1 and
* -1 mV. INFO: common-mode peak (rejected by the filter's CMFB), the per-side peak dip of inp and of inn alone
* (what a single-ended source would see), and the differential residue at the next sample.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vp ip 0 1.6505
vn in 0 1.6495
rp ip inp 1meg
rn in inn 1meg
cop inp 0 0.5p
con inn 0 0.5p
XCP inp 0 cap_cmim w=18.3u l=18.3u m=1
XCN inn 0 cap_cmim w=18.3u l=18.3u m=1
vck clk 0 pulse(0 {vdd} 1u 1n 1n 2.98u 62.5u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
* the output SR latch starts in a defined state (an operating point may otherwise sit at its metastable point)
.ic v(q)=0 v(qb)={vdd}
* gear integration: the trapezoidal rule rings on the supply current of this switching circuit
.option method=gear reltol=1e-5 vntol=1e-8
.control
let kmax = 0
let cmax = 0
let rmax = 0
let pmax = 0
let nmax = 0
let s = 1
repeat 2
  let vpv = 1.65 + s*0.5m
  let vnv = 1.65 - s*0.5m
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  tran 0.5n 12u 0 2n
  let vd = v(inp) - v(inn)
  let vc = (v(inp) + v(inn))/2
  meas tran vd0 find vd at=0.99u
  meas tran vc0 find vc at=0.99u
  let dd = abs(vd - vd0)
  let dc = abs(vc - vc0)
  meas tran kd max dd from=1u to=12u
  meas tran kc max dc from=1u to=12u
  meas tran kr find dd at=12u
  meas tran vp0 find v(inp) at=0.99u
  meas tran vn0 find v(inn) at=0.99u
  let dp = abs(v(inp) - vp0)
  let dn = abs(v(inn) - vn0)
  meas tran kp max dp from=1u to=12u
  meas tran kn max dn from=1u to=12u
  if kp*1000 > pmax
    let pmax = kp*1000
  end
  if kn*1000 > nmax
    let nmax = kn*1000
  end
  if kd*1000 > kmax
    let kmax = kd*1000
  end
  if kc*1000 > cmax
    let cmax = kc*1000
  end
  if kr*1000 > rmax
    let rmax = kr*1000
  end
  destroy all
  let s = -1
end
echo "INFO kickback_cm_mv $&cmax"
echo "INFO kickback_side_inp_mv $&pmax"
echo "INFO kickback_side_inn_mv $&nmax"
echo "INFO kickback_residue_8us_mv $&rmax"
echo "FIG kickback_mv $&kmax"
.endc
.end
