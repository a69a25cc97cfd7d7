# alder-tap tone detector: top-level flow. `make help` lists the targets.
#   make        characterise the detector at the default corner (tt) and print the datasheet table
#   make test   the tests CI runs (.ci/run): model, device benches at tt and two extremes, checker, faults
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK
SHARED     ?= $(abspath ../shared)
export SHARED
PY         := build/venv/bin/python
# every core of the machine: the blocks' runs share one make job server (`-j$(JOBS)`), N cores run N jobs
JOBS       ?= $(shell nproc)
CORNERS    ?= tt
EXTREMES   := tt,ss_hot,ff_cold
RUN_BENCH  := tclsh tools/run_bench.tcl -jobs $(JOBS) -out build/figures
# every block (each has its own Makefile with sim/check/ci): their benches run in `make` and `make test`. A row
# a block does not meet yet is listed in spec/unmet.tsv (reason, what closes it); every other row must pass.
# Longest CI first: make starts the blocks in this order in the one job pool.
BLOCKS     ?= fir_zero qpdac comp_latch ota_fd
export BLOCKS
# the list of figures not met yet (tools/check_spec.py reads it; `release` refuses while it holds a row)
UNMET      ?= spec/unmet.tsv

.PHONY: all help datasheet readme venv kit coefficients words model devices seq-check seq-so blocks ci-blocks check signoff \
        faults test \
        release unmet clean

all: datasheet

help: ## list the targets
	@grep -hE '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

kit: ## fail clearly when the process kit is missing
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/ngspice" || { echo "error: the IHP SG13G2 kit is not at PDK_ROOT=$(PDK_ROOT)/$(PDK); set PDK_ROOT" >&2; exit 1; }
	@test -d "$(SHARED)/reference" || { echo "error: ../shared/reference (the requirements and the paper) is missing; set SHARED" >&2; exit 1; }

# the analysis scripts' packages, pinned (the versions the recorded runs used)
PIP_PINS   := numpy==2.4.6 scipy==1.17.1 sympy==1.14.0 matplotlib==3.11.2
venv: build/venv/.ok ## Python venv for the analysis scripts (numpy, scipy, sympy, matplotlib: PIP_PINS)
build/venv/.ok:
	python3 -m venv build/venv
	build/venv/bin/pip install -q $(PIP_PINS)
	touch $@

coefficients: kit venv ## the paper's and the detector's words side by side, responses, plots: build/report/
	$(PY) model/coefficients.py
	$(PY) model/response_check.py

words: kit venv ## search the detector's six words again (about 4 min): model/detector_words.txt
	$(PY) model/detector_words.py

model: coefficients ## proofs and the finite-gain behavioural model (gain need)
	$(PY) model/zero_module.py
	$(PY) model/finite_gain.py

devices: kit ## device benches (gm/ID, intrinsic gain, Vth, Cgg) at $(CORNERS)
	$(RUN_BENCH) -block devices -corners $(CORNERS) blocks/devices/tb/tb_device_gmid.spice

SEQ_SRC    ?= rtl/seq.v
SEQ_WORDS  ?= tests/cases/seq_words.txt
seq-check: ## sequencer stand-alone check in Icarus (counts, non-overlap, bit order); SEQ_SRC=, SEQ_WORDS= for faults
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_seq.vvp $(SEQ_SRC) rtl/tb/tb_seq.v
	vvp -n build/rtl/tb_seq.vvp +words=$(SEQ_WORDS)

seq-so: build/rtl/seq.so ## the sequencer for ngspice (d_cosim + Verilator): build/rtl/seq.so
build/rtl/seq.so: rtl/seq.v
	mkdir -p build/rtl && cp rtl/seq.v build/rtl/ && cd build/rtl && ngspice vlnggen seq.v > vlnggen.log 2>&1
	test -f $@

blocks: kit venv seq-so ## each block's schematic benches at $(CORNERS), every block in one job pool of JOBS
	$(if $(BLOCKS),+$(MAKE) -j$(JOBS) $(addprefix sim-,$(BLOCKS)),@echo "blocks: BLOCKS is empty: no block runs")
sim-%: ## (internal) one block's `sim` at $(CORNERS)
	+$(MAKE) -C blocks/$* sim CORNERS=$(CORNERS)

# CI's blocks: every block's `ci` target at once under one make job server (`make -j$(JOBS) ci-blocks`, JOBS = the
# machine's cores): N cores run N jobs and never more; each block's runs are make targets listed longest first, and
# nothing a block runs depends on the core count. Per block: build/ci/<block>.log, and build/ci/<block>.status
# (exit status, start and end in seconds since the epoch).
CI_OUT     := build/ci
ci-blocks: kit venv seq-so ## (CI) every block's `ci` at once in one job pool: build/ci/<block>.{log,status}
	+@rm -rf $(CI_OUT); mkdir -p $(CI_OUT)
	@# fir_zero's netlist, sequencer, the view leafpex's netlist and its operating points (one per corner, the start
	@# of its runs) first: its runs are the longest, and its ci then reaches them at once, before the other blocks'
	@# runs take the pool's places (with the operating points as prerequisites in the pool, the view's runs waited
	@# for places behind the schematic's). Its ci builds netlist and sequencer again if this fails, and fails there;
	@# the view's netlist and operating points it takes from here only when the netlist was built here (LP_BUILT,
	@# passed on to the blocks' makes), and builds them itself otherwise
	@# With BLOCKS empty there is no pool (a make without a goal would make `all`)
	$(if $(filter fir_zero,$(BLOCKS)),+@$(MAKE) --no-print-directory -C blocks/fir_zero netlist seq leafpex-net \
	   > $(CI_OUT)/prep.log 2>&1 && $(MAKE) --no-print-directory -C blocks/fir_zero LP_BUILT=1 leafpex-ops \
	   >> $(CI_OUT)/prep.log 2>&1; true)
	$(if $(BLOCKS),+@$(MAKE) --no-print-directory -k $(addprefix ci-,$(BLOCKS)) \
	   $$(test -s build/fir_zero/leafpex/fir_zero_leafpex.spice && echo LP_BUILT=1); true)
ci-%: ## (internal) one block's `ci` in the pool
	+@s=$$(date +%s); $(MAKE) -C blocks/$* ci > $(CI_OUT)/$*.log 2>&1; rc=$$?; \
	  printf '%s\t%s\t%s\n' $$rc $$s $$(date +%s) > $(CI_OUT)/$*.status; echo "ci-blocks: $* exit $$rc"; exit $$rc

check: venv ## hold every figure against spec/spec.tsv and the unmet list: build/report/spec.tsv
	$(PY) tools/check_spec.py --unmet $(UNMET)

# the main job measures the schematic and model views at $(CORNERS) (and the Monte Carlo a block's sim runs): rows
# outside that read 'not run' (CI runs them); a row inside it must pass or be listed. Exit 1 on a FAIL.
datasheet: model devices blocks ## the main job: characterise at tt, print the datasheet and the unmet list
	@$(PY) tools/check_spec.py --unmet $(UNMET) --job-corners $(CORNERS) --job-views schematic,model \
	    > build/report/check.log; rc=$$?; \
	 $(PY) tools/datasheet.py --unmet $(UNMET) --corner tt; \
	 if [ $$rc -ne 0 ]; then grep -E '  FAIL' build/report/check.log; \
	   echo "datasheet: rows above FAIL and are not in $(UNMET) (build/report/check.log)" >&2; exit 1; fi

readme: ## write the datasheet table and the unmet list of the last run into README.md
	$(PY) tools/datasheet.py --unmet $(UNMET) --corner tt --readme README.md > /dev/null

unmet: venv ## print the list of figures not met yet
	@$(PY) tools/check_spec.py --list-unmet --unmet $(UNMET)

# tags the current commit v$(VERSION) (lightweight: no identity needed); packaging the views comes later
release: venv ## make release VERSION=x.y: refused while $(UNMET) holds a row (printed)
	@[[ "$(VERSION)" =~ ^[0-9]+\.[0-9]+$$ ]] || { echo "release: VERSION must be x.y (got '$(VERSION)')" >&2; exit 2; }
	@$(PY) tools/check_spec.py --list-unmet --release-guard --unmet $(UNMET) || \
	    { echo "release: v$(VERSION) refused: $(UNMET) holds figures not met yet (above)" >&2; exit 1; }
	@! git rev-parse -q --verify refs/tags/v$(VERSION) > /dev/null || { echo "release: tag v$(VERSION) exists" >&2; exit 1; }
	git tag v$(VERSION)
	@echo "release: tagged v$(VERSION) at $$(git rev-parse --short HEAD)"

# every block with a layout: its sign-off and its planted faults, gathered into one table each
LAID       := $(patsubst blocks/%/layout/,%,$(dir $(wildcard blocks/*/layout/*.tcl)))
signoff: kit venv seq-so ## DRC + LVS (netgen, KLayout) of every laid-out block: build/report/signoff.tsv
	@for b in $(LAID); do $(MAKE) -k -C blocks/$$b layout; $(MAKE) -k -C blocks/$$b drc; $(MAKE) -k -C blocks/$$b lvs; done; true
	@{ printf "block\tcheck\terrors\tverdict\n"; for b in $(LAID); do f=build/report/signoff/$$b.tsv; \
	   if [ -f $$f ]; then grep -v '^block	' $$f; else printf "%s\tall\t-\tMISSING\n" $$b; fi; done; } > build/report/signoff.tsv
	@column -t -s '	' build/report/signoff.tsv
	@! grep -qE '	(FAIL|MISSING)$$' build/report/signoff.tsv

faults: kit venv seq-so ## the planted faults of every laid-out block: build/report/faults.tsv (each must be caught)
	@for b in $(LAID); do $(MAKE) -C blocks/$$b faults; done; true
	@{ printf "fault\tblock\tcaught_by\tverdict\n"; for b in $(LAID); do f=build/report/faults/$$b.tsv; \
	   if [ -f $$f ]; then grep -v '^fault	' $$f; else printf "all\t%s\t-\tmissing\n" $$b; fi; done; } > build/report/faults.tsv
	@column -t -s '	' build/report/faults.tsv
	@awk -F'\t' 'NR>1 && $$4!="caught" {bad++} END {exit bad>0}' build/report/faults.tsv

test: kit venv ## the tests CI runs; ends with 'N passed, M failed'
	tclsh tests/run.tcl

clean: ## remove build/
	rm -rf build
