"""Trim DAC transfer of one channel"""

BITS = 6
SINGLE_CODES = (0, 1, 2, 4, 8, 16, 32)
CARRY_CODES = (15, 31)
MEASURED_CODES = SINGLE_CODES + CARRY_CODES


def bit_steps(measured):
    """Step of each bit from the trip levels at code 0 and at each single bit."""
    missing = [code for code in SINGLE_CODES if code not in measured]
    if missing:
        raise ValueError(f"trim transfer lacks codes {missing}")
    return [measured[1 << bit] - measured[0] for bit in range(BITS)]


def level(code, measured):
    """Level of any code by superposition of the single-bit steps."""
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"trim code {code} is out of range")
    steps = bit_steps(measured)
    return measured[0] + sum(steps[bit] for bit in range(BITS) if code >> bit & 1)


def carry_errors(measured):
    """Measured minus superposed level at each major carry, in the unit of the levels."""
    missing = [code for code in CARRY_CODES if code not in measured]
    if missing:
        raise ValueError(f"trim transfer lacks carry codes {missing}")
    return {code: measured[code] - level(code, measured) for code in CARRY_CODES}
