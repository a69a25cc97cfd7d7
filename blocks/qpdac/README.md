# qpdac -- charge-programmed C4 (6-bit quasi-passive algorithmic DAC + 2-bit bank), fully differential

IHP SG13G2, 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, cap_cmim). **Status: in CI (`BLOCKS` in the top
Makefile).** The floor plan of 2026-12-18 (section "Floor plan"): 147.4 x 110.5 um = 16280 um^2, 20 % of the
previous 360 x 230 um; DRC 0 on the kit's full deck, netgen + KLayout LVS and the port order match, 6/6 planted
faults and the six LVS damages caught, every row of the table below passes in both views at tt, ss_hot and ff_cold
(`make -C blocks/qpdac check` on those runs: 37 PASS, 0 FAIL). The 256-code sweep of the extracted view is in
section "All 256 codes".

## Datasheet (measured; CI code subset, see "Code subset")

`make ci`: 8 codes at every corner (tb/gen_tb.tcl `CI_CODES`, `EXT_CODES`), reltol 1e-2. Figures of the runs of
2026-12-18 on the present layout and benches, the targets `make ci` runs: `make -C blocks/qpdac -j6 sch-tt pex-tt`
and `cbpar` (21:00 UTC), `make -C blocks/qpdac -j4 sch-ss_hot sch-ff_cold pex-ss_hot pex-ff_cold` (21:49 UTC, after
31/32 joined the extreme corners' set).

| parameter | unit | limit | corner | schematic | pex (Magic C) |
|---|---|---|---|---|---|
| inl_lsb | LSB | <= 0.5 | tt | 0.0783071 | 0.172033 |
| inl_lsb | LSB | <= 0.5 | ss_hot | 0.0210866 | 0.116665 |
| inl_lsb | LSB | <= 0.5 | ff_cold | 0.142022 | 0.18587 |
| dnl_lsb | LSB | <= 0.5 | tt | 0.116725 | 0.214724 |
| dnl_lsb | LSB | <= 0.5 | ss_hot | 0.0419782 | 0.199624 |
| dnl_lsb | LSB | <= 0.5 | ff_cold | 0.190979 | 0.239234 |
| gain_err_pct | % | -0.39..0.39 | tt | 0.0077126 | 0.234769 |
| gain_err_pct | % | -0.39..0.39 | ss_hot | 0.031694 | 0.268952 |
| gain_err_pct | % | -0.39..0.39 | ff_cold | -0.04942 | 0.197852 |
| offset_lsb | LSB | -0.5..0.5 | tt | 0 | -0.0420392 |
| offset_lsb | LSB | -0.5..0.5 | ss_hot | 0 | -0.0178389 |
| offset_lsb | LSB | -0.5..0.5 | ff_cold | 0 | -0.0843227 |
| cb_parasitic_err | LSB | <= 1 | tt | - | 0.123956 |
| area_um2 | um^2 | <= 25000 | tt | - | 16280.3 (147.4 x 110.5 um, Magic bounding box; KLayout's bounding box of the GDS, the test qpdac_area_second_bench, reads the same within its 0.5 %) |

The previous floor plan (360 x 230 um) gave, pex: INL 0.171 / 0.190 / 0.290, DNL 0.208 / 0.337 / 0.447, gain -0.048 /
+0.030 / -0.137 %, offset +0.129 / +0.164 / +0.111 LSB (tt / ss_hot / ff_cold), cb_parasitic_err 0.172: INL, DNL and
offset are smaller now, the gain error larger (see "Floor plan": the array's units against the drawn reference
unit). The schematic column moved by at most 0.008 LSB and 0.007 % with the bench change of these runs (codes as before) (`klu`, the
integrators reset from t = 0; "Layout findings").

`dnl_lsb` pex is the step 31 -> 32 (the DAC's 5-bit carry, the na-nb coupling) at every corner: tt 0.215,
ss_hot 0.200, ff_cold 0.239 LSB; the bank carry 127 -> 128 comes next (ff_cold 0.225): the sharing ratio and the
6-bit DAC's gain against the bottom-plate-sampled bank move with the corner (see "Open"). Planted faults (all
caught) and sign-off:

| check | result |
|---|---|
| KLayout full deck, --no_density (`tools/signoff/blk_drc.sh`; density and fill are checked only on a finished tile, as the requirements say) | 0 errors |
| netgen LVS with properties (fails on "Property errors") | match (166 MOS + 18 cap_cmim; 175 devices after netgen merges the parallel units) |
| KLayout LVS deep | match |
| port order (`tools/signoff/blk_lvs.sh`, row lvs_ports) | match |
| the layout script run twice (`make repeat`: cmp and a KLayout XOR of every layer) | byte-identical GDS |
| Magic PEX C / R+C (`tools/signoff/blk_pex.sh`) | build/qpdac/pex/qpdac_pex_{c,rc}.spice; the C netlist is the pex view |

Each planted fault is an edit under tests/cases/faults/qpdac/ (its first lines say what it does) that faults.sh
applies to a copy in build/qpdac/faults/<fault>/ (tools/signoff/fault_apply.sh; an edit that does not apply makes
its row missed); the layout copies run with QPDAC_TABLE = the fault-free device table. The run of 2026-12-18
21:04 UTC on the present layout: `make -C blocks/qpdac faults` after `make netlist seq layout lvs-run pex` (116 s):

| planted fault | edit on a copy of | caught by |
|---|---|---|
| cap_unit_sch: bank unit CK1A (both halves) 3 % large, `tb_fault` (codes 0 128 255, tt) | the schematic netlist (`.sed`) | spec: inl_lsb 0.981 (<= 0.5), gain_err_pct +0.754 % (-0.39..0.39) |
| cap_unit_lay: the same unit 3 % large | layout/qpdac.tcl | netgen + KLayout LVS, AND extracted + `tb_fault`: inl_lsb 1.021, gain_err_pct +0.986 % (pex) |
| short_lay: metal2 strap across the neighbouring vinp and vcm trunks | layout/qpdac.tcl | netgen + KLayout LVS + port order (the two pins become one net) |
| open_lay: voutp trunk cut | layout/qpdac.tcl | netgen + KLayout LVS |
| spacing_lay: metal2 stub 0.205 um under the vdd trunk's end (M2.b 0.21 um) | layout/qpdac.tcl | KLayout DRC: exactly one marker, M2.b |
| lvs_size_tol: C_a of half p (CAp) W 8 -> 8.12 um, L kept | layout/qpdac.tcl | netgen: "Netlists match uniquely with property errors", CAp area 6.496e-11 against 6.4e-11 (delta 1.49 %, cutoff 1 %); fault-free netgen PASS |

6/6 caught (`faults.sh ROOT report`: tools/signoff/faults_verdict.sh, each fault of the list once, each caught;
`faults.sh ROOT verdict` judges the last report alone). The size fault is a capacitor: no transistor of qpdac has
W >= 2 um (1 um at most), and CAp is in parallel with no identical unit (CK1A/CK1B are, netgen would add their
areas). The patches apply to the present layout script (their context lines are those of layout/qpdac.tcl).

Both tables are rows of spec/spec.tsv (view layout, tt; Hand analysis, section 9): `drc` and `lvs` write their rows
into build/report/signoff/qpdac.drc.tsv and qpdac.lvs.tsv, `make report` gathers them with a header into
qpdac.tsv, and it and `faults.sh ROOT report` write them as figures (tools/signoff/blk_figures.tcl ->
build/figures/qpdac/layout/signoff.tsv, faults.tsv): drc_markers, lvs_netgen, lvs_klayout, lvs_ports and
fault_<name> of the six faults; `full_check` copies them beside the 256-code figures. fault_port_swap is built from
CI's LVS damages (section "LVS damages").

(One unit of one half alone moves the differential charge by half as much: a 3 % unit in the p half only gave INL
0.47 LSB and gain +0.35 % in the pex view -- not caught, so the fault is the unit of the table, both halves.)

Monte Carlo (CI: 2 runs, seed 12345, mc_tt = mos_tt_mismatch + cap_typ_mismatch, codes 0 63 64 255, schematic,
`make ci` of 2026-12-16, before the bench change of 2026-12-18 (`klu`, integrator reset); the schematic view, so the
floor plan does not enter): run 0 INL 0.0858, DNL 0.1649, gain -0.075 %, offset 0.0087 LSB; run 1 INL 0.0780, DNL 0.1186,
gain +0.026 %, offset 0.0086 LSB (`build/figures/mc/qpdac/schematic/tb_mc/mc_tt/log`; at reltol 1e-3 the same runs
read DNL 0.1686 / 0.1037). A 200-run MC (`make full`) was not run: 4 codes x 200 runs at ~25-45 s per code is 6-10
CPU-hours here.

![CI subset](plots/tb_codes.png)

## Floor plan (layout/qpdac.tcl, router tools/layout/tile.tcl)

![layout, 147 x 110 um](plots/qpdac_layout.png)

Bounding box **147.4 x 110.5 um = 16280 um^2** (`qpdac/area_um2` <= 25000; the previous floor plan 360 x 230 um =
82800 um^2): 166 transistors with their guard rings and 18 units of 8 x 8 um. From the top:

- **Capacitor array**, 3 x 6 units at a 16 x 11 um pitch: the p half's 3 x 3 block left of the axis, the n half's
  its mirror image right of it, 8 um apart. Middle row C_a C_b C_k0 | C_k0 C_b C_a; bank bit 1 (two units) above
  and below C_k0, so bit 1 and bit 0 share a centroid; dummies (both plates on vcm) above and below C_a and C_b. The
  two halves' units of each capacitor sit at mirrored places, so a gradient across x moves C_a : C_b of the two
  halves in opposite senses and cancels in the differential charge. Each unit's bottom-plate tab leaves on one side,
  its top-plate strap on the other (mirrored in the n half), staggered by row; both drop on metal2 to their lanes.
- **Channel 6**: the plate lanes, each switched-capacitor lane 2 um from its neighbours with a vcm shield wire in the
  middle; under them, behind a shield, the switches' pmos gate lanes (gb_*) and vdd. The digital lines run only
  across the plate lanes' spines, never beside C_b's top-plate lane.
- **Tile S, the switches**: nmos row over pmos row; each transmission gate one column, its two source/drain nets one
  straight metal2 vertical each from the nmos to the pmos, across channel 5. The p half's 16 switches left of the
  axis, grouped as they serve the units above them (C_a's S.b, S.b', T, bottom plate; C_b's; bank bit 0's; bank bit
  1's), the n half's mirrored right of it. The T switch (na | nb) has a vcm shield vertical between its two nets.
- **Channel 5**: the switched-capacitor nodes na nb ma mb nk mk vin vout and vcm of both halves, a net and its mirror
  image on one lane; channel 4 below: the nmos gate lanes (g_*) and vss.
- **Tiles D2 and D1, the drivers** (delay chains, non-overlap NANDs and NORs, the buffers), an inverter or one input
  of a NAND/NOR per column, centred on the axis under tile S: each gate line leaves its driver on a spine through the
  gaps between guard rings (g_* straight up into channel 4), the pmos gate lines (gb_*) through the trunk column.
- **Trunk columns**: left of the tiles the pins and the nets that cross tiles (from the inside out vinp, voutp, vcm,
  vss, vdd, then the digital nets), right of them vinn and voutn, mirrored; pins at the trunks' lower ends.

Parasitic capacitance, every extracted C element on the node summed (fF; Magic C extraction of the previous and of
this layout, `build/qpdac/pex/qpdac_pex_c.spice`):

| node | previous floor plan | this floor plan | change |
|---|---|---|---|
| C_a top plate, half p (na) | 52.9 | 19.1 | -33.8 |
| C_a top plate, half n | 77.6 | 19.0 | -58.7 |
| C_b top plate, half p (nb) | 54.3 | 19.2 | -35.1 |
| C_b top plate, half n | 79.3 | 19.1 | -60.2 |
| C_b bottom plate, half p (mb) | 93.3 | 14.8 | -78.5 |
| C_b bottom plate, half n | 109.3 | 14.7 | **-94.6** |
| summing net voutp | 79.8 | 18.8 | -61.0 |
| summing net voutn | 86.7 | 17.9 | -68.8 |

The largest change is on C_b's bottom plate in the n half (-94.6 fF: its metal2 trunk and the long channel tracks of
the old layout are gone); C_b's top plate lost 35 to 60 fF, and the two halves now carry the same parasitics (the old
n half had 25 fF more on every node: its units further from the trunks). What matters to the coefficient is C_pb -
C_pa: +0.10 / +0.18 fF (before +1.45 / +1.69).

**A figure that moved for the worse: gain_err_pct**, pex, +0.20 to +0.27 % (before -0.14 to +0.03 %; limit 0.39 %).
The gain is C4's full-scale charge against four drawn reference units (`qpdac_cu`, extracted the same way). In this
floor plan an array unit carries more top-to-bottom wiring than the reference unit: C_b 1.17 fF and bank bit 1 1.23
fF per unit against 1.07 fF (before 1.00 against 0.98), and C_b's top plate couples 0.24 fF into the summing net
(before 0.04 fF), which moves by V_b when nb returns to vcm in EOC. Together about +0.2 %; the short plate drops that
make the array compact put the top-plate strap and the bottom-plate tab of a unit closer than in the reference cell.

## Code subset (CI) and why it is enough

CI codes: 0 31 32 63 64 127 128 255 at every corner (tb/gen_tb.tcl `CI_CODES`, `EXT_CODES`; before 2026-12-16 0 1
31 32 63 64 127 128 191 192 255 everywhere, 3.4 x the CPU time). Dropped: 1 (the DAC LSB step: DNL below 0.03 LSB in
every run of it) and 191/192 (63/64 with bank bit 1 set: the same step by the superposition below). With the
previous floor plan 31/32 was left out at ss_hot and ff_cold (below the bank carries there: pex ss_hot DNL 31->32
0.06 against 0.34 at 127->128); in the compact floor plan the 256-code sweep (next section but one) found the DAC
carry 31/32 the worst step at all three corners (0.20 to 0.24 LSB, pex), so it is back in the set everywhere.
In this architecture the charge of a code
is the sum of two independent parts, `Q = Q_dac(dac6) + Q_bank(bank2)`: the DAC (C_b bottom plate) and each bank bit
(its own bottom plate) reach the virtual ground through separate switches, and the algorithmic conversion restarts
from a discharged C_b every sample. Superposition holds to the measured precision (pex tt: Q(191) - Q(128) = 62.98,
Q(63) - Q(0) = 63.00 LSB; Q(192) - Q(128) = 64.00 vs Q(64) - Q(0) = 64.13). So:

- the DAC's own nonlinearity is the sharing-ratio error (r = C_a'/(C_a'+C_b') != 1/2: C_pb - C_pa, na-nb coupling)
  and signal-dependent injection; in an algorithmic (LSB-first) conversion the bit weights are r(1-r)^(5-i), so the
  error of the MSB weight against the sum of the others is largest: the DAC's DNL peaks at the 5-bit carry 31/32,
  and its INL is largest at 31/32 and at full scale 63 (the weights' error accumulates monotonically with the
  number of bits set; `pexcap.py` evaluates it over all 256 codes: worst step into code 32 or its copies 96, 160, 224);
- the DAC full scale against the bank (injection makes the DAC gain differ from the bottom-plate-sampled bank;
  measured as the INL at 63) and bank unit mismatch show at the bank carries 63/64, 127/128, 191/192;
- INL is endpoint: 0 and 255 are in the set; 0/1 is the DAC LSB step.
Every other code's INL is the sum of a DAC term (bounded by its values at 31, 32, 63) and a bank term (bounded by
64, 128, 192), so the subset holds the extremes. The copies 95/96, 159/160, 223/224 of 31/32 are the same charge
difference by superposition. What the subset cannot see: a local defect at a single DAC code (e.g. one bit's switch
broken) -- the planted faults and the sweep below cover that.

Sweep of every DAC step, **on the cell before C_a bottom-plate sampling** (not rerun; the 256-code sweep below is
on the present cell) (tb_codes_dac: codes 0..64, 127, 128, 191, 192, 255 = 70 codes, tt, schematic; the
schematic half of `make sweep`, run as `tclsh tools/run_bench.tcl -block qpdac -view schematic -dut
build/qpdac/qpdac_dut.spice -corners tt -jobs 1 -out build/full/figures blocks/qpdac/tb/tb_codes_dac.spice`, 20 min):
**INL 0.1346 LSB at code 31, DNL 0.1695 LSB at the step 31 -> 32**, gain +0.016 %, offset 0.0001 LSB. The CI subset
at the same corner and view gave INL 0.1345 and DNL 0.1693: the extremes over every DAC step are at the codes the
subset holds (the other steps are within +-0.08 LSB; INL inside the DAC range follows the LSB-first sawtooth with its
largest excursion just below the 5-bit carry). Pex half (same deck on build/qpdac/pex/qpdac_pex_dut.spice, 34 min):
**INL 0.1646 LSB at 127, DNL 0.1728 LSB at 127 -> 128**, next largest steps 63 -> 64 (0.134) and 31 -> 32 (0.116),
every other DAC step within 0.053; the CI subset in the pex view at tt gave INL 0.1647, DNL 0.1730.

![every DAC step, tt](plots/tb_codes_dac.png)

## All 256 codes (`make full` -> `sim_full`, tt, ss_hot, ff_cold, both views)

`make sim_full` writes the 256 codes as NCHUNK = 8 decks (`tclsh tb/gen_tb.tcl -chunks 8 DIR`: each deck holds codes
0 and 255, the code before its range and its range of 32) and runs them JOBS at a time; `full.py` merges the charges
into one 256-code transfer per view and corner (`build/full/figures/qpdac/<view>/tb_codes_full/`) and computes INL
(endpoint), DNL (every step), gain and offset over all 256 codes, `cbpar.py` the cb_parasitic_err of the two merged
tt logs; `full_check` holds them against
the table (`build/report/qpdac_full_spec.tsv`).

**The compact floor plan** (2026-12-18 21:07-21:54 UTC): the decks of `tclsh blocks/qpdac/tb/gen_tb.tcl -chunks 8
build/full/tb`, run as `sim_full` runs them (`tclsh tools/run_bench.tcl -block qpdac -view pex -dut
build/qpdac/pex/qpdac_pex_dut.spice -corners tt,ss_hot,ff_cold -jobs 6 -out build/full/figures
build/full/tb/tb_full_*.spice`, 209 CPU minutes; the schematic view at tt only, `-view schematic -dut
build/qpdac/qpdac_dut.spice -corners tt -jobs 2`, 69 CPU minutes), reltol 1e-2, then `build/venv/bin/python
blocks/qpdac/full.py build/full/figures` and `cbpar.py` on the two merged tt logs:

| corner | view | inl_lsb | dnl_lsb | gain_err_pct | offset_lsb | repeat spread | CI subset: inl / dnl |
|---|---|---|---|---|---|---|---|
| tt | schematic | 0.0753 at 63 | 0.1123 at 63 -> 64 | +0.0043 | 0.0000 | 0.0002 | 0.0783 / 0.1167 |
| tt | pex | 0.1729 at 31 | 0.2201 at 223 -> 224 | +0.2336 | -0.0416 | 0.0040 | 0.1720 / 0.2147 |
| ss_hot | pex | 0.1654 at 207 | 0.2018 at 223 -> 224 | +0.2690 | -0.0179 | 0.0040 | 0.1167 / 0.1996 |
| ff_cold | pex | 0.2002 at 95 | 0.2406 at 223 -> 224 | +0.1955 | -0.0845 | 0.0042 | 0.1859 / 0.2392 |

(limits: INL, DNL 0.5 LSB; gain 0.39 %; offset 0.5 LSB: every figure passes.) The worst step at every corner is the
DAC's 5-bit carry: 31 -> 32 and its copies 95 -> 96, 159 -> 160, 223 -> 224 are within 0.002 LSB of each other (tt
0.221 / 0.222 / 0.222 / 0.223), so the CI subset, which holds 31 -> 32 at every corner since this sweep, reads the
worst DNL within 0.006 LSB. The worst INL sits on the DAC's sawtooth at 31 or one of its copies; the subset reads
it within 0.05 LSB (ss_hot: 0.117 against 0.165 at 207; the subset's codes are not all of the DAC's steps, and the
margin to the limit is 0.33 LSB). cb_parasitic_err over 256 codes: **0.153 LSB at code 95** (CI subset: 0.124 at
31). The schematic view at ss_hot and ff_cold was not rerun: the schematic is the same cell, and the bench changes
of these runs moved its CI figures by at most 0.008 LSB on the same codes (the previous floor plan's table below).

![all 256 codes, the compact floor plan: pex at tt / ss_hot / ff_cold, schematic at tt](plots/tb_codes_full.png)

**The previous floor plan** (2026-12-16, decks at reltol 1e-2 at tt and 3e-3 at ss_hot and ff_cold, the same
method):

| corner | view | inl_lsb | dnl_lsb | gain_err_pct | offset_lsb |
|---|---|---|---|---|---|
| tt | schematic | 0.0823 at 63 | 0.1221 at 63 -> 64 | +0.0055 | 0.0000 |
| ss_hot | schematic | 0.0248 at 94 | 0.0294 at 63 -> 64 | +0.0353 | 0.0000 |
| ff_cold | schematic | 0.1224 at 63 | 0.1656 at 63 -> 64 | -0.0490 | 0.0000 |
| tt | pex | 0.1859 at 96 | 0.2144 at 63 -> 64 | -0.0516 | +0.1266 |
| ss_hot | pex | 0.1915 at 120 | 0.3312 at 127 -> 128 | +0.0293 | +0.1623 |
| ff_cold | pex | 0.2897 at 64 | 0.4532 at 63 -> 64 | -0.1364 | +0.1087 |

with cb_parasitic_err 0.195 LSB at code 112 over 256 codes.

## C_b parasitic error: hand estimate against the extracted layout

`build/venv/bin/python blocks/qpdac/pexcap.py build/qpdac/pex/qpdac_pex_c.spice` sums every extracted C element on
the top plates of C_a and C_b (to ground, static nodes and coupling): p half C_pa 17.95, C_pb 18.05 fF (+0.10 fF);
n half C_pa 17.80, C_pb 17.98 fF (+0.18 fF). With r = (C_u + C_pa)/(2 C_u + C_pa + C_pb) and the LSB-first weights
over all 256 codes (endpoint, mean of the two halves) the hand estimate is **INL 0.019 LSB, DNL 0.035 LSB**.
Measured (`cbpar.py`: max over the CI codes of |INL_pex - INL_sch|, tt): **cb_parasitic_err 0.124 LSB**, at 31
(INL_pex - INL_sch per code: 31 -0.124, 32 +0.090, 63 -0.050, 64 -0.048, 127 -0.033, 128 +0.038). The hand model
holds only C_pb - C_pa; what it
leaves out is the na-nb coupling, 0.49 fF after the shield (it raises the weight of the newest bit: while S charges
C_a the floating C_b takes C_ab/(C_B + C_ab) of na's step, a sharing ratio of 0.5 + 0.0024), which is the DAC's
carry error at 31/32. The previous floor plan: C_pb - C_pa +1.5 / +1.6 fF, hand INL 0.15, DNL 0.28 LSB, measured
0.19 LSB (largest at 127, a bank term).

## CI cost

`time taskset -c 0,1 make ci JOBS=2` (08:30-09:15 UTC): **user 27.0 min**, real 44.6 min (8-12 other ngspice
processes on the machine, so the wall time is not the CI figure; two free cores would take about user/2 = 14 min of
benches, plus ~3 min of layout, DRC, LVS and PEX that run one after the other). Before those two changes
the same target took user 91.8 min (real 54.5 min): reltol 1e-3 -> 1e-2 (time points per code 8400 -> 4100 in the pex
view, charges within 0.007 LSB, see the datasheet) and 11 codes at every corner -> 8 at tt, 6 at the extremes.
Per code on one core (measured under load): schematic ~25-45 s, pex ~60-130 s (the extracted netlist has 2500
coupling capacitors; the cost is the PSP device evaluations at every time point). `make -j2` schedules the six
corner runs, MC and the fault groups as one queue.

## What the cell does

`C4 = C_u (bank2 + dac6/64)`, `code = 64 bank2 + dac6` (docs/hand-analysis.md section 2), `C_u` = one cap_cmim
8 x 8 um (97.3 fF at tt: bench `INFO qref_fC` / 4 / 0.5 V). **Fully differential**: two mirrored halves (p, n), each
the quasi-passive algorithmic DAC (C_a, C_b) plus the 2-bit bank (1 + 2 units), referred to `vcm` = 1.65 V; the p half
samples `vinp`, the n half `vinn`; the output charge is taken differentially (`voutp` - `voutn`, two virtual grounds of
the filter's OTA). Both halves' switches are driven by ONE set of gate drivers, so channel charge and clock
feedthrough that do not depend on the signal are common mode and cancel. Pins (schematic order):
`vdd vss vinp vinn vcm voutp voutn soc conv eoc sb sbn t c0 c1`.

| phase (zero module) | sequencer pin | what each half does |
|---|---|---|
| phi1 | `soc` | C_b top plate (nb) to vcm: C_b discharged (bottom plate mb on vcm) |
| phi2 | `conv` + `sb`/`sbn`/`t` | period 0 settles; 6 x (S then T): S.b charges C_a (na) to vin, S.b' to vcm; T shares C_a with C_b. Bank top plates (nk0, nk1) sample vin, bottom plates on vcm |
| phi3 | `eoc` + `c0`/`c1` | top plates nb, nk0, nk1 to vcm; bottom plates mb (always) and mk0/mk1 into the virtual ground if `ctrl` set, **on vcm if not** |

The paper (Monteiro, Petraglia and Leme), section 3, Fig. 5 and Eq. 1-4: the DAC; section 3, Fig. 6: C4 with its
2-bit fixed part.

### Design decisions (each with the measurement that decided it)

- **Fully differential, shared drivers** (was: single-ended half). The single-ended half could not reach +-0.5 LSB of
  offset with the kit generator's minimum W = 0.5 um (offset -0.67 LSB, see the history below). Differential: the
  schematic offset is 0 to the printed precision (the halves are identical), the pex offset is the layout asymmetry
  of the two halves (table).
- **Unselected bank bits keep their bottom plate on vcm in EOC** (`g_kv = soc OR conv OR (eoc AND NOT ctrl)`, new
  devices XU/OKV/IKV). Before, an unselected bit's bottom plate floated while its top plate went from vin to vcm, so it
  swung by the input step and coupled it into the output wiring: pex offset +3.5 LSB at tt, gone with the change.
- **Transmission gates n 0.5/0.5, p 0.5/0.5 um** (p was 0.7): signal-dependent injection onto C_a makes the 6-bit
  DAC larger than the bank (bank is bottom-plate sampled), which is the INL at 63 and the DNL at 63/64, 127/128;
  measured (schematic, tt, codes 0 63 64 255): p 0.7 -> 0.5 um: INL 0.28 -> 0.21, DNL 0.35 -> 0.27 LSB.
- **Slow turn-off of S.b / S.b'**: their final gate drivers are L = 6 um (`LGS`): with a slow edge most of the
  channel charge leaves through the low-impedance side (vin / vcm) instead of onto C_a. Same 4-code bench at tt:
  L = 0.5 / 3 / 6 / 8 um -> INL 0.21 / 0.15 / 0.05 / 0.12 LSB, DNL 0.27 / 0.19 / 0.08 / 0.17; L = 6 at ss_hot
  0.16 / 0.20, ff_cold 0.13 / 0.18. The T switch keeps the fast driver (both its sides are capacitors). The S
  fall and the T rise are separated by the non-overlap delay (two W/L = 0.5/10 um inverters per driver).
- **Bottom-plate transfer and bottom-plate sampling of the bank** as before: the top plates go to vcm in EOC, the
  bottom plates into the virtual ground, so top-plate parasitics dump into vcm; the bank bottom plates open one
  delay before the top plates at the end of conversion.
- **Measurement** (benches, not the cell): each output is the virtual ground of a bench-only ideal integrator
  (VCVS gain 1e6, C_f = 100 fF, reset in phi1), the charge of one EOC is C_f times the change of its output. The
  integral of a 0 V source's current (the old bench) moved with reltol by more than a code (gain error +0.05 / -0.10
  / +0.30 % at reltol 1e-4 / 3e-4 / 1e-3, tt); the C x V reading moved < 0.01 LSB between reltol 1e-4 and 1e-3 and
  < 0.015 LSB at 3e-3; the benches ran at reltol 1e-3 until 2026-12-16 and now run at 1e-2 (gear, chgtol 1e-16,
  rshunt 1e15; per code within 0.007 LSB of 1e-3 over the CI codes, half the time points). ngspice runs with `set num_threads=1`: with the default 2 OpenMP threads the second thread
  spins on a core (user time = 2 x wall) for no gain.

### Layout findings (pex) and what changed for them

Measured on the extracted (Magic C) netlist with `pexcap.py` and a per-net breakdown of the coupling capacitors (a
copy of the layout script that labels every lane, extracted the same way); each row is a change of layout/qpdac.tcl
or tools/layout/tile.tcl in this floor plan:

| finding (pex) | change |
|---|---|
| offset 0.98 LSB, DNL 1.04 LSB (tt): the p half 1 to 2 fF off the n half on most nodes (trunks only on the left, the switches of both halves alike rather than mirrored, lanes packed in arrival order); soc 0.69 fF onto voutp along their neighbouring trunks | the n half's columns mirrored (drain and source exchanged, guard-ring contact on the right); every tile centred on the axis; a net and its mirror image share a lane, mirrored spines; the analogue pins' trunks innermost on both sides (vinp voutp left, vinn voutn right), then vcm and the supplies: the top plates and C_b's bottom plate of the two halves within 0.22 fF of their mirror images, every coupling between two switched-capacitor nodes equal to 0.001 fF; the bank's bottom plates and vout differ by up to 1.7 fF to vss and vcm (static nodes; the bank's units are not mirrored with their wiring) |
| C_pb - C_pa +2.25 fF in both halves (C_b's top-plate strap 16 um from its switches, C_a's 4 um): hand INL 0.31, DNL 0.57 LSB | spines at the shortest total lane length; na's lane in the top channel lengthened by the difference of the two nets' lane lengths (tl_equalise): C_pb - C_pa +0.10 / +0.18 fF |
| na to nb 1.16 fF (the T switch's two verticals side by side across the middle channel, 9 um): while S charges C_a the floating C_b takes 1 % of na's step, the sharing ratio 0.505, DNL 0.53 LSB at 31 -> 32 (tt) | a vcm shield vertical between them (SHIELDCOL): 0.49 fF, DNL 0.21 LSB |
| nk1p to mk1n 0.47 fF across the axis (bank bit 1 columns 2 um apart) | 8 um between the two halves' blocks (CG) |
| the operating point of the extracted netlist at random: with the kit cells as instances Magic gave vss's whole diffusion (guard rings included, 135 um2, 1.65 mm) to one nmos drain | the transistors flattened in place: every transistor its own junction |
| the plate nodes floating at the operating point (every switch open): "Transient op failed" at ff_cold, then the bench integrator outputs at an arbitrary volt | benches: `.option klu`, and the output integrators reset with the reference integrator from t = 0 (tb/gen_tb.tcl); schematic figures within 0.008 LSB and 0.007 % of the runs before |

The previous floor plan (two device rows 280 um long with four routing channels and one trunk per net, 360 x 230 um)
had C_pb - C_pa +1.45 / +1.69 fF, na to nb 0.7 / 1.5 fF and an offset of 0.11 to 0.16 LSB.

## Measurement and INL definition

The benches drive the cell from the project sequencer `rtl/seq.v` (d_cosim + Verilator, top-level `make seq-so`
builds `build/rtl/seq.so`). One code per sample (62.5 us), the word bits change in the middle of phi1; the charge is
read from 0.5 us before EOC rises to 1 us after it falls (turn-off injection included).

- LSB = 2 x 4 C_u V_e / 256 (differential, V_e = 0.5 V per half: vinp = vcm + 0.5, vinn = vcm - 0.5) with C_u measured
  in the same run from four reference units `qpdac_cu` stepped by V_e into a third integrator. `qpdac_cu` is the
  kit cap_cmim 8 x 8 um in the schematic view and, in the pex view, **one unit drawn by the same layout script**
  (`qpdac_unit.tcl`: tab, strap, drops, tracks with their vcm shield) and extracted the same way, so the top-to-bottom
  parasitic every drawn unit carries (Magic: 0.76 fF on a bare kit cell, ~1.0 fF with the routing) is in the reference
  as it would be in C0 of the filter. The gain row is therefore the ratio of C4 to a drawn unit.
- `offset_lsb` = Q(0)/LSB; `gain_err_pct` = 100 ((Q(255) - Q(0)) / (255/256 x 2 x 4 C_u V_e) - 1);
  `inl_lsb` = endpoint INL (line through codes 0 and 255, in steps of the actual average step), max |.| over the
  measured codes; `dnl_lsb` = max |step/average step - 1| over the measured adjacent pairs.
- `cb_parasitic_err` (pex, tt; `cbpar.py`): the schematic and pex tt runs of `tb_codes` use one stimulus and the same
  codes; max over the CI codes of |INL_pex - INL_sch| (LSB). (The old bench ran both netlists in one deck: twice
  the cost for the same number.)
- No figure without a measurement (tools/bench_guard.tcl): after the transient each deck checks that the
  sequencer's phases p1, p2, p3, SOC and EOC rose above half the supply, and every `meas` (reference, EOC of each
  code, the four integrator reads) is checked; either failure prints `ERROR ...: no figures` and ends the run
  before any FIG (or INFO code) line. ngspice goes on after a failed `meas` with the vector undefined or at the
  previous code's value. A clock that never reaches the sequencer (the XSPICE `d_source` clock of the Tool-flow
  notes, section "Simulation cost of a switched-capacitor sample", or the clock source held at 0 V) leaves every
  phase at 0 V and every EOC read failed; tb_codes without these checks then printed `FIG inl_lsb 7`,
  `FIG dnl_lsb 0`, `FIG gain_err_pct -100`, `FIG offset_lsb 0` (clock held at 0 V, tt), the DNL and offset values
  that pass. Tests: bench_guard_decks, bench_guard_ngspice and qpdac_guard_* in tests/run.tcl (planted copies in
  build/test, the edits in tests/cases/qpdac_guard).

## Makefile targets (`make help`)

| target | what |
|---|---|
| `seq` | sequencer rtl/seq.v -> build/rtl/seq.so (top-level `make seq-so`) |
| `schematic` | qpdac.sch/.sym from qpdac_devices.tcl, tb/*.spice from tb/gen_tb.tcl |
| `netlist` | xschem -> build/qpdac/qpdac.spice (X-lines), qpdac_lvs.spice (M/C lines), qpdac_dut.spice (+ reference unit) |
| `layout`, `drc`, `lvs`, `pex` | Magic layout (and the area figure, build/figures/qpdac/area), KLayout DRC, netgen + KLayout LVS, Magic C and R+C; `pex` also draws and extracts the reference unit `qpdac_cu` (qpdac_unit.tcl) -> build/qpdac/pex/qpdac_pex_dut.spice |
| `repeat` | the layout script run twice (build/qpdac/repeat/a, b): the two GDS the same byte for byte and in every layer (tools/signoff/layout_same.sh) -> build/report/signoff/qpdac.repeat.tsv; the test layout_repeat_qpdac runs it |
| `png` | plots/qpdac_layout.png, the floor plan picture (after `layout`) |
| `sim`, `sim_pex` | CI code subset at tt/ss_hot/ff_cold, schematic / pex (+ `cbpar`) |
| `sim_mc` | Monte Carlo at mc_tt (MC_RUNS; CI uses CI_MC_RUNS = 2) |
| `faults` | planted faults (faults.sh sch / lay / other / report; edits tests/cases/faults/qpdac/) -> build/report/faults/qpdac.tsv |
| `check` | tools/check_spec.py --block qpdac -> build/report/spec.tsv |
| `ci` | netlist and sequencer; then one make job pool (the caller's -j; CI: every block's runs in one pool): layout, DRC and LVS, the extraction after LVS, the schematic subset at 3 corners, MC and two fault groups at once, the pex subset and the layout fault after the extraction; cbpar, fault report, check |
| `sweep` | every DAC step + bank carries (tb_codes_dac, 70 codes) at tt, schematic and pex -> build/full/figures |
| `sim_full`, `full_check` | all 256 codes in NCHUNK decks, schematic + pex at $(CORNERS); full.py merges them; checked into build/report/qpdac_full_spec.tsv |
| `full` | `ci`, `sweep`, `sim_full` and 200 MC runs |
| `plots` | plots/tb_codes.png (CI subset), plots/tb_codes_dac.png / tb_codes_full.png when those logs exist (tb_codes_full.png: the tt sweep above) |

## C_a bottom-plate sampling (2026-12-16, 06:20-07:00 UTC)

New switch SWAV (per half) from C_a's bottom plate `ma` to vcm, gate g_av = sb OR sbn OR d2_t (NOR3 OAV* + IAV):
it opens when S ends (fast path) and S's turn-off is delayed by two inverters (ESB*/ESBN*, L = LSD = 2 um), so S
opens into a C_a whose bottom plate floats; ma returns to vcm one non-overlap delay after T closes and stays there
while T opens. Measured (pex, codes 0 63 64 127 128 255, build/qpdac/quick): with g_av = sb OR sbn OR t (t rises at
the edge where sb falls: no real gap) ss_hot DNL 0.245 but ff_cold 0.524 (63/64) -- not kept; with d2_t: ss_hot 0.337,
ff_cold 0.448. CI run (11 codes) in the table above. DRC 0, netgen + KLayout LVS match after the change.

## LVS damages (CI; `make damage`, 2026-12-18)

LVS has three terms (tools/signoff/blk_lvs.sh): netgen, KLayout and the port order of the `.subckt` lines against
the symbol. CI damages copies of both schematic netlists and compares them with the one fault-free extraction
(tools/signoff/README.md, section LVS damages); device Dsb1N (the nmos of the first delay inverter on the sb path, w=0.5u l=10u), ports vinp/vinn and vdd/soc.
Which tool caught which damage in `make -C blocks/qpdac -j4 damage`:

| damage | netgen | KLayout | port order | LVS |
|---|---|---|---|---|
| W x 1.011 (0.5 -> 0.5055 um) | FAIL (delta 1.09 %) | FAIL | PASS | FAIL |
| L x 1.011 (10 -> 10.11 um) | FAIL (delta 1.09 %) | FAIL | PASS | FAIL |
| W x 1.009, inside netgen's 1 % | PASS | FAIL | PASS | FAIL: KLayout alone |
| W x 1.011 in netgen's netlist only | FAIL | PASS | PASS | FAIL: netgen alone |
| vinp/vinn exchanged in the `.subckt` line | PASS | PASS | FAIL | FAIL: port order alone |
| vdd/soc exchanged | PASS | PASS | FAIL | FAIL: port order alone |

The undamaged layout passes all three terms (`make lvs`). The planted fault `port_swap` (figure fault_port_swap)
is caught when both swaps fail on the port order.

## Open

- DNL in the pex view is at most 0.239 LSB (ff_cold, 31 -> 32; 0.241 over all 256 codes) against 0.5 in this floor
  plan (the previous one: 0.447 at ff_cold). What is left is the na-nb coupling at the DAC's carry and the DAC's gain against the bank; the
  later parasitic-insensitive C_b path is the place to take the rest.
- gain_err_pct in the pex view, +0.20 to +0.27 % against 0.39 (see "Floor plan"): a reference unit drawn with the
  array's short plate drops, or the array's top-plate strap further from its tab, would take most of it.
- The 200-run MC of `make full` was not run: 4 codes x 200 runs are 6-10 CPU-hours here (Datasheet); CI runs 2
  fixed-seed runs. The 256-code sweep at ss_hot / ff_cold ran
  (above). At reltol 1e-2 a 35-code schematic ff_cold deck of an earlier run stopped with "timestep too small"
  at the bench integrator node iop; the sim_full decks run at 3e-3 and all 64 extreme-corner decks finished.
- The `sweep` (70 codes) figures are from the cell before C_a bottom-plate sampling; the 256-code tt sweep replaces
  it for the present cell.

## History (the single-ended half, an earlier design, for reference)

Single-ended half with TG n 0.5/0.5, p 0.7/0.5 um, current-integral bench at reltol 1e-4, tt, codes 0 63 64 255:
INL 0.55, DNL 0.79 (63/64), gain +0.03 %, offset -0.67 LSB. With the new C x V bench the same cell read offset -0.62
LSB (2 codes, tt). The differential cell with the old switch sizes and no other change read (schematic, tt, codes 0
63 64 255): INL 0.28, DNL 0.36, gain +0.20 %, offset 0.
