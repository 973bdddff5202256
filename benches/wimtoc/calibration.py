# ----------------------------------------------------------------------------
# calibration.py: band search, pump trim and frequency preset arithmetic
# ----------------------------------------------------------------------------

import dataclasses
import math
import numbers

F_REF = 250e6
SEARCH_CYCLES = 32
TRIM_CYCLES = 64
BANDS = 16
TRIM_MAX = 63
PRESET_MAX = 16          # preset k runs -16 to +16, the trim levels at -+16
RATIOS = (8, 10, 12, 16)

# Icp Kvco = T m_cp / (R_x TRIM_CYCLES / (2 F_REF)) with m_cp = 1/8 and R_x = 18 kohm,
# so T = 1438 gives 78 uA GHz/V at the nominal resistor.
T_DEFAULT = 1438


class CalibrationError(Exception):
    """A count or code outside what the controller can use."""


# ---------------------------------------------------------------- counts

def vco2_count(f_vco, cycles, f_ref=F_REF):
    """Edges of VCO/2 counted over cycles reference periods."""
    if not (f_vco > 0 and math.isfinite(f_vco)):
        raise CalibrationError(f"no oscillation to count ({f_vco})")
    return math.floor(f_vco / 2 * cycles / f_ref)


def target_count(ratio, cycles=SEARCH_CYCLES):
    """The VCO/2 count of a locked loop at divide ratio N."""
    if ratio not in RATIOS:
        raise CalibrationError(f"N is 8, 10, 12 or 16, not {ratio}")
    return ratio * cycles // 2


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
        raise CalibrationError(f"{name} must be a count, not {value!r}")
    return int(value)


def _difference(count_low, count_high):
    difference = _count(count_high, "count_high") - _count(count_low, "count_low")
    if difference <= 0:
        raise CalibrationError(f"the fine gain count difference is {difference}, so the gain has the wrong sign or none")
    return difference


# ---------------------------------------------------------------- band search

def band_search(count, ratio):
    """(band, {band: count seen}): four binary steps and a neighbour check at V_c.

    count(band) gives the VCO/2 count of SEARCH_CYCLES at V_c, rising with band.
    The search keeps the highest band whose count does not exceed the target, then
    takes the neighbour above where that one is nearer; a tie keeps the lower band.
    Whether the chosen band reaches the target is judged later, from its trim counts.
    """
    target = target_count(ratio)
    seen = {}

    def measured(band):
        if band not in seen:
            seen[band] = _count(count(band), f"count of band {band}")
        return seen[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if measured(band | bit) <= target:
            band |= bit
    if band < BANDS - 1 and abs(measured(band + 1) - target) < abs(measured(band) - target):
        band += 1
    return band, dict(sorted(seen.items()))


# ---------------------------------------------------------------- trim and preset

def rounded_code(target, difference):
    """target / difference rounded half up, as the sequential divider gives it, within 1..63."""
    return min(TRIM_MAX, max(1, (2 * target + difference) // (2 * difference)))


def trim_code(count_low, count_high, target=T_DEFAULT):
    """Pump trim code from the VCO/2 counts at V_c - I_u R_x/2 and V_c + I_u R_x/2."""
    difference = count_high - count_low
    if difference <= 0:
        raise CalibrationError(f"the fine gain count difference is {difference}, so the gain has the wrong sign or none")
    return rounded_code(target, difference)


def applied_trim(difference, target=T_DEFAULT, override=None):
    """Code sent to the pump: the calibrated or overridden code, clamped to 1.5 times
    the code that the default target gives on the same measured difference."""
    if difference <= 0:
        raise CalibrationError(f"the fine gain count difference is {difference}")
    ceiling = math.floor(1.5 * rounded_code(T_DEFAULT, difference))
    code = override if override is not None else rounded_code(target, difference)
    return min(code, ceiling, TRIM_MAX)


def preset_code(count_vc, count_low, count_high, ratio):
    """Frequency preset k = 32 (32 N - C_c) / (C_high - C_low) from 64-cycle counts.

    The quotient is rounded half away from zero, as a divider on the magnitude with
    half the divisor added, and clamped to -16..+16.
    """
    difference = _difference(count_low, count_high)
    error = 2 * PRESET_MAX * (target_count(ratio, TRIM_CYCLES) - _count(count_vc, "count_vc"))
    magnitude = (2 * abs(error) + difference) // (2 * difference)
    k = magnitude if error >= 0 else -magnitude
    return max(-PRESET_MAX, min(PRESET_MAX, k))


# ---------------------------------------------------------------- reach

def _widening(widen):
    if not (isinstance(widen, (tuple, list)) and len(widen) == 2):
        raise CalibrationError(f"the widening is a pair of counts (below, above), not {widen!r}")
    return _count(widen[0], "widening below"), _count(widen[1], "widening above")


def reach_ok(ratio, count_low, count_high, widen=(0, 0)):
    """Whether the 64-cycle target lies between the trim level counts.

    widen adds (below, above) counts that the band table at the corner shows past the
    trim levels. Nothing is extrapolated beyond that, because the fine gain collapses
    below vctrl 0.30 V and a straight line would overstate the reach.
    """
    _difference(count_low, count_high)
    below, above = _widening(widen)
    target = target_count(ratio, TRIM_CYCLES)
    return count_low - below <= target <= count_high + above


# ---------------------------------------------------------------- whole calibration

@dataclasses.dataclass(frozen=True)
class Calibration:
    band: int
    trim: int | None         # None where the counts give no gain
    k: int | None
    count_vc: int
    count_low: int
    count_high: int
    search: dict
    failed: bool


def calibrate(count, ratio, widen=(0, 0)):
    """Band search, trim and preset on count(band, k, cycles), the VCO/2 count with the
    preset at k over cycles reference periods.

    widen is a (below, above) pair of 64-cycle counts, or a mapping from band to such a
    pair, as the band table at the corner shows. A band that cannot reach the target,
    or shows no fine gain, returns failed with what was measured.
    """
    target_count(ratio)
    band, search = band_search(lambda band: count(band, 0, SEARCH_CYCLES), ratio)

    count_vc = _count(count(band, 0, TRIM_CYCLES), "count_vc")
    count_low = _count(count(band, -PRESET_MAX, TRIM_CYCLES), "count_low")
    count_high = _count(count(band, PRESET_MAX, TRIM_CYCLES), "count_high")
    measured = dict(band=band, count_vc=count_vc, count_low=count_low, count_high=count_high, search=search)
    # Two counts of one frequency differ by at most 1, so a difference under 2 shows no
    # fine gain, as the sequencer judges it.
    if count_high < count_low + 2:
        return Calibration(trim=None, k=None, failed=True, **measured)

    if isinstance(widen, dict):
        widen = widen.get(band, (0, 0))
    return Calibration(trim=trim_code(count_low, count_high),
                       k=preset_code(count_vc, count_low, count_high, ratio),
                       failed=not reach_ok(ratio, count_low, count_high, widen),
                       **measured)
