# Hand analysis (milestone 1)

Every number here is produced by a command in the repository; the command is given beside it. The paper
(Monteiro, Petraglia and Leme: the charge-programmed switched-capacitor IIR filter this design follows) is cited by
section, equation, figure or table, never retyped; the customer's requirements are cited as "the requirements".
The specification table `spec/spec.tsv` points to the sections below in its `reason` column.

Symbols: `C_u` unit capacitor (100 fF, section 7), `A` OTA DC gain, `Cp` parasitic capacitance at the OTA input,
`fs` sample rate, `T_ck = 1/f_ck`, phases `phi1..phi3` of `7 T_ck` each (`f_ck = 21 fs`).

## 1. The zero module: circuit and charge equations

The paper's Fig. 2 (section 2) is not in the text copy: only its transfer function H_1(z) and the remark, in the
same section, that the unit z^0 and z^-2 terms are structural. Our zero module is our own three-phase network around ONE
fully differential OTA, built so that the z^0 and z^-2 terms pass through the same capacitor in the same transfer:

| phase | OTA feedback | what happens |
|---|---|---|
| phi1 | hold cap `CH_a` (holds x(n-2)) | the OTA *reads* `CH_a` (output = its voltage, whatever its value). `C0` samples x(n) on one plate and the crossed OTA output on the other: it holds x(n) + x(n-2). A third hold cap samples x(n). |
| phi2 | hold cap `CH_b` (holds x(n-1)) | the OTA reads x(n-1); the charge-programmed `C4` converts it (SOC at phi1, six S/T pulses, section 2) and `C5` samples it; `C1` is reset. |
| phi3 | `C1` | `C0`, `C4` (straight) and `C5` (crossed) dump their charge into `C1`: y(n) is valid for the next module. |

Three hold capacitors rotate (sample, hold, read). The input is valid in phi1 because each module's phases are
shifted by one phase from the previous module's (its phi3 output is the next module's phi1 input), a pure delay of
a third of a sample per module, which does not change the magnitude response.

Charge conservation at the OTA input node (single-ended equivalent, a crossed differential connection is a sign
change; `vo = -A vg`; the node keeps its charge on `Cp` from phase to phase) is written and solved phase by phase
in `model/zero_module.py`. Its exact result (`build/venv/bin/python model/zero_module.py`):

```
d y(n)/d x(n)   = A C0 / (A C1 + C0 + C1 + C4 + C5 + Cp)
d y(n)/d x(n-1) = A CHb (A (C4 - C5) + Cp) / ((A CHb + CHb + Cp)(A C1 + C0 + C1 + C4 + C5 + Cp))
d y(n)/d x(n-2) = A CHa (A^2 C0 CHb + A C0 CHb + A C0 Cp + A (C4 - C5) Cp + Cp^2) / ((A CHa + CHa + Cp)(A CHb + CHb + Cp)(A C1 + ...))
d y(n)/d y(n-1) = Cp (same numerator) / (same denominator)        (memory through Cp, vanishes with A)
```

With an ideal OTA (`A -> oo`) the script prints `z^0: C0/C1`, `z^-1: (C4 - C5)/C1`, `z^-2: C0/C1`, so

    H(z) = (C0/C1) (1 + a z^-1 + z^-2),   a = (C4 - C5)/C0.

## 2. The coefficient mapping (8-bit word = 2-bit bank + 6-bit quasi-passive DAC)

The DAC (the paper, section 3, Fig. 5 and Eq. 3) leaves `K V_e` on `C_b` with `K = sum 2^i b_i / 2^N`; the 2-bit
fixed part of C4 is summed at the transfer (the paper, section 3, Fig. 6). With `C_a = C_b = C_u`, a bank of 0..3
unit capacitors, `C5 = 2 C_u` and `C0 = C_u`:

    C4 = C_u (bank2 + dac6/64),   a = (C4 - C5)/C0 = code/64 - 2,   code = 64 bank2 + dac6 = 0..255

so `a` covers [-2, 1.984] in 1/64 steps: 1/256 of its full scale of 4. The pole module (the paper, section 2,
Fig. 3) realises `1 / (1 + a_p beta z^-1 + beta z^-2)` with `beta = C0p/C1p`, `C0p` charge-programmed like C4 (`C1p = 4 C_u`):
`beta = code/256` in [0, 0.996] and `a_p = code/64 - 2` as in the zero module. The pole module's circuit is not
designed yet; here its model is this mapping plus one hold-capacitor read per delayed term (section 5).

`make coefficients` (model/coefficients.py, model/coeffmap.py) reads the paper's Table 1 (section 4) from its
reference copy, programs each designed coefficient to the nearest code, and writes `build/report/coefficients.tsv`:

| section | term | designed | programmed | paper | code | dac6 | bank2 |
|---|---|---|---|---|---|---|---|
| z1 | a | 1.8832 | 1.8906 | 1.8906 | 249 | 57 | 3 |
| z2 | a | 1.1063 | 1.1094 | 1.1094 | 199 | 7 | 3 |
| z3 | a | 0.1877 | 0.1875 | 0.1875 | 140 | 12 | 2 |
| z4 | a | -0.3147 | -0.3125 | -0.3125 | 108 | 44 | 1 |
| p1 | a_p | -1.3018 | -1.2969 | | 45 | 45 | 0 |
| p1 | beta | 0.8084 | 0.8086 | 0.8086 | 207 | 15 | 3 |
| p1 | a_p*beta | -1.0524 | -1.0486 | -1.0487 | - | - | - |

All four zero words and beta reproduce the paper to 4 decimals. The pole's z^-1 term: the circuit realises the
product of the two words exactly, -1.296875 x 0.80859375 = -1.048645; the paper's -1.0487 is a_p times beta
*after* rounding beta to 0.8086 (-1.296875 x 0.8086 = -1.048653). `tests/test_coefficients.py` checks both facts.
The only word pairs whose exact product rounds to -1.0487 have beta = 0.5547 or 0.9453 (an exhaustive search over
the 65536 pairs), far from the designed 0.8084: the paper's figure is a rounding, not another mapping.
A coefficient outside [-2, 1.984] (a, a_p) or [0, 1) (beta), or a malformed word, stops the script with an error
naming it before anything is written (tests/cases/designed_out_of_range.txt, designed_unstable_beta.txt,
words_malformed.txt).

## 3. The response of the designed and programmed filters

Band edges, normalised to fs/2: passband 0..0.30 (the paper's "frequencia de corte normalizada: 0,3", section 4),
stopband 0.45..1 (the edge at which the paper's designed coefficients give its 51.7 dB). The specification holds the
customer's figures as they are: ripple <= 1.0 dB and stopband >= 51.7 dB (`detector/ripple_db`, `stopband_db`; the
model rows `coeff_model/ripple_prog`, `stopband_prog`, `ripple_mc99`, `stopband_mc1`, `stopband_finite_a`). `make
coefficients` prints (`build/report/response.tsv`; the spread: capacitor mismatch of section 7, 10000 fixed-seed
draws, ripple at the 99th and stopband at the 1st percentile):

| filter | words (z1 z2 z3 z4 a_p beta) | ripple dB | stopband dB | ripple p99 | stopband p1 |
|---|---|---|---|---|---|
| designed | - | 1.001 | 51.74 | - | - |
| the paper's (Table 1) | 249 199 140 108 45 207 | 0.987 | 51.55 | 1.094 | 51.12 |
| the detector's | 250 203 143 111 45 205 | 0.914 | 52.29 | 1.003 | 51.96 |

**The paper's words** round each designed coefficient to its nearest code on its own; they cost 0.19 dB of stopband
and do not reach 51.7 dB at our band edges. They stay a row of their own, reproduced exactly (`word_err_max`,
tests/test_coefficients.py against Table 1); their 51.55 dB is information, not judged.

**The detector's words** (`model/detector_words.txt`, written by `make words`) are chosen jointly on the 8-bit
lattice: every combination within +-3 codes of the nearest codes (7^6 = 117649), ranked by the margin
min(1.0 dB - ripple p99, stopband p1 - 51.7 dB) under the mismatch spread, the box moved to the winner while it sat
on its edge. The ranking runs on 300 draws of one seed, the best 20 are judged on the 10000 draws of another (the
specification's figure): a search that ranks and judges on the same draws fits them (ranked and judged on 1000
draws, the best set read 0.997 dB; on 10000 other draws the same set reads 1.006 dB). The 99th percentile of 10000
draws is known to about +-0.0013 dB.

**Ripple under mismatch is out of reach by 0.003 dB.** The detector's words meet the nominal figures with 0.09 dB
and 0.59 dB of margin, the stopband at its 1st percentile with 0.26 dB, but the ripple at its 99th percentile reads
1.0033 dB. What spreads it (one coefficient's mismatch at a time, on the words 250 202 143 111 45 205): a_p +0.067 dB, beta
+0.040 dB, each zero 0.002-0.014 dB. The pole pair shapes the whole passband and one code of a_p moves the
ripple by 0.10 dB, so the lattice cannot trade the last 0.003 dB of ripple for the stopband margin there is: the
search found no set under 1.0 dB, in three attempts (spec/unmet.tsv, coeff_model/ripple_mc99: 1.006, 1.0001 on
other draws, 1.0033). A wider box in the pole terms (a_p and beta +-8 codes, the zeros +-2 around the words found)
leaves only a_p 45-46 and beta 203-206 meeting both limits nominally, and its best on the judged draws is the same set. What closes it is a smaller sigma of a_p, not another word: sigma(a) = 0.004 is section 7's
estimate from the unit capacitor; fir_zero's Monte Carlo measures 0.0023 for a (section 8, Mismatch), with which
the same words give 0.976 dB and 52.11 dB. The pole module's own Monte Carlo will measure sigma(a_p).

**Second method** (`model/response_check.py`, rows `ripple_agree_db`, `stopband_agree_db` <= 0.01 dB): the
expanded numerator and denominator, multiplied out term by term, evaluated by an FFT on 2^18 points (another grid)
plus the band edges by Horner's rule, against the closed-form product of sections |a + 2 cos w| of
`model/figures.py`. They agree within 5e-4 dB. One code off in one word moves the figures by 0.004-0.37 dB
(stopband) and 0.004-0.15 dB (ripple), depending on the word; the planted cases take the paper's z1 (stopband 0.37
dB) and the detector's z4 (ripple 0.023 dB). A code of the detector's z3 moves both by less than 0.01 dB: that
check cannot see it. Plots: `docs/plots/magnitude.png` (both word sets), `docs/plots/pole_zero.png`.

## 4. Notches on the unit circle whatever the capacitor ratios

*Symbolic.* From section 1, with an ideal OTA the z^0 and z^-2 coefficients are both `C0/C1`: the same capacitor,
charged once to x(n) + x(n-2) and emptied once. `model/zero_module.py` checks that their difference simplifies to
0 for symbolic `C0, C1, C4, C5, CHa, CHb, Cp`, that `a` depends on `C4, C5, C0` only, and that for |a| < 2
(`a = -2 cos th`, th real) `z = exp(+-i th)` are the two roots of `z^2 + a z + 1` with `|z| = 1`. It prints
`RESULT: palindromic for any capacitor values`. Its planted fault (x(n-2) through its own capacitor C0b, the
natural "two-capacitor" design: the patch `tests/cases/faults/model/zero_module_two_caps.patch`, which tests/run.tcl
`zero_module_fault_caught` applies to a copy of the script) prints `z^0 - z^-2 = (C0 - C0b)/C1` and fails: the check
can fail.

*Numerical.* `model/finite_gain.py` part 1 draws every capacitor and Cp with a 3 % sigma (2000 draws, ideal OTA):
max ||z| - 1| = 6.7e-16, the notch angle differs from the one `a = (C4 - C5)/C0` predicts by at most 6.6e-15 rad,
and the depth at that angle is 254 dB, the double-precision floor: unbounded. Capacitor errors move a notch along
the circle, through `a` alone (spec rows `coeff_model/cap_err_radius`, `cap_err_notch_depth`).

## 5. The OTA gain need for this process

*By hand.* A hold capacitor read through the OTA (feedback factor `CH/(CH + Cp)`) gives
`vo = x / (1 + (1 + Cp/CH)/A)`: a read gain `g = 1 - e`, `e = (1 + Cp/CH)/A`. The transfer in phi3 scales every term
alike (a gain error only). The x(n-1) term passes one read and the x(n-2) term one read, x(n) none, so to first
order

    H(z) ~ 1 + a g z^-1 + g z^-2.

- The zeros' product is g: radius `sqrt(g) ~ 1 - e/2`, off the circle by e/2.
- Notch depth: at the ideal notch, `H = 1 - g + g (1 + a e^-jth + e^-2jth) = e`, against `2 + a` at DC:
  depth `(2 + a)/e`.
- Notch position: `cos th' = -(a/2) sqrt(g)`, so `d th / th = a e / (4 th sin th)`. It is largest for the
  highest notch (z1: a = 1.89, th = 2.81 rad, sin th = 0.33): `0.51 e`.
- The pole module reads y(n-1) and y(n-2) the same way: `beta -> g beta`, a pole radius smaller by e/2, which lowers
  the passband peak and moves the ripple.

The input parasitic of SG13G2: the HV nmos gate capacitance is 3.3 fF/um^2 at tt (`cgg_n_l100`, device bench,
section 6); an input device of 20 um^2 plus switch junctions and wiring gives `Cp ~ 80 fF`, so with `CH = C_u = 100 fF`,
`1 + Cp/CH = 1.8`. A notch position budget of 0.1 % (a quarter of the mismatch share, section 7) asks
`0.51 e < 1e-3`, `e < 1.95e-3`: `A > 1.8/1.95e-3 = 920`, **59 dB** by hand.

*Behavioural model.* `model/finite_gain.py` part 2 builds every zero module from the exact equations of section 1
(nothing linearised) and the pole module with one read per delayed term, and sweeps A. The budget (`BUDGET` in the
script): ripple within 0.05 dB and stopband within 0.1 dB of the ideal programmed filter, notch depth >= 60 dB,
notch position error <= 0.1 %. The notch position binds; the model gives the gain need **64 dB** (the pole's slope
near the lowest notches adds to the hand figure), against the paper's 74 dB (section 4) for its 0.8 um process and
structure. At the spec limit of 80 dB: ripple 0.982 dB, stopband 51.55 dB, notch depth 103 dB, notch position
error 0.013 % (spec rows `coeff_model/*_finite_a`). `build/report/gain_need.tsv` holds the sweep.

The OTA limit (`ota_fd/dc_gain_db` >= 80 dB) is the need plus 6 dB for the gain lost at the edges of the output
swing (the swing row allows 6 dB) and 10 dB for PEX, Cp up to 200 fF, and corners. The 74 dB the requirements
name is printed beside it as the customer's figure (column `required`). The planted fault for this chain: a C4 unit
capacitor 2 % large (the patch `tests/cases/faults/model/finite_gain_c4_unit.patch` on a copy of the model) moves the
notches by 3 % and fails `notch_pos_finite_a` (tests/run.tcl `fault_c4_unit_moves_notch`).

## 6. Device data (ngspice, `blocks/devices/tb/tb_device_gmid.spice`)

Run by `make devices CORNERS=tt,ss_hot,ff_cold` and in `make test`; corners in `tools/corners.tcl`
(ss_hot = mos_ss, 125 C, 2.97 V; ff_cold = mos_ff, -40 C, 3.63 V). W = 10 um, |VDS| = 1 V, gm/ID = 15 /V:

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| gm/gds nmos L = 0.45 / 1 / 2 um | 45 / 121 / 243 | 46 / 137 / 301 | 44 / 113 / 217 | V/V |
| gm/gds pmos L = 0.4 / 1 / 2 um | 149 / 981 / 2414 | 150 / 987 / 2413 | 149 / 975 / 2389 | V/V |
| ID/W at gm/ID = 15, nmos L = 1 / 2 um | 483 / 209 | 208 / 89 | 737 / 318 | nA/um |
| ID/W at gm/ID = 15, pmos L = 1 / 2 um | 134 / 64 | 42 / 19 | 236 / 115 | nA/um |
| Vth (100 nA W/L) nmos / pmos, L = 1 um | 0.60 / 0.68 | 0.54 / 0.60 | 0.61 / 0.69 | V |
| peak gm/ID nmos L = 1 um | 29.0 | 20.6 | 38.6 | /V |
| Cgg nmos / pmos, L = 1 um, saturation | 3.32 / 3.07 | 3.19 / 3.06 | 3.56 / 3.23 | fF/um^2 |

Consequences for the OTA (the topology is chosen, and why, in blocks/ota_fd/README.md):
- One cascoded branch gives roughly `(gm ro)^2`-scale output resistance; with the nmos at L = 1 um (gm/gds ~ 115
  worst) and the pmos at L = 1 um (~ 980), a folded cascode reaches `gm (ro_n gm ro || ro_p gm ro)` well over
  80 dB; a plain two-device stack at L = 0.45 um (45) would not. Spec rows `devices/av_*` hold these assumptions at
  every corner: if a kit update or a corner breaks them, the gain design must be revisited.
- gm/ID = 15 is reachable at every corner (peak 20.6 at ss_hot): the bias is moderate inversion everywhere.
- Four stacked devices at Vth <= 0.7 V plus 2 Vpp differential swing fit 3.3 V at 2.97 V only with overdrives of
  ~0.1 V (gm/ID ~ 15): rows `devices/vth_*` bound Vth.

## 7. System choices and budgets

- **Supply 3.3 V**, HV devices only (the requirements). Low corner 2.97 V is in every extreme corner.
- **Sample rate fs = 16 kS/s**: a wake-up tone detector works in the voice band; the passband edge 0.30 fs/2 is
  2.4 kHz and the stopband edge 0.45 fs/2 is 3.6 kHz. **f_ck = 21 fs = 336 kHz**, `T_ck = 2.98 us`, a phase
  20.8 us (the paper, section 3, after Eq. 4: `f_ck = n_f (N + 1) f_s`).
- **Unit capacitor C_u = 100 fF** (cap_cmim, 1.5 fF/um^2: about 8 x 8 um). kT/C: sqrt(kT/C_u) = 203 uV per sample;
  against a 0.5 V signal that is 67 dB, enough for a threshold detector after the few sampling events per module.
  Mismatch: sigma(C_u) = 1 %/sqrt(64 um^2) = 0.125 %; C4 (3.9 units), C5 (2) and C0 (1, weighted by a) give
  sigma(a) ~ 0.004 and sigma(beta)/beta ~ 0.001. `model/finite_gain.py` part 3 (10000 draws) spreads the paper's
  words to 1.094 dB (99th percentile) and 51.12 dB (1st percentile), the detector's to 1.003 dB and 51.96 dB: the
  mismatch is in the choice of the detector's words (section 3), and the limits stay the customer's.
  A smaller C_u raises both noise and mismatch; a larger one the OTA load and current (GBW ~ gm/C_L).
- **OTA**: the read phase must settle to 0.1 % in one T_ck (the DAC samples from the second clock of the phase):
  6.9 time constants in 2.98 us, tau < 0.43 us; with feedback factor ~0.5 and C_L ~ 0.5 pF, GBW > 0.75 MHz: limit
  1 MHz, `gm > 2 pi GBW C_L = 3.1 uS`, about 0.2 uA per input device at gm/ID = 15. A folded cascode (as the paper's,
  section 4) or a telescopic stage with switched-capacitor CMFB (the clocked use gives the CMFB a phase to refresh);
  blocks/ota_fd/README.md records the choice and why.
- **Comparator**: a dynamic latched comparator (StrongARM or double tail) draws no static current, so at fs it costs
  C V^2 fs: < 1 pJ per decision, 16 nW. Its offset adds to the threshold: 3 sigma = 6 mV is 1.2 % of the 0.5 V
  output (limit sigma 2 mV; aim 1 mV). Noise below the OTA's kT/C output noise: 0.5 mV rms.
- **Power budget** (`detector/idd_total` 9.1 uA = 30 uW, the requirements' "microwatt range"): 5 OTAs x 1.5 uA = 7.5 uA,
  comparator 0.1 uA, sequencer and switch drivers 1.5 uA (about 1.2 pF of gates and flops switched at 336 kHz:
  C V^2 f = 4.4 uW = 1.3 uA). Goal: 10 uW (3 uA) with 0.4 uA OTAs.
- **Area** (`detector/area_mm2` 0.5 mm^2 = 500000 um^2): per zero module about 28 unit capacitors (differential) =
  2800 um^2 with spacing, 5 modules 0.014 mm^2, 5 OTAs at most 0.1 mm^2, switches, DAC, comparator and sequencer
  the rest. The budget by part, each a row of spec/spec.tsv:

  | part | count | each (um^2) | total (um^2) | row |
  |---|---|---|---|---|
  | coefficient DAC (qpdac): C4 of each zero module, C0 and C4 of the pole module | 6 | 25000 | 150000 | `qpdac/area_um2` |
  | OTA (ota_fd): one per module | 5 | 20000 | 100000 | `ota_fd/area_um2` |
  | module capacitor arrays (C0A/C0B, C1, C5, holds: about 28 units of 8 x 8 um at a 16 um pitch) and their switches and drivers | 5 | 15000 | 75000 | inside `fir_zero/area_um2` |
  | comparator | 1 | 3000 | 3000 | `comp_latch/area_um2` |
  | sequencer, clock drivers, the tile's wiring (5 %) | 1 | 25000 | 25000 | inside `detector/area_mm2` |
  | **sum** | | | **353000** | 147000 um^2 (29 %) left for the modules' own wiring and the tile's fill |

  A zero module is then ota_fd + qpdac + its arrays, 60000 um^2 of its 94000 (`fir_zero/area_um2`, section 9). The
  qpdac limit is 30 % of the first qpdac layout (360 x 230 um = 82800 um^2, which alone was 88 % of a module's
  share): its 166 transistors with guard rings take about 1700 um^2 and its 18 units 1150 um^2, so 25000 um^2
  leaves the routing eight times the device area.

## 8. The zero module at transistor level (`blocks/fir_zero`)

Section 1's network, built from cells (schematic `blocks/fir_zero/fir_zero.sch`, picture in the block README):
one `ota_fd`; `qpdac` as C4 (its SOC in phi1, conversion in phi2, EOC in phi3, output into the summing nodes, the
"straight" sign: its p half samples outp and dumps into the summing node of outp); C5 = 2 C_u (samples the output
in phi2, dumps into the other half's summing node in phi3: the crossed sign); C1 = 4 C_u (feedback in phi3, both
plates on vcm in phi2); three hold capacitors C_u per half; every switch a transmission gate (signal nodes) or an
nmos (vcm and summing nodes, always near 1.65 V) with its own two-inverter driver. The sequencer is
`rtl/seq_zero.v`: `rtl/seq.v` with CONV = 2 plus the rotation of the hold capacitors (sample n, m = n mod 3: H[m]
samples x(n) in phi1; the OTA reads x(n-2) from H[(m+1) mod 3] in phi1 and x(n-1) from H[(m+2) mod 3] in phi2).

**C0 in two halves.** Section 1 puts x(n) on one plate of C0 and the crossed OTA output x(n-2) on the other. The
plate that goes to the summing node in phi3 (the top plate, Y) then carries a signal in phi1, and its parasitic
C_py (switch junctions, overlap, the charge the opening switch leaves: together about 1 fF) delivers C_py x(n-2)
on top of C0 (x(n) + x(n-2)): the z^-2 term is (C0 + C_py)/C1, the z^0 term C0/C1, a palindrome error of
C_py/C0 ~ 1 %, a notch of only ~40 dB. The module therefore uses two half capacitors with the roles of the plates
exchanged, both top plates to the summing node in phi3 and both bottom plates to vcm:

    C0A: X (bottom) samples x(n)/2 (in), Y (top) the crossed output -x(n-2)/2 (oout)
    C0B: X (bottom) samples the output x(n-2)/2 (out), Y (top) the crossed input -x(n)/2 (oin)
    charge into the summing node: (C0A + C0B)(x(n) + x(n-2))/2 + C_pyA x(n-2)/2 + C_pyB x(n)/2

which is palindromic when the two top plates carry the same parasitic, whatever C0A, C0B and C_py are: the two
halves are drawn alike (same switches, same size). The parasitic still adds to C0 as a whole, so the ratio
a = (C4 - C5)/C0 and the gain C0/C1 see it: C0A and C0B are drawn so that C0A + C0B + C_py = C_u. Measured
(impulse bench, tt, reltol 1e-2, the square side s0 of C0A and C0B): s0 = 5.64 um (C0 = 97.2 fF drawn, the kit's
area + perimeter model) gave c0 = 0.25195, +0.78 %, i.e. 0.8 fF on the top plates; s0 = 5.62 um (96.6 fF drawn)
is the module's: c0 = 0.25020-0.25024 (+0.09 %) in the four-word bench at reltol 3e-3.
The value depends on the layout's wiring: the block's layout, once drawn, redraws s0 from the extracted netlist (LVS then
compares against that size).

**Three switch-timing rules** (each found as an error in the impulse response; `phdrv_late` puts two slow inverters
(L = 2 um) before a `phdrv`: its output rises 1.5 ns and falls 1.8 ns after `phdrv`'s at tt, 5 fF load, measured on
the two cells of the module netlist):
1. *Bottom-plate sampling* (hold capacitors, C5): the switch at vcm opens first, then the one at the signal; the
   signal switch's charge then cannot change the charge of the top plate.
2. *In every feedback path the summing-node side opens first* (hold capacitor reads: A-to-sum before B-to-out;
   C1: top-to-sum before bottom-to-out). With both on the same edge, part of the output switch's charge reached
   the summing node and was carried into the next read: memory |c3|/c0 = 2e-3 and palin_err 0.66 % (prototype
   netlist, 1e13 ohm rshunt, reltol 1e-2), 3e-5 and 0.14 % with the rule.
3. *Low-injection switches on the C0 top plates* (`tgate_lowq`, 0.2 um devices): the charge an opening switch
   leaves on its plate grows with the signal (both devices' channel charge moves the same way), and C0A's top
   plate is sampled from the OTA output, C0B's from the input, two nodes that take the charge differently. The
   design study `make -C blocks/fir_zero study` (tb/study_c0_switch.spice, tt) measures, on a 47 fF plate:
   tgate 14.1 / 15.1 mV per V of signal from an ideal source / an OTA-like node (asymmetry 1.05 mV/V, 0.1 % of
   the signal), tgate_lowq 7.2 / 7.3 (asymmetry 0.09 mV/V). palin_err went from 0.14 % to 0.07 % (prototype, reltol 1e-2:
   later found to carry up to 6e-4 of integration error in palin, so these two steps show the direction, not
   the last digit; the module's figures are at reltol 3e-3, blocks/fir_zero/README.md "Numerics").

**Full-scale input.** The OTA output carries x(n-2) in phi1 and x(n-1) in phi2 (gain 1: the hold capacitor reads
itself) and y(n) in phi3, |y| <= (C0/C1)(|x(n)| + |a| |x(n-1)| + |x(n-2)|) <= (2 + |a|)/4 x_peak <= 0.996 x_peak
for every a of the 8-bit range and every input sequence (any frequency: the bound is the sum of the coefficients'
magnitudes). ota_fd's swing row (`swing_vpp` >= 2 V) allows +-1.0 V differential, so the module's full scale is
**x_peak = 1.0 V differential (0.5 V per side)**, the qpdac's V_e: no OTA output leaves +-1.0 V. The coefficient
bench uses a quarter of it (0.25 V impulses): small enough for the OTA's small-signal range, while 0.1 LSB of a is
0.25 V x 0.25 / 640 = 98 uV at the output.

**Full-scale figures** (`tb/tb_notch_*`, `tb/tb_stop`, `scripts/notch_fit.py`). The realised polynomial
P(z) = c0 + c1 z^-1 + c2 z^-2 (c3, the memory, aside) has its zeros at z = r e^(+-j theta_r) with
r = sqrt(c2/c0) and cos theta_r = -c1 / (2 sqrt(c0 c2)). Two rows measure two different things:
- *the depth at the realised notch* (`notch_depth_db`): at theta_r, |P| = c0 |e^(j theta) - z1| |e^(j theta) - z2|
  = c0 (1 - r) |e^(j theta_r) - r e^(-j theta_r)| ~ c0 |palin| sin theta_r (1 - r ~ (c0 - c2)/(2 c0)), against
  the DC output P(1) = c0 (2 + a): depth = 20 log10(2 sqrt((2 + a)/(2 - a)) / |palin|) (sin theta = sqrt(1 - a^2/4)).
  It is set by palin_err and by what the coefficients do not describe (memory |c3| adds up to c0 |c3/c0|,
  large-signal error, settling). 60 dB needs |palin| <= 1.71e-3 at code 108 (a = -0.3125) and 1.19e-2 at code 249
  (a = 1.8906): the paper's smallest 2 + a is the hard word; the palin_err row (1e-3) leaves 4.7 dB there.
- *the position of the realised notch* (`notch_pos_err`): near a palindromic P, P(e^(j theta)) = c0 e^(-j theta)
  (2 cos theta + a), so an error da in a moves the zero by d theta = da / (2 sin theta) and the frequency by
  d theta / theta = da / (2 theta sin theta). Half a code (a_err_lsb's 0.5 LSB, da = 1/128) moves the notch of
  code 249 by 0.42 %, of 199 by 0.22 %, of 140 by 0.24 %, of 108 by 0.28 %: the row's limit is 0.42 %, the move
  half a code makes at the paper's most sensitive word (a tighter limit would be tighter than a_err_lsb there).
- *the depth at the programmed notch* follows from the two: at theta_p the residue is c0 |da| (the palindromic
  form above with 2 cos theta_p + a_prog = 0), so depth_prog = 20 log10((2 + a)/|da|): 54 dB for code 249 and
  47 dB for code 108 at da = 0.5 LSB. A coefficient error within a_err_lsb therefore does not leave 60 dB at the
  programmed frequency; the 60 dB of the detector are a property of the realised notch, and the programmed
  frequency is held by notch_pos_err (the detector's notch_pos_err, 0.5 %, adds the other modules and mismatch).
The tone bench measures both at once: transient 1 (a full-scale step 0 -> A, A = 1.0 V) gives c0..c3 and the DC
output of the same run; transient 2 applies the tone at theta_r and fits its response H_tone over eight samples.
notch_depth_db = 20 log10(|H_dc| / |H_tone|); the realised notch's frequency continues H_tone along the
polynomial's slope P'(theta_r) (the angle where |H_tone + d P'| is least). The second opinion computes both from
c0..c3 through the ideal FIR formula: they agree within 1 dB and 0.05 % (rows `notch_depth_agree_db`,
`notch_pos_agree_pct`) unless the tone sees what the step does not (nonlinearity, a signal-dependent settling error).
Measured (make full, reltol 1e-3): every realised notch is 66-85 dB deep and within 0.2 % of its programmed
frequency at full and half scale, at three corners; the depth agreement fails at tt (6.7 dB) and at ss_hot
(14.7 dB, with the position 0.096 %). With transient 1's step moved out of the start-up (sample 5: 5.8 and 12.2 dB,
0.095 %) the tone's figures stay and the failures stay: the full-scale step from rest reads other coefficients than
the steady state (a 54 % larger c3 at tt, a 0.044 % smaller a at ss_hot). The same formula fed with the impulse
bench's coefficients of the corner agrees with the tone within 2 dB at tt and 0.2 dB and 0.005 % at ss_hot: there
the tone behaves as the small-signal module and the step from rest is the outlier. At ff_cold neither opinion holds
(transient 1's formula 1.45 dB off, the impulses' 4.8 dB): not explained yet (blocks/fir_zero/README.md, Full scale).
`fullscale_err_lsb` (<= 0.5 LSB): tb_stop's output against the ideal FIR g (x(n) + a x(n-1) + x(n-2)) of the
programmed word (g the run's least-squares gain: the gain error is gain_err_pct's), in units of g A / 64, the
output step one code of a makes at full-scale input; half a code as for a_err_lsb, now for the worst sequences
for the OTA: the Nyquist tone (each read steps by about 2 x_peak) and a step from -A to +A.

**Where the impulse sits.** The module starts from its operating point with the reset released 5 us into sample 0;
the hold capacitors, C1 and the qpdac reach their periodic state over the first samples. At ss_hot an impulse at
sample 2 (base line at sample 1) read memory 6.0e-4 and gain +0.083 %; the same word's impulses at samples 7 and 12
read 2.0e-4 and +0.042 % and agree with each other within 1e-6 of c0 (at tt all three agree within 5e-5 of c0).
The base line at sample 1 was still moving (-2.5e-5 V against -1.6e-7 V later). So the impulse benches place the
first impulse at sample 4, and make full holds one word at two positions (samples 4 and 20 of tb_coeffs_ext_full,
row `impulse_pos_agree` <= 1e-4 of c0, a tenth of the palin_err and memory limits).

**The behavioural model against the circuit** (row `a_model_agree_lsb` <= 0.25 LSB, half the a_err_lsb limit).
`model/predict_a.py` feeds section 1's exact charge equations with the OTA gain (93.9 dB), Cp (21.9 fF) and the
capacitances measured in the circuit (C0 97.38 fF in the network: 0.82 fF of top-plate parasitic and switch charge
over C0A + C0B as drawn; C4 - C5 per word, the qpdac 0.02-0.10 LSB from code/64 C_u). It predicts a_err = -0.083 /
+0.028 / +0.051 / +0.044 LSB for codes 249 / 199 / 140 / 108 against the circuit's -0.016 / +0.109 / +0.111 / +0.098:
0.054-0.081 LSB, the same sign for every word, 0.020 LSB of it the summing-node memory (k = c3/c2 = 3.2e-4), the rest
the OTA's read dynamics, which the model does not hold (blocks/fir_zero/README.md).

**Mismatch** (rows `palin_err_mc`, `a_err_sigma_lsb`, `mc_failed_runs` at corner mc_tt: the kit's MOS and cap_cmim
mismatch sections, one fixed-seed draw per run, `tb/tb_coeffs_mc`).
- *The palindrome.* c0 and c2 pass the same capacitor C0 (A and B halves together) in the same transfer (section
  1): a mismatch of C0A against C0B, or of C0 against C1, moves c0 and c2 alike. A hold capacitor is read at unity
  gain (the OTA's output is its voltage): its value enters c2 only through the finite gain, as
  A CH/(A CH + CH + Cp), so a hold capacitor off by delta moves c2 by delta (CH + Cp)/(A CH) = 1.2 delta/49,500
  (A = 93.9 dB, Cp = 21.9 fF): 4e-8 for delta = 0.18 % (one C_u, 1 sigma). What mismatch leaves is the switch
  charge that follows the signal: the C0 top-plate switches leave 7.2 mV per V of signal on a 47 fF plate
  (`tgate_lowq`, rule 3 above), C0A's for the z^-2 term and C0B's for the z^0 term, each half of C0; if the two
  switches' signal-dependent charge differs by eta, palin moves by about eta x 7.2e-3 / 2. The kit's figures for
  a 0.2 um switch (delvto 7 mV/sqrt(W L um^2), dw = dl = 3 nm) give eta of a few per cent: palin spreads by about
  1e-4 around its value without mismatch (1.2e-4 for code 249, 4.4e-4 for code 108 at tt). An OTA offset adds a
  constant to every output and moves no coefficient.
- *The read-out.* Each of the three hold-capacitor paths keeps its own offset (the charge its switches leave on
  it, which mismatch makes unequal): the output offset repeats every third sample. A read-out that takes a base
  line one sample before a single impulse subtracts another path's offset from c0, c1 and c2; an offset step of
  o between paths reads as o/(d c0) in palin and 64 o/(d c0) LSB in a (d = 0.25 V: 0.1 mV is 1.6e-3 and 0.10 LSB). The
  module benches therefore read each c_j from a +impulse and a -impulse at the same position mod 3 (three samples
  apart, the same path and the same offsets): c1, c2 from the differences, c0 and c3 from the two overlapping
  differences (README, Benches). On the nominal module both read-outs agree (the paths are equal); with one hold
  capacitor 0.5 % large they still agree within 3e-6 in palin (the offset the capacitor's size moves is small);
  in the Monte Carlo the single-impulse read-out is off by up to 7.0e-3 in palin and 0.62 LSB in a (20 runs,
  blocks/fir_zero/README.md, Mismatch).
- *The coefficient a.* a = (C4 - C5)/C0 (section 1): C4's units (the qpdac's bank and DAC capacitors), C5 (2 C_u)
  and C0 (1 C_u) each spread as 1 %.um; section 7 gives sigma(a) ~ 0.004 = 0.256 LSB, the spread
  `model/finite_gain.py` part 3 draws to set the detector's ripple and stopband limits: the row
  `a_err_sigma_lsb` holds the module to it. Measured (20 runs): 0.145 LSB (249) and 0.132 LSB (108), sigma(a) =
  0.0023, about 0.57 of the assumption: the detector limits drawn from 0.004 hold with room. palin stays within
  1.5e-5 .. 5.4e-4 (the pair read-out), as estimated.
- *The operating point.* Unguided, four draws of the first fourteen reached no operating point (the Newton
  iterate runs to NaN from the OTA's bias node; gmin and source stepping fail); from the nominal module's operating
  point (`.nodeset`, tools/run_bench.tcl) with 1000 iterations every draw converged. `mc_failed_runs` counts a run
  without one as a failure.

**Limits** (spec rows `fir_zero/*`): `a_err_lsb` <= 0.5 LSB (half a code keeps the realised a the one nearest to
the designed coefficient); `palin_err` <= 1e-3: at the realised notch the residue is about c0 |c2 - c0|/c0 sin theta
against the DC gain (2 + a) c0 ("Full-scale figures" above), so 60 dB (detector/notch_depth_db) needs
|c2 - c0|/c0 <= 1.71e-3 at the paper's smallest 2 + a (code 108, a = -0.3125); 1e-3 leaves 4.7 dB for settling and
nonlinearity; `memory` <= 1e-3 (a
residue c3 z^-3 fills the notch the same way); `gain_err_pct` within +-1 % (four modules in cascade move the level
at the comparator by 4 %, 0.35 dB, at most); `idd_ua` <= 1.8 uA (ota_fd's 1.5 uA plus a fifth of the 1.5 uA of
switch drivers and sequencer of section 7). The second method (a step response fitted by least squares,
`scripts/step_fit.py`) must agree with the impulse bench within half (a_err), a third (palin, memory) or a tenth
(gain) of each limit, and the two supply-current benches within 5 %.

### OTA settling in the module

*What samples the OTA's read output, and when* (T_ck = 2.976 us, a phase 7 T_ck = 20.83 us):
- phi1 (the OTA reads x(n-2)): C0A's top plate and C0B's bottom plate sample the output at the END of the phase.
- phi2 (the OTA reads x(n-1)): the qpdac (C4, quasi-passive, LSB first, 6 bits) samples the output once per bit:
  bit k (k = 0 LSB .. 5 MSB) at the end of period k + 1 of the phase, and bit k weighs 2^(k-6) of the DAC charge.
- phi3 (C1 in feedback): the next module samples y(n) at the end of the phase.

*The largest read step.* Each read starts from the previous phase's output. At full scale (x_peak = 1.0 V
differential, above) a sign-alternating input (the Nyquist tone; the notch of word 249 at 7.15 kHz, th = 2.81 rad,
is close to it: consecutive samples differ by up to 2 sin(th/2) = 1.97 x_peak) moves the output from x(n-2) = -1 V
in phi1 to x(n-1) = +1 V in phi2, or the reverse: a **2.0 V differential step, both signs** (the OTA slews up and
down through different devices). The input pair is then fully steered: about 0.2-0.25 uA per side into ~0.6 pF
(0.5 pF load plus C_h in series with C_s and the input capacitance) slews 0.33-0.42 V/us per side, so 1 V per
side takes 2.4-3 us, about one T_ck, longer at ss_hot. The requirement below is written for 2.0 V; fir_zero's tb_stop
measures the module's real read step (row fir_zero/read_step_v: 1.999 V both ways at tt, reltol 1e-3; the corners
in blocks/fir_zero/README.md).

*The DAC need.* A settling error eps_k of the voltage sampled for bit k, relative to the read value x(n-1), gives
an error in a of

    da = sum_k b_k 2^k eps_k   (LSB of a, 1/64),

and the worst code over all 64 takes the bits of one sign: max(sum over eps_k > 0 of 2^k eps_k, sum over
eps_k < 0 of 2^k |eps_k|), which is sum_k 2^k |eps((k+1) T_ck)| (all bits 1) when the errors have one sign
(word 249's DAC bits are 111001: bits 0, 3, 4, 5). Bit 0, sampled after one T_ck, weighs 1 of 63; the MSB, after
6 T_ck, weighs 32. A static error eps_s at every instant costs 63 eps_s: 1e-4 gives 0.006 LSB. So the error at one
T_ck may be large (0.1 of the read value costs 0.1 LSB) while the later instants must be near the final value.
Share: the module's limit is a_err_lsb <= 0.5 LSB. Settling at full scale gets **a quarter, 0.125 LSB**: the module
measures 0.111 LSB (tt) and 0.216 LSB (ss_hot) at small signal (0.25 V impulses: charge injection, parasitics,
finite gain; `blocks/fir_zero/README.md`), and the full-scale settling adds to that at the same corner: 0.216 +
0.125 = 0.34 LSB leaves 0.16 LSB, about 0.6 sigma of the C4/C0 mismatch of section 7 (sigma(a) ~ 0.004 = 0.26 LSB).
Check against the detector: at the notch of word 249 (2 + a = 3.89) a tone at full scale leaves a residue
c0 (da/64 + palin + eps_end) x_peak against the DC gain (2 + a) c0; with 0.125 LSB (1.95e-3), palin_err 1e-3 and
the end-of-phase share below (1e-4): 3.05e-3 / 3.89 = 7.8e-4, 62 dB, inside detector/notch_depth_db (60 dB).

*The end-of-phase need.* The z^-2 term passes the phi1 read, the z^0 term none (section 5): an error eps_end of the
output C0 samples at the end of phi1, relative to x(n-2), is a palindrome error of eps_end. The module's limit is
palin_err <= 1e-3 and it measures up to 9.0e-4 at small signal (ff_cold, word 249), so the full-scale read may add
**a tenth, eps_end <= 1e-4** of the read value (0.1 mV on 1 V, 0.005 % of the 2 V step). The figure is taken against
the ideal output and so holds the static error too (finite gain at the +-1 V output, where the gain is lower than
at 0 V): conservative, because the small-signal part of it is in the module's palin_err already and because the
bench's feedback factor (~0.45) is lower than the module's read (C_h/(C_h + Cp) ~ 0.55). The phi3 output y(n)
needs less: at the notch y ~ 0 and the phi3 transfer steps from x(n-1) = 1 V towards it; 60 dB asks its error
below 1e-3 (2 + a) c0 = 9.7e-4 of the 1 V step (word 249), ten times the half-scale row below.

*The rows* (`ota_fd/settle_*`, bench `blocks/ota_fd/tb/tb_settle.spice`: C_h = C_s = C_u, 0.5 pF load, errors
against an ideal amplifier in the same capacitor network, i.e. the input step times C_s/C_h with the caps' real
values: 1 for these same-size cap_cmim instances, whose model is a linear two-terminal area + perimeter capacitor):
- `settle_err_1ck` <= 0.1 % of the step (unchanged): half-scale steps 0 -> +1 V and 0 -> -1 V, the worse sign. The
  OTA's read speed where it does not slew far: one held sample at zero, the next at full scale. The 2 V read slews
  for about one T_ck, so it is held by `settle_err_dac`, where its one-T_ck sample weighs 1 of 63.
- `settle_err_phase` <= 0.01 % of the step (unchanged): the same half-scale steps, at the end of the phase: 1e-4 of
  the 1 V read value, the palindrome share above for a half-scale read (and ten times inside the phi3 need).
- `settle_err_dac` <= 0.125 LSB: the 2 V read steps -1 -> +1 V and +1 -> -1 V, the worst code, the worse step.
- `settle_err_read_end` <= 1e-4 (relative to the read value): the same 2 V read steps at the end of the phase.

## 9. Rows of the blocks not built yet, and the sign-off rows

The table holds a row for every figure the subsystem will be judged by, built or not: `spec/unmet.tsv` lists each
corner and view without a figure yet as `not built`, with what is missing and what would build it.

**The pole module** (`pole/*`, not built; corners tt, ss_hot, ff_cold; views schematic and pex, as the zero module's).
Section 2 gives its mapping: `beta = code/256` (C0p/C1p, C0p charge-programmed like C4), `a_p = code/64 - 2`, the
denominator `1 + a_p beta z^-1 + beta z^-2`, whose complex pole pair has `|p|^2 = beta`.
- `beta_err_lsb` <= 0.5 LSB (steps of 1/256) and `ap_err_lsb` <= 0.5 LSB (steps of 1/64): half a code, as
  `fir_zero/a_err_lsb`: the realised coefficient is still the code nearest to the designed one. What half a code
  does to the filter, with the paper's words and the other terms fixed (0.987 dB ripple and 51.55 dB stopband):
  beta half a code high (207.5/256) gives 1.058 dB and 51.67 dB, half a code low 0.996 dB and 51.52 dB; a_p half
  a code high or low 1.031 / 1.053 dB and 51.45 / 51.75 dB; a whole code of beta (208) 1.132 dB. So a systematic
  pole error within these limits may still take up to 0.07 dB of ripple or 0.1 dB of stopband, on top of the
  mismatch spread of section 7: the detector's own rows (`detector/ripple_db`, `stopband_db`) hold the sum on the
  whole filter. Command
  (from `model/`): `../build/venv/bin/python -c "from figures import cascade, ripple_stopband as rs; z=[c/64-2 for c
  in (249,199,140,108)]; [print(b, a, *rs(*cascade(z, ((a/64-2)*b/256, b/256)))) for b, a in ((207,45),(207.5,45),
  (206.5,45),(208,45),(207,45.5),(207,44.5))]"`.
- `radius_err` <= 1.09e-3: `|p| = sqrt(beta)`, so `d|p| = d beta / (2 sqrt(beta))`; half a code (1/512) at the
  paper's word 207 (beta = 0.8086, |p| = 0.8992) is 1.09e-3. The row reads the radius of the realised pole pair
  (from the module's impulse response), the filter-level view of the same half code.
- `idd_ua` <= 1.8 uA: as `fir_zero/idd_ua`, one ota_fd (1.5 uA) plus a fifth of the 1.5 uA of switch drivers and
  sequencer (section 7: five OTAs in `detector/idd_total`).

**The zero module extracted** (`fir_zero/a_err_lsb`, `palin_err`, `gain_err_pct`, `memory` in view pex; not built).
Same limits as in the schematic: they are what the detector needs of the module (section 8), whatever view measures
them; the extraction adds the wiring to C0's top plates and to the summing nodes, which the layout must absorb
(C0 is drawn so that C0A + C0B + C_py = C_u, section 8).
- `fir_zero/area_um2` <= 94000 um^2 (pex, tt): `detector/area_mm2` (0.5 mm^2) less the comparator
  (`comp_latch/area_um2`, 3000 um^2) and 25000 um^2 (5 %) for the sequencer, switch drivers and the tile's wiring,
  over five modules (four zero modules and the pole module, at the same share): (500000 - 3000 - 25000)/5 = 94400.
  A module's parts: ota_fd 19401 um^2 (its `area_um2` figure) and the qpdac 16280 um^2 (147.4 x 110.5 um, its
  `area_um2` figure; the first qpdac layout, 360 x 230 um = 82800 um^2, alone took 88 % of the share) make 35700
  um^2, which leaves 58000 um^2 for the module's capacitor arrays, switches, drivers and wiring (section 7's budget
  gives them 15000).

**The sign-off rows** (view `layout`, corner tt; figures written from the block's sign-off and fault reports by
`tools/signoff/blk_figures.tcl`). The view `layout` holds what the requirements ask of each layout besides its
figures after extraction: zero DRC errors, an LVS match, and planted faults that the checks catch.
- `drc_markers` <= 0 markers ("zero errors on the kit's full DRC deck", the requirements). A block runs the full
  deck without density (`blk_drc.sh`, `run_drc.py --no_density`): density and fill apply "only on a finished tile",
  which is `detector/drc_markers` (the tile with fill, the deck with density). Counted: the items of KLayout's
  report database.
- LVS, one row per tool, `lvs_netgen` <= 0 and `lvs_klayout` <= 0: the two compare different things and fail for
  different reasons, and a failure must name its tool. netgen compares Magic's extraction with the X-line
  netlist under the kit's setup (pins, nets, device sizes: W and L within the kit's 1 % tolerance,
  `tolerance {w 0.01} {l 0.01}` in `ihp-sg13g2_setup.tcl`; a property error fails); the figure counts the items
  netgen's report names (unmatched nets, instances and pins, property deltas). KLayout (deep mode) compares the
  GDS with the M/C-line netlist, W and L exactly; `blk_lvs.sh` keeps only its verdict, so the figure is 0 (match)
  or 1 (no match). A FAIL with no mismatch counted is no figure: the writer refuses it, and the row reads missing.
- `lvs_ports` <= 0: "matches its schematic in LVS with pins" (the requirements). Both tools match top-level pins by
  name, yet a parent (fir_zero instantiates ota_fd and qpdac) connects a cell by position: the `.subckt` line of
  both schematic netlists and of Magic's extraction must give the symbol's pin order; the figure counts the
  positions that differ. CI shows each term carrying its own damage (tools/signoff/README.md, section LVS
  damages): W or L 1.1 % off fails netgen and KLayout, W 0.9 % off KLayout alone, two ports exchanged the port
  order alone.
- `fault_<name>` >= 1 (1 = caught, 0 = missed): "planted faults must fail the checks" and CI "fails unless the
  specification, LVS and DRC checks catch them" (the requirements). A fault is caught when the check named in its
  row fails on the faulty copy (for comp_latch's layout faults and every block's `lvs_size_tol`: and passes on the
  fault-free layout). Each fault is an edit under `tests/cases/faults/<b>/` (a unified diff, or a sed script for a
  generated netlist) that the block's fault script applies to a copy in `build/` (`tools/signoff/fault_apply.sh`;
  an edit that does not apply makes the fault missed); the layout scripts, `tools/layout/` and `model/` hold the
  design only. The verdict of each block's report is `tools/signoff/faults_verdict.sh`: each fault of the block's
  list once, each caught. `<name>` is the fault's name in the block's report `build/report/faults/<b>.tsv`:

| planted fault | ota_fd | qpdac | comp_latch | fir_zero |
|---|---|---|---|---|
| a key device mis-sized (spec rows fail) | `pair_missized` (also `mirror_short_l`) | `cap_unit_sch`, `cap_unit_lay` | `skewed_input_M1A_W20u` | `c4_unit_2pct` (`c4_unit_2pct_fs`: make full) |
| a net shorted in layout (LVS) | `net_short` | `short_lay` | `layout_short` | `net_short`: not built |
| a net opened in layout (LVS) | `net_open` | `open_lay` | `layout_open` | `net_open`: not built |
| a spacing cut (DRC) | `metal3_spacing` | `spacing_lay` | `layout_spacing` | `spacing`: not built |
| one device's W or L just past the LVS tolerance | `lvs_size_tol` (M5) | `lvs_size_tol` (CAp) | `lvs_size_tol` (M5) | not built |
| two ports swapped in the subcircuit line | `port_swap`: not built | not built | not built | not built |

  The requirements' two named faults are the key-device faults of their blocks: the mis-sized C4 unit that moves a
  notch (fir_zero: the qpdac's bank unit 2 % large moves a of code 249 by 1.27 LSB, the notch of z1 by 81 Hz) and
  the skewed comparator input device (comp_latch: M1A, one finger of the inp device, at twice its W).
  *A spacing cut*: one shape one 5 nm grid step under its layer's space rule (0.205 um against M3.b or M2.b,
  0.21 um in the kit's deck), placed so that the full deck reports exactly one marker, in that rule's category, and
  nothing on any other layer (`tools/signoff/drc_one_marker.sh`): a deck that checks the rule at anything under
  0.205 um misses it, where a cut 0.1 um away (the earlier faults) is caught by any rule above 0.1 um.
  *W or L past the tolerance*: netgen passes W and L within 1 %; the fault draws one device's W 1.5 % large, on a
  device with W >= 2 um so that the change is at least six 5 nm grid steps, and LVS must fail on the property. The
  device is in parallel with no identical one (netgen's tolerance applies after parallel merging, which would halve
  the change). qpdac has no transistor that wide (1 um at most): its fault is the MIM unit C_a of half p, W 8 ->
  8.12 um, L kept, whose area (netgen's `area` tolerance, 1 %) is then 1.5 % large.
  *Two ports swapped*: a parent that connects the cell by position gets the wrong nets. netgen matches pins by
  name, not by order, so the check that catches it is part of building the fault: a comparison of the subcircuit
  line's port order with the schematic's (as comp_latch's `pex` target makes for its extracted netlist), in LVS
  or beside it.

**The detector's tile** (`detector/drc_markers`, `lvs_netgen`, `lvs_klayout`; not built): the same limits on the
finished tile, the DRC with fill and density, the LVS against the top-level schematic.

**The later cells** (the requirements: "a later phase adds a fully insensitive-to-parasitics differential C_b path
and a second programmable pole pair"; not built).
- `cb_diff/cb_parasitic_err` <= 0.1 LSB (pex, three corners): max |INL_pex - INL_sch| over the codes, as
  `qpdac/cb_parasitic_err`, which the present path meets at 0.19 LSB over 256 codes against its 1 LSB ("measured
  now, fixed in a later phase"). A fifth of the half-code INL limit: in the extracted INL the wiring's share then
  stays small against the capacitor mismatch (sigma(a) = 0.256 LSB, section 7). `cb_diff/inl_lsb` <= 0.5 LSB in
  both views: as `qpdac/inl_lsb`.
- `pole2/beta_err_lsb`, `pole2/ap_err_lsb` <= 0.5 LSB: half a code, as the first pair's; the detector's ripple and
  stopband are held again when the filter's words for the second pair are chosen.
