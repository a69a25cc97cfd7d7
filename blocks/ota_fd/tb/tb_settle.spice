* ota_fd closed-loop settling of a charge transfer in the read configuration: settle_err_1ck, settle_err_phase,
* settle_err_dac, settle_err_read_end (docs/hand-analysis.md section 8, "OTA settling in the module").
* Per side: C_h = C_u (100 fF cap_cmim) in feedback, C_s = C_u from the input to the stimulus (beta ~ 0.45),
* 0.5 pF cap_cmim load (C0 + C_a + 2 C_u). A transistor reset switch (hv nmos + pmos) across C_h.
* One transient, two segments, each: reset, release, 1 us later a half-scale step (0 -> +-1 V differential
* output), one phase (7 T_ck = 20.83 us) later the module's full-scale read step (+-1 -> -+1 V, 2 V), one phase:
*   segment 1: 0 -> +1 V (case half_pos), then +1 -> -1 V (case read_dn)
*   segment 2: 0 -> -1 V (case half_neg), then -1 -> +1 V (case read_up)
* Errors against the IDEAL closed-loop output: the same stimulus into the same capacitor instances around an ideal
* amplifier (VCVS, gain 1e7, ideal switches) gives the input step times C_s/C_h with the caps' real values
* (INFO cap_ratio: 1 for these same-size instances at every cap corner); the OTA's output is read against it,
* from the same baseline (each segment's output 10 ns before its first step).
*   settle_err_1ck, settle_err_phase: half-scale steps, % of the step, at t + T_ck and t + one phase
*   settle_err_dac: read steps, signed errors at t + (k+1) T_ck (bit k = 0..5) relative to the read value, the
*                   worst DAC code's error in a (LSB), worst step
*   settle_err_read_end: read steps, error at t + one phase relative to the read value
* Worst over the cases: settle_worst.ctl. A transient that stops early gives an ERROR line and no figure.
.lib cornerMOShv.lib @MOS@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.include @DUT@
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear
* timing: T_ck, phase, first step, second reset (closes), second segment's first step, end
.param tck=2.976u ph={7*tck} ta=5u tr2={ta+2*ph+50n} tb={tr2+5u} tend={tb+2*ph+50n}
.csparam tck={tck}
.csparam ph={ph}
.csparam ta={ta}
.csparam tb={tb}
.csparam tend={tend}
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
* reset switches (transmission gates) across C_h: closed until 4 us and from tr2 for 4 us
vr rst 0 pwl(0 @VDD@ 4u @VDD@ 4.01u 0 {tr2} 0 {tr2+10n} @VDD@ {tr2+4u} @VDD@ {tr2+4u+10n} 0)
vrb rstb 0 pwl(0 0 4u 0 4.01u @VDD@ {tr2} @VDD@ {tr2+10n} 0 {tr2+4u} 0 {tr2+4u+10n} @VDD@)
xsn1 xn rst outp 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsp1 xn rstb outp vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
xsn2 xp rst outn 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
xsp2 xp rstb outn vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
* stimulus w (the ideal differential output, V): 10 ns edges; back to 0 while the second reset is closed
vw w 0 pwl(0 0 {ta} 0 {ta+10n} 1 {ta+ph} 1 {ta+ph+10n} -1 {tr2+0.3u} -1 {tr2+0.3u+10n} 0
+ {tb} 0 {tb+10n} -1 {tb+ph} -1 {tb+ph+10n} 1)
bsp sp 0 v=1.65+0.5*v(w)
bsn sn 0 v=1.65-0.5*v(w)
* ideal reference: the same capacitor instances, a VCVS amplifier, ideal reset switches
xchpi xni outpi cap_cmim w=8.165u l=8.165u
xchni xpi outni cap_cmim w=8.165u l=8.165u
xcspi xpi sp cap_cmim w=8.165u l=8.165u
xcsni xni sn cap_cmim w=8.165u l=8.165u
xclpi outpi 0 cap_cmim w=18.26u l=18.26u
xclni outni 0 cap_cmim w=18.26u l=18.26u
eopi outpi vcm xpi xni 5e6
eoni outni vcm xni xpi 5e6
s1i xni outpi rst 0 swi
s2i xpi outni rst 0 swi
.model swi sw vt=1.65 vh=0.1 ron=1k roff=1e18
.control
* one OpenMP thread: ngspice defaults to 2, and under `taskset -c 0,1` with 2 parallel runs the second thread of
* each spins against the other run (measured: tb_swing tt > 3 min instead of 16 s)
set num_threads=1
tran 5n $&tend 0 20n
let tlast = time[length(time)-1]
if tlast < tend - 1n
  echo "ERROR transient stopped early at $&tlast s (of $&tend s): no figures"
else
  let vo = v(outp)-v(outn)
  let vi = v(outpi)-v(outni)
  let e1ck = vector(2)
  let eph = vector(2)
  let eend = vector(2)
  let ebit = vector(12)
  let s = 0
  while s < 2
    if s = 0
      let t0 = ta
      let sg = 1
    else
      let t0 = tb
      let sg = -1
    end
    let tm = t0 - 10n
    meas tran v0 find vo at=$&tm
    meas tran vi0 find vi at=$&tm
    * half-scale step (0 -> sg) at t0; read step (sg -> -sg) at t1
    let t1 = t0 + ph
    let ti = t1 - 10n
    meas tran vih find vi at=$&ti
    let hstep = vih - vi0
    let ratio = hstep/sg
    echo "INFO segment $&s baseline_v $&v0 cap_ratio $&ratio"
    let tm = t0 + tck
    meas tran va find vo at=$&tm
    meas tran via find vi at=$&tm
    let e1ck[s] = abs((va - v0) - (via - vi0))/abs(hstep)*100
    meas tran vb find vo at=$&ti
    let eph[s] = abs((vb - v0) - (vih - vi0))/abs(hstep)*100
    let e1 = e1ck[s]
    let e2 = eph[s]
    echo "INFO case half_step_$&sg step_v $&hstep err_1ck_pct $&e1 err_phase_pct $&e2"
    let k = 0
    while k < 7
      let tm = t1 + (k+1)*tck
      meas tran vk find vo at=$&tm
      meas tran vik find vi at=$&tm
      let rd = vik - vi0
      let ek = ((vk - v0) - rd)/rd
      if k < 6
        let ebit[6*s+k] = ek
        echo "INFO case read_from_$&sg bit $&k t_s $&tm rel_err $&ek"
      else
        let eend[s] = abs(ek)
        echo "INFO case read_from_$&sg read_v $&rd end_of_phase_rel_err $&ek"
      end
      let k = k + 1
    end
    let s = s + 1
  end
  source @TBDIR@/settle_worst.ctl
end
.endc
.end
