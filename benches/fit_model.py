#!/usr/bin/env python3
"""Model bench: fit the channel model to block runs and compare its 1 fC peak with the transistors"""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_wrdata  # noqa: E402
from model import shaping  # noqa: E402
import transfer  # noqa: E402

FIT_BAND = (1e4, 1e7)
NOISE_SWEEP = "dec 20 100 100meg"
PULSE_STEP_V = 0.04
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)


def includes():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def channel_deck(title, leakage, tp_source, control):
    """The whole channel with its detector, as the charge benches drive it."""
    common = (ROOT / "benches" / "common.inc").read_text()
    drives = common[common.index("* global threshold"):]
    return "\n".join([f"* {title}", *includes(), f".include {ROOT}/design/channel.spice",
                      f".param ileak={leakage}", f".include {ROOT}/benches/channel_env.inc", drives,
                      tp_source, "VPD pd_src 0 0", "VRST rst_src 0 0", *control, ".end", ""])


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    output_text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(output_text):
        raise RuntimeError(f"ngspice failed on {deck.name}, see {log}")
    if re.search(r"transient op", output_text, re.I):
        raise RuntimeError(f"{deck.name}: the operating point converged only by the transient fallback")
    return output_text


def printed(text, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise MeasureError(f"no {name} in the run log")
    return float(match.group(1))


def read_complex(path):
    """wrdata of frequency against one complex vector: freq, real, (freq), imag."""
    freqs, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}: expected frequency, real and imaginary parts")
        freqs.append(float(fields[0]))
        values.append(complex(float(fields[1]), float(fields[2])))
    if len(freqs) < 4:
        raise MeasureError(f"{path}: too few points")
    return np.array(freqs), np.array(values)


def front_end(folder):
    """Charge amplifier, copy and first stage in the channel: AC, noise and levels at SH1."""
    control = [
        "Iac 0 in dc 0 ac 1",
        "Rshot in shot_ac {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}",
        "Cshot shot_ac 0 1",
        ".control", "set num_threads=1", "set wr_singlescale",
        # noise first, so that its plots are noise1 and noise2
        f"noise v(xdut.sh1) Iac {NOISE_SWEEP}",
        "setplot noise1", "wrdata front_noise.data onoise_spectrum",
        "setplot const",
        "ac dec 20 1k 100meg",
        "wrdata front_ac.data v(xdut.sh1)",
        "let from_in = mag(v(xdut.sh1)[40])",
        'set from_in = "$&from_in"',
        "setplot const",
        # test charge per volt at TP: the response to TP over that to a current at IN
        "alter @Iac[acmag] = 0", "alter @VTP[acmag] = 1",
        "ac dec 20 1k 100meg",
        "let to_tp = mag(v(xdut.sh1))",
        "let cinj_f = to_tp[40]/$from_in/(2*pi*real(frequency[40]))",
        "let check_frequency = real(frequency[40])", "print cinj_f check_frequency",
        "setplot const",
        "alter Ileak dc = 1p", "op", "let level_low = v(xdut.sh1)", "print level_low",
        "alter Ileak dc = 60p", "op", "let level_high = v(xdut.sh1)", "print level_high",
        ".endc",
    ]
    text = run(folder, "front", channel_deck("Mitpix model: front end", "5p", "VTP tp_src 0 dc 0.1 ac 0", control))
    if abs(printed(text, "check_frequency") / 1e5 - 1) > 1e-6:
        raise MeasureError("the test charge was not read at 100 kHz")
    return printed(text, "level_low"), printed(text, "level_high"), printed(text, "cinj_f")


def second_stage(folder, input_level):
    """Second shaper stage alone, driven at its input, loaded by the comparator."""
    lines = [
        "* Mitpix model: second shaper stage", *includes(),
        "VDD vdd 0 {vdd}", "VPD pd 0 0", "VRST rst 0 0", "VTH vthr 0 0.95",
        "VT0 trim0 0 0", "VT1 trim1 0 0", "VT2 trim2 0 0", "VT3 trim3 0 0", "VT4 trim4 0 0",
        "VT5 trim5 0 {vdd}",
        f"VIN sh1 0 dc {input_level:.9g} ac 1",
        "xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias",
        "xshaper2 vdd 0 sh1 sh2 ish2 shaper2",
        "xcomparator vdd 0 sh2 vthr hit ta tb icmp pd rst comparator",
        "xtrim vdd 0 idac trim0 trim1 trim2 trim3 trim4 trim5 ta tb trim_dac",
        # bias lines of the front end, loaded as the front end loads them
        "Rcsa icsa 0 1meg", "Rcas icas 0 1meg", "Rsh1 ish1 0 1meg", "Raon iaon 0 1meg",
        "Chit hit 0 5f",
        ".control", "set num_threads=1", "set wr_singlescale",
        "ac dec 20 1k 100meg",
        "wrdata shaper_ac.data v(sh2)",
        f"noise v(sh2) VIN {NOISE_SWEEP}",
        "setplot noise1", "wrdata shaper_noise.data onoise_spectrum",
        ".endc", ".end", "",
    ]
    run(folder, "shaper", "\n".join(lines))


def comparator(folder):
    """Comparator with its DAC at mid-code: hysteresis from slow ramps, delays from 10 mV steps."""
    counter = (ROOT / "benches" / "counter.inc").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    ramp = ("pwl(0 0.89 2u 0.89 82u 0.91 87u 0.91 167u 0.89 170u 0.89 170.005u 0.91 "
            "175u 0.91 175.005u 0.89 180u 0.89)")
    lines = [
        "* Mitpix model: comparator", *includes(),
        "VDD vdd 0 {vdd}", "VPD pd 0 0", "VRST rst 0 0",
        "VTHS vthr_src 0 0.9", "RVTH vthr_src vthr 1k",
        "VT0 trim0 0 0", "VT1 trim1 0 0", "VT2 trim2 0 0", "VT3 trim3 0 0", "VT4 trim4 0 0",
        "VT5 trim5 0 {vdd}",
        f"VIN inp 0 {ramp}",
        "xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias",
        "xcomparator vdd 0 inp vthr hit ta tb icmp pd rst comparator",
        "xtrim vdd 0 idac trim0 trim1 trim2 trim3 trim4 trim5 ta tb trim_dac",
        "Rcsa icsa 0 1meg", "Rcas icas 0 1meg", "Rsh1 ish1 0 1meg", "Rsh2 ish2 0 1meg", "Raon iaon 0 1meg",
        counter,
        ".control", "set num_threads=1",
        "save v(hit) v(inp)", "tran 5n 180u 0 50n",
        "wrdata comparator.data v(hit) v(inp)",
        ".endc", ".end", "",
    ]
    run(folder, "comparator", "\n".join(lines))
    times, (hit, inp) = read_wrdata(folder / "comparator.data", 2)
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    rise = transfer.measure_crossing(times, hit, level, 2e-6, 84e-6, rising=True)
    fall = transfer.measure_crossing(times, hit, level, 87e-6, 169e-6, rising=False)
    hysteresis = transfer.interpolate(times, inp, rise) - transfer.interpolate(times, inp, fall)
    step_rise = transfer.measure_crossing(times, hit, level, 170e-6, 175e-6, rising=True) - 170e-6
    step_fall = transfer.measure_crossing(times, hit, level, 175e-6, 180e-6, rising=False) - 175e-6
    return hysteresis, step_rise, step_fall, transfer.interpolate(times, inp, rise)


def shaped_pulse(peaking_us, start_us, points=121, span=6.0):
    """Unit CR-RC2 pulse (t/tp)^2 exp(2 (1 - t/tp)) as PWL pairs of a B-source."""
    pairs = [f"0, 0", f"{start_us * 1e-6:.6g}, 0"]
    for k in range(1, points):
        t = span * peaking_us * k / (points - 1)
        x = t / peaking_us
        pairs.append(f"{(start_us + t) * 1e-6:.6g}, {x * x * math.exp(2 * (1 - x)):.6g}")
    return ", ".join(pairs)


def dynamic_offset(folder, peaking_us, trip_level, name="comparator_pulse"):
    """Pulse height above the DC trip that just trips the comparator, for a shaped pulse.

    The pulse rides on a baseline 14 mV below VTHR, as in the channel, and its
    height is bisected over 12 steps from 5 to 30 mV.
    """
    counter = (ROOT / "benches" / "counter.inc").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    baseline = 0.9 - 14e-3
    lines = [
        "* Mitpix model: comparator against a shaped pulse", *includes(),
        "VDD vdd 0 {vdd}", "VPD pd 0 0", "VRST rst 0 0",
        "VTHS vthr_src 0 0.9", "RVTH vthr_src vthr 1k",
        "VT0 trim0 0 0", "VT1 trim1 0 0", "VT2 trim2 0 0", "VT3 trim3 0 0", "VT4 trim4 0 0",
        "VT5 trim5 0 {vdd}",
        "VAMP amp 0 0",
        f"BIN inp 0 V = {baseline:.6g} + v(amp) * pwl(time, {shaped_pulse(peaking_us, 1.0)})",
        "xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias",
        "xcomparator vdd 0 inp vthr hit ta tb icmp pd rst comparator",
        "xtrim vdd 0 idac trim0 trim1 trim2 trim3 trim4 trim5 ta tb trim_dac",
        "Rcsa icsa 0 1meg", "Rcas icas 0 1meg", "Rsh1 ish1 0 1meg", "Rsh2 ish2 0 1meg", "Raon iaon 0 1meg",
        counter,
        ".control", "set num_threads=1", "save v(hit)",
        "set low = 5e-3", "set high = 30e-3",
        "repeat 12",
        "  let middle = ($low + $high)/2",
        '  set middle = "$&middle"',
        "  alter VAMP dc = $middle",
        "  tran 5n 9u 0 20n",
        "  let hit_peak = -1",
        "  meas tran hit_peak max v(hit) from=0.5u to=9u",
        "  if hit_peak lt 0",
        "    quit 1",
        "  end",
        f"  if hit_peak gt {float(os.environ['SIGNOFF_VDD']) / 2:.6g}",
        "    set high = $middle",
        "  else",
        "    set low = $middle",
        "  end",
        "end",
        "let pulse_height = ($low + $high)/2",
        "print pulse_height",
        ".endc", ".end", "",
    ]
    text = run(folder, name, "\n".join(lines))
    height = printed(text, "pulse_height")
    if height < 5.1e-3 or height > 29.9e-3:
        raise MeasureError(f"the pulse threshold of the comparator sits at a search limit ({height:g} V)")
    return baseline + height - trip_level


def transistor_pulse(folder, cinj):
    """Whole channel, one test pulse: its charge from the channel's own test capacitance, its peak at the comparator input.

    The spare unit of the bench environment is integrated too, and only printed.
    """
    pulse_time = 2e-6
    tp = f"VTP tp_src 0 pwl(0 0.1 2u 0.1 2.005u {0.1 + PULSE_STEP_V:.6g})"
    control = [".control", "set num_threads=1",
               "save v(xdut.sh2) i(Vcal)", "tran 5n 8u 0 20n",
               "wrdata pulse.data v(xdut.sh2) i(Vcal)", ".endc"]
    run(folder, "pulse", channel_deck("Mitpix model: whole channel pulse", "5p", tp, control))
    times, (shaper, calibration) = read_wrdata(folder / "pulse.data", 2)
    spare = -transfer.injected_charge(times, calibration, transfer.CAL_RAMP_END)
    height, baseline = transfer.pulse_height(times, shaper, (1e-6, pulse_time), (pulse_time, 8e-6))
    charge = cinj * PULSE_STEP_V
    return times, shaper, baseline, height, charge, spare


def band(freqs, values):
    keep = (freqs >= FIT_BAND[0]) & (freqs <= FIT_BAND[1])
    return freqs[keep], values[keep]


def read_density(path):
    times, (values,) = read_wrdata(path, 1)
    return np.array(times), np.array(values)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    began = time.time()

    # block runs
    level_low, level_high, cinj = front_end(folder)
    hysteresis, delay_rise, delay_fall, trip_level = comparator(folder)
    second_stage(folder, level_low)
    times, shaper_trace, baseline, height, charge, spare = transistor_pulse(folder, cinj)

    # fit each stage
    front = shaping.best_fit(*band(*read_complex(folder / "front_ac.data")))
    shaper = shaping.best_fit(*band(*read_complex(folder / "shaper_ac.data")))

    # predict the 1 fC pulse and its noise
    peak, peak_time = shaping.pulse_peak(1e-15, front, shaper)
    dynamic = dynamic_offset(folder, 1e6 * peak_time, trip_level)
    freqs, front_noise = read_density(folder / "front_noise.data")
    shaper_freqs, shaper_noise = read_density(folder / "shaper_noise.data")
    if len(freqs) != len(shaper_freqs) or np.any(np.abs(freqs / shaper_freqs - 1) > 1e-6):
        raise MeasureError("the two noise runs do not share their frequencies")
    noise = shaping.output_noise(freqs, front_noise, shaper_noise, shaper)
    transistor = height / (charge / 1e-15)
    error_pct = 100 * (peak - transistor) / transistor

    model_times = np.linspace(0, 6e-6, 601)
    model_pulse = shaping.channel_pulse(model_times, 1e-15, front, shaper)
    params = {
        "front_gain_ohm": front["gain"], "front_coefficients": front["coefficients"],
        "front_time_constants": shaping.time_constants(front["coefficients"]),
        "shaper_gain": shaper["gain"], "shaper_coefficients": shaper["coefficients"],
        "shaper_time_constants": shaping.time_constants(shaper["coefficients"]),
        "hysteresis_mv": 1e3 * hysteresis, "delay_rise_us": 1e6 * delay_rise,
        "delay_fall_us": 1e6 * delay_fall, "dynamic_offset_mv": 1e3 * dynamic,
        "front_fit_residual": front["residual"], "shaper_fit_residual": shaper["residual"],
        "cinj_ff": 1e15 * cinj, "spare_unit_ff": 1e15 * spare,
    }
    record = {
        "corner": corner, "params": params,
        "predicted_peak_mv": 1e3 * peak, "transistor_peak_mv": 1e3 * transistor,
        "peak_error_pct": error_pct, "peaking_us": 1e6 * peak_time,
        "noise_mv": 1e3 * noise, "enc_e": shaping.enc(noise, peak),
        "baseline_shift_mv": 1e3 * shaping.baseline_shift(level_low, level_high, shaper),
        "pulse": {
            "t_us": [round(1e6 * t, 4) for t in model_times],
            "model_mv": [round(1e3 * v, 5) for v in model_pulse],
            "transistor_mv": [round(1e3 * np.interp(t + 2e-6, times, shaper_trace) - 1e3 * baseline, 5)
                              / (charge / 1e-15) for t in model_times],
        },
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"predicted_peak_mv = {1e3 * peak:.4f}")
    print(f"transistor_peak_mv = {1e3 * transistor:.4f}")
    print(f"peak_error_pct = {abs(error_pct):.3f}")
    print(f"peak_error_signed_pct = {error_pct:.3f}")
    print(f"model_peaking_us = {1e6 * peak_time:.4f}")
    print(f"model_enc_e = {record['enc_e']:.2f}")
    print(f"model_baseline_shift_mv = {record['baseline_shift_mv']:.4f}")
    print(f"hysteresis_mv = {1e3 * hysteresis:.3f}")
    print(f"delay_rise_us = {1e6 * delay_rise:.4f}")
    print(f"delay_fall_us = {1e6 * delay_fall:.4f}")
    print(f"dynamic_offset_mv = {1e3 * dynamic:.4f}")
    print(f"fit_residual_pct = {100 * max(front['residual'], shaper['residual']):.2f}")
    print(f"cinj_ff = {1e15 * cinj:.3f}")
    print(f"spare_unit_ff = {1e15 * spare:.3f}")
    print(f"seconds = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
