# ----------------------------------------------------------------------------
# test_pulse.py: known-answer tests of the out_buf pulse widths
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from out_buf import RUNT_FRACTION, pulse_widths  # noqa: E402


def square(edges, stop, high=0.7, edge=10e-12, step=1e-12):
    """Waveform that starts low and toggles at each time in edges, with linear edges."""
    times, values = [], []
    count = int(round(stop / step))
    for i in range(count + 1):
        t = i * step
        level = 0.0
        for e in edges:
            if t >= e + edge:
                level = high - level
            elif t > e:
                level = level + (high - 2 * level) * (t - e) / edge
                break
        times.append(t)
        values.append(level)
    return times, values


# ---------------------------------------------------------------- known widths

def test_widths_and_one_runt():
    # High 125 ps, low 125 ps, high 40 ps (the runt), low 125 ps, high 125 ps.
    edges = [100e-12, 225e-12, 350e-12, 390e-12, 515e-12, 640e-12]
    times, values = square(edges, 900e-12)
    pulses = pulse_widths(times, values, 0.35)

    assert [level for level, _ in pulses] == [1, 0, 1, 0, 1]
    expected = [125e-12, 125e-12, 40e-12, 125e-12, 125e-12]
    for (_, width), want in zip(pulses, expected):
        assert width == pytest.approx(want, abs=0.5e-12)

    runts = [w for _, w in pulses if w < RUNT_FRACTION * 125e-12]
    assert len(runts) == 1
    assert runts[0] == pytest.approx(40e-12, abs=0.5e-12)


def test_partial_ends_are_not_pulses():
    times, values = square([100e-12], 400e-12)
    assert pulse_widths(times, values, 0.35) == []


# ---------------------------------------------------------------- malformed input

def test_empty_input_raises():
    with pytest.raises(ValueError):
        pulse_widths([], [], 0.35)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        pulse_widths([0.0, 2e-12, 1e-12], [0.0, 0.7, 0.0], 0.35)
    with pytest.raises(ValueError):
        pulse_widths([0.0, 1e-12], [0.0], 0.35)
    with pytest.raises(ValueError):
        pulse_widths([0.0, 1e-12, 2e-12], [0.0, math.nan, 0.7], 0.35)
