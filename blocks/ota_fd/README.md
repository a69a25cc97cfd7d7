# ota_fd — fully differential OTA for the zero and pole modules

Datasheet (measured by `make -C blocks/ota_fd ci JOBS=2`, build/report/spec.tsv; values per corner in the order of
the corners column; pex = benches rerun on the Magic C extraction of the layout):

| parameter | unit | limit | corners | schematic | pex | rows passing |
|---|---|---|---|---|---|---|
| dc_gain_db | dB | >= 80 | tt / ss_hot / ff_cold / sf / fs | 94 / 92.8 / 94.4 / 94 / 94 | 94 / 92.7 / 94.4 / 94 / 94 | 10/10 |
| gbw_mhz | MHz | >= 1 | tt / ss_hot / ff_cold / sf / fs | 2 / 1.36 / 2.87 / 1.98 / 2.01 | 1.75 / 1.2 / 2.48 / 1.74 / 1.76 | 10/10 |
| pm_deg | deg | >= 60 | tt / ss_hot / ff_cold / sf / fs | 88.3 / 88.5 / 88 / 88.3 / 88.3 | 84.7 / 85.3 / 83.9 / 84.7 / 84.6 | 10/10 |
| settle_err_1ck | % | <= 0.1 | tt / ss_hot / ff_cold | 0.00696 / 0.0352 / 0.0067 | 0.0329 / **0.123** / 0.0294 | 5/6 |
| settle_err_phase | % | <= 0.01 | tt / ss_hot / ff_cold | 0.00633 / 0.00792 / 0.00609 | **0.0150 / 0.0165 / 0.0243** | 3/6 |
| settle_err_dac | LSB | <= 0.125 | tt / ss_hot / ff_cold | 0.0318 / **0.182** / 0.0046 | 0.0903 / **0.282** / 0.0201 | 4/6 |
| settle_err_read_end | - | <= 1e-4 | tt / ss_hot / ff_cold | 6.5e-05 / 8.7e-05 / 6.0e-05 | **1.56e-04 / 2.02e-04 / 2.42e-04** | 3/6 |
| swing_vpp | V | >= 2 | tt / ss_hot / ff_cold | 3.2 / 2.2 / 3 | 3.2 / 2.2 / 3 | 6/6 |
| vocm_err_mv | mV | -30..30 | tt / ss_hot / ff_cold / sf / fs | 0.413 / 17.9 / -8.74 / 3.17 / -2.43 | 0.397 / 18.3 / -8.75 / 3.15 / -2.45 | 10/10 |
| cmfb_pm_deg | deg | >= 45 | tt / ss_hot / ff_cold | 81.4 / 82.8 / 79.4 | (its row in spec/spec.tsv names the schematic view only) | 3/3 |
| noise_uvrms | uV | <= 150 | tt / ss_hot / ff_cold | 91.4 / 124 / 69.4 | 91.1 / 123 / 69.2 | 6/6 |
| idd_ua | uA | <= 1.5 | tt / ss_hot / ff_cold / sf / fs | 1.37 / 1.35 / 1.39 / 1.37 / 1.37 | 1.37 / 1.35 / 1.39 / 1.37 / 1.37 | 10/10 |
| offset_sigma_mv | mV | <= 5 | mc_tt | 2.74 | - | 1/1 |
| area_um2 | um2 | <= 20000 | tt | - | 19401 | 1/1 |

Sign-off (build/report/signoff/ota_fd.tsv): drc 0 PASS (KLayout full deck without density: density and fill are
checked only on a finished tile, as the requirements say), lvs_netgen 0 PASS, lvs_klayout 0 PASS.
Planted faults (build/report/faults/ota_fd.tsv; `make -C blocks/ota_fd faults` after `make netlist layout lvs drc`,
run of 2026-12-18, 219 s): each fault is a patch under tests/cases/faults/ota_fd/ (its first lines say what it does)
that faults.sh applies to a copy of the design file in build/ota_fd/faults/<fault>/ (tools/signoff/fault_apply.sh;
a patch that does not apply makes its row missed), then runs the flow on the copy:

| fault | patch on a copy of | caught by | verdict |
|---|---|---|---|
| pair_missized: M1/M2 W/L 8/1 -> 0.8/10 um | ota_fd_devices.tcl | gbw_mhz, noise_uvrms and the four settling rows at tt | caught |
| mirror_short_l: the 16 devices at L = 8 um (mirrors, current sources) at L = 0.5 um | ota_fd_devices.tcl | settle_err_dac 2.88 LSB, settle_err_read_end 0.0457 at tt (also settle_err_1ck 4.59 %, settle_err_phase 4.57 %) | caught |
| net_short: metal4 bridge vbpc-outn | layout/ota_fd.tcl | lvs_netgen, lvs_klayout | caught |
| net_open: the via3 of MB1's ibias stub erased | layout/ota_fd.tcl | lvs_netgen, lvs_klayout | caught |
| metal3_spacing: metal3 sliver 0.205 um from an outp stub (M3.b 0.21 um) | layout/ota_fd.tcl | drc: exactly one marker, M3.b (tools/signoff/drc_one_marker.sh) | caught |
| lvs_size_tol: M5 W 4 -> 4.06 um (2 fingers of 2.03 um) | layout/ota_fd.tcl | lvs_netgen FAIL, "Netlists match uniquely with property errors": M5 w 4.06e-06 against 4e-06 (delta 1.49 %, cutoff 1 %); fault-free netgen PASS | caught |

6/6 caught (tools/signoff/faults_verdict.sh: each fault of the list once, each caught). The fault-free layout is the
same as before the faults became patches: every `.mag` of `make layout` without its timestamp lines, and Magic's
extracted LVS netlist, byte for byte; drc 0, lvs_netgen 0, lvs_klayout 0 PASS on it.
Both tables are rows of spec/spec.tsv (view layout, tt; Hand analysis, section 9): `make report` and faults.sh write
them as figures (tools/signoff/blk_figures.tcl -> build/figures/ota_fd/layout/signoff.tsv, faults.tsv) for
drc_markers, lvs_netgen, lvs_klayout and fault_<name> of the six faults; fault_port_swap (two ports swapped in the
subcircuit line) is listed `not built` in spec/unmet.tsv.
`make ci` (17 Dec 2026, `make clean` first, `taskset -c 6,7 make -C blocks/ota_fd ci JOBS=2`): 82 rows PASS, 9 FAIL
(the bold figures above: settling of the module's read, see "Settling of the module's read"), exit 2. Wall time
7 min 16 s (435.6 s); the same command before the settling bench changed: 5 min 59 s (358.6 s; that run already held the
mirror fault, a few seconds on the old bench). Cores 6-7 because
other simulations ran on the machine's other cores.

![ota_fd layout](docs/ota_fd_layout.png)

Layout 188.3 x 103.7 um (`make png`): six rows of kit gencells; metal5 spines at the left, metal4 tracks in the
channels above the rows.

## Topology and why
Folded cascode, nmos input pair, pmos fold sources, pmos/nmos cascodes, single stage (output-loaded, no Miller cap).
- Telescopic rejected by hand: with the input CM at 1.65 V its output range is about 1.3-2.8 V per side, about
  1.4 Vpp differential around a 1.65 V output CM; swing_vpp needs 2.0 Vpp. The folded cascode reaches ~0.45 V to
  VDD-0.45 V per side (swing_vpp 2.2-3.6 V measured).
- No gain boosting: two cascodes give 92.7-94.4 dB (spec 80).
- Single stage: the 0.5 pF load compensates; PM 84-89 deg.
- Currents (tt, idd 1.37 uA including the 50 nA reference): tail 0.5 uA (0.25 uA per input device, weak inversion,
  gm/ID ~24 at tt, ~18 at 125 C), fold sources 0.45 uA each (0.2 uA per output branch), CMFB 0.225 uA, bias 0.2 uA.
  GBW = gm1/(2 pi C_L): 1.0 MHz on ~0.55 pF at ss_hot needs ~3.5 uS, hence 0.25 uA per side; slewing of the read step
  (0.2 uA per side into ~0.6 pF) is what sets the tail, not the GBW. The 0.6 uA goal is NOT reached.
- Input pair W/L = 8/1 per side (4 fingers of 2 um; was 16/1): still weak inversion (GBW 1.36 vs 1.40 MHz at ss_hot,
  schematic), half the gate capacitance on the summing nodes, so the feedback factor of the charge transfer rises
  (C_h / (C_h + C_s + C_in)). Measured on the extracted netlist at ss_hot: settle_err_1ck 0.112 % with 16 um, 0.079 %
  with 8 um, 0.075 % with 6 um; 8 um kept (offset sigma 2.74 mV vs 2.01 mV, noise 123.7 vs 116.4 uV at ss_hot).

## CMFB: continuous, wide range (kept; why not switched-capacitor)
Two nmos differential pairs compare outp and outn with vcm. The outp/outn devices' drains are summed into a pmos diode
(x) and mirrored 1:1 into the nmos diode cmy that drives the bottom current sources M9/M10 (the whole output-branch
current is CMFB-controlled); the vcm devices drain into a matching pmos diode (xr) so both sides see the same VDS.
Each pair device is a series stack of 6 nmos W=0.15u L=10u (W/L = 1/400): the pairs stay linear over about +-0.7 V
per side. Lesson from the first design: ordinary weak-inversion pairs (linear only +-0.1 V) saturate at a large
differential swing, the CM loop loses its gain, the output CM walks away and both swing_vpp (1.2 V) and read settling
at ss_hot (1.3 %) failed.

Why it stays continuous: the two open items that pointed at it were layout problems, measured on 2026-12-17.
- DRC: the 83 markers were the generator's gate-contact metal1/via1 running the whole 10 um gate length 0.1 um from
  the 0.15 um source/drain pads (M1.b), plus the short column pads (M1.d, M2.d). The layout now generates cells with
  fingers below 0.5 um with the gate contact over the middle third only (`polycov 34 viagate 34 full_metal 0`) and
  lengthens the column metal1/metal2 inwards along the gate: KLayout DRC 0, LVS unchanged.
- PEX settling at ss_hot (0.23 %): after the slewing the extracted netlist showed a slow differential tail that
  follows the output common mode back (CM dips 20-40 mV during the 1 V step, recovers with the CM loop, 2-3 us). The
  schematic has the same CM excursion and no tail: the CM excursion only turns into a differential error through
  asymmetric couplings. Bisection on the extracted netlist (ss_hot, coupling caps deleted per net): only couplings
  0.131 %, only grounded caps 0.057 %, none 0.040 %; deleting the couplings of inn alone gave 0.022-0.031 % (inn-fb
  1.8-2.3 fF vs inp-fa 1.4-1.9, inn-vcm 3.6 fF vs inp-vcm 0.07, inp-fb 17 fF in one placement). Found and removed:
  fb-vbp 23.7 fF vs fa-vbp 2.2 fF, na-cmy 21.9 fF vs nb-cmy 0.3 fF, inp next to the fb track, outp 64 fF vs outn
  53 fF. The layout fixes are listed under Files; with them and the smaller input pair the PEX errors are 0.0013 /
  0.083 / 0.0022 % (tt / ss_hot / ff_cold).
- So a faster CM loop, the fix first proposed for these failures, was not needed for the rows. An SC CMFB (cap_cmim + transistor switches clocked
  from phi1..phi3) is still the better circuit for the 0.6 uA goal (it removes the 0.225 uA of the pairs and
  mirrors); it was not built here because every DC/AC bench (op, ac, noise, swing, Monte Carlo) then needs a
  settled clocked transient instead of an operating point. Tried and dropped (measured on the extracted
  netlist): CMFB acting on the fold sources M3/M4 (CM gain x2.25, one pole less, -75 nA): cmfb PM 31 deg, vocm_err
  +32..+43 mV; fold sources x10 (symmetric slewing): vocm_err spread to -34..+49 mV and ff_cold settling 0.11-0.27 %;
  cmy mirror at W = 0.25 um (half current): vocm_err -139 mV at ff_cold; 7-device stacks with x1.25 tails: the pairs
  saturate at ff_cold (CM falls 110 mV under a 1 V differential output).
Loop (schematic): cmfb_pm_deg 79-83 deg. The first design's runs measured CM DC loop gain ~36 dB and CM UGF 0.09-0.18 MHz
(circuit unchanged since). The bottom-source mirror ratio (M9/M10 W=1.38u vs MC6 0.5u) is trimmed for vocm_err
-9..+18 mV over the 5 corners.

## Bias and power-down
One reference current, 50 nA sourced INTO pin `ibias` (nmos diode MB1, V(ibias) ~0.7 V). nmos mirrors: tail (x10),
CMFB tails (x1.5 each), vbp branch (MB2 -> pmos diode MB3), vbpc branch (MB4, 50 nA, into a stack of 5 pmos
0.5/10). pmos mirrors from vbp: fold sources (x9), vbnc branch (MB6, 50 nA, into a stack of 5 nmos 0.5/10).
(25 nA branches were tried: swing at ff_cold fell to 1.5 V and the swing bench stopped converging: reverted.) The benches
source the 50 nA from vdd, so idd_ua includes it. pd high: MP1 pulls vbp to vdd, MN1 shorts ibias, MN2 shorts cmy,
MP2 pulls x up; tb_idd reports the pd-high current (0.2 pA-30 pA besides the reference).

## Files
- `ota_fd_devices.tcl` — the device table (name type d g s b W L ng): single source of the schematic.
- `tools/gen_sch.tcl` (shared with qpdac) — writes `ota_fd.sch` (devices on a grid, nets by labels) and `ota_fd.sym`; the benches' netlist is
  netlisted from `ota_fd.sch` by xschem (`make netlist`). Pins vdd vss inp inn outp outn vcm ibias pd;
  outp - outn = +A (inp - inn). No clocks (continuous CMFB).
- `layout/ota_fd.tcl` — Magic layout: kit gencells with guard rings in 6 rows (rails tie each row's rings to the
  vss/vdd spine); a small router in the script: via2 + metal3 stub per finger terminal up to a metal4 track per net in
  the channel above the row (pitch 0.6 um), metal5 spines at the left (pitch 0.8 um) for nets of several rows and for
  the pins (labelled on the spines). Track and spine order (an empty slot is written `-`), all measured on the C
  extraction:
  - outputs last in their channels, `vss - outp - - outn - vdd`, spines the same way: outp/outn 57-59 fF each,
    symmetric within 2 fF (were 124 fF with the shields at 0.6 um, and 64/53 fF with an asymmetric order);
  - inputs last in the input-pair row, `vss - inp - - inn - vdd`, spines `- inp - - inn - - vcm`;
  - fa fb na nb tail (the high-impedance signal nodes) get an empty slot on both sides in every channel and spine list
    (fb-vbp 23.7 -> < 1 fF, na-cmy 21.9 -> < 1 fF; fa/fb 85 -> 30-35 fF);
  - rows: 0 bias nmos + M9/M10 (ABBA), 1 M7 M8 first then tail M0 and the vbnc stack, 2 CMFB stacks outp/vcm, 3 input
    pair first then CMFB stacks outn/vcm, 4 M3/M4 (ABBA.., 18 fingers), 5 M5 M6 first then pmos bias.
  Matched devices share one multi-finger cell: input pair AABBBBAA (tail columns outside, drain columns fa fb fb fa, so
  both halves see the same neighbours; common centroid), fold sources M3/M4 ABBA.., M9/M10 ABBA. Dummies: NOT drawn.
  Fingers under 0.5 um (the CMFB stacks): gate contact over the middle third, column pads lengthened inwards (DRC).
  The planted layout faults are patches on copies of this script (tests/cases/faults/ota_fd/, faults.sh). `make png`
  (tools/layout_png.py): KLayout picture only.
- `tb/*.spice` — benches (below); `tb/settle_worst.ctl` — the worst case per settling row, sourced by tb_settle.
  `faults.sh` — planted faults (patches tests/cases/faults/ota_fd/*.patch on copies). `plot_figs.py` — figures vs corners plot.
- Flow scripts (tools/signoff/, shared): `blk_drc.sh`, `blk_lvs.sh`, `blk_ext.tcl`, `blk_pex.sh` (unchanged by the ota_fd work).

## Benches (tb/, ngspice; each prints FIG lines; INFO lines are extra information)
| bench | figures | configuration |
|---|---|---|
| tb_ol_ac | dc_gain_db gbw_mhz pm_deg | differential DC feedback through 1e10 ohm (input CM held at 1.65 V), AC through 1 F; load 0.5 pF cap_cmim + C_u-C_u series per output; PM read at the unity crossing of A (beta = 1, pessimistic) |
| tb_swing | swing_vpp | differential output set by a DC offset in the feedback, open-loop gain read at 0.1 Hz at each point (0.1 V steps); range around 0 within 6 dB of the peak |
| tb_cmfb | cmfb_pm_deg vocm_err_mv | AC on the vcm pin: H = T/(1+T), T = H/(1-H) |
| tb_settle | settle_err_1ck settle_err_phase settle_err_dac settle_err_read_end | C_h = C_u feedback, C_s = C_u input (beta ~0.45), 0.5 pF cap_cmim load, transistor reset switches; one transient, two segments (reset, half-scale step 0 -> +-1 V, one phase later the 2 V read step to -+1 V, one phase); errors against an ideal amplifier in the same capacitor network; worst case per row in settle_worst.ctl |
| tb_noise | noise_uvrms | .noise, input-referred, 1 Hz-1 MHz |
| tb_idd | idd_ua | .op, reference current included |
| tb_offset | offset_sigma_mv | mc_tt: setseed once, reset before every run, @NMC@ runs |

Settling steps: see "Settling of the module's read" below. First design, 16 um pair (schematic, ss_hot): a 1.25 V
step gave settle_err_1ck = 0.12 %, i.e. the 1 T_ck row fails for steps above ~1.1 V (slewing at 0.2 uA per side).
Every bench sets `set num_threads=1` first: ngspice starts 2 OpenMP threads by default, and with two runs pinned to
cores 0-1 (`taskset -c 0,1`, JOBS=2) the threads spin against each other (measured: tb_swing at tt took > 3 min,
16 s with one thread).

## Makefile targets (`make help`)
netlist, sim, sim_mc, check, layout, drc, lvs, pex, faults, plots, png, ci, full, clean. Each bench at each
corner is a target of its own (`sch-<bench>@<corner>`, `pex-<bench>@<corner>`), so the runs share one make job pool:
`make -j8 ci` alone, or with every other block's runs in CI (`make -j$(nproc) ci-blocks` at the top; nothing the
block runs depends on the core count). `ci` runs netlist, layout and LVS first, then the planted faults (one job),
the extraction and its runs, the schematic runs (longest first: tb_swing, then tb_settle), the MC and DRC in the
pool (LVS and the extraction both run Magic in the layout folder, so never at once), then check (make -k: every job
runs; the exit status fails on any row, DRC or LVS). In a run of 17 Dec 2026 with the machine's
other six cores busy: 6 min 51 s; in the project's clean-clone CI of 2013717: 325 s (the serial order before: 431 s
in the same CI the same day).

## Results
See the datasheet at the top: settling rows from `make ci` of 17 Dec 2026 (every other row gave the same figures
in the runs before and after the settling change), the others from 16 Dec 2026. Offset: 20 runs at mc_tt (`make
full` runs 200; no 200-run figure is recorded for the present circuit). Planted spec fault: M1/M2 W/L 8u/1u -> 0.8u/10u (100x smaller W/L, the pair leaves
weak inversion): at tt gbw_mhz 0.545 (>= 1), settle_err_1ck 1.94 % (<= 0.1), settle_err_dac 0.171 LSB (<= 0.125),
settle_err_read_end 1.35e-4 (<= 1e-4), noise_uvrms 260 (<= 150), so it no
longer rests on the offset row alone (offset sigma 4.17 mV, still under 5).

## Settling of the module's read (17 Dec 2026)

Why: in fir_zero the OTA reads a hold capacitor straight after driving C1; at full scale a sign-alternating input
(the Nyquist tone, near the notch of word 249) steps the output by 2 V differential at each read, and the qpdac
samples it once per bit from the first T_ck on. The bench measured only a +1 V step, against the OTA's own value two
phases later: a static error (wrong final value) cancelled. Planted here: the current mirrors at L = 0.5 um (dc_gain
11.1 dB at tt, tb_ol_ac) read settle_err_1ck 0.0223 % and settle_err_phase 0.00018 % on that bench at tt: both
passed.

What changed:
- `tb/tb_settle.spice`: four cases in one transient (two segments, each from its own reset): half-scale steps
  0 -> +1 V and 0 -> -1 V, and the 2 V read steps +1 -> -1 V and -1 -> +1 V, each held one phase (7 T_ck). Every
  error is taken against the ideal closed-loop output: the same stimulus into the same cap_cmim instances around a
  VCVS (gain 1e7, ideal reset switches), i.e. the input step times C_s/C_h with the caps' real values, from the same
  baseline (the output 10 ns before each segment's first step). How the ideal final value is known: the kit's
  cap_cmim is a two-terminal linear capacitor (CJ x area + CJSW x perimeter, a series 55 mohm), so same-size
  instances are equal at every cap corner and C_s/C_h = 1; the bench prints it (`INFO segment N ... cap_ratio`):
  0.999999-1 at every corner and view. Per case INFO lines: the 1 T_ck and end-of-phase errors of the half-scale
  steps, the signed error at each DAC instant (end of T_ck 1..6) and at the end of the phase for the read steps.
- `tb/settle_worst.ctl` (sourced at the end of the bench): the largest over the cases per row; settle_err_dac is,
  per read step, the worst DAC code's error sum_k b_k 2^k eps_k (the larger of the sums over the positive and over
  the negative eps_k), then the worse step. Tested on planted cases in both orders (tests/run.tcl
  `ota_fd_settle_worst_order`); a transient that stops early prints `ERROR transient stopped early` and no figure
  (`ota_fd_settle_early_stop`); each settling row's limit is gated just past and just inside
  (`ota_fd_settle_gates`).
- Rows (spec/spec.tsv; derivation: docs/hand-analysis.md section 8, "OTA settling in the module"): settle_err_1ck and
  settle_err_phase keep their limits and are now measured on the half-scale steps, both signs, against the ideal
  output; new settle_err_dac <= 0.125 LSB (a quarter of fir_zero/a_err_lsb) and settle_err_read_end <= 1e-4 (a
  tenth of fir_zero/palin_err), both on the 2 V read steps.
- `faults.sh`: mirror_short_l (tests/cases/faults/ota_fd/mirror_short_l.patch on a copy of the device table: every
  L = 8 um device, the mirrors and current sources, at L = 0.5 um, W kept; tb_settle at tt; caught when both
  settle_err_dac and settle_err_read_end fail).

Per case (`make ci`, logs build/figures/ota_fd/<view>/tb_settle/<corner>/log): half-scale 0 -> +1 / 0 -> -1 V,
errors in % of the step; read -1 -> +1 / +1 -> -1 V, errors relative to the 1 V read value:

| corner | view | 1 T_ck (%) | phase (%) | read, bit 0 (1 T_ck) | read, DAC worst code (LSB) | read, end of phase |
|---|---|---|---|---|---|---|
| tt | schematic | 0.00696 / 0.00693 | 0.00614 / 0.00633 | -0.0278 / -0.0279 | 0.0316 / 0.0318 | -6.1e-05 / -6.5e-05 |
| ss_hot | schematic | 0.0352 / 0.0352 | 0.00785 / 0.00792 | -0.177 / -0.177 | 0.182 / 0.182 | -8.5e-05 / -8.7e-05 |
| ff_cold | schematic | 0.0067 / 0.0067 | 0.00606 / 0.00609 | -0.00090 / -0.00090 | 0.0046 / 0.0046 | -6.0e-05 / -6.0e-05 |
| tt | pex | 0.0137 / 0.0329 | 0.0124 / 0.0150 | -0.0827 / -0.0399 | 0.0903 / 0.0494 | -1.27e-04 / -1.56e-04 |
| ss_hot | pex | 0.0992 / 0.123 | 0.0165 / 0.0117 | -0.270 / -0.167 | 0.282 / 0.176 | -2.02e-04 / -1.54e-04 |
| ff_cold | pex | 0.00656 / 0.0294 | 0.00431 / 0.0243 | -0.0054 / -0.0047 | 0.0077 / 0.0201 | -3.9e-05 / -2.42e-04 |

Findings:
- The 2 V read slews for about one T_ck: at ss_hot the bit-0 sample is 17.7 % (schematic) and 27.0 % (pex, -1 -> +1)
  short of the read value; bit 1 onward is within 2-3e-4. The DAC figure is almost all bit 0, so settle_err_dac fails
  at ss_hot (0.182 / 0.282 LSB against 0.125).
- Against the ideal output the errors hold a static part the old reference hid: 6-9e-5 of the read value in the
  schematic (finite gain at +-1 V with beta ~0.45), 1.3-2.4e-4 in pex, and in pex it depends on the sign (ff_cold:
  2.4e-4 at -1 V, 3.9e-5 at +1 V; the schematic is symmetric). The end-of-phase error is flat from bit 1 on (a wrong
  final value, not a tail), so settle_err_phase (half-scale) and settle_err_read_end (2 V) fail on every pex corner.
  Not an integration error: reltol 1e-6 gives the same figures to 0.1 % (pex ff_cold, ss_hot). Not the inp-fa /
  inn-fb couplings of the extraction (1.5 / 1.9 fF): deleting them raised ff_cold's read_end to 3.6e-4.
- The half-scale -1 V step is the slower at pex ss_hot (0.123 % at 1 T_ck, +1 V 0.099 %): settle_err_1ck fails there.

## LVS damages (CI; `make damage`, 2026-12-18)

LVS has three terms (tools/signoff/blk_lvs.sh): netgen, KLayout and the port order of the `.subckt` lines against
the symbol. CI damages copies of both schematic netlists and compares them with the one fault-free extraction
(tools/signoff/README.md, section LVS damages); device M1 (an input device, w=8u l=1u ng=4), ports inp/inn and vdd/ibias.
Which tool caught which damage in `make -C blocks/ota_fd -j4 damage`:

| damage | netgen | KLayout | port order | LVS |
|---|---|---|---|---|
| W x 1.011 (8 -> 8.088 um) | FAIL (delta 1.09 %) | FAIL | PASS | FAIL |
| L x 1.011 (1 -> 1.011 um) | FAIL (delta 1.09 %) | FAIL | PASS | FAIL |
| W x 1.009, inside netgen's 1 % | PASS | FAIL | PASS | FAIL: KLayout alone |
| W x 1.011 in netgen's netlist only | FAIL | PASS | PASS | FAIL: netgen alone |
| inp/inn exchanged in the `.subckt` line | PASS | PASS | FAIL | FAIL: port order alone |
| vdd/ibias exchanged | PASS | PASS | FAIL | FAIL: port order alone |

The undamaged layout passes all three terms (`make lvs`). The planted fault `port_swap` (figure fault_port_swap)
is caught when both swaps fail on the port order.

## Open issues
1. idd 1.35-1.39 uA: inside 1.5 uA, far from the 0.6 uA goal. The CMFB (0.225 uA) is the first thing to remove: SC
   CMFB, with the benches rebuilt around settled clocked transients.
2. Settling of the module's read fails 9 figures (datasheet, bold; section "Settling of the module's read"): the
   2 V read slews for one T_ck at ss_hot (settle_err_dac), and the extracted OTA has a static, sign-dependent error
   of 1.3-2.4e-4 of the read value at +-1 V (settle_err_phase, settle_err_read_end) that the schematic does not.
   Before that change: PEX ss_hot settle_err_1ck 0.083 % against 0.1 % (+1 V step, own later value), and it moved between 0.044 and 0.22 % with layout
   details in those runs (couplings of a few fF on the input and fold nodes). Any layout change must be
   rechecked on the extraction; deleting the coupling caps per net from the extracted netlist and rerunning tb_settle
   at ss_hot is how the causes were found.
3. The R+C extraction is written (build/ota_fd/pex/ota_fd_pex_rc.spice) but the benches on it are too slow for CI
   (the first runs on it: tb_swing 2.5-7 min per corner); the pex view uses the C extraction. Resistances carry < 1.5 uA.
4. No dummy fingers; guard ring per cell only (rings of a row tied by the rail).
5. The output CM still dips 20-40 mV during a 1 V transfer (CM loop 0.1-0.2 MHz); harmless in the rows now, but it is
   what an asymmetric layout converts into differential error.
