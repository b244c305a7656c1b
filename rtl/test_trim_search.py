"""Trim search testbench"""
import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

from model import dac, hit, search

CLOCK_NS = 50
BITS = 6
MID_CODE = 32
OUTPUTS = ("test_pulse", "trim", "busy", "done")
SEED = 1729


class Checks:
    """Counts every check of one test and records them for the runner."""

    def __init__(self, dut, test):
        self.log = dut._log
        self.test = test
        self.count = 0
        self.failed = 0
        self.unknown = 0

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failed += 1
            self.log.error("check failed: %s", message)
        return condition

    def finish(self):
        path = os.environ.get("TRIM_SUMMARY")
        if path:
            record = {"test": self.test, "checks": self.count, "failed": self.failed,
                      "unknown_outputs": self.unknown}
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        self.log.info("%s: %d checks, %d failed, %d unknown outputs",
                      self.test, self.count, self.failed, self.unknown)
        assert self.failed == 0 and self.unknown == 0, f"{self.test} failed"


def known(handle):
    return all(bit in "01" for bit in str(handle.value))


def check_known(dut, checks, when):
    for name in OUTPUTS:
        handle = getattr(dut, name)
        if not known(handle):
            checks.unknown += 1
            checks.log.error("%s is %s %s", name, handle.value, when)


def check_idle(dut, checks, when, trim=MID_CODE, done=0):
    if not all(known(getattr(dut, name)) for name in OUTPUTS):
        return
    checks.expect(int(dut.trim.value) == trim, f"trim {int(dut.trim.value)} {when}, expected {trim}")
    checks.expect(int(dut.busy.value) == 0, f"busy high {when}")
    checks.expect(int(dut.done.value) == done, f"done is {dut.done.value} {when}, expected {done}")
    checks.expect(int(dut.test_pulse.value) == 0, f"test_pulse high {when}")


def read_inputs():
    params = hit.read_params()
    channels = hit.read_channels()
    return params, channels


def shifted(levels, offset_mv):
    return {code: level + offset_mv for code, level in levels.items()}


async def start_clock(dut):
    dut.clock_run.value = 1
    await FallingEdge(dut.clk)


async def reset(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.hit.value = 0
    await Timer(3 * CLOCK_NS, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)


async def emit_hit(dut, delay_ns, width_ns):
    await Timer(round(delay_ns * 1000), unit="ps")
    dut.hit.value = 1
    await Timer(round(width_ns * 1000), unit="ps")
    dut.hit.value = 0


async def pulse_start(dut):
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0


async def run_search(dut, checks, levels, params, rng, width_us=None, stray_start=False):
    """One search with the model's HIT; returns the logic's and the model's final code."""
    pulses = int(dut.PULSES.value)
    period = int(dut.PERIOD.value)
    timeout_ns = 3 * period * CLOCK_NS

    # Start at mid-code
    await pulse_start(dut)
    checks.expect(int(dut.busy.value) == 1, "busy low after start")
    checks.expect(int(dut.done.value) == 0, "done high after start")
    checks.expect(int(dut.trim.value) == MID_CODE, f"trim {int(dut.trim.value)} after start")

    # Emit HIT for every test pulse and follow the logic's count
    trials, counts = [], []
    for step in range(BITS):
        hits = 0
        for pulse in range(pulses):
            await with_timeout(RisingEdge(dut.test_pulse), timeout_ns, "ns")
            code = int(dut.trim.value)
            if pulse == 0:
                trials.append(code)
            else:
                checks.expect(code == trials[-1], f"trim moved from {trials[-1]} to {code} within step {step}")
            checks.expect(int(dut.busy.value) == 1, f"busy low at step {step} pulse {pulse}")

            # A code whose release level lies below the baseline fails the
            # search, and the step goes on without HIT so that the others run
            try:
                timing = hit.test_pulse_hit(code, levels, params, rng)
            except ValueError as error:
                checks.expect(False, f"code {code}: {error}")
                timing = None
            if timing is not None:
                rise_us, model_width_us = timing
                width_ns = 1000 * (width_us if width_us is not None else model_width_us)
                phase_ns = rng.uniform(0, CLOCK_NS)
                cocotb.start_soon(emit_hit(dut, 1000 * rise_us + phase_ns, width_ns))
                hits += 1

            # Check the test pulse length
            await Timer((period // 2 - 0.5) * CLOCK_NS, unit="ns")
            checks.expect(int(dut.test_pulse.value) == 1, "test_pulse fell early")
            await Timer(CLOCK_NS, unit="ns")
            checks.expect(int(dut.test_pulse.value) == 0, "test_pulse still high half a period later")

            # A start while busy must be ignored
            if stray_start and step == 2 and pulse == 5:
                dut.start.value = 1
                await Timer(CLOCK_NS, unit="ns")
                dut.start.value = 0
                await Timer((period - period // 2 - 3) * CLOCK_NS, unit="ns")
            else:
                await Timer((period - period // 2 - 2) * CLOCK_NS, unit="ns")

            # Read the count after the window has closed
            checks.expect(int(dut.dut.hits.value) == hits,
                          f"logic counted {int(dut.dut.hits.value)} hits of {hits} at code {code} after pulse {pulse}")
        counts.append(hits)

    # Final code
    await with_timeout(RisingEdge(dut.done), timeout_ns, "ns")
    await ReadOnly()
    final = int(dut.trim.value)
    checks.expect(int(dut.busy.value) == 0, "busy high with done")

    # Replay the same counts in the model's search
    emitted = dict(zip(trials, counts))
    try:
        model_final, model_steps = search.trim_search(lambda code: emitted[code], bits=BITS, pulses=pulses)
    except KeyError as error:
        checks.expect(False, f"model asks for code {error} that the logic never tried (logic {trials})")
        return final, None, counts
    checks.expect([trial for trial, _, _ in model_steps] == trials,
                  f"logic tried codes {trials}, model {[trial for trial, _, _ in model_steps]}")
    checks.expect(final == model_final, f"logic ends at code {final}, model at {model_final}")
    return final, model_final, counts


async def search_channels(dut, checks, channels, params, rng, width_us=None, label="channel"):
    for index, channel in enumerate(channels, 1):
        begin = get_sim_time("us")
        final, model_final, counts = await run_search(dut, checks, channel["levels"], params, rng, width_us)
        dut._log.info("%s %d of %d (sample %s): logic code %d, model code %s, hits %s, %.0f us",
                      label, index, len(channels), channel["sample"], final, model_final, counts,
                      get_sim_time("us") - begin)
        await FallingEdge(dut.clk)
        check_idle(dut, checks, "after the search", trim=final, done=1)


@cocotb.test()
async def reset_outputs(dut):
    """Every output is known in reset and after it."""
    checks = Checks(dut, "reset_outputs")

    # Hold reset before any clock edge
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.hit.value = 0
    await Timer(2 * CLOCK_NS, unit="ns")
    check_known(dut, checks, "in reset before the first clock edge")
    check_idle(dut, checks, "in reset before the first clock edge")

    # Clock while in reset, with a stray HIT and start
    await start_clock(dut)
    dut.hit.value = 1
    dut.start.value = 1
    await RisingEdge(dut.clk)
    first_edge = get_sim_time("ns")
    for _ in range(2):
        await RisingEdge(dut.clk)
    checks.expect(get_sim_time("ns") - first_edge == 2 * CLOCK_NS, "clock period is not 50 ns")
    await ReadOnly()
    check_known(dut, checks, "in reset after three clock edges")
    check_idle(dut, checks, "in reset after three clock edges")

    # Release
    await FallingEdge(dut.clk)
    dut.hit.value = 0
    dut.start.value = 0
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
    await ReadOnly()
    check_known(dut, checks, "after release")
    check_idle(dut, checks, "after release")

    # Assert reset between clock edges in the middle of a search
    await pulse_start(dut)
    await with_timeout(RisingEdge(dut.test_pulse), 3 * int(dut.PERIOD.value) * CLOCK_NS, "ns")
    await Timer(CLOCK_NS / 5, unit="ns")
    dut.rst_n.value = 0
    await Timer(CLOCK_NS / 5, unit="ns")
    check_known(dut, checks, "right after reset within a search")
    check_idle(dut, checks, "right after reset within a search, before a clock edge")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)
    await ReadOnly()
    check_known(dut, checks, "after the second release")
    check_idle(dut, checks, "after the second release")
    checks.finish()


@cocotb.test()
async def search_every_channel(dut):
    """Each channel of the data file with the model's HIT widths."""
    checks = Checks(dut, "search_every_channel")
    params, channels = read_inputs()
    dut._log.info("%d channels, parameters from %s", len(channels), params["source"])
    await start_clock(dut)
    await reset(dut)
    await search_channels(dut, checks, channels, params, random.Random(SEED))
    checks.finish()


@cocotb.test()
async def search_fixed_widths(dut):
    """HIT pulses of exactly 0.2 us and of 0.6 us."""
    checks = Checks(dut, "search_fixed_widths")
    params, channels = read_inputs()
    await start_clock(dut)
    await reset(dut)
    rng = random.Random(SEED + 1)
    for width_us in (0.2, 0.6):
        await search_channels(dut, checks, channels[:6], params, rng, width_us, label=f"{width_us} us HIT, channel")
    checks.finish()


@cocotb.test()
async def search_code_limits(dut):
    """Channels whose threshold lies beyond either end of the trim range."""
    checks = Checks(dut, "search_code_limits")
    params, channels = read_inputs()
    await start_clock(dut)
    await reset(dut)
    rng = random.Random(SEED + 2)
    amplitude = params["test_charge_fc"] * params["gain_mv_per_fc"]
    levels = channels[0]["levels"]
    full_scale = dac.level(63, levels) - levels[0]

    # Shift the transfer five noise sigmas past either end of the range. The
    # trim range can exceed the test pulse, so the channel below the range is
    # also compressed toward code 63 until its code 0 clears the hysteresis,
    # or it would sit on its own baseline and never release HIT.
    high = shifted(levels, amplitude - dac.level(1, levels) + 5 * params["noise_mv"] + params["dynamic_offset_mv"])
    top = amplitude - 5 * params["noise_mv"] - params["dynamic_offset_mv"]
    floor = params["hysteresis_mv"] + 5 * params["noise_mv"]
    span = dac.level(63, levels) - levels[0]
    scale = min(1.0, (top - floor) / span)
    low = {code: top - scale * (dac.level(63, levels) - level) for code, level in levels.items()}
    cases = [({"sample": "above the range", "levels": high}, 0), ({"sample": "below the range", "levels": low}, 63)]
    dut._log.info("full scale of the trim %.2f mV", full_scale)
    for channel, expected in cases:
        final, model_final, _ = await run_search(dut, checks, channel["levels"], params, rng)
        dut._log.info("channel %s: logic code %d, model code %s", channel["sample"], final, model_final)
        checks.expect(final == expected, f"channel {channel['sample']} ends at code {final}, expected {expected}")
    checks.finish()


@cocotb.test()
async def search_back_to_back(dut):
    """Searches started right after done, and a start while busy."""
    checks = Checks(dut, "search_back_to_back")
    params, channels = read_inputs()
    await start_clock(dut)
    await reset(dut)
    rng = random.Random(SEED + 3)
    for index, channel in enumerate(channels[6:10], 1):
        final, model_final, counts = await run_search(dut, checks, channel["levels"], params, rng,
                                                      stray_start=index % 2 == 1)
        dut._log.info("back to back %d (sample %s): logic code %d, model code %s, hits %s",
                      index, channel["sample"], final, model_final, counts)
        checks.expect(int(dut.done.value) == 1, "done low at the end of the search")
    checks.finish()
