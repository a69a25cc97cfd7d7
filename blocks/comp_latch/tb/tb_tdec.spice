* comp_latch decision time vs input: clock 50 % rise to q (or qb) 50 % rise. Two clock cycles per input: the
* first (input of the opposite sign, 100 mV) sets the output latch against the expected decision, the second
* decides the test input vid (vcm = 1.65 V, ideal inputs). FIG tdec_1mv_ns at vid = +1 mV; INFO lines for the
* other inputs (both signs, down to 10 uV, and the full +-1 V swing). A wrong decision at |vid| >= 1 mV prints no FIG
* (below 1 mV, within the offset limit, a wrong decision is reported as INFO only).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vt vt 0 0
vpr vpr 0 0
bp inp 0 v = 1.65 + (time < 0.7u ? v(vpr) : v(vt))/2
bn inn 0 v = 1.65 - (time < 0.7u ? v(vpr) : v(vt))/2
vck clk 0 pulse(0 {vdd} 0.1u 1n 1n 0.4u 1u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
* the output SR latch starts in a defined state (an operating point may otherwise sit at its metastable point)
.ic v(q)=0 v(qb)={vdd}
* gear integration: the trapezoidal rule rings on the supply current of this switching circuit
.option method=gear reltol=1e-5 vntol=1e-8
.control
let half = @VDD@/2
let vids = vector(9)
let vids[0] = 1m
let vids[1] = -1m
let vids[2] = 1
let vids[3] = -1
let vids[4] = 100m
let vids[5] = 10m
let vids[6] = 100u
let vids[7] = 10u
let vids[8] = -10u
let nbad = 0
let t1 = 0
let tdn = 0
let j = 0
while j < 9
  let vid = vids[j]
  let vprev = -0.1
  if vid < 0
    let vprev = 0.1
  end
  alter vt dc = $&vid
  alter vpr dc = $&vprev
  tran 0.2n 1.5u 0 0.5n
  if vid > 0
    meas tran td when v(q)=$&half rise=1 from=1.1u
    meas tran qe find v(q) at=1.49u
    meas tran qp find v(q) at=1.09u
  else
    meas tran td when v(qb)=$&half rise=1 from=1.1u
    meas tran qe find v(qb) at=1.49u
    meas tran qp find v(qb) at=1.09u
  end
  * the first cycle (100 mV of the opposite sign) must have preset the output against the expected decision
  if qp > half
    let nbad = nbad + 1
    echo "INFO wrong_preset_decision vprev=$&vprev"
  end
  let tdn = (td - 1.1005u)*1e9
  if qe < half
    * a wrong decision at |vid| >= 1 mV (the row's input, the offset limit) suppresses the figure; below 1 mV
    * it is the comparator's systematic offset (pex: a few 100 uV) and is only reported
    if abs(vid) >= 0.999m
      let nbad = nbad + 1
    end
    echo "INFO wrong_decision vid=$&vid"
  end
  echo "INFO tdec_ns vid=$&vid $&tdn"
  if j = 0
    let t1 = tdn
  end
  destroy all
  let j = j + 1
end
if nbad = 0
  echo "FIG tdec_1mv_ns $&t1"
end
.endc
.end
