# deliberate test fault skewed_input_M1A_W20u of comp_latch (scripts/faults.sh applies it with sed -E to a copy of the
# schematic netlist build/comp_latch/netlist/comp_latch.spice): M1A, one of the two 10 um devices of the inp side,
# drawn W = 20 um, so the inp side is 30 um against 20 um on inn. The offset Monte Carlo's offset_mean_mv (10 runs,
# mc_tt) must leave its limit.
# lines changed: 1
s/^(XM1A .*) w=10u /\1 w=20u /
