# Test inputs

`params_tt.json` and `channels_tt.csv` are hand-written test inputs with plausible values (gain 27 mV/fC, peaking 1.06 us, noise 0.3 mV rms, hysteresis 2.4 mV, LSB about 0.27 mV, code-32 thresholds spread about 2.8 mV rms around 13.5 mV). They are not simulation results. The `params_*` and `channels_*` files with other names are garbled copies that the loaders must refuse.
