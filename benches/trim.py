#!/usr/bin/env python3
"""Trim bench: trip levels of one channel against TRIM, then the search in the model"""
import argparse
import json
import os
import random
import re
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

# Trip search. A fast pass at codes 32 and 0 places the windows, and a slow
# pass through narrow windows measures every code. The slow ramp keeps the
# comparator delay to about 0.03 mV of trip shift, and a 100 ns step keeps the
# trip of each code within about 0.01 mV of its neighbours'. The fast ramp
# trips about 0.3 mV late, which the narrow windows are moved by. Where a
# trip misses its narrow window, every code is placed by a fast ramp of its
# own, and the slow pass is repeated there, over wide windows if need be.
NOMINAL_LSB_MV = 0.253
COARSE_CODES = (32, 0)
COARSE_WINDOW_MV = 5.0
COARSE_WIDE_WINDOW_MV = 24.0
COARSE_RAMP_MV_PER_US = 2.0
COARSE_LAG_MV = 0.3
FINE_WINDOW_MV = 0.75
FINE_WIDE_WINDOW_MV = 3.0
FINE_RAMP_MV_PER_US = 0.25
RESET_MV = 40.0
MAX_STEP = "100n"
LEAKAGE = "60p"

# Gain pulse: a triangle of current into IN carrying exactly 1 fC
PULSE_START_US = 1.0
PULSE_PEAK_A = 100e-9
PULSE_BASE_S = 20e-9
PULSE_CHARGE_FC = 1e15 * 0.5 * PULSE_PEAK_A * PULSE_BASE_S
PULSE_STOP_US = 5.0

# Levels that the comparator block must share with the channel, in volts
SHARED_NODES = ("icmp", "idac", "ta", "tb")
SHARED_TOLERANCE_V = 1e-6

# Trim search
TEST_CHARGE_FC = 0.5
PULSES = 32


def timeline(codes, centres_mv, half_width_mv, rate_mv_per_us):
    """Breakpoints (us, mV) of VTHR above the comparator input and (us, 0/1) of each trim bit.

    Each segment lifts VTHR RESET_MV above the input so that HIT is low,
    changes the trim code there, and then lowers VTHR through the window
    around the expected trip. Every breakpoint restarts the time step small,
    so a segment has only four.
    """
    vthr = [(0.0, RESET_MV)]
    bits = [[(0.0, 32 >> bit & 1)] for bit in range(dac.BITS)]
    windows = []
    now = 0.0
    for code, centre in zip(codes, centres_mv):
        vthr += [(now + 0.3, RESET_MV), (now + 0.4, RESET_MV)]
        for bit in range(dac.BITS):
            level = code >> bit & 1
            if level != bits[bit][-1][1]:
                bits[bit] += [(now + 0.3, bits[bit][-1][1]), (now + 0.4, level)]
        top, bottom = centre + half_width_mv, centre - half_width_mv
        start = now + 1.0
        stop = start + (top - bottom) / rate_mv_per_us
        vthr += [(start, top), (stop, bottom)]
        windows.append((code, start * 1e-6, stop * 1e-6, top, bottom))
        now = stop
    return vthr, bits, windows, now + 0.5


def fine_centres(coarse):
    """Expected trip of every code, on the line through the coarse trips at 32 and 0."""
    return tuple(COARSE_LAG_MV + coarse[32] + (32 - code) / 32 * (coarse[0] - coarse[32])
                 for code in CODES)


def pwl_text(points, scale):
    return " ".join(f"{t:.6g}u {value * scale:.6g}" for t, value in points)


def run_deck(folder, name, text):
    """Run one deck through the model bench's runner, which refuses errors and the transient fallback."""
    began = time.time()
    fit_model.run(folder, name, text)
    print(f"trim: {name}.sp took {time.time() - began:.1f} s", file=sys.stderr)


def read_printed(path, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", Path(path).read_text(), re.M)
    if not match:
        raise MeasureError(f"{path}: no {name}")
    return float(match.group(1))


def front_end(folder):
    """Operating point, gain for 1 fC and output noise of the whole channel."""
    rise, top = PULSE_START_US * 1e-6, PULSE_START_US * 1e-6 + PULSE_BASE_S / 2
    probes = " ".join(f"v(xdut.xbody.{node})" for node in SHARED_NODES)
    control = [
        "Iac 0 in dc 0 ac 1",
        f"Iq 0 in pwl(0 0 {rise:.6g} 0 {top:.6g} {PULSE_PEAK_A:.6g} {rise + PULSE_BASE_S:.6g} 0)",
        ".control", "set num_threads=1",
        f"save v(xdut.sh2) v(vbl) {probes}",
        f"tran 10n {PULSE_STOP_US:.6g}u 0 50n",
        "wrdata front_end.data v(xdut.sh2) v(vbl)",
        # the first point of the transient is the operating point
        "let sh2_level = v(xdut.sh2)[0]",
        *[f"let {node}_level = v(xdut.xbody.{node})[0]" for node in SHARED_NODES],
        "print sh2_level " + " ".join(f"{node}_level" for node in SHARED_NODES) + " > front_end_levels.txt",
        # the save list would leave the noise run no vectors
        "delete all",
        "noise v(xdut.sh2) Iac dec 10 100 100meg",
        "setplot noise2",
        "let noise_v = onoise_total",
        "print noise_v > front_end_noise.txt",
        ".endc",
    ]
    run_deck(folder, "front_end", fit_model.channel_deck(
        "Mitpix trim: channel operating point, gain and noise", LEAKAGE, "VTP tp_src 0 0.1", control))

    times, (shaper, vbl) = read_wrdata(folder / "front_end.data", 2)
    pulse, stop = PULSE_START_US * 1e-6, PULSE_STOP_US * 1e-6
    height, before = transfer.pulse_height(times, shaper, (0.2e-6, pulse), (pulse, stop))
    peak_time = max((v, t) for t, v in zip(times, shaper) if pulse <= t <= stop)[1] - pulse
    baseline = transfer.mean_between(times, [s - v for s, v in zip(shaper, vbl)], 0.2e-6, pulse)
    levels_file = folder / "front_end_levels.txt"
    return {
        "sh2_level_v": read_printed(levels_file, "sh2_level"),
        "shared_v": {node: read_printed(levels_file, f"{node}_level") for node in SHARED_NODES},
        "baseline_mv": 1e3 * baseline,
        "peaking_us": 1e6 * peak_time,
        "gain_mv_per_fc": 1e3 * height / PULSE_CHARGE_FC,
        "noise_mv": 1e3 * read_printed(folder / "front_end_noise.txt", "noise_v"),
    }


def comparator_deck(codes, centres, half_width_mv, rate_mv_per_us, sh2_level, name):
    """Bias, comparator and DAC of the channel, their input driven through VTHR-relative ramps.

    The three blocks come first in the channel body, right after the spare
    test unit of the bench environment, so with the same seed they draw the
    same mismatch here as in the channel. The operating point at the
    channel's own input level shows it.
    """
    ramp, bits, windows, stop = timeline(codes, centres, half_width_mv, rate_mv_per_us)
    supply = float(os.environ["SIGNOFF_VDD"])
    vthr = held_levels()["vthr_level"]
    inputs = [(time, vthr - value * 1e-3) for time, value in ramp]
    lines = [
        "* Mitpix trim: comparator and DAC transfer", *fit_model.includes(),
        "VDD vdd 0 {vdd}", "VPD pd_src 0 0", "RPD pd_src pd 1k", "VRST rst_src 0 0", "RRST rst_src rst 1k",
        f"VTHS vthr_src 0 {vthr:.9g}", "RVTH vthr_src vthr 1k",
        f"VIN inp_src 0 dc {sh2_level:.9g} pwl({pwl_text(inputs, 1)})", "RIN inp_src inp 1k",
        # the spare test unit of the bench environment comes before the channel there
        "Vcal cal_src 0 0", "xcal cal_src 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4",
        "xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias",
        "xcomparator vdd 0 inp vthr hit ta tb icmp pd rst comparator",
        "xtrim vdd 0 idac trim0 trim1 trim2 trim3 trim4 trim5 ta tb trim_dac",
        "Cw_icmp icmp 0 8f", "Cw_idac idac 0 8f", "Cw_sh2 inp 0 8f", "Cw_ta ta 0 5f", "Cw_tb tb 0 5f",
        "Rcsa icsa 0 1meg", "Rcas icas 0 1meg", "Rsh1 ish1 0 1meg", "Rsh2 ish2 0 1meg", "Raon iaon 0 1meg",
        "Chit hit 0 5f",
    ]
    lines += [f"VT{bit} trim{bit}_src 0 pwl({pwl_text(bits[bit], supply)})" for bit in range(dac.BITS)]
    lines += [f"RT{bit} trim{bit}_src trim{bit} 1k" for bit in range(dac.BITS)]
    lines += [
        ".control", "set num_threads=1",
        "op",
        *[f"let {node}_level = v({node})" for node in SHARED_NODES],
        "print " + " ".join(f"{node}_level" for node in SHARED_NODES) + f" > {name}_levels.txt",
        "save v(hit) v(vthr) v(inp)",
        f"tran 20n {stop:.6g}u 0 {MAX_STEP}",
        f"wrdata {name}.data v(hit) v(vthr) v(inp)",
        ".endc", ".end", "",
    ]
    return "\n".join(lines), windows


def trip_pass(folder, codes, centres, half_width_mv, rate_mv_per_us, front, name):
    """Trip offsets of one pass, VTHR less the comparator input where HIT rises."""
    text, windows = comparator_deck(codes, centres, half_width_mv, rate_mv_per_us,
                                    front["sh2_level_v"], name)
    run_deck(folder, name, text)
    for node in SHARED_NODES:
        level = read_printed(folder / f"{name}_levels.txt", f"{node}_level")
        if abs(level - front["shared_v"][node]) > SHARED_TOLERANCE_V:
            raise RuntimeError(f"{node} is {level:.6f} V in the comparator block and "
                               f"{front['shared_v'][node]:.6f} V in the channel, so the block "
                               "does not carry the channel's mismatch")
    times, (hit, vthr, inp) = read_wrdata(folder / f"{name}.data", 3)
    supply = float(os.environ["SIGNOFF_VDD"])
    return transfer.trip_offsets(times, hit, vthr, inp, windows, supply)


def trip_levels(folder, front):
    """Trip offsets of the comparator against TRIM, from a fast and a slow pass."""
    def nominal(codes):
        return tuple(-(code - 32) * NOMINAL_LSB_MV for code in codes)

    try:
        coarse = trip_pass(folder, COARSE_CODES, nominal(COARSE_CODES), COARSE_WINDOW_MV,
                           COARSE_RAMP_MV_PER_US, front, "coarse")
    except MeasureError as error:
        print(f"trim: {error}; sweeping the wide windows", file=sys.stderr)
        coarse = trip_pass(folder, COARSE_CODES, nominal(COARSE_CODES), COARSE_WIDE_WINDOW_MV,
                           COARSE_RAMP_MV_PER_US, front, "coarse_wide")
    try:
        return trip_pass(folder, CODES, fine_centres(coarse), FINE_WINDOW_MV, FINE_RAMP_MV_PER_US,
                         front, "transfer")
    except MeasureError as error:
        print(f"trim: {error}; placing every code by a fast ramp of its own", file=sys.stderr)

    # A transfer far from a line (a bit of the wrong sign) needs every code placed alone
    every = trip_pass(folder, CODES, nominal(CODES), COARSE_WIDE_WINDOW_MV, COARSE_RAMP_MV_PER_US,
                      front, "coarse_every")
    centres = tuple(COARSE_LAG_MV + every[code] for code in CODES)
    try:
        return trip_pass(folder, CODES, centres, FINE_WINDOW_MV, FINE_RAMP_MV_PER_US, front,
                         "transfer_placed")
    except MeasureError as error:
        print(f"trim: {error}; sweeping the wide windows", file=sys.stderr)
        return trip_pass(folder, CODES, centres, FINE_WIDE_WINDOW_MV, FINE_RAMP_MV_PER_US, front,
                         "transfer_wide")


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
    run_deck(folder, "threshold", deck)
    match = re.search(r"threshold_fc\s*=\s*(\S+)", (folder / "threshold.txt").read_text())
    if not match:
        raise MeasureError("threshold check: no threshold_fc")
    return float(match.group(1))


def held_levels():
    """VTHR and VBL as the benches hold them, in volts."""
    text = (ROOT / "benches" / "channel_env.inc").read_text()
    levels = {}
    for name in ("vthr_level", "vbl_level"):
        match = re.search(rf"^\.param {name}=(\S+)", text, re.M)
        if not match:
            raise MeasureError(f"channel_env.inc holds no {name}")
        levels[name] = float(match.group(1))
    return levels


def global_threshold_mv():
    """VTHR above VBL, as the benches hold it."""
    levels = held_levels()
    return 1e3 * (levels["vthr_level"] - levels["vbl_level"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="also find the mid-code threshold with the transistor pulse search")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    began = time.time()

    # operating point, gain and noise of the whole channel
    print("trim: channel operating point, gain and noise", file=sys.stderr)
    figures = front_end(folder)

    # trip levels of the comparator block
    print("trim: comparator trip levels against TRIM", file=sys.stderr)
    figures["trip_offsets_mv"] = trip_levels(folder, figures)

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
        "gain_mv_per_fc": gain, "noise_mv": noise, "peaking_us": figures["peaking_us"],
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
