# fir_zero: the zero module 1 + a z^-1 + z^-2 on one multiplexed fully differential OTA (ota_fd), C4 = qpdac,
# IHP SG13G2 3.3 V devices. All outputs under $(ROOT)/build/. `make help` lists the targets.
SHELL   := /bin/bash
ROOT    := ../..
B       := $(abspath $(ROOT)/build)
CELL    := fir_zero
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
K       := $(PDK_ROOT)/ihp-sg13g2/libs.tech
NET     := $(B)/$(CELL)/netlist
FIGS    := $(B)/figures
PY      := $(B)/venv/bin/python
# one OpenMP thread per ngspice: benches run as parallel processes
export OMP_NUM_THREADS := 1
TB      := $(abspath tb)
RUN     := cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view schematic -jobs 1
# a run of another view: $(call runv,VIEW)
runv     = cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view $(1) -jobs 1
# the rows' corners (spec/spec.tsv); the top-level main job passes CORNERS=tt
CORNERS ?= tt,ss_hot,ff_cold
comma   := ,
space   := $(subst ,, )
IDD_RUNS := $(addprefix idd-,$(subst $(comma), ,$(CORNERS)))
DUT     := $(NET)/$(CELL).spice
SEQSO   := $(B)/rtl/seq_zero.so
XSCHEM  := xschem -n -s -q -x --rcfile $(K)/xschem/xschemrc

.PHONY: help seq benches netlist sim sim_mc mc-fit readout coeffs step agree study faults faults-verdict check verify ci full png clean \
        leafpex leafpex-ext leafpex-net leafpex-ops leafpex-verify leafpex-converge leafpex-conv-check \
        fullscale converge faults-fs model-net model-ac model-charge model-agree

help: ## list the targets
	@grep -E '^[a-z_%-]+:.*## ' Makefile | sed 's/:.*## /\t/' | expand -t 14

seq: $(SEQSO) ## the zero-module sequencer rtl/seq_zero.v (+ rtl/seq.v) for d_cosim: build/rtl/seq_zero.so
$(SEQSO): $(ROOT)/rtl/seq_zero.v $(ROOT)/rtl/seq.v
	mkdir -p $(B)/rtl/seq_zero && cp $^ $(B)/rtl/seq_zero/
	cd $(B)/rtl/seq_zero && rm -rf seq_zero_obj_dir && ngspice vlnggen seq_zero.v seq.v > vlnggen.log 2>&1
	cp $(B)/rtl/seq_zero/seq_zero.so $@

benches: ## regenerate the decks tb/*.spice from tb/gen_tb.tcl
	tclsh tb/gen_tb.tcl

# xschem netlists the hierarchy (fir_zero, its switch and driver cells, ota_fd, qpdac): the bench netlist
# (X-lines) and the LVS netlist (M/C lines)
# (xschem finds ../ota_fd/ota_fd.sym and the cells' symbols relative to the folder it runs in: run it here)
netlist: ## xschem: build/fir_zero/netlist/fir_zero.spice (X-lines) and fir_zero_lvs.spice (M/C lines)
	mkdir -p $(NET)/lvs $(HOME)/.xschem
	$(XSCHEM) -o $(NET) --tcl 'set top_is_subckt 1; set undo_type memory' $(CELL).sch > $(NET)/xschem.log 2>&1
	$(XSCHEM) -o $(NET)/lvs --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' $(CELL).sch >> $(NET)/xschem.log 2>&1
	cp $(NET)/lvs/$(CELL).spice $(NET)/$(CELL)_lvs.spice
	@grep -qi '^.subckt ota_fd ' $(DUT) && grep -qi '^.subckt qpdac ' $(DUT) && grep -qi '^.subckt $(CELL) ' $(DUT) || \
	  { echo "netlist: $(DUT) lacks fir_zero, ota_fd or qpdac" >&2; exit 1; }

# one bench run per make target (-jobs 1): the runs share make's job server with every other block's (`make
# -j$$(nproc) ci-blocks` at the top: N cores run N jobs; `make -jN -C blocks/fir_zero ci` alone).
# COEFFS: tb_coeffs (the four paper words: sim, full, the main job) or tb_coeffs_ext (code 249: ci);
# the coefficient folder holds one of them only (the checker would see two differing figures)
COEFFS  ?= tb_coeffs
STEP    ?= tb_step
CO_LOG  := $(FIGS)/fir_zero_runs/coeffs/$(CELL)/schematic/$(COEFFS)/tt/log
coeffs: ## (after netlist seq) impulse bench $(COEFFS) at tt: a_err_lsb palin_err gain_err_pct memory
	rm -rf $(FIGS)/fir_zero_runs/coeffs
	$(RUN) -dut $(DUT) -corners tt -out build/figures/fir_zero_runs/coeffs $(TB)/$(COEFFS).spice
step: ## (after netlist seq) second method: step response $(STEP) at tt -> SAMPLE lines for scripts/step_fit.py
	$(RUN) -dut $(DUT) -corners tt -out $(B)/$(CELL)/step $(TB)/$(STEP).spice
idd-%: ## (internal, after netlist seq) supply current at one corner
	$(RUN) -dut $(DUT) -corners $* -out build/figures/fir_zero_runs/idd-$* $(TB)/tb_idd.spice

# tb_coeffs at the extreme corners: code 249 in CI (tb_coeffs_ext: the largest |a|, the word with the largest a_err
# and palin_err at both extremes), codes 249 140 249 in full (tb_coeffs_ext_full: also the smallest |a|, and 249 at
# a second position)
EXT     ?= tb_coeffs_ext
coeffs-ext-%: ## (internal, after netlist seq) impulse bench $(EXT) at one corner
	$(RUN) -dut $(DUT) -corners $* -out build/figures/fir_zero_runs/coeffs-ext-$* $(TB)/$(EXT).spice
EXT_RUNS := coeffs-ext-ss_hot coeffs-ext-ff_cold

# full-scale benches (tb_notch_*, tb_stop; docs/hand-analysis.md section 8, "Full-scale figures"), one run per
# bench and corner (fs-<bench>@<corner>), fitted by scripts/notch_fit.py per corner into the figures
# notch_depth_db notch_pos_err notch_depth_agree_db notch_pos_agree_pct fullscale_err_lsb read_step_*
FS_RUNS := tb_notch_249@tt tb_notch_249@ss_hot tb_notch_249@ff_cold tb_notch_conv_tight@tt tb_stop_tight@tt \
           tb_notch_199@tt tb_notch_140@tt tb_notch_108@tt tb_stop@tt tb_stop@ss_hot tb_stop@ff_cold tb_notch_conv@tt
FS_OUT  := $(B)/$(CELL)/fullscale
fs_bench  = $(word 1,$(subst @, ,$(1)))
fs_corner = $(word 2,$(subst @, ,$(1)))
fs_log    = $(FS_OUT)/$(1)/$(CELL)/schematic/$(call fs_bench,$(1))/$(call fs_corner,$(1))/log
FS_CORNERS = $(sort $(foreach r,$(FS_RUNS),$(call fs_corner,$(r))))
fs-%: ## (internal, after netlist seq) one full-scale bench at one corner: fs-<bench>@<corner>
	$(RUN) -dut $(DUT) -corners $(call fs_corner,$*) -out $(FS_OUT)/$* $(TB)/$(call fs_bench,$*).spice
fullscale: ## (after the full-scale runs) fit them per corner -> build/figures/fir_zero_runs/fullscale-<corner>
	rm -rf $(FIGS)/fir_zero_runs/fullscale-*
	$(foreach c,$(FS_CORNERS),(cd $(ROOT) && $(PY) blocks/$(CELL)/scripts/notch_fit.py --corner $(c) \
	  --notch $(foreach r,$(filter-out %_tight@$(c),$(filter tb_notch%@$(c),$(FS_RUNS))),$(call fs_log,$(r))) \
	  --stop $(foreach r,$(filter-out %_tight@$(c),$(filter tb_stop%@$(c),$(FS_RUNS))),$(call fs_log,$(r))) \
	  --report $(FS_OUT)/report-$(c).tsv --out $(FIGS)/fir_zero_runs/fullscale-$(c)/figures.tsv) || exit 1;)

# (the model's second opinion, a_model_agree_lsb, is make full's only: its benches cost about 11 core-minutes, and CI on
# 2 cores has no room for them; the main job runs nothing CI does not, test main_job_inside_ci)
sim: netlist seq ## coefficient (four words) and step benches at tt, supply current at $(CORNERS), their agreement
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step
	$(MAKE) coeffs step $(IDD_RUNS)
	$(MAKE) agree

# the fixed-seed Monte Carlo (corner mc_tt: the kit's MOS and cap_cmim mismatch sections): run K draws its
# mismatch from seed MC_SEED + K (tb_coeffs_mc: codes 249 and 108 from impulse pairs, 19 samples), one ngspice per
# run, as many at a time as the caller's -j; scripts/coeffs_mc.py gathers MC_RUNS runs (a run with no figures is counted as failed) into
# palin_err_mc, a_err_sigma_lsb and mc_failed_runs
MC_RUNS ?= 20
FULL_MC_RUNS := 200
MC_SEED ?= 12345
MC_OUT  := $(B)/$(CELL)/mc
MC_IDS  := $(shell seq 0 $$(( $(MC_RUNS) - 1 )))
mc-%: ## (internal, after netlist seq) Monte Carlo run % (seed MC_SEED + %)
	cd $(ROOT) && MC_SEED=$$(( $(MC_SEED) + $* )) tclsh tools/run_bench.tcl -block $(CELL) -view schematic -jobs 1 \
	  -dut $(DUT) -corners mc_tt -out $(MC_OUT)/run-$* $(TB)/tb_coeffs_mc.spice
mc-fit: ## gather the Monte Carlo runs 0 .. MC_RUNS-1 -> build/figures/fir_zero_runs/mc/figures.tsv
	cd $(ROOT) && $(PY) blocks/$(CELL)/scripts/coeffs_mc.py --runs $(MC_RUNS) --seed $(MC_SEED) --logs $(MC_OUT) \
	  --report $(MC_OUT)/runs.tsv build/figures/fir_zero_runs/mc/figures.tsv
sim_mc: netlist seq ## the Monte Carlo: MC_RUNS runs (20; full 200), -j at a time, gathered by mc-fit
	rm -rf $(MC_OUT) $(FIGS)/fir_zero_runs/mc
	$(MAKE) $(addprefix mc-,$(MC_IDS))
	$(MAKE) mc-fit

# the second opinion: the step bench fitted by least squares, against the impulse bench and tb_idd at tt (the
# *_agree figures)
agree: ## compare the impulse bench $(COEFFS) with the step bench $(STEP) (scripts/step_fit.py)
	cd $(ROOT) && $(PY) blocks/fir_zero/scripts/step_fit.py $(B)/$(CELL)/step/$(CELL)/schematic/$(STEP)/tt/log \
	  $(CO_LOG) build/figures/fir_zero_runs/idd-tt/$(CELL)/schematic/tb_idd/tt/log \
	  build/figures/fir_zero_runs/agree/figures.tsv

study: netlist seq ## design studies (not in ci): C0 top-plate switch charge (tgate vs tgate_lowq); one impulse's tail
	cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view schematic -jobs 2 -dut $(DUT) -corners tt \
	  -out $(B)/$(CELL)/study $(TB)/study_c0_switch.spice $(TB)/study_tail.spice
	@grep -h '^INFO\|^SAMPLE' $(B)/$(CELL)/study/$(CELL)/schematic/study_*/tt/log

readout: ## (after netlist seq) both read-outs on a copy with hold capacitor H0 0.5 % large (scripts/readout_check.sh)
	bash scripts/readout_check.sh

faults: ## (after netlist seq) planted fault: one C4 unit 2 % large -> build/report/faults/fir_zero.tsv
	bash scripts/faults.sh

# the behavioural model's second opinion on a (model/predict_a.py): its parameters measured in the circuit at tt
# (tb/gen_model_tb.tcl: the OTA's gain, Cp and the capacitors; the network's charges with ideal OTA parts)
MODEL   := $(B)/$(CELL)/model
MCHARGE ?= tb_model_charge
MWORDS  ?= 249,199,140,108
model-net: ## (after netlist) the module without its OTA for the model benches: build/fir_zero/model/fir_zero_net.spice
	mkdir -p $(MODEL) && tclsh tb/gen_model_tb.tcl -net $(DUT) $(MODEL)/fir_zero_net.spice
model-ac: model-net ## (after netlist) the model's capacitors, OTA gain and Cp at tt (tb_model_ac)
	$(RUN) -dut $(DUT) -corners tt -out $(MODEL) $(TB)/tb_model_ac.spice
model-charge: model-net ## (after netlist seq) C0 and C4 - C5 per word in the network at tt ($(MCHARGE))
	$(RUN) -dut $(DUT) -corners tt -out $(MODEL) $(TB)/$(MCHARGE).spice
model-agree: ## the model with the measured parameters against $(COEFFS) (model/predict_a.py): a_model_agree_lsb
	cd $(ROOT) && $(PY) model/predict_a.py --ac $(MODEL)/$(CELL)/schematic/tb_model_ac/tt/log \
	  --charge $(MODEL)/$(CELL)/schematic/$(MCHARGE)/tt/log --coeffs $(CO_LOG) --words $(MWORDS) \
	  --report $(MODEL)/predict_a.tsv build/figures/fir_zero_runs/model/figures.tsv

# the view leafpex: the module's schematic with its leaves bound to their extracted C-only views (README, "The view
# leafpex"). ota_fd and qpdac are laid out from their own layout scripts and extracted (tools/signoff/blk_pex.sh)
# in this block's folder, and the module's capacitors become instances of the extracted unit cells fz_cu (8 x 8 um)
# and fz_cuh (5.62 x 5.62 um, C0A and C0B), drawn by qpdac's layout script from the tables units/*.tcl;
# scripts/leafpex.tcl checks the binding (pins by name and order, device counts, one unit per capacitor size) and
# writes the netlist. The coefficient bench runs on it at tt, ss_hot and ff_cold (rows a_err_lsb palin_err
# gain_err_pct memory, view leafpex; tb_coeffs_ext, at ss_hot tb_coeffs_ext_tight: LP_TB); leafpex-converge reruns
# each with the extracted elements in reverse order and at a third of its reltol or less (LP_TBT) and holds every
# figure within a tenth of its limit (scripts/leafpex_converge.py)
LP      := $(B)/$(CELL)/leafpex
LPNET   := $(LP)/$(CELL)_leafpex.spice
LPREV   := $(LP)/$(CELL)_leafpex_rev.spice
MAGIC   := magic -dnull -noconsole -rcfile $(K)/magic/ihp-sg13g2.magicrc
SIGNOFF := $(abspath $(ROOT)/tools/signoff)
LP_CORNERS := tt ss_hot ff_cold
# the view's bench at each corner: the reltol its figures are converged at (README, "The view leafpex": at ss_hot
# palin_err and memory move by 1.9 and 1.0 tenths of their limits between 3e-3 and 1e-3), and for each of those
# benches the one at a third of its reltol or less that leafpex-converge reruns it with
LP_TB.tt      := tb_coeffs_ext
LP_TB.ss_hot  := tb_coeffs_ext_tight
LP_TB.ff_cold := tb_coeffs_ext
LP_TBT.tb_coeffs_ext       := tb_coeffs_ext_tight
LP_TBT.tb_coeffs_ext_tight := tb_coeffs_ext_fine
# the pins of a subcircuit of the schematic netlist, in its order (the wrappers' order: a parent binds by position)
sch_pins = $$(sed -n 's/^\.subckt $(1) //p' $(DUT))
LP_UNITS = -unit 8u,8u=fz_cu=$(LP)/fz_cu/pex/fz_cu_pex_c.spice -unit 5.62u,5.62u=fz_cuh=$(LP)/fz_cuh/pex/fz_cuh_pex_c.spice
LP_LEAVES = -leaf ota_fd=$(LP)/ota_fd/pex/ota_fd_pex_c.spice -leaf qpdac=$(LP)/qpdac/pex/qpdac_pex_c.spice
leafpex-ext: ## (after netlist) ota_fd, qpdac and the unit cells laid out and extracted (Magic C) in build/fir_zero/leafpex
	rm -rf $(LP) && mkdir -p $(LP)/ota_fd/layout $(LP)/qpdac/layout $(LP)/fz_cu/layout $(LP)/fz_cuh/layout
	cd $(LP)/ota_fd/layout && OTA_FD_DIR=$(abspath ../ota_fd) $(MAGIC) $(abspath ../ota_fd/layout/ota_fd.tcl) > magic.log 2>&1
	cd $(LP)/qpdac/layout && $(MAGIC) $(abspath ../qpdac/layout/qpdac.tcl) > magic.log 2>&1
	for u in fz_cu fz_cuh; do ( cd $(LP)/$$u/layout && QPDAC_TABLE=$(CURDIR)/units/$$u.tcl QPDAC_CELL=$$u \
	  $(MAGIC) $(abspath ../qpdac/layout/qpdac.tcl) > magic.log 2>&1 ) || exit 1; done
	sh $(SIGNOFF)/blk_pex.sh ota_fd $(LP)/ota_fd/layout $(LP)/ota_fd/pex "$(call sch_pins,ota_fd)"
	sh $(SIGNOFF)/blk_pex.sh qpdac $(LP)/qpdac/layout $(LP)/qpdac/pex "$(call sch_pins,qpdac)"
	for u in fz_cu fz_cuh; do sh $(SIGNOFF)/blk_pex.sh $$u $(LP)/$$u/layout $(LP)/$$u/pex "t b vcm" || exit 1; done
leafpex-net: leafpex-ext ## (after netlist) the view's netlist build/fir_zero/leafpex/fir_zero_leafpex.spice (and _rev: elements reversed)
	tclsh scripts/leafpex.tcl -sch $(DUT) $(LP_LEAVES) $(LP_UNITS) -out $(LPNET)
	tclsh scripts/leafpex.tcl -sch $(DUT) $(LP_LEAVES) $(LP_UNITS) -reverse -out $(LPREV)
LP_RUNS := $(addprefix leafpex-,$(LP_CORNERS))
# Every run of the view at a corner starts from one operating point, the view's own (tb_op_ext, guided by the
# schematic's: leafpex-op-<corner>), by run_bench -ic: where Newton does not converge (ss_hot, ff_cold) the state
# the solver reaches depends on its way there (the elements' order, the transient op's steps), and the floating
# switched-capacitor nodes keep it through the run (README, "The view leafpex").
# LP_BUILT=1 (set by the top Makefile's ci-blocks, which builds the view's netlist and its operating points before
# its job pool): the view's runs take them as they are, and start at once
LP_OPRAW = $(LP)/op/$(CELL)/leafpex_op/tb_op_ext/@CORNER@/view_op.raw
$(addprefix leafpex-op-,$(LP_CORNERS)): $(if $(LP_BUILT),,leafpex-net)
$(foreach c,$(LP_CORNERS),$(eval leafpex-$(c): $(if $(LP_BUILT),,leafpex-op-$(c))))
$(foreach c,$(LP_CORNERS),$(eval leafpex-rev-$(c) leafpex-tight-$(c): leafpex-op-$(c)))
leafpex-ops: $(addprefix leafpex-op-,$(LP_CORNERS)) ## the view's operating points at LP_CORNERS (ci-blocks: before the pool)
leafpex-op-%: ## (internal, after leafpex-net) the view's operating point at one corner, the start of its runs there
	$(call runv,leafpex_op) -guide $(DUT) -dut $(LPNET) -corners $* -out $(LP)/op $(TB)/tb_op_ext.spice
leafpex-rev-%: ## (internal, after leafpex-op-<corner>) the corner's bench (LP_TB) on the reversed netlist
	rm -rf $(LP)/converge/$(CELL)/leafpex_rev/*/$*
	$(call runv,leafpex_rev) -ic $(LP_OPRAW) -dut $(LPREV) -corners $* -out $(LP)/converge $(TB)/$(LP_TB.$*).spice
leafpex-tight-%: ## (internal, after leafpex-op-<corner>) the corner's bench at a third of its reltol or less (LP_TBT)
	rm -rf $(LP)/converge/$(CELL)/leafpex_tight/*/$*
	$(call runv,leafpex_tight) -ic $(LP_OPRAW) -dut $(LPNET) -corners $* -out $(LP)/converge $(TB)/$(LP_TBT.$(LP_TB.$*)).spice
leafpex-%: ## (internal, after leafpex-op-<corner>) the view leafpex at one corner: its bench there (LP_TB)
	rm -rf $(FIGS)/fir_zero_runs/leafpex-$*
	$(call runv,leafpex) -ic $(LP_OPRAW) -dut $(LPNET) -corners $* -out build/figures/fir_zero_runs/leafpex-$* $(TB)/$(LP_TB.$*).spice
# every run of the view gave its four figures (a run without an operating point or a complete transient gives none:
# a row listed in spec/unmet.tsv would read UNMET for a missing figure, so the view's runs are held here as well)
leafpex-verify: ## the view's runs at LP_CORNERS each gave a_err_lsb palin_err gain_err_pct memory
	@bad=0; for cb in $(foreach c,$(LP_CORNERS),$(c):$(LP_TB.$(c))); do c=$${cb%%:*}; \
	  f=$(FIGS)/fir_zero_runs/leafpex-$$c/$(CELL)/leafpex/$${cb#*:}/$$c/figures.tsv; \
	  for p in a_err_lsb palin_err gain_err_pct memory; do \
	    [ "$$(awk -F'\t' -v p=$$p '$$5 == p && $$6 ~ /^[-+0-9.eE]+$$/' $$f 2>/dev/null | wc -l)" = 1 ] || \
	    { echo "leafpex-verify: no figure $$p at $$c ($$f)"; bad=1; }; done; done; exit $$bad
leafpex: netlist seq ## the view leafpex at three corners, then leafpex-verify
	$(MAKE) $(LP_RUNS)
	$(MAKE) leafpex-verify
# (study, not in ci or full) the same view with the module's capacitors left bare cap_cmim (the leaves only): what
# the unit cells change (README, "The view leafpex")
leafpex-leaves-%: leafpex-net ## (study) tb_coeffs_ext at one corner on the view without the unit cells -> build/fir_zero/leafpex/leaves
	tclsh scripts/leafpex.tcl -sch $(DUT) $(LP_LEAVES) -out $(LP)/$(CELL)_leafpex_leaves.spice
	$(call runv,leafpex_leaves) -guide $(DUT) -dut $(LP)/$(CELL)_leafpex_leaves.spice -corners $* -out $(LP)/leaves \
	  $(TB)/tb_coeffs_ext.spice
# (study, not in ci or full) the second method on the view at tt: tb_step and tb_idd on it, fitted against its
# impulse run (scripts/step_fit.py; its figure file, build/fir_zero/leafpex/agree/figures.tsv, names the view
# schematic: the agreement rows are the schematic's, so it stays out of build/figures)
leafpex-agree: ## (study, after leafpex-tt, which writes the operating point it starts from) the step fit of the view at tt against its impulse run -> build/fir_zero/leafpex/agree
	cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view leafpex -jobs 2 -ic $(LP_OPRAW) -dut $(LPNET) -corners tt \
	  -out $(LP)/agree $(TB)/tb_step.spice $(TB)/tb_idd.spice
	cd $(ROOT) && $(PY) blocks/$(CELL)/scripts/step_fit.py $(LP)/agree/$(CELL)/leafpex/tb_step/tt/log \
	  $(FIGS)/fir_zero_runs/leafpex-tt/$(CELL)/leafpex/tb_coeffs_ext/tt/log $(LP)/agree/$(CELL)/leafpex/tb_idd/tt/log \
	  $(LP)/agree/figures.tsv
LP_CONV_RUNS := $(addprefix leafpex-rev-,$(LP_CORNERS)) $(addprefix leafpex-tight-,$(LP_CORNERS))
leafpex-converge: netlist seq ## the view at three corners, its reruns (extracted elements reversed; a third of the reltol or less) and leafpex-conv-check
	$(MAKE) $(LP_RUNS) $(LP_CONV_RUNS)
	$(MAKE) leafpex-conv-check
leafpex-conv-check: ## (after the view's runs and reruns) every figure within a tenth of its limit -> build/fir_zero/leafpex/converge.tsv
	cd $(ROOT) && $(PY) blocks/$(CELL)/scripts/leafpex_converge.py --figures build/figures/fir_zero_runs \
	  --converge $(LP)/converge --corners $(subst $(space),$(comma),$(LP_CORNERS)) --out $(LP)/converge.tsv

# the list of figures not met: `full` measures the rows listed 'not run' for CI with the reason "make full only" (their
# benches do not fit CI's time): its check reads the list without those rows
UNMET_FULL := $(B)/report/unmet_full.tsv
UNMET   ?= spec/unmet.tsv
check: ## hold the fir_zero figures against spec/spec.tsv and the unmet list UNMET -> build/report/spec_fir_zero.tsv
	@mkdir -p $(B)/report
	@cd $(ROOT) && $(PY) tools/check_spec.py --figures build/figures --block $(CELL) --unmet $(UNMET) \
	    --out build/report/spec_$(CELL).tsv > $(B)/report/check_$(CELL).log; rc=$$?; \
	  grep -E '  (FAIL|UNMET)' $(B)/report/check_$(CELL).log; tail -n 1 $(B)/report/check_$(CELL).log; exit $$rc

FAULTS  ?= $(B)/report/faults/$(CELL).tsv
# the faults the report must hold: c4_unit_2pct (CI), and c4_unit_2pct_fs after faults-fs (full)
FAULT_NAMES ?= c4_unit_2pct
faults-verdict: ## every planted fault of FAULT_NAMES in the report FAULTS once, caught (tools/signoff/faults_verdict.sh)
	@sh $(ROOT)/tools/signoff/faults_verdict.sh $(FAULTS) $(FAULT_NAMES)

verify: check faults-verdict ## the fir_zero rows pass or are listed, and every planted fault is caught

# (full) the planted C4-unit fault in the full-scale bench: after the fault-free tb_notch_249 at tt, whose realised
# notch the report names beside the faulty one
# (full) the full-scale figures at tt hold within a tenth of their limits at a third of the reltol
converge: ## (after the full-scale runs) tb_notch_conv and tb_stop at RT_FS against RT_FS/3
	set -o pipefail; cd $(ROOT) && $(PY) blocks/$(CELL)/scripts/notch_fit.py --corner tt --notch $(call fs_log,tb_notch_conv@tt) \
	  --stop $(call fs_log,tb_stop@tt) --converge $(call fs_log,tb_notch_conv_tight@tt) $(call fs_log,tb_stop_tight@tt) \
	  --out $(FS_OUT)/converge.tsv | tee $(FS_OUT)/converge.log

faults-fs: fs-tb_notch_249@tt faults ## (after netlist seq) the C4-unit fault moves the realised notch of tb_notch at full scale
	bash scripts/faults.sh fs $(call fs_log,tb_notch_249@tt)

# the runs longest first, in make's job pool (the caller's -j): the view leafpex at three corners (its extraction
# first), the coefficient bench (code 249) at ff_cold, tt and ss_hot, tb_step, the planted fault, the supply current
# at three corners (CPU seconds of each in the clean-clone CI of 2026-12-18 on 8 cores: 1522, 1376, 1341, 1038, 566,
# 170-187; the view leafpex: README, "The view leafpex")
CI_RUNS := $(LP_RUNS) coeffs-ext-ff_cold coeffs coeffs-ext-ss_hot step faults $(IDD_RUNS)
ci: ## what CI runs (its times: README, "CI time"): code 249 at tt, ss_hot and ff_cold in the views schematic and leafpex, step, fault, supply current; agree, verify
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step $(B)/$(CELL)/faults $(FS_OUT)
	$(MAKE) netlist seq
	$(MAKE) $(CI_RUNS) COEFFS=tb_coeffs_ext
	$(MAKE) agree COEFFS=tb_coeffs_ext
	$(MAKE) verify
	$(MAKE) leafpex-verify

full: ## ci with the four words, 249 at two positions, the model, the full-scale benches at three corners, both faults, the view leafpex's convergence
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step $(B)/$(CELL)/faults $(FS_OUT)
	$(MAKE) netlist seq
	$(MAKE) $(addprefix fs-,$(FS_RUNS)) faults-fs $(LP_RUNS) $(LP_CONV_RUNS) $(EXT_RUNS) coeffs model-charge step faults \
	  model-ac $(IDD_RUNS) COEFFS=tb_coeffs STEP=tb_step_full EXT=tb_coeffs_ext_full
	$(MAKE) leafpex-verify
	$(MAKE) agree COEFFS=tb_coeffs STEP=tb_step_full
	$(MAKE) model-agree COEFFS=tb_coeffs
	$(MAKE) fullscale converge
	$(MAKE) readout
	$(MAKE) sim_mc MC_RUNS=$(FULL_MC_RUNS)
	grep -vP '\tnot run\t[^\t]*\tmake full only' $(ROOT)/$(UNMET) > $(UNMET_FULL)
	$(MAKE) verify UNMET=$(UNMET_FULL) FAULT_NAMES="c4_unit_2pct c4_unit_2pct_fs"
	$(MAKE) leafpex-conv-check

# xschem's own PNG export in a virtual display (Debian xvfb: `apt-get install xvfb`); the area is the drawing
png: ## the schematic picture docs/fir_zero_sch.png (xschem under Xvfb, 1200 x 1265 px)
	mkdir -p docs $(HOME)/.xschem
	xvfb-run -a -s "-screen 0 1920x1400x24" xschem --rcfile $(K)/xschem/xschemrc \
	  --tcl 'set dark_colorscheme 0; set draw_grid 0; set undo_type memory' \
	  --command "xschem print png $(CURDIR)/docs/fir_zero_sch.png 1200 1265 -40 -1140 1800 800; xschem exit closewindow force" \
	  $(CELL).sch

clean: ## remove this block's build outputs
	rm -rf $(B)/$(CELL) $(FIGS)/fir_zero_runs $(B)/report/faults/$(CELL).tsv
