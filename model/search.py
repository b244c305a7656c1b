"""Binary trim search"""


def trim_search(count_hits, bits=6, pulses=32):
    """Search MSB first, keeping a bit when more than half of the pulses hit.

    count_hits(code) gives the hits out of pulses at a trial code. Returns the
    final code and the steps as (trial code, hits, kept).
    """
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        hits = count_hits(trial)
        if isinstance(hits, bool) or not isinstance(hits, int) or not 0 <= hits <= pulses:
            raise ValueError(f"hits at code {trial} must be an integer from 0 to {pulses}, got {hits!r}")

        # A hit majority means the threshold is still below the test charge
        kept = 2 * hits > pulses
        if kept:
            code = trial
        steps.append((trial, hits, kept))
    return code, steps
