# comp_latch: dynamic-bias double-tail latched comparator. All outputs under $(ROOT)/build/.
#   make help
SHELL  := /bin/bash
ROOT   := ../..
B      := $(abspath $(ROOT)/build)
CELL   := comp_latch
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
K      := $(PDK_ROOT)/ihp-sg13g2/libs.tech
SIG    := $(abspath $(ROOT)/tools/signoff)
NET    := $(B)/$(CELL)/netlist
LAY    := $(B)/$(CELL)/layout
FIGS   := $(B)/figures
MC_RUNS ?= 20
export MC_RUNS
# one OpenMP thread per ngspice: benches run as parallel processes (make -j); several threads per process on a
# 2-core CI machine (or under taskset) spin against each other and run 10x slower (measured)
export OMP_NUM_THREADS := 1
TB     := $(abspath tb)
# the spec rows' corners; the top-level main job (make) passes CORNERS=tt
CORNERS ?= tt,ss_hot,ff_cold
comma  := ,
# One bench at one corner is one make target (run_bench -jobs 1): the runs share make's job server with every other
# block's (`make -j$$(nproc) ci-blocks` at the top: N cores run N jobs). The offset MC (one long ngspice process at
# mc_tt) first, then the benches; each run writes its own folder build/figures/comp_latch/<view>/<bench>/<corner>/.
SCH_BENCH := tb_scurve tb_tdec tb_power tb_kickback tb_noise_est tb_hysteresis
PEX_BENCH := tb_scurve tb_tdec tb_power tb_kickback
# the runs of one view: $(call runs,VIEW,BENCHES) -> VIEW-tb_offset@mc_tt VIEW-<bench>@<corner> ...
runs   = $(1)-tb_offset@mc_tt $(foreach b,$(2),$(foreach c,$(subst $(comma), ,$(CORNERS)),$(1)-$(b)@$(c)))
SCH_RUNS := $(call runs,sch,$(SCH_BENCH))
PEX_RUNS := $(call runs,pex,$(PEX_BENCH))
RC_RUNS  := $(call runs,rc,tb_tdec tb_kickback tb_scurve tb_power)
# one run: $(call run1,VIEW,NETLIST,<bench>@<corner>)
run1   = tclsh $(abspath $(ROOT)/tools/run_bench.tcl) -block $(CELL) -jobs 1 -out $(FIGS) -view $(1) -dut $(2) \
	 -corners $(word 2,$(subst @, ,$(3))) $(TB)/$(word 1,$(subst @, ,$(3))).spice
PY     := $(B)/venv/bin/python
PEXD   := $(B)/$(CELL)/pex
PEXN   := $(PEXD)/$(CELL)_pex_c_named.spice
PEXRC  := $(PEXD)/$(CELL)_pex_rc_named.spice
MAGIC  := magic -dnull -noconsole -rcfile $(K)/magic/ihp-sg13g2.magicrc

# an extracted netlist without blk_pex.sh's wrapper: its subcircuit SUB (ports already in schematic order, checked)
# renamed $(CELL); the internal nets keep their layout labels at x1.<net> (sx, dn, dp, go, ...), which tb_scurve
# probes as in the schematic view
#   $(call unwrap,EXTRACTED,SUB,OUT)
define unwrap
	test "$$(grep -i '^.subckt $(2) ' $(1) | cut -d' ' -f3-)" = \
	     "$$(grep -i '^.subckt $(CELL) ' $(NET)/$(CELL).spice | cut -d' ' -f3-)"
	sed -e 's/^\.subckt $(2) /.subckt $(CELL) /' -e '/^\* wrapper/,$$d' $(1) > $(3)
endef

.PHONY: help schematic netlist sim layout drc drc-run lvs lvs-run report pex pex-extract pex-runs pex_rc faults faults-run \
        signoff-report check verify plots png ci ci-runs full clean
help: ## this list
	@grep -hE '^[a-z]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

schematic: ## regenerate comp_latch.sch / comp_latch.sym from the device table comp_latch_devices.tcl (tools/gen_sch.tcl)
	tclsh $(ROOT)/tools/gen_sch.tcl $(CELL) $(CELL)_devices.tcl .

netlist: schematic ## xschem netlists: $(NET)/comp_latch.spice (X-lines, sim + netgen) and comp_latch_lvs.spice (M/C lines, KLayout)
	mkdir -p $(NET)/lvs
	cd $(NET) && xschem -n -s -q -x --rcfile $(K)/xschem/xschemrc -o $(NET) --tcl 'set top_is_subckt 1' $(CURDIR)/$(CELL).sch > xschem.log 2>&1
	cd $(NET) && xschem -n -s -q -x --rcfile $(K)/xschem/xschemrc -o $(NET)/lvs \
	    --tcl 'set top_is_subckt 1; set lvs_netlist 1' $(CURDIR)/$(CELL).sch >> xschem.log 2>&1
	cp $(NET)/lvs/$(CELL).spice $(NET)/$(CELL)_lvs.spice
	@grep -c '^X' $(NET)/$(CELL).spice

sim: netlist ## schematic benches at $(CORNERS) + offset MC at mc_tt ($(MC_RUNS) runs)
	$(MAKE) $(SCH_RUNS)
sch-%: ## (internal, after netlist) one schematic run: sch-<bench>@<corner>
	$(call run1,schematic,$(NET)/$(CELL).spice,$*)

layout: ## Magic: layout/comp_latch.tcl -> $(LAY)/comp_latch.{mag,gds}
	rm -rf $(LAY) && mkdir -p $(LAY) && cd $(LAY) && $(MAGIC) $(abspath layout/$(CELL).tcl) > magic.log 2>&1
	@grep "^LAYOUT" $(LAY)/magic.log

REP := $(B)/report/signoff/$(CELL)
drc: layout ## KLayout full deck (no density: checked only on a finished tile) -> build/report/signoff/comp_latch.tsv
	$(MAKE) drc-run
	@$(MAKE) --no-print-directory report
	@grep -q "drc	0	PASS" $(REP).drc.tsv
drc-run: ## (internal, after layout) the DRC row, whatever its verdict
	mkdir -p $(dir $(REP)); rm -f $(REP).drc.tsv
	-sh $(SIG)/blk_drc.sh $(CELL) $(LAY)/$(CELL).gds $(B)/$(CELL)/drc $(REP).drc.tsv

lvs: layout netlist ## netgen (fails on property errors), KLayout deep LVS and the port order
	$(MAKE) lvs-run
	@$(MAKE) --no-print-directory report
	@! grep -q FAIL $(REP).lvs.tsv
lvs-run: ## (internal, after layout netlist) the LVS rows, whatever their verdict
	mkdir -p $(dir $(REP)); rm -f $(REP).lvs.tsv
	-sh $(SIG)/blk_lvs.sh $(CELL) $(LAY) $(LAY)/$(CELL).gds $(NET)/$(CELL).spice $(NET)/$(CELL)_lvs.spice $(CURDIR)/$(CELL).sym \
	  $(B)/$(CELL)/lvs $(REP).lvs.tsv

report: ## the sign-off table build/report/signoff/comp_latch.tsv and its figures build/figures/comp_latch/layout/signoff.tsv
	@{ printf "block\tcheck\terrors\tverdict\n"; cat $(REP).drc.tsv $(REP).lvs.tsv 2>/dev/null || true; } > $(REP).tsv
	@cat $(REP).tsv
	@tclsh $(SIG)/blk_figures.tcl signoff $(REP).tsv $(FIGS)/$(CELL)/layout/signoff.tsv

pex: layout netlist ## Magic C and R+C extraction (schematic pin order), benches on the C netlist (view pex), area
	$(MAKE) pex-runs
pex-extract: ## (internal, after layout netlist) the extraction and the area figure
	sh $(SIG)/blk_pex.sh $(CELL) $(LAY) $(B)/$(CELL)/pex "$$(grep -i '^.subckt $(CELL) ' $(NET)/$(CELL).spice | cut -d' ' -f3-)"
	$(call unwrap,$(PEXD)/$(CELL)_pex_c.spice,$(CELL)_x,$(PEXN))
	mkdir -p $(FIGS)/$(CELL)/pex/layout
	printf '$(CELL)\tlayout\ttt\tpex\tarea_um2\t%s\n' $$(sed -n 's/^LAYOUT .*area_um2 //p' $(LAY)/magic.log) | \
	  cat <(printf 'block\tbench\tcorner\tview\tparameter\tvalue\n') - > $(FIGS)/$(CELL)/pex/layout/figures.tsv
pex-runs: $(PEX_RUNS)
$(PEX_RUNS): pex-extract
pex-%: ## (internal, after the extraction) one extracted run: pex-<bench>@<corner>
	$(call run1,pex,$(PEXN),$*)

pex_rc: ## after pex, not in ci: offset MC, S-curve, kickback, delay, energy on the R+C netlist (view pex_rc, no spec rows yet: README)
	test -f $(PEXD)/$(CELL)_pex_rc.spice
	@# extresist keeps every net's name on one of its nodes (x1.dn, x1.sx, ...)
	$(call unwrap,$(PEXD)/$(CELL)_pex_rc.spice,$(CELL)_flat_x,$(PEXRC))
	$(MAKE) $(RC_RUNS)
rc-%: ## (internal, after pex_rc's netlist) one R+C run: rc-<bench>@<corner>
	$(call run1,pex_rc,$(PEXRC),$*)

faults: netlist ## planted faults -> build/report/faults/comp_latch.tsv
	$(MAKE) faults-run
faults-run: ## (internal, after netlist and the fault-free DRC and LVS) the planted faults, one job
	bash scripts/faults.sh

check: ## the project checker over every figure
	cd $(ROOT) && $(PY) tools/check_spec.py --spec spec/spec.tsv --figures build/figures --out build/report/spec.tsv

verify: ## exit 0 only if every comp_latch row passes or is listed in spec/unmet.tsv, DRC/LVS pass and every planted fault is caught
	@cd $(ROOT) && $(PY) tools/check_spec.py --spec spec/spec.tsv --figures build/figures --block $(CELL) \
	    --out build/report/spec_$(CELL).tsv > $(B)/report/check_$(CELL).log; rc=$$?; \
	  grep -E '  (FAIL|UNMET)' $(B)/report/check_$(CELL).log; tail -n 1 $(B)/report/check_$(CELL).log; exit $$rc
	@awk -F'\t' 'NR>1 {n++; if ($$4!="PASS") {bad++; print "SIGNOFF: " $$0}} END {print n " sign-off checks, " bad+0 " failing"; exit (bad>0 || n!=4)}' $(REP).tsv
	@bash scripts/faults.sh verdict

plots: ## offset histogram and S-curve PNGs for the README (docs/)
	$(PY) scripts/plots.py $(FIGS)/$(CELL) docs

png: ## small layout picture (KLayout, after make layout) -> docs/layout.png (README)
	klayout -zz -rd gds=$(LAY)/$(CELL).gds -rd png=$(CURDIR)/docs/layout.png -rd w=600 -rd h=450 -r $(abspath $(ROOT)/tools/layout_png.py)

# MC_RUNS is both the offset MC's run count and tb_scurve's decisions per input: 20 for `sim` and `pex` alone,
# CI_MC_RUNS (10) in `ci`, 200 in `full`. At 20, the S-curves and the two offset MCs took about half of this block's
# CI core time; CI trims them by count (README, "CI and full": the figures at 10 against 20 and 200).
CI_MC_RUNS ?= 10
# netlist and layout first; then one pool (the caller's -j): the schematic runs, DRC and LVS; the extraction after
# LVS (both run Magic in the layout folder) and its runs; the planted faults after the fault-free DRC and LVS (a
# layout fault counts against the fault-free sign-off)
ci: ## what CI runs: short MC (CI_MC_RUNS), schematic + layout sign-off + pex + faults; fails unless every row passes or is listed
	-$(MAKE) -k netlist layout
	-$(MAKE) -k ci-runs MC_RUNS=$(CI_MC_RUNS)
	-$(MAKE) damage-report
	$(MAKE) verify
ci-runs: faults-run $(SCH_RUNS) pex-runs damage-runs
signoff-report: drc-run lvs-run
	@$(MAKE) --no-print-directory report
faults-run: signoff-report
pex-extract: lvs-run

full: ## the CI set with a 200-run offset MC and 200 S-curve decisions per input
	$(MAKE) ci CI_MC_RUNS=200

# CI's LVS damages against the fault-free extraction of `lvs` (tools/signoff/damage.mk): M5 (the second stage's
# input device on the dp side; M1A/M1B are parallel twins, which netgen merges before its tolerance)
DMG_CELL := $(CELL)
DMG_GDS  := $(LAY)/$(CELL).gds
DMG_EXT  := $(B)/$(CELL)/lvs/$(CELL)_ext.spice
DMG_REFX := $(NET)/$(CELL).spice
DMG_REFM := $(NET)/$(CELL)_lvs.spice
DMG_SYM  := $(CURDIR)/$(CELL).sym
DMG_DEV  := M5
DMG_PAIR := inp inn
DMG_FAR  := vdd clk
DMG_AFTER := lvs-run
include ../../tools/signoff/damage.mk

clean: ## remove this block's build outputs
	rm -rf $(B)/$(CELL) $(FIGS)/$(CELL) $(REP).tsv $(REP).drc.tsv $(REP).lvs.tsv $(B)/report/faults/$(CELL).tsv
