* ota_fd settling: the worst case of each row over the cases of tb_settle (sourced at the end of its .control).
* Inputs, vectors of the current plot, one entry per case (any order):
*   e1ck  error after one T_ck, % of the step (half-scale steps, both signs)
*   eph   error after one phase, % of the step (half-scale steps, both signs)
*   ebit  signed errors of the six DAC sampling instants, relative to the read value: 6 entries per 2 V read step,
*         bit 0 (LSB, end of period 1) first; a multiple of 6 entries
*   eend  error after one phase, relative to the read value (2 V read steps, both signs)
* A DAC code b weighs bit k by 2^k: its error in a is sum_k b_k 2^k ebit_k LSB. Over all codes the largest error
* is the larger of the sum over the positive ebit_k and the sum over the negative ones (a code holds the bits of one
* sign), per step; the row takes the larger over the steps. Every row: the largest over its cases.
.control
let nstep = length(ebit)/6
let dac = vector(nstep)
let i = 0
while i < nstep
  let pos = 0
  let neg = 0
  let k = 0
  while k < 6
    let e = ebit[6*i+k]
    if e > 0
      let pos = pos + 2^k*e
    else
      let neg = neg - 2^k*e
    end
    let k = k + 1
  end
  let dac[i] = pos
  if neg > pos
    let dac[i] = neg
  end
  echo "INFO dac_step $&i codes_pos $&pos codes_neg $&neg lsb"
  let i = i + 1
end
let w1 = vecmax(e1ck)
let wph = vecmax(eph)
let wdac = vecmax(dac)
let wend = vecmax(eend)
echo "FIG settle_err_1ck $&w1"
echo "FIG settle_err_phase $&wph"
echo "FIG settle_err_dac $&wdac"
echo "FIG settle_err_read_end $&wend"
.endc
