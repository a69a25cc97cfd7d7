# ota_fd: fully differential folded-cascode OTA (IHP SG13G2, 3.3 V devices). Run `make help`.
ROOT    := ../..
BUILD   := $(ROOT)/build/ota_fd
FIGS    := $(ROOT)/build/figures
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# the rows' corners (spec/spec.tsv): the open-loop, CMFB and supply-current benches at five (dc_gain_db, gbw_mhz,
# pm_deg, vocm_err_mv, idd_ua), the swing, settling and noise benches at the three extremes their rows name
CORNERS := tt,ss_hot,ff_cold,sf,fs
CORNERS3 := tt,ss_hot,ff_cold
NETLIST := $(BUILD)/ota_fd.spice
comma   := ,
# One bench at one corner is one make target (run_bench -jobs 1): the runs share make's job server with every other
# block's (`make -j$$(nproc) ci-blocks` at the top: N cores run N jobs). Longest first (tb_swing: 33 operating points,
# 2.5 min at ff_cold on the extracted view; then tb_settle), so no core idles at the end behind one long run.
BENCHES3 := tb_swing tb_settle tb_noise
BENCHES5 := tb_ol_ac tb_cmfb tb_idd
# the runs of one view: $(call runs,VIEW) -> VIEW-<bench>@<corner>
runs = $(foreach b,$(BENCHES3),$(foreach c,$(subst $(comma), ,$(CORNERS3)),$(1)-$(b)@$(c))) \
       $(foreach b,$(BENCHES5),$(foreach c,$(subst $(comma), ,$(CORNERS)),$(1)-$(b)@$(c)))
SCH_RUNS := $(call runs,sch)
PEX_RUNS := $(call runs,pex)
run_bench = $(word 1,$(subst @, ,$(1)))
run_corner = $(word 2,$(subst @, ,$(1)))
# one run: $(call run1,VIEW,DUT,<bench>@<corner>)
run1 = cd $(ROOT) && tclsh tools/run_bench.tcl -block ota_fd -view $(1) -dut $(2) -corners $(call run_corner,$(3)) \
	  -jobs 1 -out build/figures blocks/ota_fd/tb/$(call run_bench,$(3)).spice

.PHONY: help schematic netlist sim sim-runs sim_mc mc-run check ci full layout drc lvs pex pex-extract pex-runs faults faults-run report \
        plots png clean

help: ## list the targets
	@grep -hE '^[a-z_ ]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

schematic: ## regenerate ota_fd.sch / ota_fd.sym from the device table ota_fd_devices.tcl
	tclsh $(ROOT)/tools/gen_sch.tcl ota_fd ota_fd_devices.tcl .

netlist: schematic ## netlist the xschem schematic into build/ota_fd/ota_fd.spice (X-lines; lvs variant ota_fd_lvs.spice)
	mkdir -p $(BUILD)
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . --tcl 'set top_is_subckt 1' $(CURDIR)/ota_fd.sch
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . -N ota_fd_lvs.spice --tcl 'set top_is_subckt 1; set lvs_netlist 1' $(CURDIR)/ota_fd.sch
	@test -s $(NETLIST)

sim: netlist ## all corner benches, schematic view -> build/figures/ota_fd/schematic/<bench>/<corner>/figures.tsv
	$(MAKE) sim-runs
sim-runs: $(SCH_RUNS)
sch-%: ## (internal, after netlist) one schematic run: sch-<bench>@<corner>
	$(call run1,schematic,build/ota_fd/ota_fd.spice,$*)

sim_mc: netlist ## offset Monte Carlo at mc_tt (MC_RUNS=20 by default, 200 for full) -> build/figures/mc/...
	$(MAKE) mc-run
mc-run: ## (internal, after netlist) the offset Monte Carlo
	cd $(ROOT) && tclsh tools/run_bench.tcl -block ota_fd -view schematic -dut build/ota_fd/ota_fd.spice \
	  -corners mc_tt -jobs 1 -out build/figures/mc blocks/ota_fd/tb/tb_offset.spice

check: ## hold the figures against spec/spec.tsv (ota_fd rows) -> build/report/spec.tsv
	cd $(ROOT) && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures build/figures \
	  --out build/report/spec.tsv --block ota_fd

# netlist and layout, then LVS (it and the extraction both run Magic in the layout folder; each `$(MAKE)` line below
# runs its goals in parallel under the caller's -j, so what must come in order has a line of its own), then every
# run at once in make's job pool
# (the caller's -j): the planted faults (one job, longest), the extracted and schematic benches longest first, the
# MC, DRC (KLayout on the GDS)
ci: ## what CI runs: schematic + MC, layout, LVS, PEX view, faults, DRC, spec check (parallel under the caller's -j)
	$(MAKE) -k netlist layout && $(MAKE) -k lvs; a=$$?; $(MAKE) -k faults-run pex-runs $(SCH_RUNS) mc-run drc damage-runs; s=$$?; \
	  $(MAKE) damage-report; d=$$?; $(MAKE) check; c=$$?; exit $$((a | s | d | c))

full: ## ci with the 200-run Monte Carlo
	$(MAKE) sim
	MC_RUNS=200 $(MAKE) sim_mc
	$(MAKE) layout
	$(MAKE) lvs
	$(MAKE) pex faults drc
	$(MAKE) check

SIGNOFF := $(ROOT)/tools/signoff
REPDIR  := $(ROOT)/build/report/signoff
LAYDIR  := $(BUILD)/layout
PINS    := vdd vss inp inn outp outn vcm ibias pd

layout: ## Magic layout from layout/ota_fd.tcl -> build/ota_fd/layout/ota_fd.{mag,gds}
	rm -rf $(LAYDIR); mkdir -p $(LAYDIR)
	cd $(LAYDIR) && OTA_FD_DIR=$(CURDIR) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/layout/ota_fd.tcl > magic.log 2>&1
	@test -s $(LAYDIR)/ota_fd.gds && grep "bbox" $(LAYDIR)/magic.log

drc: ## KLayout full-deck DRC (--no_density: density is checked only on a finished tile) -> build/report/signoff/ota_fd.tsv (row drc)
	mkdir -p $(REPDIR); rm -f $(REPDIR)/ota_fd.drc.tsv
	-sh $(SIGNOFF)/blk_drc.sh ota_fd $(LAYDIR)/ota_fd.gds $(BUILD)/drc $(REPDIR)/ota_fd.drc.tsv
	@$(MAKE) --no-print-directory report
	@grep -q "drc	0	PASS" $(REPDIR)/ota_fd.drc.tsv

lvs: ## netgen (fails on property errors too) + KLayout deep LVS + port order -> build/report/signoff/ota_fd.tsv
	mkdir -p $(REPDIR); rm -f $(REPDIR)/ota_fd.lvs.tsv
	-sh $(SIGNOFF)/blk_lvs.sh ota_fd $(LAYDIR) $(LAYDIR)/ota_fd.gds $(NETLIST) $(BUILD)/ota_fd_lvs.spice $(CURDIR)/ota_fd.sym \
	  $(BUILD)/lvs $(REPDIR)/ota_fd.lvs.tsv
	@$(MAKE) --no-print-directory report
	@! grep -q "FAIL" $(REPDIR)/ota_fd.lvs.tsv

report: ## the sign-off table build/report/signoff/ota_fd.tsv and its figures build/figures/ota_fd/layout/signoff.tsv
	@{ printf "block\tcheck\terrors\tverdict\n"; cat $(REPDIR)/ota_fd.drc.tsv $(REPDIR)/ota_fd.lvs.tsv 2>/dev/null || true; } > $(REPDIR)/ota_fd.tsv
	@cat $(REPDIR)/ota_fd.tsv
	@tclsh $(SIGNOFF)/blk_figures.tcl signoff $(REPDIR)/ota_fd.tsv $(FIGS)/ota_fd/layout/signoff.tsv

pex: ## Magic C and R+C extraction (wrapped to the schematic pin order), benches rerun as view pex (C netlist; R+C netlist written too), area figure
	$(MAKE) pex-runs
pex-extract: ## (internal, after layout) the extraction and the area figure
	sh $(SIGNOFF)/blk_pex.sh ota_fd $(LAYDIR) $(BUILD)/pex "$(PINS)"
	mkdir -p $(FIGS)/ota_fd_area
	printf "block\tbench\tcorner\tview\tparameter\tvalue\nota_fd\tlayout_bbox\ttt\tpex\tarea_um2\t%s\n" \
	  "$$(cat $(LAYDIR)/area.txt)" > $(FIGS)/ota_fd_area/figures.tsv
pex-runs: $(PEX_RUNS)
$(PEX_RUNS): pex-extract
pex-%: ## (internal, after the extraction) one extracted run: pex-<bench>@<corner>
	$(call run1,pex,build/ota_fd/pex/ota_fd_pex_c.spice,$*)

faults: netlist ## planted faults (pair mis-sized, mirrors at L = 0.5 um, short, open, metal3 spacing, W past the LVS tolerance: patches tests/cases/faults/ota_fd/ on copies) -> build/report/faults/ota_fd.tsv
	$(MAKE) faults-run
faults-run: ## (internal, after netlist and the fault-free LVS) the planted faults, one job
	sh ./faults.sh

plots: ## figures vs corners and limits, schematic and pex -> build/ota_fd/plots/ota_fd_figures.png
	cd $(ROOT) && build/venv/bin/python blocks/ota_fd/plot_figs.py

png: ## small layout picture (KLayout, after make layout) -> docs/ota_fd_layout.png (README)
	mkdir -p docs
	klayout -zz -rd gds=$(LAYDIR)/ota_fd.gds -rd png=$(CURDIR)/docs/ota_fd_layout.png -r $(abspath ../../tools/layout_png.py)

# CI's LVS damages against the fault-free extraction of `lvs` (tools/signoff/damage.mk): the input device M1
DMG_CELL := ota_fd
DMG_GDS  := $(LAYDIR)/ota_fd.gds
DMG_EXT  := $(BUILD)/lvs/ota_fd_ext.spice
DMG_REFX := $(NETLIST)
DMG_REFM := $(BUILD)/ota_fd_lvs.spice
DMG_SYM  := $(CURDIR)/ota_fd.sym
DMG_DEV  := M1
DMG_PAIR := inp inn
DMG_FAR  := vdd ibias
include ../../tools/signoff/damage.mk

clean: ## remove this block's build outputs
	rm -rf $(BUILD) $(FIGS)/ota_fd $(FIGS)/mc/ota_fd $(FIGS)/ota_fd_area
