# CI's LVS damages of a laid-out block: each case of tools/signoff/blk_damage.sh is one make target, run in the
# caller's job pool against the block's ONE fault-free extraction (its lvs run) and its fault-free GDS.
# Included by the block's Makefile after it sets:
#   DMG_CELL  the cell               DMG_GDS   its GDS              DMG_EXT   the fault-free Magic extraction
#   DMG_REFX  X-line netlist         DMG_REFM  M/C-line netlist     DMG_SYM   the xschem symbol
#   DMG_DEV   a MOS instance not in parallel with a twin (netgen's tolerance applies after parallel merging)
#   DMG_PAIR  a symmetric port pair  DMG_FAR   two unrelated ports
#   DMG_AFTER the target that makes DMG_EXT, when the block's ci runs the damages in the same pool (else empty)
# Targets: damage-runs (every case, in parallel under the caller's -j), damage-<case> (one), damage-report (after
# the runs: the table build/report/damage/<cell>.tsv, and the planted fault port_swap as the figure
# fault_port_swap in build/figures/<cell>/layout/damage.tsv), damage (both in order).
DMG_TOOLS   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DMG_ROOT    := $(abspath $(DMG_TOOLS)/../..)
DMG_OUT     := $(DMG_ROOT)/build/$(DMG_CELL)/damage
DMG_REP     := $(DMG_ROOT)/build/report/damage/$(DMG_CELL)
DAMAGES     := w_over l_over w_inside w_over_x swap_pair swap_far
DAMAGE_RUNS := $(addprefix damage-,$(DAMAGES))
.PHONY: damage damage-runs damage-report $(DAMAGE_RUNS)

damage: ## CI's LVS damages (W, L just past and just inside netgen's tolerance, two port swaps) -> build/report/damage/
	$(MAKE) damage-runs
	$(MAKE) damage-report
damage-runs: $(DAMAGE_RUNS)
$(DAMAGE_RUNS): damage-%: $(DMG_AFTER)
	-sh $(DMG_TOOLS)/blk_damage.sh $* $(DMG_CELL) $(DMG_GDS) $(DMG_REFX) $(DMG_REFM) $(DMG_SYM) $(DMG_EXT) \
	  $(DMG_DEV) "$(DMG_PAIR)" "$(DMG_FAR)" $(DMG_OUT)
# every case's row (a case without one: '-' in each column); port_swap is caught when both swaps fail LVS on the
# port term
damage-report: ## (internal, after damage-runs) the damage table and the port_swap figure
	mkdir -p $(dir $(DMG_REP))
	{ printf "block\tcase\tlvs_netgen\tlvs_klayout\tlvs_ports\tlvs\n"; for c in $(DAMAGES); do \
	    if [ -s $(DMG_OUT)/$$c.tsv ]; then cat $(DMG_OUT)/$$c.tsv; else printf "$(DMG_CELL)\t$$c\t-\t-\t-\t-\n"; fi; \
	  done; } > $(DMG_REP).tsv
	column -t -s '	' $(DMG_REP).tsv
	v=missed; [ "$$(awk -F'\t' '($$2 == "swap_pair" || $$2 == "swap_far") && $$5 == "FAIL" && $$6 == "FAIL"' \
	  $(DMG_REP).tsv | wc -l)" = 2 ] && v=caught; \
	  { printf "fault\tblock\tcaught_by\tverdict\n"; printf "port_swap\t$(DMG_CELL)\tlvs_ports(swap_pair,swap_far)\t%s\n" $$v; } \
	  > $(DMG_REP).faults.tsv
	tclsh $(DMG_TOOLS)/blk_figures.tcl faults $(DMG_REP).faults.tsv $(DMG_ROOT)/build/figures/$(DMG_CELL)/layout/damage.tsv
