#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_table.py: block figures of the real-number core at a corner
# ----------------------------------------------------------------------------

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from wimtoc import calibration, circuit, liberty, measure, run
from wimtoc.oscillator import FINE_UNITS, NBIAS_LEAST, START, preset_levels, sweep

TEMPERATURES   = (0, 25, 100)
SET_AT         = 25          # restart, latencies, PFD, ref_buf and preset time constant
BANDS          = range(calibration.BANDS)
SPAN           = circuit.PRESET_SPAN
TRIM_CODES     = (15, 53)
MID_CODE       = 26          # headroom sweep, and the pump's trim where it is a load
HEADROOM_SHARE = 0.9
SWEEP_STEPS    = 140         # DC sweep of the held vctrl over 0 to vdd
PUMP_AGREEMENT = 0.1         # largest difference of the UP and DN trim steps, of their mean
END_BANDS      = (BANDS[0], BANDS[-1])
TIE_COUNTS     = 3           # 32-cycle counts, twice the sequencer's reading error and one more
COUNT_WINDOW   = calibration.TRIM_CYCLES / calibration.F_REF / 2    # VCO/2 over 64 reference cycles
CPU_BUDGET     = 900.0

# Guesses of f_c at tt, 25 C, which only size the first windows. The margin lets a
# corner run a fifth slower before a window falls short of its periods.
CENTRE_GUESS   = (1.47e9, 1.80e9, 2.11e9, 2.40e9, 2.67e9, 2.93e9, 3.18e9, 3.42e9,
                  3.64e9, 3.86e9, 4.06e9, 4.26e9, 4.45e9, 4.63e9, 4.80e9, 4.96e9)
CENTRE_MARGIN  = 0.8

# The table's sweeps step one band at a fixed vctrl. At tt, 25 C, 1.0 ns after each band
# step gave every f_c within 0.012 % of the 2.5 ns that the other benches keep, for 71 %
# of the CPU, some 3 % of one count of the N = 16 search's 32-cycle windows.
TABLE_BAND_SETTLE = 1.0e-9

# The curve guesses scale f_c along the ring's current scale, which at v_high ran up to
# 3 % above the ring at tt, 100 C.
CURVE_MARGIN   = 0.9

RESTART_STEP   = 2e-12
RING_STOP      = 5.0e-9      # the ring enable falls after START and some five periods
RING_STOP_SHORT = 1.5e-9     # a restart run that gives no div2 latency: on ff's N = 8 and 16
                             # bands at 0, 25 and 100 C a stop at 2.5 ns gave the restart of
                             # RING_STOP within 0.5 ps, and at tt on the N = 8 and 16 bands
                             # 1.5 ns gave that of 2.5 ns within 0.06 ps
RING_STOPPED   = 2.0e-9      # the restart lengthens with the stop as slow nodes settle: at tt
                             # on the N = 8 and 16 bands by 2.3 and 1.1 ps after 4 ns, 4.2 and
                             # 1.9 ps after 8 ns
RESTART_TAIL   = 1.5e-9
STOP_SETTLE    = 0.5e-9      # no ring edge may follow the stop by more than this
RESTART_RATIO  = 8

# With kit flip-flops on d2 the operating point takes 8 s of CPU at tt through gmin
# stepping against 1.5 s through source stepping, so source stepping goes first. At ss,
# 0 C on band 2 neither found one, and a shunt of 1e10 ohm on every node did (restart
# 289.8 ps, 289.7 ps with 1e9 ohm).
RESTART_AIDS   = (".option gminsteps=0", "", ".option rshunt=1e10", ".option rshunt=1e9")

# The whole div_prog on d2 costs some 7 s of CPU a simulated ns, so the restart run's d2
# carries its flip-flops' clock pins alone (at tt, 25 C that load gave the div2 latency
# of the whole div_prog within 0.01 ps), and div_prog's latency comes from a short run of
# its own: the ring on the N = 16 band, where the count windows have least margin, with
# the whole div_prog at N = 8. At tt that latency was 53.09 ps on the N = 8 band at N = 8
# and 53.16 ps on the N = 16 band at N = 16.
LATENCY_STEP   = 2e-12
LATENCY_PERIODS = 2          # divider periods after START: two fb_clk edges for the median
                             # (the loop bench keeps 3)
MODULUS        = {8: 4, 10: 5, 12: 6, 16: 8}

EDGE_PERIOD    = 2e-9        # twice the reference rate, to reach the later cycles sooner
EDGE_FIRST     = 2.5e-9      # figures from the second cycle on, after the start from zero
EDGE_STOP      = 5.5e-9
EDGE_STEP      = 1e-12

TAU_STEP_AT    = 1e-9
TAU_STOP       = 16e-9       # ss settled the same step to 1 mV in 9.9 ns
TAU_BAND       = 1e-3        # settling band of the preset step
TAU_LEFT       = 0.5e-3      # largest plate error at the end of the run

# Filter admittance points: C1 + C2 far below the zero, R1 near the loop's bandwidth,
# C2 far above the pole
F_LOW, F_MID, F_HIGH = 1e3, 1e7, 1e11
RSEL_CODES     = range(4)

STATES         = ("idle", "up", "dn")          # headroom sweeps
OP_STATES      = STATES + ("both",)            # operating points; both is the PFD's reset overlap
SCALARS        = ("v_low", "v_c", "v_high", "pump_step_a", "vctrl_min_v", "vctrl_max_v", "pump_mismatch")
CURVES         = ("f_low", "f_high")
TIMING         = ("restart_s", "div2_latency_s", "div_prog_latency_s", "pfd_reset_s", "ref_buf_delay_s",
                  "preset_tau_s", "window_clock_to_out_s", "window_setup_s", "window_hold_s")


# ---------------------------------------------------------------- pure figures

def headroom(vctrl, current, v_c, direction, share=HEADROOM_SHARE):
    """(vctrl, True) where current first falls to share of its value at v_c, going from
    v_c down (direction -1) or up (+1) the sweep, interpolated between sweep points, or
    (the sweep end, False) where it never falls that far."""
    vctrl, current = np.asarray(vctrl, float), np.asarray(current, float)
    if vctrl.ndim != 1 or vctrl.shape != current.shape or vctrl.size < 2:
        raise measure.MeasureError("a headroom sweep needs two or more points with one current each")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current))) or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasureError("a headroom sweep needs finite currents at rising vctrl")
    if direction not in (-1, 1):
        raise measure.MeasureError(f"a headroom direction is -1 or +1, not {direction!r}")
    if not vctrl[0] <= v_c <= vctrl[-1]:
        raise measure.MeasureError(f"V_c {v_c:g} V is outside the sweep, {vctrl[0]:g} to {vctrl[-1]:g} V")
    at = float(np.interp(v_c, vctrl, current))
    if not at > 0:
        raise measure.MeasureError(f"the pump current at V_c is {at:g} A, not a current of the right sign")
    level = share * at

    beyond = vctrl > v_c if direction > 0 else vctrl < v_c
    points = [(v_c, at)] + sorted(zip(vctrl[beyond], current[beyond]), reverse=direction < 0)
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i1 <= level:
            return v0 + (level - i0) * (v1 - v0) / (i1 - i0), True
    return float(vctrl[-1] if direction > 0 else vctrl[0]), False


def pump_magnitudes(idle, up, dn):
    """UP and DN currents as magnitudes from the held source's branch currents with the
    pump idle, with UP on and with DN on. The branch current flows into vctrl's node, so
    UP raises it and DN lowers it."""
    return up - idle, idle - dn


def pump_mismatch(idle, up, dn, both):
    """UP less DN with both on, the PFD's reset overlap, as a fraction of the mean of the
    UP and DN magnitudes, from the held source's branch currents of the four states."""
    magnitudes = pump_magnitudes(idle, up, dn)
    values = [idle, up, dn, both]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) \
            or not all(value > 0 for value in magnitudes):
        raise measure.MeasureError(f"pump currents {values} are not finite, with UP and DN of the right sign")
    return (both - idle) / (sum(magnitudes) / 2)


def pump_at_trim(currents, trim):
    """(current per trim step, mismatch) at one trim code, from {code: (idle, up, dn, both)}
    branch currents: the step is the mean of UP and DN over the code, exact at that code."""
    if not isinstance(trim, int) or not 0 < trim < 64:
        raise measure.MeasureError(f"a pump trim code is 1 to 63, not {trim!r}")
    if trim not in currents:
        raise measure.MeasureError(f"no pump currents at trim code {trim}")
    up, dn = pump_magnitudes(*currents[trim][:3])
    return (up + dn) / 2 / trim, pump_mismatch(*currents[trim])


def pump_step(up, dn, codes=TRIM_CODES):
    """Current per trim step, the mean of the UP and DN slopes between two trim codes,
    from {code: current} of each, both as magnitudes in amperes."""
    low, high = codes
    slopes = []
    for name, currents in (("UP", up), ("DN", dn)):
        try:
            values = [float(currents[low]), float(currents[high])]
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError(f"the {name} currents at codes {low} and {high} are not both given") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise measure.MeasureError(f"the {name} currents {values} are not positive magnitudes")
        slope = (values[1] - values[0]) / (high - low)
        if not slope > 0:
            raise measure.MeasureError(f"the {name} current falls from code {low} to {high}")
        slopes.append(slope)
    mean = sum(slopes) / 2
    if abs(slopes[0] - slopes[1]) > PUMP_AGREEMENT * mean:
        raise measure.MeasureError(f"the UP and DN trim steps differ: {slopes[0]:.4g} and {slopes[1]:.4g} A")
    return mean


def _band_table(values, name):
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} is not a list of frequencies") from None
    if values.shape != (len(BANDS),) or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise measure.MeasureError(f"{name} needs {len(BANDS)} positive frequencies, one a band")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name} does not rise with the band code")
    return values


def curve_bands(centre, ratios=calibration.RATIOS, ends=END_BANDS, fallback=(RESTART_RATIO, SET_AT)):
    """Bands that get a tuning curve, from centre ({temp: f_c by band}): for each ratio at
    each temperature the band that the search picks, the other band of its pair (the
    highest band whose count is not above the target and the band above it) where the two
    lie within TIE_COUNTS of the same distance from the target, and the end bands.
    fallback (ratio, temp) adds the band above that pick, where the band move at wake
    lands when the ring is slow.

    The sequencer's counts can differ from these by one, which turns a near tie either way."""
    if not centre:
        raise measure.MeasureError("curve bands need f_c at one or more temperatures")
    chosen = set(ends)
    for temp, values in centre.items():
        values = _band_table(values, f"f_c at {temp} C")
        counts = [calibration.vco2_count(value, calibration.SEARCH_CYCLES) for value in values]
        for ratio in ratios:
            target = calibration.target_count(ratio)
            picked, _ = calibration.band_search(lambda code: counts[code], ratio)
            chosen.add(picked)
            below = [band for band in BANDS if counts[band] <= target]
            low = below[-1] if below else BANDS[0]
            if low + 1 in BANDS and abs(abs(counts[low] - target) - abs(counts[low + 1] - target)) <= TIE_COUNTS:
                chosen |= {low, low + 1}
            if (ratio, temp) == fallback and picked + 1 in BANDS:
                chosen.add(picked + 1)
    return sorted(chosen)


def count_difference(f_low, f_high):
    """Difference of the VCO/2 counts over 64 reference cycles between the two levels."""
    return round((f_high - f_low) * COUNT_WINDOW)


def preset_tau(time, plates, start, final, step_at, band=TAU_BAND, left=TAU_LEFT):
    """Time constant of a single exponential that settles inside band of final as late as
    the slower of the plates does after the step at step_at."""
    if not abs(start - final) > band:
        raise measure.MeasureError(f"a preset step of {abs(start - final):g} V is inside the settling band")
    time = np.asarray(time, float)
    settled = []
    for wave in plates:
        wave = np.asarray(wave, float)
        if wave.shape != time.shape or time.size < 2 or not np.all(np.isfinite(wave)):
            raise measure.MeasureError("a plate needs one finite value for each time")
        if abs(wave[0] - start) > band or abs(wave[-1] - final) > left:
            raise measure.MeasureError(f"a plate runs {wave[0]:.4f} to {wave[-1]:.4f} V, not {start:.4f} to {final:.4f} V")
        outside = np.nonzero((np.abs(wave - final) > band) & (time > step_at))[0]
        if outside.size == 0:
            raise measure.MeasureError("a plate never leaves the settling band after the step")
        settled.append(float(time[outside[-1]] - step_at))
    return max(settled) / math.log(abs(start - final) / band)


# ---------------------------------------------------------------- table

def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    return value


def _curve(figures, key, temp, bands):
    found = figures.get(key)
    if not isinstance(found, dict) or sorted(found) != bands:
        raise measure.MeasureError(f"{key}@{temp} must hold bands {bands}, not {sorted(found or ())}")
    return [(band, _number(found[band], f"{key}@{temp} band {band}")) for band in bands]


def write_table(corner_name, seconds, temperatures, timing, notes=(), temps=TEMPERATURES):
    """Text of the model table from the figures of each temperature of temps (TEMPERATURES,
    or a short bench's part of them) and the timing at SET_AT, every one run at the
    corner; a figure missing or not a number raises."""
    if not set(temps) <= set(TEMPERATURES) or sorted(temperatures) != sorted(temps):
        raise measure.MeasureError(f"the table needs {list(temps)} C of {list(TEMPERATURES)}, not {sorted(temperatures)}")
    first = temperatures[temps[0]]
    bands = sorted(first.get(CURVES[0]) or ())
    if not bands:
        raise measure.MeasureError("the table needs one or more curve bands")

    lines = ["# " + "-" * 76,
             "# model_table.txt: real-number core at corner " + corner_name,
             "# " + "-" * 76,
             f"# Generated by benches/model_table.py at corner {corner_name} (schematic), {seconds:.0f} s of CPU.",
             "# Lines are 'key index value' in SI units. A figure that moves with temperature carries",
             f"# it in its key (v_c@25), and the timing figures are at {SET_AT} C."]
    lines += [f"# {note}" for note in notes]
    lines += ["", "# " + "-" * 16 + " temperature", ""]
    lines += [_row("temperature", index, f"{temp:d}") for index, temp in enumerate(temps)]

    for temp in temps:
        figures = temperatures[temp]
        values = {key: _number(figures.get(key), f"{key}@{temp}") for key in SCALARS}
        if not values["v_low"] < values["v_c"] < values["v_high"]:
            raise measure.MeasureError(f"the preset levels at {temp} C do not rise with k")
        centre = _band_table([figures.get("f_c", {}).get(band) for band in BANDS], f"f_c@{temp}")
        lines += ["", "# " + "-" * 16 + f" {temp} C", ""]
        lines += [_row(f"{key}@{temp}", 0, f"{values[key]:.6e}") for key in ("v_low", "v_c", "v_high")]
        lines.append(_row(f"preset_step_v@{temp}", 0, f"{(values['v_high'] - values['v_low']) / (2 * SPAN):.6e}"))
        lines += [_row(f"{key}@{temp}", 0, f"{values[key]:.6e}") for key in SCALARS[3:]]
        lines.append("")
        lines += [_row(f"f_c@{temp}", band, f"{value:.6e}") for band, value in zip(BANDS, centre)]
        for key in CURVES:
            lines.append("")
            lines += [_row(f"{key}@{temp}", band, f"{value:.6e}") for band, value in _curve(figures, key, temp, bands)]

    lines += ["", "# " + "-" * 16 + " timing", ""]
    restart = timing.get("restart_s")
    if not isinstance(restart, dict) or sorted(restart) != sorted(temps) or not all(restart.values()):
        raise measure.MeasureError(f"restart_s needs one or more bands at each of {list(temps)} C")
    for temp in temps:
        lines += [_row(f"restart_s@{temp}", band, f"{_number(value, f'restart_s@{temp} band {band}'):.6e}")
                  for band, value in sorted(restart[temp].items())]
    for key in TIMING[1:]:
        lines.append(_row(key, 0, f"{_number(timing.get(key), key):.6e}"))
    return "\n".join(lines) + "\n"


def _row(key, index, value):
    return f"{key:<19}{index:>3}  {value}"


# ---------------------------------------------------------------- pump

def _pump_body(v_c, first):
    return f"""
vdd      vdd 0 {{vdd}}
{circuit.bias_core()}
{circuit.bits("trim", first, 6)}
vcp_en   cp_en 0 {{vdd}}
vup      up_s 0 0
vupb     upb_s 0 {{vdd}}
vdn      dn_s 0 0
vdnb     dnb_s 0 {{vdd}}
rup      up_s up 200
rupb     upb_s upb 200
rdn      dn_s dn 200
rdnb     dnb_s dnb 200
vhold    vctrl 0 {v_c:.6f}
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd 0 cp
"""


def _pump_control(corner, name, codes):
    vdd = corner.vdd

    def code_lines(code):
        return [f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6)]

    def state_lines(state):
        up, dn = state in ("up", "both"), state in ("dn", "both")
        return [f"alter vup dc={vdd if up else 0}", f"alter vupb dc={0 if up else vdd}",
                f"alter vdn dc={vdd if dn else 0}", f"alter vdnb dc={0 if dn else vdd}"]

    def checked(analysis, what):
        # A failed analysis leaves the previous plot current, so its vectors would pass.
        return ["set before = $curplot", analysis, "strcmp same $curplot $before",
                "if $same = 0", f"  echo {name}: {what} failed", "  quit 1", "end"]

    lines = []
    for code in codes:
        lines += code_lines(code)
        for state in OP_STATES:
            lines += state_lines(state) + checked("op", f"operating point at code {code}, {state}")
            lines += ["let current = vhold#branch", f"echo PUMP {code} {state} $&current"]
    lines += code_lines(MID_CODE)
    for state in STATES:
        lines += state_lines(state) + checked(f"dc vhold 0 {vdd:.6g} {vdd / SWEEP_STEPS:.6g}", f"sweep with {state}")
        lines.append(f"wrdata {name}_{state}.txt vhold#branch")
    return "\n".join(lines)


def pump_run(corner, temp, v_c, codes=TRIM_CODES, name=None):
    """({code: (idle, up, dn, both) branch currents}, vctrl_min_v, vctrl_max_v, notes) of
    the cp cell at temp, vctrl held at v_c, the headroom swept at MID_CODE."""
    name = name or f"pump_t{temp}"
    codes = tuple(dict.fromkeys(codes))
    for state in STATES:
        (corner.folder / f"{name}_{state}.txt").unlink(missing_ok=True)
    body = _pump_body(v_c, codes[0]) + "\n.control\n" + _pump_control(corner, name, codes) + "\n.endc"
    log, _ = run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", levels=(), temp=temp),
                                   circuit.OPERATING_POINT_AIDS)

    found = {(int(code), state): float(value)
             for code, state, value in re.findall(r"^PUMP\s+(\d+)\s+(\w+)\s+(\S+)\s*$", log, re.M)}
    if sorted(found) != sorted((code, state) for code in codes for state in OP_STATES):
        raise measure.MeasureError(f"{name}: pump currents {sorted(found)} for codes {codes}")
    currents = {code: tuple(found[code, state] for state in OP_STATES) for code in codes}

    sweeps = {}
    for state in STATES:
        vctrl, (current,) = measure.read_wrdata(corner.folder / f"{name}_{state}.txt", 1)
        if vctrl.size != SWEEP_STEPS + 1 or abs(vctrl[0]) > 1e-9 or abs(vctrl[-1] - corner.vdd) > 1e-6:
            raise measure.MeasureError(f"{name}: the {state} sweep runs {vctrl[0]:g} to {vctrl[-1]:g} V "
                                       f"in {vctrl.size} points")
        sweeps[state] = vctrl, current
    vctrl = sweeps["idle"][0]
    if any(np.any(sweeps[state][0] != vctrl) for state in STATES):
        raise measure.MeasureError(f"{name}: the sweeps do not share their vctrl points")
    up, dn = pump_magnitudes(*(sweeps[state][1] for state in STATES))
    low, low_found = headroom(vctrl, dn, v_c, -1)
    high, high_found = headroom(vctrl, up, v_c, 1)
    notes = []
    if not low_found:
        notes.append(f"vctrl_min_v@{temp} is the sweep end: DN keeps {HEADROOM_SHARE:.0%} of its V_c current down to 0 V")
    if not high_found:
        notes.append(f"vctrl_max_v@{temp} is the sweep end: UP keeps {HEADROOM_SHARE:.0%} of its V_c current up to vdd")
    return currents, low, high, notes


def pump_figures(corner, temp, v_c):
    """(pump step, mismatch, vctrl_min_v, vctrl_max_v, notes) of the cp cell at temp,
    vctrl held at v_c: the step between TRIM_CODES and the mean mismatch at them."""
    currents, low, high, notes = pump_run(corner, temp, v_c)
    magnitudes = {code: pump_magnitudes(*values[:3]) for code, values in currents.items()}
    step = pump_step({code: up for code, (up, _) in magnitudes.items()},
                     {code: dn for code, (_, dn) in magnitudes.items()})
    mismatch = sum(pump_mismatch(*currents[code]) for code in TRIM_CODES) / len(TRIM_CODES)
    return step, mismatch, low, high, notes


# ---------------------------------------------------------------- filter

def filter_deck(corner, temp, level, name=None):
    lines = []
    for code in RSEL_CODES:
        lines += [f"alter vrsel1 dc={corner.vdd if code >> 1 & 1 else 0}",
                  f"alter vrsel0 dc={corner.vdd if code & 1 else 0}"]
        for label, frequency in (("low", F_LOW), ("mid", F_MID), ("high", F_HIGH)):
            lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                      "let re_y = -real(i(vin))", "let im_y = -imag(i(vin))",
                      f"echo ADMITTANCE {code} {label} $&re_y $&im_y"]
    body = f"""
vdd      vdd 0 {{vdd}}
vrsel1   rsel1 0 0
vrsel0   rsel0 0 0
vin      vctrl 0 dc {level:.5f} ac 1
xlpf     vctrl c1top rsel1 rsel0 vdd 0 lpf
.control
{chr(10).join(lines)}
.endc
"""
    return run.deck(corner, name or f"filter_t{temp}", body, levels=(), temp=temp)


def filter_values(log):
    """{rsel: (R1, C1, C2)} from the filter's admittance at its three frequencies."""
    points = {}
    for code, label, real, imaginary in re.findall(r"^ADMITTANCE (\d) (\w+) (\S+) (\S+)\s*$", log, re.M):
        points[int(code), label] = complex(float(real), float(imaginary))
    found = {}
    for code in RSEL_CODES:
        if any((code, label) not in points for label in ("low", "mid", "high")):
            raise measure.MeasureError(f"filter admittance missing at rsel {code}")
        total = points[code, "low"].imag / (2 * math.pi * F_LOW)
        c2 = points[code, "high"].imag / (2 * math.pi * F_HIGH)
        r1 = (1 / (points[code, "mid"] - 2j * math.pi * F_MID * c2)).real
        if not (total > c2 > 0 and r1 > 0):
            raise measure.MeasureError(f"filter at rsel {code}: C {total:.4g}, C2 {c2:.4g}, R1 {r1:.4g} are not a series R-C with C2")
        found[code] = (r1, total - c2, c2)
    return found


def filter_run(corner, temp, level, name=None):
    """{rsel: (R1, C1, C2)} of the lpf cell at temp, vctrl at level."""
    name = name or f"filter_t{temp}"
    log, _ = run.ngspice(corner, name, filter_deck(corner, temp, level, name))
    return filter_values(log)


def filter_rows(temp, found):
    """Table rows of R1 by rsel, and of C1 and C2, from filter_values at temp."""
    rows = [_row(f"r1_ohm@{temp}", code, f"{found[code][0]:.6e}") for code in RSEL_CODES]
    return rows + [_row(f"c1_f@{temp}", 0, f"{found[0][1]:.6e}"), _row(f"c2_f@{temp}", 0, f"{found[0][2]:.6e}")]


# ---------------------------------------------------------------- ring

def _units(band, vctrl):
    return 2 + band + FINE_UNITS * (vctrl - 0.20) / 0.30


def centre_settings(levels):
    """(band, key, vctrl) of the first sweep: every band at V_c, and the end bands at
    v_low and v_high as well, reached through V_c in steps of some 60 mV."""
    low, centre, high = ("f_low", levels["v_low"]), ("f_c", levels["v_c"]), ("f_high", levels["v_high"])
    settings = []
    for band in BANDS:
        order = [low, centre, high] if band in END_BANDS else [centre]
        settings += [(band, key, vctrl) for key, vctrl in order]
    return settings


def curve_settings(bands, levels):
    """(band, key, vctrl) of the curve sweep, stepping vctrl up one band and down the
    next, so that no band step also steps vctrl."""
    order = [("f_low", levels["v_low"]), ("f_high", levels["v_high"])]
    settings = []
    for position, band in enumerate(bands):
        settings += [(band, key, vctrl) for key, vctrl in (order if position % 2 == 0 else order[::-1])]
    return settings


def _sorted(settings, found):
    figures = {}
    for (band, key, _), frequency in zip(settings, found):
        figures.setdefault(key, {})[band] = frequency
    return figures


def _spent(before):
    return sum(run.CPU_SECONDS[before:])


def temperature_stage(corner, temp):
    """Preset levels, pump and f_c of every band at temp, with the CPU seconds."""
    before = len(run.CPU_SECONDS)
    found = preset_levels(corner, f"levels_t{temp}", [-SPAN, 0, SPAN], temp=temp)
    levels = {"v_low": found[-SPAN], "v_c": found[0], "v_high": found[SPAN]}
    step, mismatch, low, high, notes = pump_figures(corner, temp, levels["v_c"])
    settings = centre_settings(levels)
    expected = [CENTRE_GUESS[band] * _units(band, vctrl) / _units(band, levels["v_c"]) for band, _, vctrl in settings]
    found = sweep(corner, f"ring_vc_t{temp}", [(band, vctrl) for band, _, vctrl in settings], temp, expected,
                  CENTRE_MARGIN, band_settle=TABLE_BAND_SETTLE)
    figures = dict(levels, pump_step_a=step, pump_mismatch=mismatch, vctrl_min_v=low, vctrl_max_v=high,
                   **_sorted(settings, found))
    return figures, notes, _spent(before)


def curve_stage(corner, temp, bands, figures):
    """{key: {band: frequency}} of bands at temp at v_low and v_high, with the CPU seconds."""
    before = len(run.CPU_SECONDS)
    settings = curve_settings(bands, figures)
    expected = [figures["f_c"][band] * _units(band, vctrl) / _units(band, figures["v_c"]) for band, _, vctrl in settings]
    found = sweep(corner, f"ring_curve_t{temp}", [(band, vctrl) for band, _, vctrl in settings], temp, expected,
                  CURVE_MARGIN, band_settle=TABLE_BAND_SETTLE)
    return _sorted(settings, found), _spent(before)


# ---------------------------------------------------------------- timing at SET_AT

def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def ratio_bands(temperatures, ratios=calibration.RATIOS):
    """{temp: {N: band}}: the band search's choice for each N on each temperature's f_c."""
    return {temp: {ratio: calibration.band_search(
                lambda band: calibration.vco2_count(figures["f_c"][band], calibration.SEARCH_CYCLES), ratio)[0]
                   for ratio in ratios}
            for temp, figures in temperatures.items()}


def restart_stage(corner, band, v_c, temp=SET_AT, div2=True):
    """(restart, div2 latency or None) of the ring on band at v_c and temp, its enable low
    for RING_STOPPED while band_dac and vco_gm stay on, with the CPU seconds. Without div2
    the ring stops at RING_STOP_SHORT, which leaves too few d2 edges for the latency."""
    before, name = len(run.CPU_SECONDS), f"restart_t{temp}_b{band:02d}"
    ring_stop = RING_STOP if div2 else RING_STOP_SHORT
    restart_at = ring_stop + RING_STOPPED
    stop = restart_at + RESTART_TAIL
    enable = _pwl([(0, 0), (100e-12, 0), (120e-12, "{vdd}"), (ring_stop, "{vdd}"), (ring_stop + 20e-12, 0),
                   (restart_at, 0), (restart_at + 20e-12, "{vdd}")])
    body = (circuit.vco_stage(band, f"vctrl    vctrl 0 {v_c:.6f}", enable) + circuit.d2_loads() + "\n"
            + circuit.transient(stop, RESTART_STEP, ["vco_out", "d2", "ring_en", "nbias"], f"{name}.txt"))
    run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", temp=temp),
                          RESTART_AIDS, stop)

    time, (ring, d2, enable_wave, nbias) = measure.read_wrdata(corner.folder / f"{name}.txt", 4)
    lowest = float(nbias[time >= START].min())
    if not NBIAS_LEAST < lowest < corner.vdd:
        raise measure.MeasureError(f"{name}: nbias falls to {lowest:.3f} V, not the bias core's working state")
    level = corner.vdd / 2
    ring_edges, d2_edges = (measure.crossings(time, wave, level) for wave in (ring, d2))
    rises = measure.crossings(time, enable_wave, level)
    rises = rises[rises > ring_stop]
    if rises.size != 1:
        raise measure.MeasureError(f"{name}: {rises.size} rising ring enable crossings after the stop, 1 needed")
    if np.any((ring_edges > ring_stop + STOP_SETTLE) & (ring_edges < rises[0])):
        raise measure.MeasureError(f"{name}: the ring ran on with its enable low")
    after = ring_edges[ring_edges > rises[0]]
    if after.size < 2:
        raise measure.MeasureError(f"{name}: {after.size} ring edges after the restart, 2 needed")
    latency = measure.latency(ring_edges, d2_edges, START) if div2 else None
    return (float(after[0] - rises[0]), latency), _spent(before)


def divider_latencies(corner, band, vctrl, f_ring, ratio, step=LATENCY_STEP, temp=None, name="latency",
                      periods=LATENCY_PERIODS):
    """(div2_tspc, div_prog) latencies of the transistor dividers with the ring on band at
    vctrl (running near f_ring) and div_prog at ratio, each from its rising input crossing
    to its rising output crossing, at temp or the corner's; with the CPU seconds."""
    before = len(run.CPU_SECONDS)
    stop = START + periods * ratio / f_ring
    body = (circuit.vco_stage(band, f"vctrl    vctrl 0 {vctrl:.6f}") + f"""
{circuit.bits("mod", MODULUS[ratio] - 1, 3)}
xdivp    d2 mod2 mod1 mod0 vco_en fb_clk vdd 0 div_prog
xfb      0 vdd fb_clk fb_b INVx1_ASAP7_75t_L
{circuit.KIT_SOLVER}
""" + circuit.transient(stop, step, ["vco_out", "d2", "fb_clk"], f"{name}.txt"))
    run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", temp=temp),
                          circuit.LATENCY_AIDS, stop)
    time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", 3)
    ring, d2, feedback = (measure.crossings(time, wave, corner.vdd / 2) for wave in waves)
    return (measure.latency(ring, d2, START), measure.latency(d2, feedback, START)), _spent(before)


def edges_circuit(v_c, first="xrefa", second="xrefb"):
    """Two ref_buf cells (instances first and second) on one pad driven by 50 ps edges
    through 1 kohm, driving the PFD aligned, the PFD loading the pump at v_c and trim
    MID_CODE; the netlist without its analysis."""
    return f"""
vdd      vdd 0 {{vdd}}
vsrc     src 0 pulse(0 {{vdd}} 1n 50p 50p {EDGE_PERIOD / 2 - 50e-12:.6e} {EDGE_PERIOD:.6e})
rsrc     src ref_in 1k
cpad     ref_in 0 {{20f*cscale}}
{first:8s} ref_in ref_clk vdd 0 ref_buf
{second:8s} ref_in fb_clk vdd 0 ref_buf
xpfd     ref_clk fb_clk vdd up upb dn dnb vdd 0 pfd
{circuit.bias_core()}
{circuit.bits("trim", MID_CODE, 6)}
vhold    vctrl 0 {v_c:.6f}
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 vdd vctrl nbias pbias vdd 0 cp
"""


def edges_stage(corner, v_c, temp=SET_AT, name="edges"):
    """(ref_buf delay, PFD reset pulse) with two ref_buf cells on one pad driving the PFD
    aligned, the PFD loading the pump at v_c, at temp, with the CPU seconds."""
    before = len(run.CPU_SECONDS)
    body = edges_circuit(v_c) + circuit.transient(EDGE_STOP, EDGE_STEP, ["ref_in", "ref_clk", "up", "dn"], f"{name}.txt", uic=True)
    # Started from zero, because the PFD's latches have several DC solutions (failure
    # note "pfd: operating point failed at tt 0 C"); the figures come from later cycles.
    run.ngspice(corner, name, run.deck(corner, name, body, levels=(), temp=temp), EDGE_STOP)

    time, (pad, clock, up, dn) = measure.read_wrdata(corner.folder / f"{name}.txt", 4)
    level = corner.vdd / 2
    pad_rises = measure.crossings(time, pad, level)
    pad_rises = pad_rises[pad_rises > EDGE_FIRST]
    delay = measure.latency(pad_rises, measure.crossings(time, clock, level), EDGE_FIRST)
    if not 0 < delay < EDGE_PERIOD / 4:
        raise measure.MeasureError(f"{name}: ref_buf delay of {delay:g} s")
    pulses = [measure.crossings(time, wave, level, kind) for wave in (up, dn) for kind in ("rise", "fall")]
    overlaps = []
    for edge in pad_rises:
        up_rise, up_fall, dn_rise, dn_fall = (edges[(edges > edge) & (edges < edge + EDGE_PERIOD / 2)] for edges in pulses)
        if not all(edges.size == 1 for edges in (up_rise, up_fall, dn_rise, dn_fall)):
            raise measure.MeasureError(f"{name}: UP and DN do not each pulse once after the edge at {edge:g} s")
        overlaps.append(min(up_fall[0], dn_fall[0]) - max(up_rise[0], dn_rise[0]))
    if len(overlaps) < 2 or not min(overlaps) > 0:
        raise measure.MeasureError(f"{name}: reset pulses {overlaps}")
    return (delay, float(np.median(overlaps))), _spent(before)


def preset_tau_stage(corner, levels, temp=SET_AT, name="preset_tau"):
    """Time constant of the preset from a step of k = 0 to -16 with the filter at N = 16,
    that of the single exponential that brings the slower plate inside TAU_BAND at the
    same time, at temp, with the CPU seconds."""
    before = len(run.CPU_SECONDS)
    start, final = levels["v_c"], levels["v_low"]
    word = []
    for bit in range(circuit.PRESET_BITS):
        first, second = ("{vdd}" if circuit.preset_code(k) >> bit & 1 else 0 for k in (0, -SPAN))
        source = first if first == second else _pwl([(0, first), (TAU_STEP_AT, first), (TAU_STEP_AT + 15e-12, second)])
        word += [f"vpreset{bit} preset_s{bit} 0 {source}", f"rpreset{bit} preset_s{bit} preset{bit} 200"]
    body = f"""
.option chgtol=1e-16
vdd      vdd 0 {{vdd}}
{circuit.bias_core()}
vpre_en  pre_en 0 {{vdd}}
vcp_en   cp_en 0 0
{chr(10).join(word)}
{circuit.bits("rsel", 3, 2)}
xvcref   pre_en {circuit.preset_word()} cp_en vctrl c1top nbias pbias vdd 0 vc_ref
xlpf     vctrl c1top rsel1 rsel0 vdd 0 lpf
{circuit.bits("trim", MID_CODE, 6)}
rup      up 0 200
rupb     upb vdd 200
rdn      dn 0 200
rdnb     dnb vdd 200
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd 0 cp
""" + circuit.transient(TAU_STOP, 10e-12, ["vctrl", "c1top"], f"{name}.txt")
    run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", levels=(), temp=temp),
                          circuit.OPERATING_POINT_AIDS, TAU_STOP)

    time, plates = measure.read_wrdata(corner.folder / f"{name}.txt", 2)
    return preset_tau(time, plates, start, final, TAU_STEP_AT), _spent(before)


# ---------------------------------------------------------------- corner

def measure_corner(corner, jobs, temps=TEMPERATURES, ratios=calibration.RATIOS):
    """({temp: figures}, {timing key: seconds}, notes, curve bands, {stage: CPU seconds}) at
    the corner, at temps (SET_AT among them) for ratios (RESTART_RATIO among them).

    The end bands take their curves in the first sweep of each temperature, the other
    curve bands in a second sweep once every temperature's f_c is known."""
    if SET_AT not in temps or RESTART_RATIO not in ratios or not set(temps) <= set(TEMPERATURES):
        raise measure.MeasureError(f"the table needs {SET_AT} C and N = {RESTART_RATIO} among {list(TEMPERATURES)} C")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        try:
            staged = [pool.submit(temperature_stage, corner, temp) for temp in temps]
            temperatures, notes, cpu = {}, [], dict.fromkeys(("first", "curves", "timing"), 0.0)
            for temp, future in zip(temps, staged):
                figures, found, spent = future.result()
                temperatures[temp] = figures
                notes += found
                cpu["first"] += spent

            bands = curve_bands({temp: [figures["f_c"][band] for band in BANDS] for temp, figures in temperatures.items()},
                                ratios)
            inner = [band for band in bands if band not in END_BANDS]
            centre = temperatures[SET_AT]
            restart_bands = ratio_bands(temperatures, ratios)
            restart_band = restart_bands[SET_AT][RESTART_RATIO]
            curves = [pool.submit(curve_stage, corner, temp, inner, temperatures[temp]) for temp in temps if inner]
            restarts = {(temp, band): pool.submit(restart_stage, corner, band, temperatures[temp]["v_c"], temp,
                                                  temp == SET_AT and band == restart_band)
                        for temp in temps for band in sorted(set(restart_bands[temp].values()))}
            top_band = restart_bands[SET_AT][max(ratios)]
            latency = pool.submit(divider_latencies, corner, top_band, centre["v_c"], centre["f_c"][top_band],
                                  RESTART_RATIO, temp=SET_AT)
            edges = pool.submit(edges_stage, corner, centre["v_c"])
            tau = pool.submit(preset_tau_stage, corner, centre)

            for temp, future in zip(temps, curves):
                found, spent = future.result()
                for key, values in found.items():
                    temperatures[temp][key].update(values)
                cpu["curves"] += spent
            restart_s = {temp: {} for temp in temps}
            for (temp, band), future in restarts.items():
                (restart_s[temp][band], latency_2), spent = future.result()
                cpu["timing"] += spent
                if temp == SET_AT and band == restart_band:
                    div2 = latency_2
            (_, div_prog), spent = latency.result()
            cpu["timing"] += spent
            (ref_buf_delay, pfd_reset), spent = edges.result()
            cpu["timing"] += spent
            tau_s, spent = tau.result()
            cpu["timing"] += spent
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    clock_to_out, setup, hold = liberty.window_timing(liberty.corner_library(corner.name))
    timing = dict(restart_s=restart_s, div2_latency_s=div2, div_prog_latency_s=div_prog, pfd_reset_s=pfd_reset,
                  ref_buf_delay_s=ref_buf_delay, preset_tau_s=tau_s, window_clock_to_out_s=clock_to_out,
                  window_setup_s=setup, window_hold_s=hold)
    listed = ", ".join(str(band) for band in bands)
    notes += [f"Curve bands {listed}: the two bands around each N's target at each temperature, the band"
              f" above the N = {RESTART_RATIO} pair at {SET_AT} C and the end bands.",
              "Restart latency on each N's band at each temperature, the search's choice there; div2 latency "
              f"on band {restart_band}, the choice for N = {RESTART_RATIO} at {SET_AT} C, and div_prog's latency at "
              f"N = {RESTART_RATIO} on band {top_band}, the choice for N = {max(ratios)}, with the ring.",
              f"Window bits' clock to output and setup from the kit's {liberty.LIBRARY.format(corner=liberty.CORNERS[corner.name])}"
              f" ({liberty.LAUNCH} CLK to QN, {liberty.CAPTURE} D setup and hold), at {liberty.TRANSITION:g} ps"
              f" edges and {liberty.LOAD:g} fF."]
    return temperatures, timing, notes, bands, cpu


def characterise(corner, jobs, temps=TEMPERATURES, ratios=calibration.RATIOS):
    """(table text, {stage: CPU seconds}) of the corner at temps for ratios."""
    temperatures, timing, notes, _, cpu = measure_corner(corner, jobs, temps, ratios)
    return write_table(corner.name, sum(cpu.values()), temperatures, timing, notes, temps), cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once, one a temperature")
    args = parser.parse_args()
    corner = run.Corner()

    temperatures, timing, notes, bands, cpu = measure_corner(corner, args.jobs)
    seconds = sum(cpu.values())
    path = corner.folder / "model_table.txt"
    path.write_text(write_table(corner.name, seconds, temperatures, timing, notes))

    for note in notes:
        print(f"note: {note}")
    print(f"table: {path}")
    print("curve bands: " + " ".join(str(band) for band in bands))
    for temp, figures in temperatures.items():
        print(f"v_c_t{temp}_v = {figures['v_c']:.5f}")
        print(f"preset_step_t{temp}_mv = {(figures['v_high'] - figures['v_low']) / (2 * SPAN) * 1e3:.4f}")
        print(f"pump_step_t{temp}_ua = {figures['pump_step_a'] * 1e6:.5f}")
        print(f"vctrl_min_t{temp}_v = {figures['vctrl_min_v']:.4f}")
        print(f"vctrl_max_t{temp}_v = {figures['vctrl_max_v']:.4f}")
    differences = [count_difference(figures["f_low"][band], figures["f_high"][band])
                   for figures in temperatures.values() for band in bands]
    print(f"curve_band_count = {len(bands)}")
    print(f"least_difference_64 = {min(differences)}")
    for ratio in calibration.RATIOS:
        target = ratio * calibration.F_REF
        reach = [band for band in bands
                 if all(figures["f_low"][band] <= target <= figures["f_high"][band] for figures in temperatures.values())]
        print(f"reach n{ratio}: bands {' '.join(str(band) for band in reach) or 'none'}")
        print(f"reach_bands_n{ratio} = {len(reach)}")
    for temp, chosen in ratio_bands(temperatures).items():
        for ratio, band in chosen.items():
            print(f"restart_n{ratio}_t{temp}_ps = {timing['restart_s'][temp][band] * 1e12:.2f}")
    print(f"div2_latency_ps = {timing['div2_latency_s'] * 1e12:.2f}")
    print(f"div_prog_latency_ps = {timing['div_prog_latency_s'] * 1e12:.2f}")
    print(f"pfd_reset_ps = {timing['pfd_reset_s'] * 1e12:.2f}")
    print(f"ref_buf_delay_ps = {timing['ref_buf_delay_s'] * 1e12:.2f}")
    print(f"preset_tau_ns = {timing['preset_tau_s'] * 1e9:.4f}")
    for stage, spent in cpu.items():
        print(f"cpu_{stage}_s = {spent:.1f}")
    print(f"cpu_bench_s = {seconds:.1f}")
    print(f"peak_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.1f}")
    if seconds > CPU_BUDGET:
        print(f"note: {seconds:.0f} s of CPU, over the {CPU_BUDGET:.0f} s budget of a corner")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"model_table: {error}")
