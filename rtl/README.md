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
