# rtl: sequencer

`seq.v`: the phase and bit sequencer (f_ck = 21 fs: three phases of seven clock periods; in the conversion phase a
settling period then six S/T pulse pairs carrying the DAC bits LSB first; SOC the phase before, EOC the phase
after; the 2-bit bank controls static per word). Parameter `CONV` (1..3) places the conversion phase: 2 for C4 of
the zero module and for C0 of the pole module. The header of `seq.v` gives the timing and the port order.

- `make seq-check`: stand-alone check in Icarus (`tb/tb_seq.v`, words from `tests/cases/seq_words.txt`): 21
  periods a sample, seven a phase (high for 6.5: half a period of non-overlap), no two phases together, S and T
  never together, six S/T pairs only in the conversion phase with the word's bits LSB first, SOC/EOC placement,
  bank controls. A word outside 0..255 stops with an error naming it. Planted faults (MSB first, overlapping
  phases) in `tests/run.tcl`.
- `make seq-so`: `build/rtl/seq.so` for ngspice (d_cosim + Verilator, `ngspice vlnggen`); `tb/tb_seq_ngspice.spice`
  measures it inside ngspice (sample 62.5 us, T_ck 2.976 us, four S pulses with bit 1 and two with bit 0 for word
  249, six T pulses, 1.49 us phase gap).

`seq_zero.v`: the zero module's sequencer (blocks/fir_zero): `seq` with CONV = 2 plus the rotation of the module's
three hold capacitors (sample n, m = n mod 3: smp_m in phi1 samples x(n) into H[m]; rd_(m+1) mod 3 in phi1 and
rd_(m+2) mod 3 in phi2 let the OTA read x(n-2) and x(n-1)). Outputs in header order: phi1 phi2 phi3 s_b s_bn t ctrl0
ctrl1 smp0 smp1 smp2 rd0 rd1 rd2. `make -C blocks/fir_zero seq` builds `build/rtl/seq_zero.so` (vlnggen with
seq_zero.v and seq.v); `tb/tb_seq_zero_ngspice.spice` prints the levels at the middle of every phase of four
samples, held against the rotation by the test `seq_zero_rotation` (planted: the two reads swapped, caught).
Measured here: a first version counted m on the falling edge of phi3 (`always @(negedge phi3)`); Verilator then put
phi3, used as a clock, FIRST in the port list that d_cosim reads (the generated outputs.h), so every deck's phases
came out rotated. The counter now runs on ck (the seventh rising edge with phi3 high), and the port list is in
header order again.

