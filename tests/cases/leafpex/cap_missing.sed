# deliberate test fault of the view leafpex's binding (tests/run.tcl, leafpex_bind_planted): applied to a copy of
# qpdac's extraction, it turns the first cap_cmim instance of qpdac_x into a comment, one capacitor unit missing;
# scripts/leafpex.tcl must refuse it (the device counts per model against the schematic's).
# lines changed: 1
0,/^X[0-9]+ .* cap_cmim /s/^(X[0-9]+ .* cap_cmim .*)$/* \1/
