# hand-written test input for tests/test_datasheet.py

[[spec]]
name = "enc"
figure = "noise.enc_e"
about = "ENC at 1 us, 5 pA"

[[spec]]
name = "baseline_shift"
figure = "baseline.shift_mv"
about = "baseline change from 1 to 60 pA"

[[spec]]
name = "wake_baseline"
figure = "wake.settle_error_mv"
about = "baseline 20 us after PD falls"

[[spec]]
name = "false_hits"
figure = "wake.false_hits"
about = "HIT edges during the wake"

[[spec]]
name = "wake_hits"
figure = "wake.wake_hits"
about = "hits after the wake"

[[spec]]
name = "active_power"
figure = "power.active_mw"
about = "active power"

[[spec]]
name = "pd_current"
figure = "power.pd_ua"
about = "power-down current"

[[spec]]
name = "csa_phase_margin"
figure = "stability.csa_pm_deg"
about = "charge amplifier loop"

[[spec]]
name = "shaper1_phase_margin"
figure = "stability.shaper1_pm_deg"
about = "first shaper stage loop"

[[spec]]
name = "shaper2_phase_margin"
figure = "stability.shaper2_pm_deg"
about = "second shaper stage loop"

[[spec]]
name = "csa_open_loop_gain"
figure = "stability.csa_gain_db"
about = "charge amplifier open-loop gain"

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
about = "bias start-up"

[[spec]]
name = "poweron_settling"
figure = "poweron.poweron_us"
about = "power-on settling"

[[spec]]
name = "hits_1fc_mismatch"
figure = "count.hits"
about = "twenty 1 fC pulses in every mismatch sample"

[[spec]]
name = "model_agreement"
figure = "model.peak_error_pct"
about = "model peak against the transistors"

[[spec]]
name = "dispersion_after_trim"
figure = "trim.after_e"
about = "threshold spread after trim"

[[spec]]
name = "dispersion_after_trim_stretch"
figure = "trim.after_e"
about = "threshold spread after trim, stretch goal"
