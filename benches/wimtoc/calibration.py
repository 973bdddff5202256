# ----------------------------------------------------------------------------
# calibration.py: band search and pump trim arithmetic of the controller
# ----------------------------------------------------------------------------

import math

F_REF = 250e6
SEARCH_CYCLES = 32
TRIM_CYCLES = 64
BANDS = 16
TRIM_MAX = 63

# Icp Kvco = T m_cp / (R_x TRIM_CYCLES / (2 F_REF)) with m_cp = 1/12 and R_x = 18 kohm,
# so T = 2157 gives 78 uA GHz/V at the nominal resistor.
T_DEFAULT = 2157


class CalibrationError(Exception):
    """A count or code outside what the controller can use."""


def vco2_count(f_vco, cycles, f_ref=F_REF):
    """Edges of VCO/2 counted over cycles reference periods."""
    if not (f_vco > 0 and math.isfinite(f_vco)):
        raise CalibrationError(f"no oscillation to count ({f_vco})")
    return math.floor(f_vco / 2 * cycles / f_ref)


def target_count(ratio, cycles=SEARCH_CYCLES):
    """The VCO/2 count of a locked loop at divide ratio N."""
    if ratio not in (8, 10, 12, 16):
        raise CalibrationError(f"N is 8, 10, 12 or 16, not {ratio}")
    return ratio * cycles // 2


def band_search(count, ratio):
    """(band, failed, counts seen): four binary steps and a neighbour check on the count at V_c.

    count(band) gives the VCO/2 count of SEARCH_CYCLES at V_c, rising with band.
    The search keeps the highest band whose count does not exceed the target, then
    takes the neighbour above where that one is nearer. At V_c a band runs at
    (4 + band) units and the fine range reaches two units either side, so
    calibration fails when the chosen band misses the target by more than that.
    """
    target = target_count(ratio)
    seen = {}

    def measured(band):
        if band not in seen:
            seen[band] = count(band)
        return seen[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if measured(band | bit) <= target:
            band |= bit
    if band < BANDS - 1 and abs(measured(band + 1) - target) < abs(measured(band) - target):
        band += 1
    half_span = 2 * measured(band) / (band + 4)
    failed = abs(measured(band) - target) > half_span
    return band, failed, dict(sorted(seen.items()))


def trim_code(count_low, count_high, target=T_DEFAULT):
    """Pump trim code from the VCO/2 counts at V_c - I_u R_x/2 and V_c + I_u R_x/2."""
    difference = count_high - count_low
    if difference <= 0:
        raise CalibrationError(f"the fine gain count difference is {difference}, so the gain has the wrong sign or none")
    return min(TRIM_MAX, max(1, round(target / difference)))


def applied_trim(difference, target=T_DEFAULT, override=None):
    """Code sent to the pump: the calibrated or overridden code, clamped to 1.5 times
    the code that the default target gives on the same measured difference."""
    if difference <= 0:
        raise CalibrationError(f"the fine gain count difference is {difference}")
    ceiling = math.floor(1.5 * min(TRIM_MAX, max(1, round(T_DEFAULT / difference))))
    code = override if override is not None else min(TRIM_MAX, max(1, round(target / difference)))
    return min(code, ceiling, TRIM_MAX)
