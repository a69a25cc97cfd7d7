* ota_fd input-referred noise, integrated 1 Hz - 1 MHz (.noise, PSP flicker + thermal): noise_uvrms.
* Open loop (DC feedback only), load as in tb_ol_ac; the differential input is vsp alone.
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
vsp sp 0 dc 1.65 ac 1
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
noise v(outp,outn) vsp dec 20 1 1meg
setplot noise2
let vn = inoise_total*1e6
echo "FIG noise_uvrms $&vn"
setplot noise1
let nd = inoise_spectrum
meas noise n1k find nd at=1e3
.endc
.end
