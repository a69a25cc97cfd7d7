# tools/signoff: the block sign-off flow (one script per job, parameterised by cell)

| script | job | row(s) written to the report given |
|---|---|---|
| `blk_drc.sh CELL GDS RUNDIR REPORT` | KLayout full deck (`run_drc.py --no_density`), errors = markers in the lyrdb | `CELL drc N PASS/FAIL` |
| `blk_lvs.sh CELL MAGDIR GDS REF_X REF_M RUNDIR REPORT` | Magic extraction + netgen (fails on a mismatch AND on "Property errors"), KLayout `run_lvs.py --run_mode=deep` | `lvs_netgen`, `lvs_klayout` |
| `blk_pex.sh CELL MAGDIR OUTDIR "PINS"` | Magic C and R+C extraction, each wrapped in a subckt CELL with the schematic pin order | netlists `CELL_pex_c.spice`, `CELL_pex_rc.spice` |
| `blk_ext.tcl` | the Magic extraction script the two above call (BLK_CELL, BLK_MODE lvs/c/rc, BLK_OUT) | |
| `blk_figures.tcl signoff\|faults REPORT FIGURES` | a block's sign-off report (`block check errors verdict`) or planted-fault report (`fault block caught_by verdict`) as figures for `tools/check_spec.py` (corner tt, view layout): `drc_markers`, `lvs_netgen`, `lvs_klayout` (the errors counted), `fault_<name>` (1 caught, 0 missed). A missing or malformed report is an error naming the file and line, and FIGURES is removed | figure file `block bench corner view parameter value` |

Used by `blocks/{ota_fd,comp_latch,qpdac}/Makefile` (targets drc, lvs, pex) and their `faults` scripts. Rows have
the columns `block check errors verdict`; each block concatenates them into `build/report/signoff/<cell>.tsv`.
Where a block writes that table (its `report` target) and its fault table (the end of its faults script), it calls
`blk_figures.tcl`, so the sign-off rows of `spec/spec.tsv` (Hand analysis, section 9) are judged with the others:
`build/figures/<cell>/layout/signoff.tsv` and `faults.tsv` (fir_zero: `build/figures/fir_zero_runs/faults/`).
The test `signoff_figures_*` (tests/run.tcl) feeds it planted reports (tests/cases/signoff/).
