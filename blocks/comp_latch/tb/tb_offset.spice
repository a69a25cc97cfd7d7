* comp_latch input offset by fixed-seed mismatch Monte Carlo (corner mc_tt), @NMC@ runs.
* Per run: binary search (10 steps, +-10 mV, 20 uV resolution) of the differential input at which the decision
* flips; each step is one clean clock cycle from the reset state. Ideal inputs at vcm = 1.65 V.
* Prints RUN lines (for the histogram) and FIG offset_mean_mv, offset_sigma_mv.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.include @DUT@
.temp @TEMP@
.param vdd=@VDD@
vdd vdd 0 {vdd}
vp inp 0 1.65
vn inn 0 1.65
vck clk 0 pulse(0 {vdd} 0.1u 1n 1n 2u 10u)
vpd pd 0 0
X1 vdd 0 inp inn clk pd q qb comp_latch
* the output SR latch starts in a defined state (an operating point may otherwise sit at its metastable point)
.ic v(q)=0 v(qb)={vdd}
* gear integration: the trapezoidal rule rings on the supply current of this switching circuit
.option method=gear reltol=1e-5 vntol=1e-8
.control
setseed @SEED@
let n = @NMC@
let offs = vector(n)
let i = 0
* a search step whose transient stops early ("timestep too small") has no decision: it is rerun once with a 0.1 ns
* step; a step that still stops marks its run failed (no figure then), never read as a stale decision
let tend = 0
let nretry = 0
let nfail = 0
let bad = 0
while i < n
  reset
  let bad = 0
  let lo = -10m
  let hi = 10m
  repeat 10
    let mid = (lo+hi)/2
    let vpv = 1.65 + mid/2
    let vnv = 1.65 - mid/2
    alter vp dc = $&vpv
    alter vn dc = $&vnv
    tran 1n 0.3u
    let tend = time[length(time)-1]
    if tend < 0.299u
      let nretry = nretry + 1
      destroy all
      tran 0.1n 0.3u 0 0.1n
      let tend = time[length(time)-1]
    end
    if tend < 0.299u
      let bad = 1
    end
    meas tran qv find v(q) at=0.28u
    if qv > 1.65
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let offs[i] = (lo+hi)/2*1000
  let ov = offs[i]
  if bad
    let nfail = nfail + 1
    echo "INFO run_failed $&i"
  else
    echo "RUN $&i $&ov"
  end
  let i = i + 1
end
* a run whose threshold sits at the edge of the search range is not measured: no figure then (a row at the edge
* would read mean = 10 mV, sigma = 0 and pass the sigma limit)
let nsat = 0
let i = 0
while i < n
  if abs(offs[i]) > 9.9
    let nsat = nsat + 1
  end
  let i = i + 1
end
let mu = mean(offs)
let sd = sqrt(mean((offs-mu)^2)*n/(n-1))
echo "INFO search_steps_rerun $&nretry runs_failed $&nfail"
if (nsat + nfail) = 0
  echo "FIG offset_mean_mv $&mu"
  echo "FIG offset_sigma_mv $&sd"
else
  echo "INFO offset_runs_at_search_edge $&nsat"
end
.endc
.end
