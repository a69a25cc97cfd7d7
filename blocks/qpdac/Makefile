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
CI_MC_RUNS ?= 5
PINS    := vdd vss vin vcm vout soc conv eoc sb sbn t c0 c1
RUN_BENCH := cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -jobs $(JOBS)
NETLIST := $(BUILD)/qpdac.spice
PEXC    := $(BUILD)/pex/qpdac_pex_c.spice

.PHONY: help seq schematic benches netlist sim sim_full sim_mc layout drc lvs pex sim_pex faults check ci full \
        signoff plots clean

help: ## list the targets
	@grep -E '^[a-z_]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 12

seq: ## the sequencer rtl/seq.v as build/rtl/seq.so (the top Makefile's seq-so rule)
	$(MAKE) -C $(ROOT) seq-so

schematic: ## regenerate qpdac.sch/.sym from qpdac_devices.tcl and the benches tb/*.spice from tb/gen_tb.tcl
	tclsh $(ROOT)/tools/gen_sch.tcl qpdac qpdac_devices.tcl .
	tclsh tb/gen_tb.tcl

netlist: ## netlist qpdac.sch: build/qpdac/qpdac.spice (X-lines), qpdac_lvs.spice (M/C lines), qpdac_ref.spice
	mkdir -p $(BUILD)
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . --tcl 'set top_is_subckt 1' $(CURDIR)/qpdac.sch > xschem.log 2>&1
	cd $(BUILD) && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o . -N qpdac_lvs.spice \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1' $(CURDIR)/qpdac.sch >> xschem.log 2>&1
	sed -e 's/^\.subckt qpdac /.subckt qpdac_ref /' -e 's/^\.ends/.ends/' $(NETLIST) > $(BUILD)/qpdac_ref.spice
	@test -s $(NETLIST)

sim: netlist seq ## CI code subset (8 codes) at tt,ss_hot,ff_cold, schematic -> build/figures/qpdac/schematic
	$(RUN_BENCH) -view schematic -dut $(NETLIST) -corners $(CORNERS) -out build/figures blocks/qpdac/tb/tb_codes.spice

sim_full: netlist seq ## all 256 codes at tt,ss_hot,ff_cold, schematic (about 35 min per corner)
	$(RUN_BENCH) -view schematic -dut $(NETLIST) -corners $(CORNERS) -out build/figures blocks/qpdac/tb/tb_codes_full.spice

sim_mc: netlist seq ## fixed-seed cap + device mismatch MC at mc_tt (MC_RUNS, CI uses $(CI_MC_RUNS)) -> build/figures/mc
	$(RUN_BENCH) -view schematic -dut $(NETLIST) -corners mc_tt -out build/figures/mc blocks/qpdac/tb/tb_mc.spice

layout: ## Magic layout from layout/qpdac.tcl -> build/qpdac/layout/qpdac.{mag,gds}
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) $(CURDIR)/layout/qpdac.tcl > magic.log 2>&1
	@grep "qpdac layout:" $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/qpdac.gds

drc: ## KLayout full deck (--no_density) on build/qpdac/layout/qpdac.gds -> build/report/signoff/qpdac.tsv
	mkdir -p $(REPORT)/signoff
	sh $(SIGNOFF)/blk_drc.sh qpdac $(BUILD)/layout/qpdac.gds $(BUILD)/drc $(REPORT)/signoff/qpdac.tsv

lvs: netlist ## netgen (fails on Property errors) + KLayout deep LVS against the schematic
	mkdir -p $(REPORT)/signoff
	sh $(SIGNOFF)/blk_lvs.sh qpdac $(BUILD)/layout $(BUILD)/layout/qpdac.gds $(NETLIST) $(BUILD)/qpdac_lvs.spice \
	  $(BUILD)/lvs $(REPORT)/signoff/qpdac.tsv

pex: ## Magic C and R+C extraction -> build/qpdac/pex/qpdac_pex_{c,rc}.spice (wrapped in schematic pin order)
	sh $(SIGNOFF)/blk_pex.sh qpdac $(BUILD)/layout $(BUILD)/pex "$(PINS)"

sim_pex: netlist seq ## code subset + C_b parasitic bench at tt on the extracted (C) netlist -> view pex
	$(RUN_BENCH) -view pex -dut $(PEXC) -corners $(CORNERS) -out build/figures blocks/qpdac/tb/tb_codes.spice
	cd $(ROOT) && tclsh tools/run_bench.tcl -block qpdac -view pex -dut $(PEXC) -corners tt -jobs 1 \
	  -out build/figures blocks/qpdac/tb/tb_cbpar.spice

faults: netlist seq ## planted faults (cap mis-size in schematic and layout, short, open, spacing) -> build/report/faults/qpdac.tsv
	sh faults.sh $(ABSROOT)

check: ## hold the figures against spec/spec.tsv (qpdac rows) -> build/report/spec.tsv
	cd $(ROOT) && build/venv/bin/python tools/check_spec.py --spec spec/spec.tsv --figures build/figures \
	  --out build/report/spec.tsv --block qpdac

plots: ## charge/INL/DNL plots from the bench logs -> blocks/qpdac/plots/*.png (README)
	cd $(ROOT) && build/venv/bin/python blocks/qpdac/plots.py

ci: ## what CI runs: schematic subset, short MC, layout, DRC, LVS, PEX, pex subset, faults, check
	$(MAKE) sim
	MC_RUNS=$(CI_MC_RUNS) $(MAKE) sim_mc
	$(MAKE) layout drc lvs pex
	$(MAKE) sim_pex
	$(MAKE) faults
	$(MAKE) check

full: ## all 256 codes at every corner, 200 MC runs, the pex view at every corner, faults, check
	$(MAKE) sim_full
	MC_RUNS=200 $(MAKE) sim_mc
	$(MAKE) layout drc lvs pex
	$(MAKE) sim_pex
	$(MAKE) faults
	$(MAKE) check

signoff: layout drc lvs pex sim_pex ## layout + DRC + LVS + PEX + pex benches

clean: ## remove this block's build outputs
	rm -rf $(BUILD) $(FIGS)/qpdac $(FIGS)/mc/qpdac $(REPORT)/faults/qpdac.tsv
