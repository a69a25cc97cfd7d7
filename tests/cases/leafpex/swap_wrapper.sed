# deliberate test fault of the view leafpex's binding (tests/run.tcl, leafpex_bind_planted): applied to a copy of
# qpdac's extraction (blk_pex.sh output), it exchanges vinp and vinn in the wrapper's pin list, so a parent that binds
# by position would reach vinn through its vinp pin; scripts/leafpex.tcl must refuse it (the wrapper's pins against
# the schematic's, in order).
# lines changed: 1
s/^(\.subckt qpdac vdd vss) vinp vinn /\1 vinn vinp /
