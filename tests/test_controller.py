# ----------------------------------------------------------------------------
# test_controller.py: RTL calibration arithmetic against the Python codes
# ----------------------------------------------------------------------------

import random

import pytest

from wimtoc import calibration, controller

TREF = 4e-9


def counts_of(ratio, f_vc, f_low, f_high, target=calibration.T_DEFAULT):
    """A case from the ring's frequency of each band at V_c and the two trim levels."""
    search = {band: calibration.vco2_count(f, calibration.SEARCH_CYCLES) for band, f in enumerate(f_vc)}
    levels = {band: tuple(calibration.vco2_count(f, calibration.TRIM_CYCLES) for f in point)
              for band, point in enumerate(zip(f_vc, f_low, f_high))}
    return controller.Counts(ratio=ratio, search=search, levels=levels, target=target)


def random_case(rng):
    ratio = rng.choice(calibration.RATIOS)
    start, f_vc = rng.uniform(1.0e9, 2.2e9), []
    for band in range(calibration.BANDS):
        f_vc.append(start)
        start += rng.uniform(0.15e9, 0.35e9)
    span = [rng.uniform(0.1e9, 0.4e9) for _ in f_vc]
    return counts_of(ratio, f_vc, [f - s for f, s in zip(f_vc, span)], [f + s for f, s in zip(f_vc, span)],
                     rng.choice([calibration.T_DEFAULT, 2 * calibration.T_DEFAULT, 1500]))


# ---------------------------------------------------------------- known answers

def test_known_case():
    f_vc = [1.2e9 + 0.3e9 * band for band in range(16)]
    case = counts_of(8, f_vc, [f - 0.16e9 for f in f_vc], [f + 0.16e9 for f in f_vc])
    # band 3 at 2.1 GHz: C_c = 268 and a difference of 41
    codes, = controller.run([case])
    assert codes == controller.python_codes(case)
    assert (codes.band, codes.failed) == (3, False)
    vc, low, high = case.levels[3]
    assert codes.trim == (2 * 1438 + high - low) // (2 * (high - low))
    assert codes.k == -round(32 * (vc - 256) / (high - low))


def test_doubled_target_is_clamped():
    f_vc = [1.2e9 + 0.3e9 * band for band in range(16)]
    case = counts_of(8, f_vc, [f - 0.3e9 for f in f_vc], [f + 0.3e9 for f in f_vc], 2 * calibration.T_DEFAULT)
    codes, = controller.run([case])
    default = calibration.rounded_code(calibration.T_DEFAULT, case.levels[codes.band][2] - case.levels[codes.band][1])
    assert codes.trim > 1.5 * default
    assert codes.applied == int(1.5 * default)


def test_target_outside_every_band_fails():
    f_vc = [2.5e9 + 0.2e9 * band for band in range(16)]
    case = counts_of(8, f_vc, [f - 0.1e9 for f in f_vc], [f + 0.1e9 for f in f_vc])
    codes, = controller.run([case])
    assert codes.failed and codes.band == 0
    f_vc = [0.5e9 + 0.1e9 * band for band in range(16)]
    case = counts_of(16, f_vc, [f - 0.05e9 for f in f_vc], [f + 0.05e9 for f in f_vc])
    codes, = controller.run([case])
    assert codes.failed and codes.band == 15


def test_overflowed_counts_fail():
    # 1100 wraps to 76 in ten bits, below the N = 8 target of 128, and the levels wrap to
    # 256, 176 and 276, which would pass the reach test
    search = {band: 1100 + 10 * band for band in range(16)}
    levels = {band: (1280, 1200, 1300) for band in range(16)}
    codes, = controller.run([controller.Counts(ratio=8, search=search, levels=levels)])
    assert codes.failed and codes.band == 0
    # only the count at the upper trim level overflows
    search = {band: 100 + 10 * band for band in range(16)}
    levels = {band: (300, 200, 1100) for band in range(16)}
    codes, = controller.run([controller.Counts(ratio=8, search=search, levels=levels)])
    assert codes.failed


def test_fine_gain_of_one_count_fails():
    # counts of one frequency that straddle the N = 8 target of 256 by quantisation
    search = {band: 127 + (band > 3) for band in range(16)}
    levels = {band: (256, 255, 256) for band in range(16)}
    codes, = controller.run([controller.Counts(ratio=8, search=search, levels=levels)])
    assert codes.failed
    levels = {band: (256, 254, 256) for band in range(16)}
    codes, = controller.run([controller.Counts(ratio=8, search=search, levels=levels)])
    assert not codes.failed


# ---------------------------------------------------------------- RTL against Python

def test_random_cases_agree():
    rng = random.Random(16)
    cases = [random_case(rng) for _ in range(300)]
    rtl = controller.run(cases)
    python = [controller.python_codes(case) for case in cases]
    wrong = [(index, r, p) for index, (r, p) in enumerate(zip(rtl, python)) if r != p]
    assert not wrong, wrong[:5]
    assert 0 < sum(codes.failed for codes in rtl) < len(cases)


# ---------------------------------------------------------------- missing and garbled input

def test_missing_count_fails():
    f_vc = [1.2e9 + 0.3e9 * band for band in range(16)]
    case = counts_of(8, f_vc, [f - 0.16e9 for f in f_vc], [f + 0.16e9 for f in f_vc])
    del case.search[8]
    with pytest.raises(controller.ControllerError):
        controller.run([case])


def test_garbled_results_fail():
    line = "RESULT band 3 fail 0 trim 53 applied 53 k -11 unknown 0"
    assert controller.parse(line, 1)[0].k == -11
    with pytest.raises(controller.ControllerError):
        controller.parse(line.replace("k -11", "k eleven"), 1)
    with pytest.raises(controller.ControllerError):
        controller.parse(line, 2)
    with pytest.raises(controller.ControllerError):
        controller.parse(line.replace("unknown 0", "unknown 2"), 1)
