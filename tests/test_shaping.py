"""Tests of the channel model's equations and fits."""
import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
from model import shaping  # noqa: E402
import model_data  # noqa: E402

FREQS = np.logspace(4, 7, 61)


def test_fit_recovers_a_known_response():
    tau1, tau2, gain = 0.5e-6, 0.1e-6, 4e7
    s = 2j * np.pi * FREQS
    response = gain / ((1 + s * tau1) * (1 + s * tau2))
    fit = shaping.fit_all_pole(FREQS, response, 2)
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert shaping.time_constants(fit["coefficients"])["tau"] == pytest.approx([tau1, tau2], rel=1e-6)


def test_best_fit_picks_a_stable_order():
    s = 2j * np.pi * FREQS
    response = 1.0 / ((1 + s * 0.3e-6) * (1 + s * 0.2e-6 + (s * 0.25e-6) ** 2))
    fit = shaping.best_fit(FREQS, response)
    assert fit["residual"] < 1e-3
    assert np.all(shaping.poles(fit["coefficients"]).real < 0)


def test_fit_refuses_bad_data():
    with pytest.raises(ValueError):
        shaping.fit_all_pole(FREQS[:3], np.ones(3), 2)
    bad = np.ones_like(FREQS, dtype=complex)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        shaping.fit_all_pole(FREQS, bad, 2)


def test_cr_rc_peak_in_closed_form():
    # two equal poles: h(t) = K t/tau^2 exp(-t/tau), peak K/(e tau) at t = tau
    tau, gain = 0.5e-6, 2e7
    front = {"gain": gain, "coefficients": [tau, 0.0]}
    shaper = {"gain": 1.0, "coefficients": [tau * 1.0001]}
    peak, when = shaping.pulse_peak(1e-15, front, shaper)
    # first stage alone has one pole at tau; with the second, two near-equal poles
    assert when == pytest.approx(tau, rel=0.01)
    assert peak == pytest.approx(1e-15 * gain / (math.e * tau), rel=0.01)


def test_impulse_response_of_one_pole():
    times = np.array([0.0, 1e-6, 2e-6])
    response = shaping.impulse_response(times, 1.0, [-1e6])
    assert response == pytest.approx(1e6 * np.exp(-1e6 * times))


def test_right_half_plane_pole_fails():
    with pytest.raises(ValueError):
        shaping.impulse_response([0.0, 1e-6], 1.0, [1e6])


def test_noise_of_a_flat_density_through_unity():
    freqs = np.linspace(0, 1e6, 1001)
    front = np.full_like(freqs, 1e-7)
    shaper = {"gain": 1.0, "coefficients": [0.0]}
    assert shaping.output_noise(freqs, front, np.zeros_like(freqs), shaper) == pytest.approx(1e-4)


def test_enc_in_electrons():
    assert shaping.enc(1e-3, 20e-3) == pytest.approx(312.08, rel=1e-4)


def test_baseline_shift_through_the_dc_gain():
    assert shaping.baseline_shift(0.900, 0.9026, {"gain": 0.5}) == pytest.approx(1.3e-3)


def record(seed, gap):
    levels = {str(code): 5.0 + 0.3 * code for code in (0, 1, 2, 4, 8, 15, 16, 31, 32)}
    return {"seed": seed, "levels_mv": levels, "model_gap_e": gap}


def test_parameters_come_from_the_model_run():
    model = {"corner": "tt", "predicted_peak_mv": 20.0, "peaking_us": 1.0, "noise_mv": 0.3,
             "params": {"hysteresis_mv": 2.5, "delay_rise_us": 0.05, "delay_fall_us": 0.08,
                        "dynamic_offset_mv": 0.14}}
    params = model_data.parameters(model, "run")
    assert params["gain_mv_per_fc"] == 20.0 and params["dynamic_offset_mv"] == 0.14
    del model["params"]["hysteresis_mv"]
    with pytest.raises(KeyError):
        model_data.parameters(model, "run")


def test_channel_rows_need_every_code():
    rows = model_data.channel_rows([record(3, 0.0)])
    assert rows[0][0] == 3 and rows[0][-1] == "14.6000"
    broken = record(4, 0.0)
    del broken["levels_mv"]["15"]
    with pytest.raises(ValueError):
        model_data.channel_rows([broken])


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_data.samples(tmp_path)
    with pytest.raises(FileNotFoundError):
        model_data.load(tmp_path / "model.json")
