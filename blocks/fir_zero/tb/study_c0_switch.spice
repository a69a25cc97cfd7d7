* fir_zero design study (not a figure bench; `make study`): the charge a C0 top-plate switch leaves on its plate
* when it opens, against the signal level, for the two kinds of node the plate is sampled from: the ideal input
* source (C0B of the bench) and an OTA output (C0A: a 300 fF load behind 3 Mohm, which does not follow a
* nanosecond edge). The error that matters for palin_err is the DIFFERENCE of the two slopes (mV per V of signal on
* a 47 fF half of C0). Cells as in the module (tgate, tgate_lowq, phdrv from the netlist under test).
*   INFO <cell> slope_ideal_mV_per_V <s1> slope_ota_mV_per_V <s2> asym_mV_per_V <s2 - s1>
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
.param vs=1.65
vdd vdd 0 @VDD@
vph ph 0 pwl(0 @VDD@ 1u @VDD@ 1.005u 0)
vsrc s 0 {vs}
xd ph en enb vdd 0 phdrv
* 0.5 um transmission gate (the module's tgate)
xt1 y1 s en enb vdd 0 tgate
xc1 y1 0 cap_cmim w=5.62u l=5.62u
r2 s s2 3meg
xcs s2 0 cap_cmim w=14u l=14u
xt2 y2 s2 en enb vdd 0 tgate
xc2 y2 0 cap_cmim w=5.62u l=5.62u
* 0.2 um transmission gate (tgate_lowq, on the C0A/C0B top plates)
xt3 y3 s en enb vdd 0 tgate_lowq
xc3 y3 0 cap_cmim w=5.62u l=5.62u
r4 s s4 3meg
xcs4 s4 0 cap_cmim w=14u l=14u
xt4 y4 s4 en enb vdd 0 tgate_lowq
xc4 y4 0 cap_cmim w=5.62u l=5.62u
.control
set num_threads=1
* two signal levels, vcm -+ 0.125 V
alterparam vs=1.525
reset
tran 0.2n 1.3u
meas tran a1 find v(y1) at=1.25u
meas tran a2 find v(y2) at=1.25u
meas tran b2 find v(s2) at=0.99u
meas tran a3 find v(y3) at=1.25u
meas tran a4 find v(y4) at=1.25u
meas tran b4 find v(s4) at=0.99u
* (vectors belong to their plot: carry the first run's errors over in shell variables)
let e1 = a1 - 1.525
let e2 = a2 - b2
let e3 = a3 - 1.525
let e4 = a4 - b4
set lo1 = "$&e1"
set lo2 = "$&e2"
set lo3 = "$&e3"
set lo4 = "$&e4"
alterparam vs=1.775
reset
tran 0.2n 1.3u
meas tran a1 find v(y1) at=1.25u
meas tran a2 find v(y2) at=1.25u
meas tran b2 find v(s2) at=0.99u
meas tran a3 find v(y3) at=1.25u
meas tran a4 find v(y4) at=1.25u
meas tran b4 find v(s4) at=0.99u
let k1 = (a1 - 1.775 - $lo1) / 0.25 * 1e3
let k2 = (a2 - b2 - $lo2) / 0.25 * 1e3
let k3 = (a3 - 1.775 - $lo3) / 0.25 * 1e3
let k4 = (a4 - b4 - $lo4) / 0.25 * 1e3
let a12 = k2 - k1
let a34 = k4 - k3
echo "INFO tgate slope_ideal_mV_per_V $&k1 slope_ota_mV_per_V $&k2 asym_mV_per_V $&a12"
echo "INFO tgate_lowq slope_ideal_mV_per_V $&k3 slope_ota_mV_per_V $&k4 asym_mV_per_V $&a34"
.endc
.end
