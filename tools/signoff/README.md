# tools/signoff: the block sign-off flow (one script per job, parameterised by cell)

| script | job | row(s) written to the report given |
|---|---|---|
| `blk_drc.sh CELL GDS RUNDIR REPORT` | KLayout full deck (`run_drc.py --no_density --density_thr=1`: 1 KLayout thread), errors = markers in the lyrdb; PASS only when run_drc.py exits 0 and the merged lyrdb holds no marker (a non-zero exit is a FAIL: errors = the markers, or -1 when there is no report or it holds none; the output line gives run_drc.py's exit status and klayout's when run_drc.py names it) | `CELL drc N PASS/FAIL` |
| `blk_lvs.sh [--ext EXT] CELL MAGDIR GDS REF_X REF_M SYM RUNDIR REPORT` | three terms. netgen: Magic's extraction against the X-line netlist with the kit's setup (W and L within 1 %, after parallel merging); fails on a mismatch, on "property errors" in any case and on a pin failure; errors = the items the report names (each unmatched net, instance or pin, each property delta line), 1 when it names a failure but no item, -1 when there is no report. KLayout: `run_lvs.py --run_mode=deep` of the GDS against the M/C-line netlist (W and L compared exactly); errors 0 or 1. Port order: the `.subckt CELL` line of both netlists and of the extraction against the symbol's pin order (xschem `B 5` boxes in file order); errors = positions that differ, summed over the three lists, -1 when a list cannot be read. A non-zero exit of netgen or run_lvs.py fails its row (errors = the count the report gives, or -1), the output line gives both exit statuses. `--ext`: compare against an extraction made before instead of running Magic. `blk_lvs.sh --verdict NETGEN_REPORT` prints the verdict of a saved netgen report (`PASS 0` / `FAIL N`); `blk_lvs.sh --ports CELL EXT REF_X REF_M SYM` the port-order verdict | `lvs_netgen`, `lvs_klayout`, `lvs_ports` |
| `blk_damage.sh CASE CELL GDS REF_X REF_M SYM EXT DEV "PAIR" "FAR" OUTDIR` | one LVS damage: copies of the two schematic netlists damaged one way (first line naming the damage), `blk_lvs.sh --ext` against the fault-free extraction and GDS (section LVS damages) | `OUTDIR/CASE.tsv`: `block case lvs_netgen lvs_klayout lvs_ports lvs` |
| `damage.mk` | included by each laid-out block's Makefile (DMG_* variables): `damage-<case>` targets in the caller's job pool, `damage-report` (the table `build/report/damage/<cell>.tsv`, and the planted fault `port_swap`: caught when both swaps fail LVS on the port term, figure `fault_port_swap`) | |
| `blk_pex.sh CELL MAGDIR OUTDIR "PINS"` | Magic C and R+C extraction, each wrapped in a subckt CELL with the schematic pin order | netlists `CELL_pex_c.spice`, `CELL_pex_rc.spice` |
| `blk_ext.tcl` | the Magic extraction script the two above call (BLK_CELL, BLK_MODE lvs/c/rc, BLK_OUT) | |
| `blk_figures.tcl signoff\|faults REPORT FIGURES` | a block's sign-off report (`block check errors verdict`) or planted-fault report (`fault block caught_by verdict`) as figures for `tools/check_spec.py` (corner tt, view layout): `drc_markers`, `lvs_netgen`, `lvs_klayout` (the errors counted), `fault_<name>` (1 caught, 0 missed). A missing or malformed report is an error naming the file and line, and FIGURES is removed | figure file `block bench corner view parameter value` |
| `fault_apply.sh EDIT ORIGINAL COPY` | builds one planted fault: its edit (tests/cases/faults/<block>/NAME.patch, a unified diff applied with `patch --fuzz=0`, or NAME.sed, a `sed -E` script whose header says `# lines changed: N`) applied to COPY of a design file; refuses (exit 1, no COPY) an edit whose first line does not say it is a deliberate test fault, that does not apply, that changes another number of lines than it says, or that changes nothing: the block's fault script then reports the fault missed | the copy |
| `faults_verdict.sh REPORT FAULT...` | the verdict of a block's fault report, one script for every block's `faults` target: exit 0 only when REPORT is well formed (header, rows of four non-empty fields, verdict caught or missed, one block), holds each FAULT once and no other, and all are caught; a missing report, a garbled line, a fault missing, a row twice, a fault not expected or a missed one exit 1 naming it | `faults_verdict: REPORT: N of M caught` |
| `drc_one_marker.sh ROW_TSV RUNDIR CATEGORY` | the verdict of a planted spacing fault's DRC: the `blk_drc.sh` row must be `drc 1 FAIL` and the run's `*_full.lyrdb` hold exactly one item, in CATEGORY (e.g. M3.b); a missing or cut report, another count or category exit 1 | `drc_one_marker: ... OK` |
| `drc_repeat.sh CELL GDS OUTDIR RUNS PARALLEL THREADS...` | the kit's DRC as `blk_drc.sh` runs it, RUNS times per KLayout thread count, PARALLEL at a time, each in a run folder of its own; counts exit statuses (section KLayout DRC repeated) | `OUTDIR/status.tsv` (threads run rc klayout_status seconds markers) |
| `gds_same.py` (`klayout -b -rd a=GDS_A -rd b=GDS_B -r gds_same.py`) | two layouts the same shapes: the XOR of every layer (the union of both files' layer/datatype pairs, flat from every top cell) and their texts compared as sets; prints the differing layers and `gds_same: N shape(s) differ`; exit 0 when N = 0, 1 when N > 0, 2 when a file is missing, cannot be read (a cut stream) or holds no cell | |
| `layout_same.sh GDS_A GDS_B ROW_TSV [CHECK]` | two GDS of one layout the same byte for byte (`cmp`) and shape for shape (`gds_same.py`): a block's `repeat` target (its layout script run twice; qpdac) gives it both runs' GDS. count = the bytes that differ plus the shapes that differ, -1 when a file is missing or a comparison gives no count; PASS only when both are 0, exit 1 otherwise. The tests `layout_repeat_qpdac`, `gds_same_planted` and `layout_same_planted` (tests/run.tcl; a moved shape, a date stamp changed, a cut and a missing file made in build/test/ from qpdac's GDS) | `CHECK count verdict` (CHECK: `layout_repeat`), e.g. `build/report/signoff/qpdac.repeat.tsv` |

Used by `blocks/{ota_fd,comp_latch,qpdac}/Makefile` (targets drc, lvs, pex) and their `faults` scripts. Rows have
the columns `block check errors verdict`; each block concatenates them into `build/report/signoff/<cell>.tsv`.
Where a block writes that table (its `report` target) and its fault table (the end of its faults script), it calls
`blk_figures.tcl`, so the sign-off rows of `spec/spec.tsv` (Hand analysis, section 9) are judged with the others:
`build/figures/<cell>/layout/signoff.tsv` and `faults.tsv` (fir_zero: `build/figures/fir_zero_runs/faults/`).
The test `signoff_figures_*` (tests/run.tcl) feeds it planted reports (tests/cases/signoff/). The planted faults'
scripts: tests `faults_verdict_*`, `fault_apply_refuses`, `drc_single_marker_cases` and `drc_single_marker_<block>`
(planted reports and edits under tests/cases/faults/).

## KLayout thread count

- DRC: `run_drc.py` hands `--density_thr` to every deck as `threads` (default `os.cpu_count()`, which ignores
  `taskset`: the log said "KLayout will use 8 thread(s)" on an 8-core machine whatever the job's share).
  `blk_drc.sh` passes `--density_thr=1`, a constant: the CI job pool decides how many cores are busy. Measured on
  qpdac (`/proc/<pid>/status`, `Threads:` of `klayout.bin` every 0.2 s): up to 17 threads with 8, up to 3 with 1;
  the log then says "KLayout will use 1 thread(s) in tiling mode." (main deck) and "Klayout will use 1 thread(s)"
  (`sg13g2_maximal.drc`). The test `signoff_drc_fixed_threads` (tests/run.tcl) holds the option on the run line.
- LVS: cannot be set from the command line, and needs no setting. The kit's `sg13g2.lvs` has no `threads`
  statement and reads no `$threads`; `run_lvs.py` has no thread option and passes no `-rd` given by its caller.
  KLayout's engine then runs deep mode with one thread: `klayout.bin` on `sg13g2.lvs` (qpdac, `--run_mode=deep`,
  as `blk_lvs.sh` runs it) showed `Threads: 1` in all 32 samples of its run, and its log names no thread count.

## KLayout DRC repeated (2026-12-18)

A CI run on 8 cores saw qpdac's DRC log "completed in 6.45 seconds" and then an exit with status 11 (SIGSEGV)
without a report; three reruns passed. Repeated on this machine (8 cores, KLayout 0.30.8), qpdac's layout from
`make venv kit` and `make -C blocks/qpdac netlist seq layout`, then:

    sh tools/signoff/drc_repeat.sh qpdac build/qpdac/layout/qpdac.gds build/drcstat/repeat 60 4 8 1
    sh tools/signoff/drc_repeat.sh qpdac build/qpdac/layout/qpdac.gds build/drcstat/repeat8 40 4 8

The first: 60 runs with 8 threads and 60 with 1, interleaved, 4 at a time (load average 8 and above: tests ran
beside part of them); the second: 40 more with 8 threads, 4 at a time (load average 11-13, other sign-off runs
beside them). Each run in its own folder:

| KLayout threads | runs | non-zero exits (run_drc.py or klayout) | no report | markers | seconds per run (mean, min-max) |
|---|---|---|---|---|---|
| 8 (first) | 60 | 0 | 0 | 0 | 60.6 (43.5-83.0) |
| 1 (first) | 60 | 0 | 0 | 0 | 55.6 (39.9-73.1) |
| 8 (second) | 40 | 0 | 0 | 0 | 51.7 (38.9-65.7) |

Every 8-thread log said "will use 8 thread(s)" twice (main deck and `sg13g2_maximal.drc`), every 1-thread log
"will use 1 thread(s)". The crash was not reproduced: 0 in 100 runs with 8 threads puts the crash rate per
8-thread run on this machine below 3 % (95 % confidence), against 1 in 4 in the CI run and its reruns; these runs do
not show whether the crash follows the thread count. With `run_drc.py --mp=1`, a klayout that exits non-zero stops
run_drc.py (exit 1, a traceback naming klayout's status) before the merged report `*_full.lyrdb` is written:
`blk_drc.sh` reads that as errors -1, FAIL, and gives both exit statuses in its output line.

## LVS damages (2026-12-18)

CI damages copies of every laid-out block's schematic netlists in six ways (`tools/signoff/blk_damage.sh`, one make
target each, `damage.mk`) and compares each with the block's one fault-free extraction (`make lvs`) and its GDS.
The test `lvs_damage_<block>` (tests/run.tcl) holds every term of every case to the table below and the undamaged
copy to three passing rows; `lvs_damage_judge` shows that judge failing on each term of each case turned the other
way. Run with `make -C blocks/<block> -j4 damage` on ota_fd (device M1, ports inp/inn and vdd/ibias), comp_latch
(M5, inp/inn and vdd/clk) and qpdac (Dsb1N, vinp/vinn and vdd/soc); all three blocks gave the same terms:

| case | damage (both netlists unless named) | netgen | KLayout | port order | LVS | the term that carries it |
|---|---|---|---|---|---|---|
| w_over | one device's W x 1.011 | FAIL (property, delta 1.09 %) | FAIL | PASS | FAIL | netgen and KLayout |
| l_over | one device's L x 1.011 | FAIL (property, delta 1.09 %) | FAIL | PASS | FAIL | netgen and KLayout |
| w_inside | one device's W x 1.009 | PASS (within 1 %) | FAIL | PASS | FAIL | KLayout alone |
| w_over_x | W x 1.011 in the X-line netlist only | FAIL | PASS (its netlist undamaged) | PASS | FAIL | netgen alone |
| swap_pair | a symmetric port pair exchanged in the `.subckt` line | PASS | PASS | FAIL (4 positions) | FAIL | port order alone |
| swap_far | two unrelated ports exchanged | PASS | PASS | FAIL (4 positions) | FAIL | port order alone |

So W and L just past the tolerance fail both tools; just inside it (0.9 %) only KLayout, which compares W and L
exactly, fails; a port swap passes both tools (they match top-level pins by name) and fails the port order only.
The 18 runs took 2.7 CPU minutes in all (`time`, 4 at a time on 8 cores: 50 s wall).
