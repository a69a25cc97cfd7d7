* ota_fd closed-loop settling of a charge transfer in the read configuration: settle_err_1ck, settle_err_phase.
* Per side: C_h = C_u (100 fF cap_cmim) in feedback, C_s = C_u from the input to the stimulus (beta ~ 0.5),
* 0.5 pF cap_cmim load (C0 + C_a + 2 C_u). A transistor reset switch (hv nmos + pmos) across C_h is on until
* 4 us; at t0 = 5 us the stimulus steps by +/-0.5 V per side: a 1.0 V differential output step (half the
* 2 Vpp differential range of swing_vpp). With a 1.25 V step ss_hot gives 0.12 % at 1 T_ck (measured, see README). Errors relative to the
* step, against the value at t0 + 2 phases: at t0 + T_ck (2.976 us) and t0 + one phase (20.83 us).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
vdd vdd 0 @VDD@
ib vdd ibias 50n
vpd pd 0 0
vcm vcm 0 1.65
xdut vdd 0 xp xn outp outn vcm ibias pd ota_fd
* feedback: outp is driven by inp=xp (non-inverting), so C_h of the p output goes from xn to outp
xchp xn outp cap_cmim w=8.165u l=8.165u
xchn xp outn cap_cmim w=8.165u l=8.165u
xcsp xp sp cap_cmim w=8.165u l=8.165u
xcsn xn sn cap_cmim w=8.165u l=8.165u
xclp outp 0 cap_cmim w=18.26u l=18.26u
xcln outn 0 cap_cmim w=18.26u l=18.26u
* reset switches (transmission gates) across C_h
vr rst 0 pulse(@VDD@ 0 4u 10n 10n 1 2)
vrb rstb 0 pulse(0 @VDD@ 4u 10n 10n 1 2)
xsn1 xn rst outp 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsp1 xn rstb outp vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xsn2 xp rst outn 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsp2 xp rstb outn vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
vsp sp 0 pulse(1.65 2.15 5u 10n 10n 1 2)
vsn sn 0 pulse(1.65 1.15 5u 10n 10n 1 2)
.control
* one OpenMP thread: ngspice defaults to 2, and under `taskset -c 0,1` with 2 parallel runs the second thread of
* each spins against the other run (measured: tb_swing tt > 3 min instead of 16 s)
set num_threads=1
tran 5n 46.7u 0 20n
let vo = v(outp)-v(outn)
meas tran v0 find vo at=4.99u
meas tran v1 find vo at=7.976u
meas tran v2 find vo at=25.83u
meas tran vf find vo at=46.66u
let e1 = abs(v1-vf)/abs(vf-v0)*100
let e2 = abs(v2-vf)/abs(vf-v0)*100
let st = vf-v0
echo "INFO step_v $&st"
echo "FIG settle_err_1ck $&e1"
echo "FIG settle_err_phase $&e2"
.endc
.end
