# qpdac: charge-programmed C4 (6-bit quasi-passive algorithmic DAC + 2-bit bank), IHP SG13G2 3.3 V devices.
# Run `make help`. Outputs go under $(ROOT)/build/ (never into this folder).
ROOT    := ../..
ABSROOT := $(abspath $(ROOT))
BUILD   := $(ABSROOT)/build/qpdac
FIGS    := $(ABSROOT)/build/figures
REPORT  := $(ABSROOT)/build/report
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# one OpenMP thread per ngspice: corners run as parallel processes instead
export OMP_NUM_THREADS := 1
K       := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(K)/libs.tech/xschem/xschemrc
MAGICRC := $(K)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF := $(ABSROOT)/tools/signoff
CORNERS ?= tt,ss_hot,ff_cold
JOBS    ?= 2
CI_MC_RUNS ?= 2
PINS    := vdd vss vinp vinn vcm voutp voutn soc conv eoc sb sbn t c0 c1
NETLIST := $(BUILD)/qpdac.spice
PEXC    := $(BUILD)/pex/qpdac_pex_c.spice
# what the benches include as @DUT@: the cell netlist plus qpdac_cu, the unit the charge reference is made of
# (schematic: the kit cap_cmim 8 x 8 um; pex: the unit drawn by layout/qpdac.tcl from qpdac_unit.tcl, extracted)
DUTSCH  := $(BUILD)/qpdac_dut.spice
DUTPEX  := $(BUILD)/pex/qpdac_pex_dut.spice

.PHONY: help seq schematic benches netlist sim sim_full sim_mc layout drc lvs report pex sim_pex faults check ci full \
        signoff plots clean sweep full_check cbpar mc-run fault-sch fault-lay fault-other \
        drc-run lvs-run ci-runs signoff-report pex-ci repeat png

help: ## list the targets
	@grep -hE '^[a-z_]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 12

seq: ## the sequencer rtl/seq.v as build/rtl/seq.so (the top Makefile's seq-so rule)
	$(MAKE) -C $(ROOT) seq-so

schematic: ## regenerate qpdac.sch/.sym from qpdac_devices.tcl and the benches tb/*.spice from tb/gen_tb.tcl
	tclsh $(ROOT)/tools/gen_sch.tcl qpdac qpdac_devices.tcl .
	tclsh tb/gen_tb.tcl

netlist: ## netlist qpdac.sch: build/qpdac/qpdac.spice (X-lines), qpdac_lvs.spice (M/C lines), qpdac_dut.spice (+ reference unit)
	mkdir -p $(BUILD)
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . --tcl 'set top_is_subckt 1' $(CURDIR)/qpdac.sch > xschem.log 2>&1
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . -N qpdac_lvs.spice \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1' $(CURDIR)/qpdac.sch >> xschem.log 2>&1
	printf '.include $(NETLIST)\n.subckt qpdac_cu t b vcm\nxc t b cap_cmim w=8u l=8u\n.ends\n' > $(DUTSCH)
	@test -s $(NETLIST)

# Bench runs are make targets (one corner each, run_bench -jobs 1): they share make's job server with every other
# block's (`make -j$$(nproc) ci-blocks` at the top: N cores run N jobs) across views, Monte Carlo and the fault
# benches; each writes under build/figures/qpdac/runs/<run>/ (the checker reads every figures.tsv below build/figures).
RUNS    := $(FIGS)/qpdac/runs
comma   := ,
MCOUT   ?= $(FIGS)/mc
SCH_RUNS := $(addprefix sch-,$(subst $(comma), ,$(CORNERS)))
PEX_RUNS := $(addprefix pex-,$(subst $(comma), ,$(CORNERS)))
ONE     := cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -jobs 1

# the code subset of a corner: tb_codes at tt, tb_codes_ext elsewhere (tb/gen_tb.tcl: the same 8 codes, EXT_CODES)
TBC      = $(if $(filter tt,$(1)),tb_codes,tb_codes_ext)
sch-%: ## (internal) CI code subset, schematic, one corner
	$(ONE) -view schematic -dut $(DUTSCH) -corners $* -out $(RUNS)/sch-$* blocks/qpdac/tb/$(call TBC,$*).spice
pex-%: ## (internal) CI code subset, extracted (Magic C), one corner
	$(ONE) -view pex -dut $(DUTPEX) -corners $* -out $(RUNS)/pex-$* blocks/qpdac/tb/$(call TBC,$*).spice
mc-run: ## (internal) Monte Carlo at mc_tt (MC_RUNS runs)
	$(ONE) -view schematic -dut $(DUTSCH) -corners mc_tt -out $(MCOUT) blocks/qpdac/tb/tb_mc.spice
fault-sch fault-lay fault-other: ## (internal) one group of planted faults (faults.sh)
	sh faults.sh $(ABSROOT) $(subst fault-,,$@)

sim: netlist seq ## CI code subset at $(CORNERS), schematic
	$(MAKE) $(SCH_RUNS)

NCHUNK  ?= 8
FULLTB  := $(ABSROOT)/build/full/tb
sim_full: netlist seq ## all 256 codes at $(CORNERS), schematic and pex, in NCHUNK decks each (JOBS at a time) -> build/full/figures (not read by `check`)
	rm -rf $(FULLTB) && tclsh tb/gen_tb.tcl -chunks $(NCHUNK) $(FULLTB)
	cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -view pex -dut $(DUTPEX) -corners $(CORNERS) -jobs $(JOBS) \
	  -out build/full/figures $(FULLTB)/tb_full_*.spice
	cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -view schematic -dut $(DUTSCH) -corners $(CORNERS) -jobs $(JOBS) \
	  -out build/full/figures $(FULLTB)/tb_full_*.spice
	$(MAKE) full_check

full_check: ## merge the sim_full decks (full.py) and hold the 256-code figures against spec/spec.tsv -> build/report/qpdac_full_spec.tsv
	cd $(ROOT) && build/venv/bin/python blocks/qpdac/full.py build/full/figures
	cd $(ROOT) && build/venv/bin/python blocks/qpdac/cbpar.py build/full/figures/qpdac/schematic/tb_codes_full/tt/log \
	  build/full/figures/qpdac/pex/tb_codes_full/tt/log build/full/figures/qpdac/pex/tb_cbpar/figures.tsv > /dev/null
	@# the sign-off rows (view layout: drc, lvs, faults) from the last `make ci`, beside the 256-code figures
	mkdir -p $(ABSROOT)/build/full/figures/qpdac/layout; cp $(FIGS)/qpdac/layout/*.tsv $(ABSROOT)/build/full/figures/qpdac/layout/ || true
	cd $(ROOT) && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures build/full/figures/qpdac \
	  --out build/report/qpdac_full_spec.tsv --block qpdac

sweep: netlist seq ## every DAC step + bank carries (tb_codes_dac, 70 codes) at tt, schematic and pex -> build/full/figures
	cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -view schematic -dut $(DUTSCH) -corners tt -jobs 1 \
	  -out build/full/figures blocks/qpdac/tb/tb_codes_dac.spice & \
	cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -view pex -dut $(DUTPEX) -corners tt -jobs 1 \
	  -out build/full/figures blocks/qpdac/tb/tb_codes_dac.spice; wait

sim_mc: netlist seq ## fixed-seed cap + device mismatch MC at mc_tt (MC_RUNS, CI uses $(CI_MC_RUNS)) -> build/figures/mc
	$(MAKE) mc-run

layout: ## Magic layout from layout/qpdac.tcl -> build/qpdac/layout/qpdac.{mag,gds}
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/qpdac.tcl > magic.log 2>&1
	@grep "qpdac layout:" $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/qpdac.gds
	@# the bounding box area (row area_um2, view pex as the other blocks' area rows): no line, no figure
	rm -rf $(FIGS)/qpdac/area && mkdir -p $(FIGS)/qpdac/area
	a=$$(sed -n 's/^LAYOUT qpdac .*area_um2 //p' $(BUILD)/layout/magic.log) && test -n "$$a" && \
	  printf 'block\tbench\tcorner\tview\tparameter\tvalue\nqpdac\tlayout_bbox\ttt\tpex\tarea_um2\t%s\n' "$$a" \
	  > $(FIGS)/qpdac/area/figures.tsv

# the layout script run twice, each in a folder of its own, the second started a second after the first ended (their
# GDS written at different seconds: a date from the clock would show); a run that fails or does not finish leaves
# no GDS (the comparison then fails)
REPEAT  := $(BUILD)/repeat
REPEAT_RUN = cd $(REPEAT)/$(1) && $(MAGIC) $(CURDIR)/layout/qpdac.tcl > magic.log 2>&1 \
	  && grep -q "qpdac layout:" magic.log || rm -f $(REPEAT)/$(1)/qpdac.gds
repeat: ## layout/qpdac.tcl run twice (build/qpdac/repeat/a, b): the same GDS byte for byte (cmp) and in every layer (KLayout XOR) -> build/report/signoff/qpdac.repeat.tsv
	rm -rf $(REPEAT) $(REPORT)/signoff/qpdac.repeat.tsv && mkdir -p $(REPEAT)/a $(REPEAT)/b
	$(call REPEAT_RUN,a)
	sleep 1
	$(call REPEAT_RUN,b)
	sh $(SIGNOFF)/layout_same.sh $(REPEAT)/a/qpdac.gds $(REPEAT)/b/qpdac.gds $(REPORT)/signoff/qpdac.repeat.tsv

drc: ## KLayout full deck (--no_density: density is checked only on a finished tile) on build/qpdac/layout/qpdac.gds -> build/report/signoff/qpdac.tsv
	$(MAKE) drc-run
	$(MAKE) --no-print-directory report
	@grep -q "drc	0	PASS" $(REPORT)/signoff/qpdac.drc.tsv
drc-run: ## (internal, after layout) the DRC row, whatever its verdict
	mkdir -p $(REPORT)/signoff; rm -f $(REPORT)/signoff/qpdac.drc.tsv
	-sh $(SIGNOFF)/blk_drc.sh qpdac $(BUILD)/layout/qpdac.gds $(BUILD)/drc $(REPORT)/signoff/qpdac.drc.tsv

lvs: netlist ## netgen (fails on property errors) + KLayout deep LVS against the schematic + port order
	$(MAKE) lvs-run
	$(MAKE) --no-print-directory report
	@test "$$(grep -c '	PASS$$' $(REPORT)/signoff/qpdac.lvs.tsv)" = 3
lvs-run: ## (internal, after layout and netlist) the LVS rows, whatever their verdict
	mkdir -p $(REPORT)/signoff; rm -f $(REPORT)/signoff/qpdac.lvs.tsv
	-sh $(SIGNOFF)/blk_lvs.sh qpdac $(BUILD)/layout $(BUILD)/layout/qpdac.gds $(NETLIST) $(BUILD)/qpdac_lvs.spice $(CURDIR)/qpdac.sym \
	  $(BUILD)/lvs $(REPORT)/signoff/qpdac.lvs.tsv

report: ## the sign-off table build/report/signoff/qpdac.tsv (the drc and lvs rows) and its figures build/figures/qpdac/layout/signoff.tsv
	@{ printf "block\tcheck\terrors\tverdict\n"; cat $(REPORT)/signoff/qpdac.drc.tsv $(REPORT)/signoff/qpdac.lvs.tsv 2>/dev/null || true; } > $(REPORT)/signoff/qpdac.tsv
	@cat $(REPORT)/signoff/qpdac.tsv
	@tclsh $(SIGNOFF)/blk_figures.tcl signoff $(REPORT)/signoff/qpdac.tsv $(FIGS)/qpdac/layout/signoff.tsv

pex: ## Magic C and R+C extraction -> build/qpdac/pex/qpdac_pex_{c,rc}.spice (wrapped in schematic pin order)
	sh $(SIGNOFF)/blk_pex.sh qpdac $(BUILD)/layout $(BUILD)/pex "$(PINS)"
	rm -rf $(BUILD)/cu && mkdir -p $(BUILD)/cu/layout
	cd $(BUILD)/cu/layout && QPDAC_TABLE=$(CURDIR)/qpdac_unit.tcl QPDAC_CELL=qpdac_cu $(MAGIC) $(CURDIR)/layout/qpdac.tcl > magic.log 2>&1
	sh $(SIGNOFF)/blk_pex.sh qpdac_cu $(BUILD)/cu/layout $(BUILD)/cu/pex "t b vcm"
	# the unit cell has no substrate tie: its extracted substrate node is ground
	{ echo ".include $(PEXC)"; sed -e 's/ sub / 0 /g' -e 's/ sub$$/ 0/' $(BUILD)/cu/pex/qpdac_cu_pex_c.spice; } > $(DUTPEX)

sim_pex: netlist seq ## CI code subset on the extracted (C) netlist at $(CORNERS) + cb_parasitic_err (tt)
	$(MAKE) $(PEX_RUNS)
	$(MAKE) cbpar

cbpar: ## cb_parasitic_err = max |INL_pex - INL_sch| (tt, CI codes) from the two tt logs -> runs/cbpar
	cd $(ROOT) && build/venv/bin/python blocks/qpdac/cbpar.py $(RUNS)/sch-tt/qpdac/schematic/tb_codes/tt/log \
	  $(RUNS)/pex-tt/qpdac/pex/tb_codes/tt/log $(RUNS)/cbpar/qpdac/pex/tb_cbpar/figures.tsv

faults: netlist seq ## planted faults (cap mis-size in schematic and layout, short, open, spacing, W past the LVS tolerance: edits tests/cases/faults/qpdac/ on copies) -> build/report/faults/qpdac.tsv
	$(MAKE) fault-lay fault-sch fault-other
	sh faults.sh $(ABSROOT) report

check: ## hold the figures against spec/spec.tsv (qpdac rows) -> build/report/spec.tsv
	cd $(ROOT) && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures build/figures \
	  --out build/report/spec.tsv --block qpdac

png: ## small layout picture (KLayout, after make layout) -> plots/qpdac_layout.png (README, floor plan)
	klayout -zz -rd gds=$(BUILD)/layout/qpdac.gds -rd png=$(CURDIR)/plots/qpdac_layout.png -rd w=900 -rd h=700 -r $(ABSROOT)/tools/layout_png.py

plots: ## charge/INL/DNL plots from the bench logs -> blocks/qpdac/plots/*.png (README)
	cd $(ROOT) && build/venv/bin/python blocks/qpdac/plots.py

# netlist and sequencer first; then one pool (the caller's -j): layout, DRC and LVS, the extraction after LVS (both
# run Magic in the layout folder), the schematic runs, the MC, the schematic and other faults at once; the extracted
# runs and the layout fault (extracted against the drawn unit of `pex`) after the extraction
ci: ## what CI runs: layout, DRC, LVS, PEX, code subset sch+pex at 3 corners, short MC, faults; check (parallel under the caller's -j)
	rm -rf $(RUNS) $(MCOUT)/qpdac
	$(MAKE) netlist seq
	-MC_RUNS=$(CI_MC_RUNS) $(MAKE) -k ci-runs
	$(MAKE) cbpar
	-$(MAKE) damage-report
	sh faults.sh $(ABSROOT) report
	$(MAKE) check
ci-runs: signoff-report $(PEX_RUNS) fault-lay $(SCH_RUNS) mc-run fault-sch fault-other damage-runs
# the layout faults' lvs_size_tol reads the fault-free LVS row (its baseline)
fault-other: lvs-run
signoff-report: drc-run lvs-run
	$(MAKE) --no-print-directory report
drc-run lvs-run: layout
pex-ci: lvs-run
	$(MAKE) pex
$(PEX_RUNS) fault-lay: pex-ci

full: ## the CI set, then every DAC step (sweep), all 256 codes sch+pex at every corner and 200 MC runs (build/full)
	$(MAKE) ci
	$(MAKE) sweep
	$(MAKE) sim_full
	MC_RUNS=200 $(MAKE) mc-run MCOUT=$(ABSROOT)/build/full/figures/mc

signoff: ## layout + DRC + LVS + PEX + pex benches, in that order
	$(MAKE) layout
	$(MAKE) drc
	$(MAKE) lvs
	$(MAKE) pex
	$(MAKE) sim_pex

# CI's LVS damages against the fault-free extraction of `lvs` (tools/signoff/damage.mk): Dsb1N (the nmos of the
# first delay inverter on the sb path)
DMG_CELL := qpdac
DMG_GDS  := $(BUILD)/layout/qpdac.gds
DMG_EXT  := $(BUILD)/lvs/qpdac_ext.spice
DMG_REFX := $(NETLIST)
DMG_REFM := $(BUILD)/qpdac_lvs.spice
DMG_SYM  := $(CURDIR)/qpdac.sym
DMG_DEV  := Dsb1N
DMG_PAIR := vinp vinn
DMG_FAR  := vdd soc
DMG_AFTER := lvs-run
include ../../tools/signoff/damage.mk

clean: ## remove this block's build outputs
	rm -rf $(BUILD) $(FIGS)/qpdac $(FIGS)/mc/qpdac $(REPORT)/faults/qpdac.tsv $(REPORT)/signoff/qpdac*.tsv $(ABSROOT)/build/full/figures/qpdac
