# deliberate test fault of the view leafpex's binding (tests/run.tcl, leafpex_bind_planted): applied to a copy of
# ota_fd's extraction, it turns the first sg13_hv_pmos instance of ota_fd_x into a comment, one device missing;
# scripts/leafpex.tcl must refuse it (the device counts per model against the schematic's).
# lines changed: 1
0,/^X[0-9]+ .* sg13_hv_pmos /s/^(X[0-9]+ .* sg13_hv_pmos .*)$/* \1/
