#!/usr/bin/env python3
"""Trim bench: trip levels of one channel against TRIM, then the search in the model"""
import argparse
import json
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_wrdata  # noqa: E402
from model import channel, dac, search  # noqa: E402
import fit_model  # noqa: E402
import transfer  # noqa: E402

# Codes in sweep order, one falling ramp of VTHR each
CODES = (32, 31, 16, 15, 8, 4, 2, 1, 0)

# Window placement: the nominal LSB at VTHR and a half-width that covers the
# comparator offset of a mismatch sample. A trip outside the narrow windows
# is measured again over the wide ones.
NOMINAL_LSB_MV = 0.253
WINDOW_MV = 5.0
WIDE_WINDOW_MV = 24.0
RESET_MV = 40.0
RAMP_MV_PER_US = 0.25
MAX_STEP = "400n"
LEAKAGE = "60p"
PULSE_STEP_V = 0.04

# Trim search
TEST_CHARGE_FC = 0.5
PULSES = 32


def timeline(codes, centres_mv, half_width_mv):
    """Breakpoints (us, mV) of VTHR above the shaper output and (us, 0/1) of each trim bit.

    Each segment lifts VTHR RESET_MV above the shaper output so that HIT is
    low, changes the trim code there, and then lowers VTHR through the window
    around the expected trip. One test pulse at mid-code follows. Every
    breakpoint restarts the time step small, so a segment has only four.
    """
    vthr = [(0.0, RESET_MV)]
    bits = [[(0.0, 32 >> bit & 1)] for bit in range(dac.BITS)]
    windows = []
    now = 0.0
    for code, centre in zip(codes + (32,), centres_mv + (None,)):
        vthr += [(now + 0.3, RESET_MV), (now + 0.4, RESET_MV)]
        for bit in range(dac.BITS):
            level = code >> bit & 1
            if level != bits[bit][-1][1]:
                bits[bit] += [(now + 0.3, bits[bit][-1][1]), (now + 0.4, level)]
        if centre is None:
            break
        top, bottom = centre + half_width_mv, centre - half_width_mv
        start = now + 1.0
        stop = start + (top - bottom) / RAMP_MV_PER_US
        vthr += [(start, top), (stop, bottom)]
        windows.append((code, start * 1e-6, stop * 1e-6, top, bottom))
        now = stop
    pulse = now + 1.5
    return vthr, bits, windows, pulse, pulse + 2.5


def pwl_text(points, scale):
    return " ".join(f"{t:.6g}u {value * scale:.6g}" for t, value in points)


def write_deck(folder, half_width_mv, name):
    """Noise at the comparator input, then one transient of the whole channel."""
    centres = tuple(-(code - 32) * NOMINAL_LSB_MV for code in CODES)
    vthr, bits, windows, pulse, stop = timeline(CODES, centres, half_width_mv)
    supply = float(os.environ["SIGNOFF_VDD"])
    lines = [
        "* Mitpix trim transfer",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/design/channel.spice",
        f".param ileak={LEAKAGE}",
        f".include {ROOT}/benches/channel_env.inc",
        f"VTP tp_src 0 dc 0.1 ac 0 pwl(0 0.1 {pulse:.6g}u 0.1 {pulse + 0.005:.6g}u {0.1 + PULSE_STEP_V:.6g})",
        "Iac 0 in dc 0 ac 1",
        "VPD pd_src 0 0",
        "VRST rst_src 0 0",
        f"VRAMP ramp 0 pwl({pwl_text(vthr, 1e-3)})",
        # VTHR rides on the shaper output, so the windows need to cover only
        # the comparator and the DAC, never the offsets of the shaper stages
        "BTH vthr_src 0 V = v(xdut.sh2) + v(ramp)",
    ]
    lines += [f"VT{bit} trim{bit}_src 0 pwl({pwl_text(bits[bit], supply)})" for bit in range(dac.BITS)]
    lines += [
        ".control",
        "set num_threads=1",
        # noise first, so that its plots are noise1 and noise2
        "noise v(xdut.sh2) Iac dec 10 100 100meg",
        "setplot noise2",
        "let noise_v = onoise_total",
        f"print noise_v > {name}_noise.txt",
        # test charge per volt at TP: the response to TP over that to a current
        # at IN, the latter read at 100 kHz from the noise run
        "setplot noise1",
        "let from_in = onoise_spectrum[30]/inoise_spectrum[30]",
        'set from_in = "$&from_in"',
        "let check_frequency = frequency[30]",
        'set check_frequency = "$&check_frequency"',
        "alter @Iac[acmag] = 0",
        "alter @VTP[acmag] = 1",
        "ac lin 1 100k 100k",
        "let cinj_f = mag(v(xdut.sh2))/$from_in/(2*pi*100k)",
        "let check_frequency = $check_frequency",
        f"print cinj_f check_frequency > {name}_cinj.txt",
        "setplot const",
        "save v(hit) v(vthr) v(xdut.sh2) v(vbl) i(Vcal)",
        f"tran 20n {stop:.6g}u 0 {MAX_STEP}",
        f"wrdata {name}.data v(hit) v(vthr) v(xdut.sh2) v(vbl) i(Vcal)",
        ".endc",
        ".end",
    ]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, windows, pulse * 1e-6, stop * 1e-6


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", re.M)


def run_deck(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        raise RuntimeError(f"ngspice failed on {deck.name}, see {log}")
    if re.search(r"transient op", text, re.I):
        raise RuntimeError(f"{deck.name}: the operating point converged only by the transient fallback")


def read_printed(path, name):
    match = re.search(rf"{name}\s*=\s*(\S+)", Path(path).read_text())
    if not match:
        raise MeasureError(f"{path}: no {name}")
    return float(match.group(1))


def measure(folder, half_width_mv, name):
    """Trip offsets, baseline, test capacitance, gain and noise of this channel."""
    deck, windows, pulse, stop = write_deck(folder, half_width_mv, name)
    run_deck(folder, deck)
    times, (hit, vthr, shaper, vbl, calibration) = read_wrdata(folder / f"{name}.data", 5)
    supply = float(os.environ["SIGNOFF_VDD"])
    offsets = transfer.trip_offsets(times, hit, vthr, shaper, windows, supply)
    spare = -transfer.injected_charge(times, calibration, transfer.CAL_RAMP_END)
    cinj = read_printed(folder / f"{name}_cinj.txt", "cinj_f")
    if abs(read_printed(folder / f"{name}_cinj.txt", "check_frequency") / 1e5 - 1) > 1e-6:
        raise MeasureError("the test charge was not read at 100 kHz")
    height, before = transfer.pulse_height(times, shaper, (pulse - 1e-6, pulse), (pulse, stop))
    peak_time = max((v, t) for t, v in zip(times, shaper) if pulse <= t <= stop)[1] - pulse
    # the shaper output before the first step of VTHR, which couples into it
    baseline = transfer.mean_between(times, [s - v for s, v in zip(shaper, vbl)], 0.02e-6, 0.25e-6)
    return {
        "trip_offsets_mv": offsets,
        "baseline_mv": 1e3 * baseline,
        "peaking_us": 1e6 * peak_time,
        "cinj_ff": 1e15 * cinj,
        "spare_unit_ff": 1e15 * spare,
        "gain_mv_per_fc": 1e3 * height / (1e15 * cinj * PULSE_STEP_V),
        "noise_mv": 1e3 * read_printed(folder / f"{name}_noise.txt", "noise_v"),
    }


def transistor_threshold(folder):
    """Threshold at mid-code from the threshold bench's pulse search, on this channel."""
    deck = (ROOT / "benches" / "threshold.sp").read_text()
    common = (ROOT / "benches" / "common.inc").read_text()
    drives = common[common.index("* global threshold"):]
    environment = "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/design/channel.spice",
        f".include {ROOT}/benches/channel_env.inc",
        drives,
    ])
    counter = (ROOT / "benches" / "counter.inc").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    replaced = {
        ".include $ROOT/benches/common.inc": environment,
        ".include $ROOT/benches/counter.inc": counter,
        "foreach trim_code 32 0 63": "foreach trim_code 32",
        # 12 steps of bisection give 0.0005 fC, finer than the gap to be shown
        "repeat 9": "repeat 12",
        "/512": "/4096",
        "let threshold_code0_fc = $threshold_low": "",
        "let threshold_code63_fc = $threshold_high": "",
        "print threshold_fc threshold_code0_fc threshold_code63_fc": "print threshold_fc > threshold.txt",
    }
    for old_text, new_text in replaced.items():
        if old_text not in deck:
            raise RuntimeError(f"threshold bench has no line '{old_text}'")
        deck = deck.replace(old_text, new_text)
    path = folder / "threshold.sp"
    path.write_text(deck)
    run_deck(folder, path)
    match = re.search(r"threshold_fc\s*=\s*(\S+)", (folder / "threshold.txt").read_text())
    if not match:
        raise MeasureError("threshold check: no threshold_fc")
    return float(match.group(1))


def global_threshold_mv():
    """VTHR above VBL, as the benches hold it."""
    text = (ROOT / "benches" / "channel_env.inc").read_text()
    vthr = float(re.search(r"\.param vthr_level=(\S+)", text).group(1))
    vbl = float(re.search(r"\.param vbl_level=(\S+)", text).group(1))
    return 1e3 * (vthr - vbl)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="also find the mid-code threshold with the transistor pulse search")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    began = time.time()

    # measure the trip levels, over the wide windows if a trip falls outside
    try:
        figures = measure(folder, WINDOW_MV, "transfer")
    except MeasureError as error:
        print(f"trim: {error}; sweeping the wide windows", file=sys.stderr)
        figures = measure(folder, WIDE_WINDOW_MV, "transfer_wide")

    levels = channel.threshold_levels(global_threshold_mv(), figures["baseline_mv"],
                                      figures["trip_offsets_mv"])
    gain, noise = figures["gain_mv_per_fc"], figures["noise_mv"]

    # binary search in the model on the measured transfer
    count = channel.pulse_counter(levels, TEST_CHARGE_FC, gain, noise, PULSES, random.Random(seed))
    final, steps = search.trim_search(count, bits=dac.BITS, pulses=PULSES)
    before = channel.threshold_fc(dac.level(32, levels), gain) * channel.ELECTRONS_PER_FC
    after = channel.threshold_fc(dac.level(final, levels), gain) * channel.ELECTRONS_PER_FC
    carries = dac.carry_errors(levels)
    lsb = (levels[32] - levels[0]) / 32

    record = {
        "seed": seed, "baseline_mv": figures["baseline_mv"],
        "levels_mv": {str(code): levels[code] for code in sorted(levels)},
        "trip_offsets_mv": {str(code): value for code, value in sorted(figures["trip_offsets_mv"].items())},
        "gain_mv_per_fc": gain, "noise_mv": noise, "cinj_ff": figures["cinj_ff"],
        "spare_unit_ff": figures["spare_unit_ff"],
        "code_before": 32, "threshold_before_e": before,
        "final_code": final, "threshold_after_e": after,
        "search": steps,
    }
    (folder / "trim.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"before_e = {before:.2f}")
    print(f"after_e = {after:.2f}")
    print(f"final_code = {final}")
    print(f"at_code_limit = {int(final in (0, (1 << dac.BITS) - 1))}")
    print(f"lsb_mv = {lsb:.4f}")
    print(f"dac_min_step_lsb = {channel.min_step_lsb(levels):.3f}")
    print(f"carry_error_lsb = {max(abs(e) for e in carries.values()) / abs(lsb):.3f}")
    print(f"gain_mv_per_fc = {gain:.3f}")
    print(f"noise_e = {noise / gain * channel.ELECTRONS_PER_FC:.1f}")
    print(f"cinj_ff = {figures['cinj_ff']:.3f}")
    print(f"spare_unit_ff = {figures['spare_unit_ff']:.3f}")
    if options.check:
        hysteresis, rise, fall, trip_level = fit_model.comparator(folder)
        dynamic = 1e3 * fit_model.dynamic_offset(folder, figures["peaking_us"], trip_level)
        before = channel.threshold_fc(dac.level(32, levels), gain, dynamic) * channel.ELECTRONS_PER_FC
        record["dynamic_offset_mv"] = dynamic
        print(f"dynamic_offset_mv = {dynamic:.4f}")
        transistor = transistor_threshold(folder) * channel.ELECTRONS_PER_FC
        lsb_e = abs(lsb) / gain * channel.ELECTRONS_PER_FC
        record.update({"transistor_threshold_e": transistor, "model_gap_e": before - transistor})
        (folder / "trim.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"transistor_threshold_e = {transistor:.2f}")
        print(f"model_gap_e = {abs(before - transistor):.2f}")
        print(f"model_gap_lsb = {abs(before - transistor) / lsb_e:.3f}")
        print(f"model_gap_signed_e = {before - transistor:.2f}")
    print(f"seconds = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
