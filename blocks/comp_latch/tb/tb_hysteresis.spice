* comp_latch hysteresis / memory between samples at fs = 16 kS/s (clock 16 kHz, high 2.98 us): the threshold
* found by binary search (9 steps, +-3 mV, 12 uV) in the second of two samples, once after a previous
* decision at +50 mV and once after -50 mV. hysteresis_mv = |thr(after +) - thr(after -)|. Ideal inputs.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vt vt 0 0
vpr vpr 0 0
bp inp 0 v = 1.65 + (time < 30u ? v(vpr) : v(vt))/2
bn inn 0 v = 1.65 - (time < 30u ? v(vpr) : v(vt))/2
vck clk 0 pulse(0 {vdd} 1u 1n 1n 2.98u 62.5u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
.ic v(q)=0 v(qb)={vdd}
.option method=gear reltol=1e-5 vntol=1e-8
.control
let half = @VDD@/2
let thr = vector(2)
let s = 0
let lo = 0
let hi = 0
while s < 2
  let vprev = 50m
  if s = 1
    let vprev = -50m
  end
  alter vpr dc = $&vprev
  let lo = -3m
  let hi = 3m
  repeat 9
    let mid = (lo+hi)/2
    alter vt dc = $&mid
    tran 5n 66.5u 0 20n
    meas tran qv find v(q) at=66u
    if qv > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let thr[s] = (lo+hi)/2*1000
  let s = s + 1
end
let t0 = thr[0]
let t1 = thr[1]
let hy = abs(t0 - t1)
echo "INFO thr_after_plus_mv $&t0"
echo "INFO thr_after_minus_mv $&t1"
echo "FIG hysteresis_mv $&hy"
.endc
.end
