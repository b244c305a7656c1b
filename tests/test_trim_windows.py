"""Tests of the window placement of the trim bench."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402


def test_fine_centres_lie_on_the_coarse_line():
    centres = dict(zip(trim.CODES, trim.fine_centres({32: 1.0, 0: 9.0})))
    lag = trim.COARSE_LAG_MV
    assert centres[32] == pytest.approx(1.0 + lag)
    assert centres[0] == pytest.approx(9.0 + lag)
    assert centres[16] == pytest.approx(5.0 + lag)
    assert centres[31] == pytest.approx(1.25 + lag)


def test_fine_centres_follow_a_falling_line():
    centres = dict(zip(trim.CODES, trim.fine_centres({32: 9.0, 0: 1.0})))
    assert centres[32] > centres[16] > centres[0]
    assert centres[8] == pytest.approx(3.0 + trim.COARSE_LAG_MV)


def test_timeline_windows_and_codes():
    ramp, bits, windows, stop = trim.timeline((32, 0), (0.0, 8.0), 0.75, 0.25)
    assert [w[0] for w in windows] == [32, 0]
    for (code, start, end, top, bottom), centre in zip(windows, (0.0, 8.0)):
        assert (top, bottom) == (centre + 0.75, centre - 0.75)
        assert end - start == pytest.approx(6e-6)
    assert stop == pytest.approx(windows[-1][2] * 1e6 + 0.5)

    # VTHR falls through each window and is lifted above the input between them
    assert (windows[0][1] * 1e6, 0.75) in ramp and (windows[0][2] * 1e6, -0.75) in ramp
    assert max(value for _, value in ramp) == trim.RESET_MV

    # the MSB is set for code 32 and cleared before the window of code 0
    msb = bits[5]
    assert msb[0] == (0.0, 1) and msb[-1][1] == 0
    assert msb[-1][0] < windows[1][1] * 1e6
    assert all(level == 0 for _, level in bits[0])
