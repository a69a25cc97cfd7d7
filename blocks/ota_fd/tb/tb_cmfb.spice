* ota_fd common-mode loop: cmfb_pm_deg (and the settled output CM, vocm_err_mv).
* The CMFB senses (outp+outn)/2 - vcm only, so the response of the output CM to an AC on the vcm pin is
* H = T/(1+T), T the CM loop gain: T = H/(1-H); PM = 180 + phase(T) where |T| = 1.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
vdd vdd 0 @VDD@
ib vdd ibias 50n
vpd pd 0 0
xdut vdd 0 inp inn outp outn vcm ibias pd ota_fd
vcm vcm 0 dc 1.65 ac 1
* differential DC feedback through 1e10 ohm (input common mode held at 1.65 V), AC input through 1 F
bfp ep 0 v=1.65+0.5*(v(outn)-v(outp))
bfn en 0 v=1.65+0.5*(v(outp)-v(outn))
rfp ep inp 1e10
rfn en inn 1e10
cinp inp sp 1
cinn inn sn 1
vsp sp 0 dc 1.65
vsn sn 0 dc 1.65
* load per output: 0.5 pF cap_cmim + C_u in series with C_u (feedback network, beta = 0.5)
xclp outp 0 cap_cmim w=18.26u l=18.26u
xcln outn 0 cap_cmim w=18.26u l=18.26u
xcfp outp fxp cap_cmim w=8.165u l=8.165u
xcsp fxp 0 cap_cmim w=8.165u l=8.165u
xcfn outn fxn cap_cmim w=8.165u l=8.165u
xcsn fxn 0 cap_cmim w=8.165u l=8.165u
rdxp fxp 0 1e12
rdxn fxn 0 1e12
.control
* one OpenMP thread: ngspice defaults to 2, and under `taskset -c 0,1` with 2 parallel runs the second thread of
* each spins against the other run (measured: tb_swing tt > 3 min instead of 16 s)
set num_threads=1
op
let vocm = ((v(outp)+v(outn))/2 - 1.65)*1e3
echo "FIG vocm_err_mv $&vocm"
ac dec 20 1 1g
let h = (v(outp)+v(outn))/2
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0 find tdb at=1
meas ac fu when tdb=0 fall=1
meas ac phu find tph at=fu
let pm = 180 + phu
let fum = fu/1e6
echo "INFO cm_loop_gain_db_1hz $&t0 cm_ugf_mhz $&fum"
echo "FIG cmfb_pm_deg $&pm"
.endc
.end
