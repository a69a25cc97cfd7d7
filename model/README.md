# model/: system and behavioural models (never signed off)

Python models that state and check the hand analysis (`docs/hand-analysis.md`). Nothing here is a circuit: the
signed-off blocks are the transistor-level netlists under `blocks/`.

- `coeffmap.py`: the circuit's coefficient mapping (8-bit word = 2-bit bank + 6-bit DAC), the reader of Table 1 of
  the paper (Monteiro, Petraglia and Leme), section 4, errors.
- `coefficients.py`: `make coefficients`: the paper's words (Table 1, reproduced exactly) and the detector's words
  side by side, their ripple and stopband (product of the sections) and the spread under capacitor mismatch, plots.
- `detector_words.py`: `make words`: the search for the six words the detector is programmed with, written to
  `detector_words.txt` (its header says how they were found and their margin; Hand analysis, section 3).
- `detector_words.txt`: those words, in the format of `tests/cases/words_paper.txt`; every model of the detector
  reads them (`figures.DETECTOR_WORDS`).
- `response_check.py`: the second method for ripple and stopband (expanded polynomials by FFT on another grid),
  run by `make coefficients`: figures `coeff_model/ripple_agree_db`, `stopband_agree_db`.
- `zero_module.py`: the zero module's charge equations solved with sympy; proves the z^0 and z^-2 terms equal for
  any capacitor values. Its planted fault, a two-capacitor design that must fail, is the patch
  `tests/cases/faults/model/zero_module_two_caps.patch`: tests/run.tcl (`zero_module_fault_caught`) applies it to a
  copy in build/test/ and runs the copy.
- `finite_gain.py`: behavioural finite-gain model built from those equations: capacitor-error proof, gain need,
  mismatch spread, figures at the OTA gain limit. Its planted fault, a C4 unit 2 % large, is the patch
  `tests/cases/faults/model/finite_gain_c4_unit.patch`: a test of tests/run.tcl applies it to a
  copy in build/test/, runs the copy beside the other modules and holds its figures against the table.
- `predict_a.py`: the zero module's a = c1/c0 from `finite_gain.zero_section` fed with the OTA gain, Cp and the
  capacitances measured in the circuit (`blocks/fir_zero/tb/tb_model_ac`, `tb_model_charge`), against the coefficient
  bench's log: figure `fir_zero/a_model_agree_lsb`.
- `figures.py`: shared paths (`PAPER`, the one place that holds the path of the paper's reference copy;
  `DETECTOR_WORDS`), band edges, the specification's filter figures and the mismatch model (sigma, seeds, draws,
  percentiles), response procedures, the figure-file writer the checker reads.
