# Planted logs of the full-scale benches (scripts/notch_fit.py)

Written in the format tb_notch_* and tb_stop print (SAMPLE1 / INFO code / SAMPLE2 lines; SAMPLE / PHASE lines), from
ideal four-tap FIRs y(n) = c0 x(n) + c1 x(n-1) + c2 x(n-2) + c3 x(n-3) (+ 1 uV of offset), values rounded to the
decks' six digits. Word 249: c = 0.25 (1, 1.890625 x 1.0002, 1 + 2e-4), c3 = 2e-5; word 108: c = 0.25 (1,
-0.3125 x 1.001, 1 + 1e-3), c3 = 5e-5. Tone amplitudes 1.0 and 0.5, three settling and eight fitted samples each.

| file | what is planted | expected |
|---|---|---|
| good_249.log, good_108.log | ideal modules (108: the shallower notch, 64 dB; 249 with the full-scale step at sample 5 as the decks, 108 at 3) | every notch row passes; the least depth is 108's in either order |
| residue_249.log | a tone residue of 2e-4 the coefficients do not describe | notch_depth_agree_db fails (21 dB) |
| theta_249.log | the tone's angle 1e-4 off the one c0..c2 give | error, no figures |
| early_249.log | the tone's samples cut at 12 (a transient that stopped early) | error, no figures |
| error_249.log | an ERROR line | error, no figures |
| stop_good.log | the Nyquist tone and the -1 V to +1 V step of an ideal module | fullscale_err_lsb and read_step_v pass |
| stop_bump.log | sample 9 off by 0.6 code of a | fullscale_err_lsb fails |
| stop_rise.log, stop_fall.log | one read step 0.1 V larger, rising / falling | read_step_v 2.1 V in either order |
| stop_late_good.log | the stop bench's sequence from sample 4 instead of 3 (x = 0 0 0 0, +1 +1 -1 +1 -1) of the ideal module: the base line and the fitted samples follow the first input sample | fullscale_err_lsb and read_step_v pass |
| stop_late_in.log, stop_late_past.log | sample 8 (Nyquist) off by 0.45 / 0.55 code of a | fullscale_err_lsb 0.47 passes / 0.57 fails |
| stop_late_short.log | cut after sample 6 (a transient that stopped early) | error, no figures |
