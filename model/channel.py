"""Threshold, hits and trim of one channel"""
import math

from model import dac

ELECTRONS_PER_FC = 6241.509


def threshold_levels(global_threshold_mv, baseline_mv, trip_offsets_mv):
    """Pulse height above the baseline that just trips HIT, at each measured code.

    The comparator trips when the input passes VTHR by the trip offset
    (trip VTHR minus input, measured at DC), so a pulse must reach the global
    threshold less the baseline and less that offset.
    """
    return {code: global_threshold_mv - baseline_mv - offset
            for code, offset in trip_offsets_mv.items()}


def threshold_fc(level_mv, gain_mv_per_fc, dynamic_offset_mv=0.0):
    if gain_mv_per_fc <= 0:
        raise ValueError(f"gain of {gain_mv_per_fc} mV/fC is not positive")
    return (level_mv + dynamic_offset_mv) / gain_mv_per_fc


def hit_probability(charge_fc, level_mv, gain_mv_per_fc, noise_mv, dynamic_offset_mv=0.0):
    """Chance that a test pulse of `charge_fc` crosses the threshold with Gaussian noise."""
    if noise_mv <= 0:
        raise ValueError(f"noise of {noise_mv} mV is not positive")
    margin = charge_fc * gain_mv_per_fc - level_mv - dynamic_offset_mv
    return 0.5 * (1 + math.erf(margin / (noise_mv * math.sqrt(2))))


def pulse_counter(levels, charge_fc, gain_mv_per_fc, noise_mv, pulses, rng, dynamic_offset_mv=0.0):
    """Hits from `pulses` test pulses at a trim code, each a Bernoulli draw."""
    def count(code):
        chance = hit_probability(charge_fc, dac.level(code, levels), gain_mv_per_fc,
                                 noise_mv, dynamic_offset_mv)
        return sum(1 for _ in range(pulses) if rng.random() < chance)
    return count


def min_step_lsb(levels):
    """Smallest rise per LSB over the single bits and the major carries.

    A bit whose current steers to the wrong side of the comparator gives a
    negative figure.
    """
    steps = dac.bit_steps(levels)
    lsb = (levels[32] - levels[0]) / 32
    if lsb == 0:
        raise ValueError("codes 0 and 32 give the same level")
    ratios = [steps[bit] / (1 << bit) / abs(lsb) for bit in range(dac.BITS)]
    ratios += [(levels[32] - levels[31]) / abs(lsb), (levels[16] - levels[15]) / abs(lsb)]
    return min(ratios)
