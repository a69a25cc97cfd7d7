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
JOBS    ?= 2
# one OpenMP thread per ngspice: benches run as parallel processes
export OMP_NUM_THREADS := 1
TB      := $(abspath tb)
RUN     := cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view schematic -jobs 1
# the rows' corners (spec/spec.tsv); the top-level main job passes CORNERS=tt
CORNERS ?= tt,ss_hot,ff_cold
comma   := ,
IDD_RUNS := $(addprefix idd-,$(subst $(comma), ,$(CORNERS)))
DUT     := $(NET)/$(CELL).spice
SEQSO   := $(B)/rtl/seq_zero.so
XSCHEM  := xschem -n -s -q -x --rcfile $(K)/xschem/xschemrc

.PHONY: help seq benches netlist sim coeffs step agree study faults faults-verdict check verify ci full png clean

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

# one bench run per make target (-jobs 1), so that `make -j$(JOBS)` keeps the cores busy across benches.
# COEFFS: tb_coeffs (the four paper words: sim, full, the main job) or tb_coeffs_ci (codes 249 and 108: ci);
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

sim: netlist seq ## coefficient (four words) and step benches at tt, supply current at $(CORNERS), their agreement
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step
	$(MAKE) -j$(JOBS) coeffs step $(IDD_RUNS)
	$(MAKE) agree

# the second opinion: the step bench fitted by least squares, against the impulse bench and tb_idd at tt (the
# *_agree figures)
agree: ## compare the impulse bench $(COEFFS) with the step bench $(STEP) (scripts/step_fit.py)
	cd $(ROOT) && $(PY) blocks/fir_zero/scripts/step_fit.py $(B)/$(CELL)/step/$(CELL)/schematic/$(STEP)/tt/log \
	  $(CO_LOG) build/figures/fir_zero_runs/idd-tt/$(CELL)/schematic/tb_idd/tt/log \
	  build/figures/fir_zero_runs/agree/figures.tsv

study: netlist seq ## design studies (not in ci): C0 top-plate switch charge (tgate vs tgate_lowq); one impulse's tail
	cd $(ROOT) && tclsh tools/run_bench.tcl -block $(CELL) -view schematic -jobs $(JOBS) -dut $(DUT) -corners tt \
	  -out $(B)/$(CELL)/study $(TB)/study_c0_switch.spice $(TB)/study_tail.spice
	@grep -h '^INFO\|^SAMPLE' $(B)/$(CELL)/study/$(CELL)/schematic/study_*/tt/log

faults: ## (after netlist seq) planted fault: one C4 unit 2 % large -> build/report/faults/fir_zero.tsv
	bash scripts/faults.sh

check: ## hold the fir_zero figures against spec/spec.tsv and spec/unmet.tsv -> build/report/spec_fir_zero.tsv
	@mkdir -p $(B)/report
	@cd $(ROOT) && $(PY) tools/check_spec.py --figures build/figures --block $(CELL) \
	    --out build/report/spec_$(CELL).tsv > $(B)/report/check_$(CELL).log; rc=$$?; \
	  grep -E '  (FAIL|UNMET)' $(B)/report/check_$(CELL).log; tail -n 1 $(B)/report/check_$(CELL).log; exit $$rc

FAULTS  ?= $(B)/report/faults/$(CELL).tsv
faults-verdict: ## every planted fault of FAULTS (the fault report) caught
	@test -f $(FAULTS) || { echo "faults-verdict: no fault report $(FAULTS)" >&2; exit 1; }
	@awk -F'\t' 'NR>1 {n++; if ($$4!="caught") {bad++; print "FAULT: " $$0}} END {print n+0 " planted faults, " bad+0 " missed"; exit (bad>0 || n!=1)}' $(FAULTS)

verify: check faults-verdict ## the fir_zero rows pass or are listed, and every planted fault is caught

ci: ## what CI runs (about 11 min on 2 cores): codes 249 108, step, fault, supply current at 3 corners; agree, verify
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step $(B)/$(CELL)/faults
	$(MAKE) netlist seq
	$(MAKE) -j$(JOBS) coeffs step faults $(IDD_RUNS) COEFFS=tb_coeffs_ci
	$(MAKE) agree COEFFS=tb_coeffs_ci
	$(MAKE) verify

full: ## the four words in the impulse and step benches, the fault, supply current at 3 corners; agree, verify
	rm -rf $(FIGS)/fir_zero_runs $(B)/$(CELL)/step $(B)/$(CELL)/faults
	$(MAKE) netlist seq
	$(MAKE) -j$(JOBS) coeffs step faults $(IDD_RUNS) COEFFS=tb_coeffs STEP=tb_step_full
	$(MAKE) agree COEFFS=tb_coeffs STEP=tb_step_full
	$(MAKE) verify

# xschem's own PNG export in a virtual display (Debian xvfb: `apt-get install xvfb`); the area is the drawing
png: ## the schematic picture docs/fir_zero_sch.png (xschem under Xvfb, 1200 x 1265 px)
	mkdir -p docs $(HOME)/.xschem
	xvfb-run -a -s "-screen 0 1920x1400x24" xschem --rcfile $(K)/xschem/xschemrc \
	  --tcl 'set dark_colorscheme 0; set draw_grid 0; set undo_type memory' \
	  --command "xschem print png $(CURDIR)/docs/fir_zero_sch.png 1200 1265 -40 -1140 1800 800; xschem exit closewindow force" \
	  $(CELL).sch

clean: ## remove this block's build outputs
	rm -rf $(B)/$(CELL) $(FIGS)/fir_zero_runs $(B)/report/faults/$(CELL).tsv
