"""Trip levels and pulse figures from one transient of the trim bench"""
from measure import MeasureError, check_window, crossing_time, mean_between

# The spare test capacitor unit is ramped by 1 V from 10 ns to 110 ns. Its
# charge is integrated to the end of the ramp, because a trapezoid across the
# sparse samples after the ramp adds a sliver of current that is not there.
CAL_RAMP_END = 110e-9

# A trip closer than this to either end of its window sits at a search limit
EDGE_MARGIN_MV = 0.3


def trip_offsets(times, hit, vthr, reference, windows, supply):
    """VTHR minus the reference (mV) where HIT first rises in each falling window.

    `windows` lists (code, start, stop, top_mv, bottom_mv), times in seconds.
    HIT must be low at the start of each window, so that the comparator meets
    the ramp from its low state as it meets a pulse.
    """
    level = supply / 2
    offsets = {}
    for code, start, stop, top, bottom in windows:
        check_window(times, start, stop)
        inside = [k for k, t in enumerate(times) if start <= t <= stop]
        if len(inside) < 2:
            raise MeasureError(f"code {code}: fewer than two samples in its window")
        first = inside[0]
        if hit[first] >= level:
            raise MeasureError(f"code {code}: HIT is high at the top of its window")
        span = [times[k] for k in inside]
        trace = [hit[k] for k in inside]
        try:
            when = crossing_time(span, trace, level)
        except MeasureError as error:
            raise MeasureError(f"code {code}: HIT never rose in its window ({error})")
        difference = [1e3 * (vthr[k] - reference[k]) for k in inside]
        offset = interpolate(span, difference, when)
        if offset > top - EDGE_MARGIN_MV or offset < bottom + EDGE_MARGIN_MV:
            raise MeasureError(f"code {code}: trip at {offset:.3f} mV sits at the edge of "
                               f"its window ({bottom:.3f} to {top:.3f} mV)")
        offsets[code] = offset
    return offsets


def interpolate(times, values, when):
    for k in range(1, len(times)):
        if times[k - 1] <= when <= times[k]:
            if times[k] == times[k - 1]:
                return values[k]
            share = (when - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise MeasureError(f"time {when:g} lies outside the trace")


def injected_charge(times, current, stop):
    """Charge delivered by a source current up to `stop`, by the trapezoid rule."""
    check_window(times, times[0], stop)
    charge = 0.0
    for k in range(1, len(times)):
        if times[k] > stop:
            break
        charge += 0.5 * (current[k - 1] + current[k]) * (times[k] - times[k - 1])
    return charge


def pulse_height(times, values, baseline_window, pulse_window):
    """Peak of a pulse above the mean level of the baseline window."""
    check_window(times, *baseline_window)
    check_window(times, *pulse_window)
    baseline = mean_between(times, values, *baseline_window)
    peak = max(v for t, v in zip(times, values) if pulse_window[0] <= t <= pulse_window[1])
    return peak - baseline, baseline


def measure_crossing(times, values, level, start, stop, rising):
    """First crossing of `level` in the given direction within [start, stop], interpolated."""
    check_window(times, start, stop)
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            return times[k - 1] + share * (times[k] - times[k - 1])
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {level:g} between {start:g} and {stop:g} s")
