* ota_fd open-loop AC: dc_gain_db, gbw_mhz, pm_deg, idd_ua, vocm_err_mv.
* differential DC feedback through 1e10 ohm, AC input through 1 F: the loop is open above 1e-14 Hz.
* Load per output: 0.5 pF cap_cmim plus the feedback network (C_u in series with C_u to ground, beta = 0.5).
* PM is read at the unity crossing of the open-loop gain A (beta = 1): more pessimistic than beta = 0.5.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
* no rshunt here: it would load the 1e10 ohm DC feedback
rdxp fxp 0 1e12
rdxn fxn 0 1e12
vdd vdd 0 @VDD@
vcm vcm 0 1.65
ib vdd ibias 50n
vpd pd 0 0
xdut vdd 0 inp inn outp outn vcm ibias pd ota_fd
* differential DC feedback only: the input common mode stays at 1.65 V
bfp ep 0 v=1.65+0.5*(v(outn)-v(outp))
bfn en 0 v=1.65+0.5*(v(outp)-v(outn))
rfp ep inp 1e10
rfn en inn 1e10
cinp inp sp 1
cinn inn sn 1
vsp sp 0 dc 1.65 ac 0.5
vsn sn 0 dc 1.65 ac -0.5
xclp outp 0 cap_cmim w=18.26u l=18.26u
xcln outn 0 cap_cmim w=18.26u l=18.26u
xcfp outp fxp cap_cmim w=8.165u l=8.165u
xcsp fxp 0 cap_cmim w=8.165u l=8.165u
xcfn outn fxn cap_cmim w=8.165u l=8.165u
xcsn fxn 0 cap_cmim w=8.165u l=8.165u
.control
* one OpenMP thread: ngspice defaults to 2, and under `taskset -c 0,1` with 2 parallel runs the second thread of
* each spins against the other run (measured: tb_swing tt > 3 min instead of 16 s)
set num_threads=1
op
let idd = -i(vdd)*1e6
let vocm = ((v(outp)+v(outn))/2 - 1.65)*1e3
echo "INFO idd_ua $&idd"
echo "INFO vocm_err_mv $&vocm"
print v(outp) v(outn) v(xdut.tail) v(xdut.fa) v(xdut.na) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.cmy) v(ibias)
ac dec 20 0.01 100meg
let a = v(outp)-v(outn)
let adb = db(a)
let ph = 180/pi*cph(a)
meas ac a0 find adb at=0.01
meas ac fu when adb=0 fall=1
meas ac phu find ph at=fu
let gbw = fu/1e6
let pm = 180 + phu
echo "FIG dc_gain_db $&a0"
echo "FIG gbw_mhz $&gbw"
echo "FIG pm_deg $&pm"
.endc
.end
