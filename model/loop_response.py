#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_response.py: closed-loop bandwidth and peaking of the PLL
# ----------------------------------------------------------------------------
#
# Third-order charge-pump loop, phase in cycles, with the sampling delay of half a
# reference period:
#
#   Z(s)  = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs))     Cs = C1 C2 / (C1 + C2)
#   G(s)  = Icp Kvco Z(s) exp(-s Tref / 2) / (N s)           Kvco in Hz/V, Icp in A
#   H(s)  = G(s) / (1 + G(s))                                output over N times reference
#
#   bandwidth = the lowest frequency at which |H| falls to 1/sqrt(2)
#   peaking   = the largest 20 log10 |H|

import math

import numpy as np

HALF_POWER = 1 / math.sqrt(2)
LOWEST     = 1e3         # Hz, far below any loop of the design
HIGHEST    = 1e10
POINTS     = 4000


class LoopError(ValueError):
    pass


def _checked(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise LoopError(f"{name} must be a positive number, not {value!r}")
    return float(value)


class Loop:
    """The loop at one lock point."""

    def __init__(self, icp, kvco, r1, c1, c2, ratio, fref, delay=True):
        self.icp   = _checked("Icp", icp)
        self.kvco  = _checked("Kvco", kvco)
        self.r1    = _checked("R1", r1)
        self.c1    = _checked("C1", c1)
        self.c2    = _checked("C2", c2)
        self.ratio = _checked("N", ratio)
        self.fref  = _checked("fref", fref)
        self.delay = bool(delay)

    def open_loop(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        impedance = (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * series))
        gain = self.icp * self.kvco * impedance / (self.ratio * s)
        if self.delay:
            gain = gain * np.exp(-s / (2 * self.fref))
        return gain

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def magnitude(self, frequency):
        return np.abs(self.closed_loop(frequency))

    def bandwidth(self):
        """-3 dB frequency in Hz, refined by bisection on the first grid crossing."""
        grid = np.geomspace(LOWEST, HIGHEST, POINTS)
        level = self.magnitude(grid)
        if level[0] < HALF_POWER:
            raise LoopError("the loop is below half power at the lowest frequency")
        below = np.nonzero(level < HALF_POWER)[0]
        if below.size == 0:
            raise LoopError("the loop never falls to half power")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.magnitude(middle) >= HALF_POWER:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def peaking_db(self):
        """Largest gain of H in dB, refined around the grid's peak; 0 where H never rises above 1."""
        grid = np.geomspace(LOWEST, HIGHEST, POINTS)
        level = self.magnitude(grid)
        top = int(np.argmax(level))
        fine = np.geomspace(grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)], 2001)
        peak = float(np.max(self.magnitude(fine)))
        return max(0.0, 20 * math.log10(peak))


def nearest_limit(values, low, high):
    """The value nearest to or furthest beyond either of the limits low and high."""
    values = list(values)
    if not values:
        raise LoopError("no bandwidth to judge")
    if not low < high:
        raise LoopError(f"limits {low} and {high} are not ascending")
    return min(values, key=lambda value: min(value - low, high - value))
