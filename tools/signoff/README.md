# tools/signoff: the block sign-off flow (one script per job, parameterised by cell)

| script | job | row(s) written to the report given |
|---|---|---|
| `blk_drc.sh CELL GDS RUNDIR REPORT` | KLayout full deck (`run_drc.py --no_density`), errors = markers in the lyrdb | `CELL drc N PASS/FAIL` |
| `blk_lvs.sh CELL MAGDIR GDS REF_X REF_M RUNDIR REPORT` | Magic extraction + netgen (fails on a mismatch AND on "Property errors"), KLayout `run_lvs.py --run_mode=deep` | `lvs_netgen`, `lvs_klayout` |
| `blk_pex.sh CELL MAGDIR OUTDIR "PINS"` | Magic C and R+C extraction, each wrapped in a subckt CELL with the schematic pin order | netlists `CELL_pex_c.spice`, `CELL_pex_rc.spice` |
| `blk_ext.tcl` | the Magic extraction script the two above call (BLK_CELL, BLK_MODE lvs/c/rc, BLK_OUT) | |

Used by `blocks/{ota_fd,comp_latch,qpdac}/Makefile` (targets drc, lvs, pex) and their `faults` scripts. Rows have
the columns `block check errors verdict`; each block concatenates them into `build/report/signoff/<cell>.tsv`.
