* ota_fd output swing: the differential output is set by a DC offset vos in the differential feedback
* (outp - outn = vos); at each point the incremental open-loop gain is read at 0.1 Hz. swing_vpp is the
* differential range around 0 where the gain stays within 6 dB of its peak; the sweep spans +-1.6 V (a result of
* 3.2 V means "at least"; beyond about +-1.9 V the operating point stops converging at ff_cold and sf).
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
vdd vdd 0 @VDD@
ib vdd ibias 50n
vpd pd 0 0
xdut vdd 0 inp inn outp outn vcm ibias pd ota_fd
vcm vcm 0 1.65
bfp ep 0 v=1.65+0.5*(v(outn)-v(outp))+0.5*v(os)
bfn en 0 v=1.65+0.5*(v(outp)-v(outn))-0.5*v(os)
vos os 0 0
rfp ep inp 1e10
rfn en inn 1e10
cinp inp sp 1
cinn inn sn 1
vsp sp 0 dc 1.65 ac 0.5
vsn sn 0 dc 1.65 ac -0.5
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
let n = 33
let vod = vector(n)
let gdb = vector(n)
let k = 0
while k < n
  let vv = -1.6 + 0.1*k
  alter vos dc = $&vv
  op
  let vod[k] = v(outp)-v(outn)
  ac lin 1 0.1 0.1
  let gdb[k] = db(v(outp)-v(outn))
  let k = k + 1
end
let gpk = maximum(gdb)
* walk out from the centre point (vos = 0, index 16) while the gain stays within 6 dB of the peak
let lo = 16
while lo > 0
  if gdb[lo-1] < gpk - 6
    break
  end
  let lo = lo - 1
end
let hi = 16
while hi < n-1
  if gdb[hi+1] < gpk - 6
    break
  end
  let hi = hi + 1
end
let sw = vod[hi] - vod[lo]
echo "INFO peak_gain_db $&gpk"
echo "FIG swing_vpp $&sw"
.endc
.end
