* Device data for the hand analysis: sg13_hv_nmos / sg13_hv_pmos at the lengths the design uses.
* Per device and length, at |VDS| = 1.0 V (a cascoded branch's drain-source drop):
*   av_<type>_l<L>   intrinsic gain gm/gds at gm/ID = 15 /V (moderate inversion, the OTA's bias point)
*   jd_<type>_l<L>   drain current density ID/W there, in nA/um (sizes W from a branch current)
*   vth_<type>_l<L>  gate voltage at ID = 100 nA * W/L (constant-current threshold), in V
*   gmidmax_<type>_l<L>  peak gm/ID (weak inversion), in /V
* W = 10 um, ng = 1 for every device; vth of the pmos is |VGS|. Corner: @CORNER@.
.lib cornerMOShv.lib @MOS@
.temp @TEMP@
.param vdsn=1.0

vgn gn 0 0.8
vd045 d045 0 {vdsn}
vd100 d100 0 {vdsn}
vd200 d200 0 {vdsn}
xn045 d045 gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 m=1
xn100 d100 gn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
xn200 d200 gn 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1

* pmos: source and bulk at 3.3 V, gate and drain measured downward from the source
vsp sp 0 3.3
vgp gp 0 2.5
ve040 e040 0 {3.3-vdsn}
ve100 e100 0 {3.3-vdsn}
ve200 e200 0 {3.3-vdsn}
xp040 e040 gp sp sp sg13_hv_pmos w=10u l=0.4u ng=1 m=1
xp100 e100 gp sp sp sg13_hv_pmos w=10u l=1u ng=1 m=1
xp200 e200 gp sp sp sg13_hv_pmos w=10u l=2u ng=1 m=1

* gate capacitance in saturation (|VGS| = 0.75 V, |VDS| = 1 V), W = 10 um, L = 1 um: the OTA input parasitic
vcgn cgn 0 dc 0.75 ac 1
vcdn cdn 0 1.0
xcn cdn cgn 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1
vcgp cgp 0 dc 2.55 ac 1
vcdp cdp 0 2.3
xcp cdp cgp sp sp sg13_hv_pmos w=10u l=1u ng=1 m=1

.control
* gate capacitance per gate area, fF/um^2: cgg_<type>_l100
ac lin 1 1e6 1e6
let cggn = imag(-i(vcgn))/(2*pi*1e6)/(10*1)*1e15
let cggp = imag(-i(vcgp))/(2*pi*1e6)/(10*1)*1e15
echo "FIG cgg_n_l100 $&cggn"
echo "FIG cgg_p_l100 $&cggp"
* first sweep at |VDS| = 1.0 V, second at 1.02 V: gds = dI/dV
dc vgn 0.1 2.0 2m
alter vd045 dc=1.02
alter vd100 dc=1.02
alter vd200 dc=1.02
dc vgn 0.1 2.0 2m
setplot dc1
let vgs = v(gn)
* nmos L = 0.45 um
let id = -dc1.i(vd045)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((-dc2.i(vd045) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=2.222e-06
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = vgth
echo "FIG av_n_l045 $&av15"
echo "FIG jd_n_l045 $&jd"
echo "FIG vth_n_l045 $&vth"
echo "FIG gmidmax_n_l045 $&gmidmax"
* nmos L = 1.0 um
let id = -dc1.i(vd100)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((-dc2.i(vd100) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=1e-06
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = vgth
echo "FIG av_n_l100 $&av15"
echo "FIG jd_n_l100 $&jd"
echo "FIG vth_n_l100 $&vth"
echo "FIG gmidmax_n_l100 $&gmidmax"
* nmos L = 2.0 um
let id = -dc1.i(vd200)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((-dc2.i(vd200) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=5e-07
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = vgth
echo "FIG av_n_l200 $&av15"
echo "FIG jd_n_l200 $&jd"
echo "FIG vth_n_l200 $&vth"
echo "FIG gmidmax_n_l200 $&gmidmax"
* pmos: the gate swept down from the source; |VGS| = 3.3 - v(gp)
dc vgp 3.2 1.3 -2m
alter ve040 dc=2.28
alter ve100 dc=2.28
alter ve200 dc=2.28
dc vgp 3.2 1.3 -2m
setplot dc3
let vgs = 3.3 - v(gp)
* pmos L = 0.4 um
let id = dc3.i(ve040)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((dc4.i(ve040) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=2.5e-06
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = 3.3 - vgth
echo "FIG av_p_l040 $&av15"
echo "FIG jd_p_l040 $&jd"
echo "FIG vth_p_l040 $&vth"
echo "FIG gmidmax_p_l040 $&gmidmax"
* pmos L = 1.0 um
let id = dc3.i(ve100)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((dc4.i(ve100) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=1e-06
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = 3.3 - vgth
echo "FIG av_p_l100 $&av15"
echo "FIG jd_p_l100 $&jd"
echo "FIG vth_p_l100 $&vth"
echo "FIG gmidmax_p_l100 $&gmidmax"
* pmos L = 2.0 um
let id = dc3.i(ve200)
let gm = deriv(id)/deriv(vgs)
let gmid = gm/id
let av = gm/((dc4.i(ve200) - id)/0.02)
meas dc vg15 when gmid=15 fall=1
meas dc av15 find av at=vg15
meas dc id15 find id at=vg15
meas dc vgth when id=5e-07
let gmidmax = maximum(gmid)
let jd = id15/10*1e9
let vth = 3.3 - vgth
echo "FIG av_p_l200 $&av15"
echo "FIG jd_p_l200 $&jd"
echo "FIG vth_p_l200 $&vth"
echo "FIG gmidmax_p_l200 $&gmidmax"
.endc
.end
