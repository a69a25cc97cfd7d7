# deliberate test fault cap_unit_sch of qpdac (faults.sh applies it with sed -E to a copy of the schematic netlist
# build/qpdac/qpdac.spice): the bank unit CK1A of both halves (XCK1Ap, XCK1An) drawn 3 % large in area,
# w = l = 8 sqrt(1.03) = 8.119 um. tb_fault at tt (codes 0, 128, 255): a coefficient row (gain_err_pct, inl_lsb or
# dnl_lsb) must FAIL.
# lines changed: 2
s/^(XCK1A[pn] .* cap_cmim) w=8\.0e-6 l=8\.0e-6/\1 w=8.119e-6 l=8.119e-6/
