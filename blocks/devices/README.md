# devices: SG13G2 HV device data for the hand analysis

Not a cell: one bench, `tb/tb_device_gmid.spice`, measuring sg13_hv_nmos and sg13_hv_pmos (W = 10 um) at the
lengths the design uses: intrinsic gain gm/gds and current density at gm/ID = 15, constant-current Vth, peak gm/ID,
and the gate capacitance per area in saturation. Run at tt and two extremes by `make test`, or
`make devices CORNERS=tt,ss_hot,ff_cold`. The spec rows `devices/*` hold the assumptions the OTA design rests on;
results are tabulated in docs/hand-analysis.md section 6.
