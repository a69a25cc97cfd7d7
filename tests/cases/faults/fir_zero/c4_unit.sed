# deliberate test fault c4_unit_2pct (and c4_unit_2pct_fs) of fir_zero (scripts/faults.sh applies it with sed -E to a
# copy of the bench netlist build/fir_zero/netlist/fir_zero.spice): the qpdac's bank bit-0 unit, XCK0p and XCK0n (one
# C_u per half), drawn 2 % large, w = l = 8.08 um for 8 um. Code 249 uses that unit: a_err_lsb (tb_coeffs_fault) or the
# realised notch's notch_pos_err (tb_notch_fault) must fail at tt.
# lines changed: 2
s/^(XCK0[pn] .*cap_cmim) w=8\.0e-6 l=8\.0e-6/\1 w=8.08e-6 l=8.08e-6/
