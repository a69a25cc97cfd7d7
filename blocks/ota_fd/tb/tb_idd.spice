* ota_fd supply current from vdd, reference current (sourced from vdd) included: idd_ua; and the power-down
* current with pd high (idd_pd_na, information).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
vdd vdd 0 @VDD@
ib vdd ibias 50n
vpd pd 0 0
xdut vdd 0 inp inn outp outn vcm ibias pd ota_fd
vcm vcm 0 1.65
* differential DC feedback through 1e10 ohm (input common mode held at 1.65 V), AC input through 1 F
bfp ep 0 v=1.65+0.5*(v(outn)-v(outp))
bfn en 0 v=1.65+0.5*(v(outp)-v(outn))
rfp ep inp 1e10
rfn en inn 1e10
cinp inp sp 1
cinn inn sn 1
vsp sp 0 dc 1.65
vsn sn 0 dc 1.65
.control
* one OpenMP thread: ngspice defaults to 2, and under `taskset -c 0,1` with 2 parallel runs the second thread of
* each spins against the other run (measured: tb_swing tt > 3 min instead of 16 s)
set num_threads=1
op
let idd = -i(vdd)*1e6
echo "FIG idd_ua $&idd"
alter vpd dc=@VDD@
op
let ipd = (-i(vdd) - 50e-9)*1e9
echo "INFO idd_pd_na (without the 50 nA reference) $&ipd"
.endc
.end
