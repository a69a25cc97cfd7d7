# ota_fd — fully differential OTA for the zero and pole modules

Status (measured, see "Results"): schematic view meets every ota_fd row at every corner; layout is LVS-clean
(netgen and KLayout deep); PEX view (Magic C extraction) meets every row except `settle_err_1ck` at ss_hot;
**KLayout DRC is not clean: 83 violations, all inside the four CMFB stack cells (kit generator cells with
W = 0.15 um fingers)**; all four planted faults are caught. `make ci` therefore fails (drc and one pex row).

## Topology and why
Folded cascode, nmos input pair, pmos fold sources, pmos/nmos cascodes, single stage (output-loaded, no Miller cap).
- Telescopic rejected by hand: with the input CM at 1.65 V its output range is about 1.3-2.8 V per side, about
  1.4 Vpp differential around a 1.65 V output CM; swing_vpp needs 2.0 Vpp. The folded cascode reaches ~0.45 V to
  VDD-0.45 V per side (swing_vpp 2.2-3.6 V measured).
- No gain boosting: two cascodes give 93-96 dB (spec 80).
- Single stage: the 0.5 pF load compensates; PM 79-89 deg.
- Currents (tt, idd ~1.37 uA including the 50 nA reference): tail 0.5 uA (0.25 uA per input device, weak inversion,
  gm/ID ~24 at tt, ~18 at 125 C), fold sources 0.45 uA each (0.2 uA per output branch), CMFB 0.225 uA, bias 0.2 uA.
  GBW = gm1/(2 pi C_L): 1.0 MHz on ~0.55 pF at ss_hot needs ~3.5 uS, hence 0.25 uA per side; slewing of the read step
  (0.2 uA per side into ~0.6 pF) is what sets the tail, not the GBW. The 0.6 uA goal is NOT reached.

## CMFB: continuous, wide range
Two nmos differential pairs compare outp and outn with vcm. The outp/outn devices' drains are summed into a pmos diode
(x) and mirrored 1:1 into the nmos diode cmy that drives the bottom current sources M9/M10 (the whole output-branch
current is CMFB-controlled); the vcm devices drain into a matching pmos diode (xr) so both sides see the same VDS.
Each pair device is a series stack of 6 nmos W=0.15u L=10u (W/L = 1/400): the pairs stay linear over about +-0.7 V
per side. Measured lesson (kept in the history of this README): ordinary weak-inversion pairs (linear only +-0.1 V)
saturate at a large differential swing, the CM loop loses its gain, the output CM walks away and both swing_vpp
(1.2 V) and read settling at ss_hot (1.3 %) failed.
Why continuous and not switched-capacitor: every AC/DC bench then has a defined operating point (an SC CMFB's
control node floats in .op/.ac, and no PSS/PAC exists in ngspice), it needs no extra clocks in the 3-phase use, and
its 0.225 uA fitted the budget. Its price, found at layout time: the W = 0.15 um stacks are below what the kit's
generator draws DRC-clean (M1.b, M1.d, M2.d inside the generated cell), and wider stacks would load the outputs
with ~0.5 pF of gate. **The fix is an SC CMFB** (cap_cmim + W >= 0.5 um switches, zero static current, which also
frees current toward the 0.6 uA goal); it needs the AC/DC benches rebuilt around a settled transient.
Loop: CM DC loop gain ~36 dB, CM UGF 0.09-0.18 MHz, cmfb_pm_deg 79-83 deg (schematic). The bottom-source mirror ratio
(M9/M10 W=1.38u vs MC6 0.5u) is trimmed for vocm_err -9..+18 mV over the 5 corners.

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
  outp - outn = +A (inp - inn). No clocks.
- `layout/ota_fd.tcl` — Magic layout: kit gencells with guard rings in 6 rows (rails tie each row's rings to the
  vss/vdd spine); a small router in the script: via2 + metal3 stub per finger terminal up to a metal4 track per net in
  the channel above the row, metal5 spines at the left for nets of several rows and for the pins (labelled on the
  spines). Channel track order puts outp/outn last, shielded by the vdd and vss tracks, and their spines at the right
  between the vdd and vss spines (measured before: 10-20 fF from the outputs to bias nets, 0.13-0.21 % settling
  error; after: < 1.5 fF). Matched devices share one multi-finger cell: input pair ABBAABBA (common centroid, shared tail), fold
  sources M3/M4 ABBA.. (18 fingers), M9/M10 ABBA. Dummies: NOT drawn (the ABBA cells' end fingers are active).
  OTA_FD_FAULT=short|open|spacing builds the planted-fault variants.
- `tb/*.spice` — benches (below). `faults.sh` — planted faults. `plot_figs.py` — figures vs corners plot.
- Flow scripts I had to write (tools/signoff/ was empty): `tools/signoff/blk_drc.sh`, `blk_lvs.sh`, `blk_ext.tcl`,
  `blk_pex.sh` (prefix blk_ so they do not clash with the shared flow being written; replace them when it lands).

## Benches (tb/, ngspice; each prints FIG lines; INFO lines are extra information)
| bench | figures | configuration |
|---|---|---|
| tb_ol_ac | dc_gain_db gbw_mhz pm_deg | differential DC feedback through 1e10 ohm (input CM held at 1.65 V), AC through 1 F; load 0.5 pF cap_cmim + C_u-C_u series per output; PM read at the unity crossing of A (beta = 1, pessimistic) |
| tb_swing | swing_vpp | differential output set by a DC offset in the feedback, open-loop gain read at 0.1 Hz at each point (0.1 V steps); range around 0 within 6 dB of the peak |
| tb_cmfb | cmfb_pm_deg vocm_err_mv | AC on the vcm pin: H = T/(1+T), T = H/(1-H) |
| tb_settle | settle_err_1ck settle_err_phase | C_h = C_u feedback, C_s = C_u input (beta ~0.5), 0.5 pF cap_cmim load, transistor reset switches; 1.0 V differential step; error vs the value two phases later |
| tb_noise | noise_uvrms | .noise, input-referred, 1 Hz-1 MHz |
| tb_idd | idd_ua | .op, reference current included |
| tb_offset | offset_sigma_mv | mc_tt: setseed once, reset before every run, @NMC@ runs |

Settling step: 1.0 V differential (half the 2 Vpp range). Measured with a 1.25 V step (schematic, ss_hot):
settle_err_1ck = 0.12 %, i.e. the 1 T_ck row fails for steps above ~1.1 V — slewing at 0.2 uA per side.

## Makefile targets (`make help`)
netlist, sim, sim_mc, check, layout, drc, lvs, pex, faults, plots, ci, full, clean. `ci` runs
sim sim_mc layout lvs pex faults check drc (DRC last, so that everything else is produced even though DRC fails).

## Results (`make ci`, 3 min 50 s on this machine; schematic / pex(C) per corner tt ss_hot ff_cold sf fs)
- dc_gain_db 94.2 93.0 94.7 94.3 94.2 / 94.3 92.8 94.7 94.3 94.2 (>= 80)
- gbw_mhz 2.06 1.40 2.95 2.05 2.07 / 1.66 1.15 2.34 1.66 1.67 (>= 1.0)
- pm_deg 87.7 88.0 87.2 87.7 87.6 / 80.7 81.7 79.5 80.7 80.6 (>= 60)
- settle_err_1ck % 0.0009 0.031 0.0006 / 0.043 **0.230** 0.026 (<= 0.1); settle_err_phase % <= 0.00065 everywhere
- swing_vpp 3.2 2.2 3.0 / 3.2 2.2 3.0 (>= 2.0; 3.2 = end of the +-1.6 V sweep)
- vocm_err_mv 0.2 17.6 -8.9 2.9 -2.6 / 0.2 18.1 -8.9 2.9 -2.7 (+-30); cmfb_pm_deg 81.4 82.8 79.4 (>= 45)
- noise_uvrms 85.6 116.4 64.8 / 85.8 116.7 64.9 (<= 150); idd_ua 1.37 1.35 1.39 1.37 1.37 (<= 1.5)
- offset_sigma_mv 2.01 (20 runs, mc_tt; <= 5); area_um2 18644 (layout bbox; <= 20000)
- signoff: drc_klayout 83 FAIL, lvs_netgen 0 PASS, lvs_klayout 0 PASS; faults: all 4 caught.

## Open issues
1. DRC: 83 violations inside the W = 0.15 um CMFB stack cells (generator cells; M1.b 48, M1.d 7, plus M2.d 28 on their
   columns, where no metal2 can be added without hitting the gate pads). Fix: SC CMFB (see above). Everything else in
   the layout is DRC-clean (the generator's short metal2 pads are lengthened/widened in the top cell).
2. PEX settle_err_1ck at ss_hot ~0.23 % (limit 0.1 %; schematic 0.02-0.03 %): after the slewing a slow tail with
   a time constant of ~2-3 us remains (measured waveform: 0.9970 at 1 T_ck, 0.9992 at 5 us, final 0.9996).
   Experiments on the extracted netlist (build/ota_fd/exp): without coupling capacitors 0.18 %, without junction
   areas 0.19 %, output capacitance made symmetric (138/136 fF) 0.27 %, +0.1 uA in the output branches 0.26 %: none
   is the cause alone; the routing capacitance on the fold/cascode nodes (50-65 fF each) and the outputs
   (~100-135 fF) is the next suspect. ff_cold and tt pass after the output shielding (0.02-0.05 %).
3. The R+C extraction is written (build/ota_fd/pex/ota_fd_pex_rc.spice) but the benches on it are too slow for CI
   (tb_swing 2.5-7 min per corner); the pex view uses the C extraction. Resistances here carry < 1.5 uA.
4. No dummy fingers; guard ring per cell only (rings of a row tied by the rail).
5. idd 1.35-1.39 uA: inside 1.5 uA, far from 0.6 uA.
6. The spec fault (pair 10x narrower) is caught only by offset_sigma_mv (5.98 mV vs 5 mV over 20 runs): a small margin.
