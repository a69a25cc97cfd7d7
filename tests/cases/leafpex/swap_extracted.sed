# deliberate test fault of the view leafpex's binding (tests/run.tcl, leafpex_bind_planted): applied to a copy of
# qpdac's extraction, it exchanges vinp and vinn in the extracted subcircuit qpdac_x's port list only, so the
# wrapper's instance, which names the extracted nets in the old order, binds each to the other's net;
# scripts/leafpex.tcl must refuse it (the instance against qpdac_x's ports, by name).
# lines changed: 1
s/^(\.subckt qpdac_x vdd vss) vinp vinn /\1 vinn vinp /
