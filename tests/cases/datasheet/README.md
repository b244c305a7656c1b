# Datasheet test inputs

Every file below this folder is a hand-written test input for `tests/test_datasheet.py`, not a simulation result. `runs/mitpix` and `runs/core` are two small sign-off run folders in the layout that `signoff run` leaves, with the per-run files of the noise, threshold, baseline and wake benches and of the trim and model benches. `mitpix.toml`, `core.toml` and `pending` stand for the configurations and the pending list of those runs.

Their numbers are chosen so that the tests know the answers. The 1 fC pulse is a triangle 24 mV high at tt, the test capacitance is 25 fF and the threshold 0.5 fC. The baseline moves 2.5 mV from 1 to 60 pA at tt. In the wake trace PD falls at 100 us, RST 5 us later and HIT first rises 40.5 us after PD. The thresholds before trim spread by 141.4 e- rms and after trim by 70.7 e- rms, one LSB of the transfer without mismatch is 0.25 mV with a step of 1.4 LSB from code 15 to 16, two samples end at a code limit, and the model at tt is 2.339 % above the transistors. The second mismatch sample of `hits_1fc_mismatch` counts 19.
