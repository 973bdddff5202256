# ----------------------------------------------------------------------------
# oscillator.py: ring frequency at settings stepped through one transient
# ----------------------------------------------------------------------------

import csv
import math
import re

import numpy as np

from . import circuit, measure, run

START           = 2.5e-9     # enable at 100 ps, then the start-up of the ring and its current sinks
SETTLE          = 1.0e-9     # after a vctrl step of up to SMALL_STEP; 0.4 ns left band 0 unsettled at ss on the four-fold ring
SMALL_STEP      = 0.1
BAND_SETTLE     = 2.5e-9     # after a band step or a larger vctrl step; the DAC's drains kick bias_tc's nbias
EDGE            = 20e-12
STEPS_PER_CYCLE = 64         # at 50 the periods of one window scattered by 0.3 %
PERIODS         = 4          # least whole periods in a measured window, an even number
SETTLED         = 3e-3       # largest change between the first and last period of a window

F_GUESS         = 3e9        # band 8 at V_c, before any band is measured
MARGIN          = 0.85       # below an interpolated frequency, for the windows
FAST_MARGIN     = 1.05       # above the fastest probed frequency, for the step
PROBE_STEP      = 2e-12
PROBE_WINDOW    = 2.0e-9
FINE_UNITS      = 5          # fine span of vco_gm in ring units (4 I_u), R_deg four 5 kohm units in parallel
PROBE_SLOW      = 5.0e-9     # band 0 at vctrl 0.20 V runs near 0.5 GHz at ff, rscale 1.15

# Trap integration lost a bias node (pbias, then the rebuilt bias core's apa1) at 4 and
# 5 ps maximum steps, and a 2 ps limit ran faster than 3 ps on the rebuilt cells because
# fewer steps were rejected, so the step never exceeds 2 ps whatever the period.
STEP_LIMIT      = 2e-12
NBIAS_LEAST     = 0.25       # the working bias core holds nbias at 0.4 to 0.5 V, its zero-current state near 0


# ---------------------------------------------------------------- schedule

def _segments(settings, windows, band_settle=BAND_SETTLE):
    """(step time, window start, window stop) of each setting."""
    spans, stop = [], 0.0
    for index, window in enumerate(windows):
        (band, vctrl), (last_band, last_vctrl) = settings[index], settings[index - 1]
        if index == 0:
            settle = START
        elif band == last_band and abs(vctrl - last_vctrl) <= SMALL_STEP:
            settle = SETTLE
        else:
            settle = band_settle
        spans.append((stop, stop + settle, stop + settle + window))
        stop += settle + window
    return spans


def _steps(name, values, spans, digital=None):
    """A PWL source stepping name through values, one per segment."""
    points = [(0.0, values[0])]
    for (start, _, _), before, after in zip(spans[1:], values, values[1:]):
        points += [(start, before), (start + EDGE, after)]
    text = " ".join(f"{time:.6e} {digital(value) if digital else value}" for time, value in points)
    return f"v{name} {name} 0 pwl({text})"


def _band_bits(bands, spans):
    return "\n".join(_steps(f"band{bit}", [band >> bit & 1 for band in bands], spans,
                            lambda level: "{vdd}" if level else "0") for bit in range(4))


def _body(settings, spans):
    return circuit.vco_stage(_band_bits([band for band, _ in settings], spans),
                             _steps("vctrl", [vctrl for _, vctrl in settings], spans))


# ---------------------------------------------------------------- runs

def _run(corner, name, settings, temp, windows, step, least, band_settle=BAND_SETTLE):
    """(frequency, edges, ring power) of each setting's window."""
    spans = _segments(settings, windows, band_settle)
    stop = spans[-1][2]
    # Trap integration can stall ("Timestep too small") on the kit cells' nets at a band
    # step: a drift run at ff did so at 17.6 ns. A stalled run is repeated at a shorter
    # step, then with gear, and its log is kept as NAME_stalled_K.log.
    circuit_lines = _body(settings, spans)
    for attempt, (limit, method) in enumerate(((step, ""), (0.75 * step, ""), (step, ".option method=gear\n"))):
        body = method + circuit_lines + circuit.transient(stop, limit, ["vco_out", "i(vring)", "nbias"], f"{name}.txt")
        try:
            run.ngspice(corner, name, run.deck(corner, name, body, temp=temp), stop)
            break
        except measure.MeasureError as error:
            log = corner.folder / f"{name}.log"
            if "Timestep too small" not in str(error) or attempt == 2:
                raise
            log.rename(corner.folder / f"{name}_stalled_{attempt}.log")
    time, (wave, current, nbias) = measure.read_wrdata(corner.folder / f"{name}.txt", 3)
    lowest = float(nbias[time >= START].min()) if np.any(time >= START) else math.nan
    if not NBIAS_LEAST < lowest < corner.vdd:
        raise measure.MeasureError(f"{name}: nbias falls to {lowest:.3f} V, not the bias core's working state")
    edges = measure.crossings(time, wave, corner.vdd / 2)
    inside = [edges[(edges >= first) & (edges <= last)] for _, first, last in spans]
    # vring's current flows into its positive node, so the ring draws -i(vring)
    power = [-corner.vdd * measure.window_mean(time, current, found[0], found[-1]) if found.size > 1 else math.nan
             for found in inside]
    return [_frequency(edges, least) for edges in inside], inside, power


def _frequency(edges, least):
    """Mean frequency over the last even number of periods of a window, nan where the
    window holds fewer than least edges.

    The divide-by-2 load makes alternate periods differ by some 0.05 %, so an odd
    count would carry half that difference.
    """
    if edges.size < least:
        return math.nan
    even = max(2, (edges.size - 1) // 2 * 2)
    return measure.frequency(edges[max(0, edges.size - 1 - even):], least=least)


def _units(setting):
    """Position of a setting on the current scale, 2 + band units plus up to FINE_UNITS
    fine units over vctrl 0.20 to 0.50 V."""
    band, vctrl = setting
    return 2 + band + FINE_UNITS * (vctrl - 0.20) / 0.30


def _probe(corner, name, settings, temp):
    """Expected frequency of each setting, interpolated on the plan's current scale
    between short runs of the slowest and the fastest."""
    ends = [min(settings, key=_units), max(settings, key=_units)]
    (slow, fast), _, _ = _run(corner, f"{name}_probe", ends, temp, [PROBE_SLOW, PROBE_WINDOW], PROBE_STEP, 2)
    if not (slow > 0 and fast > 0):
        raise measure.MeasureError(f"{name}: the probe saw no oscillation")
    low, high = _units(ends[0]), _units(ends[1])
    if high == low:
        return [min(slow, fast)] * len(settings)
    return [slow + (fast - slow) * (_units(setting) - low) / (high - low) for setting in settings]


def _settled(edges):
    """Frequency of the first period and of the last period of the same parity.

    The divide-by-2 load makes alternate periods differ by some 0.05 %, so only
    periods of the same parity are compared.
    """
    periods = np.diff(edges)
    last = (periods.size - 1) // 2 * 2
    return 1 / periods[0], 1 / periods[last]


def sweep(corner, name, settings, temp=None, expected=None, margin=MARGIN, power=False, band_settle=BAND_SETTLE):
    """Frequency at each (band, vctrl) setting, stepped through one transient with vctrl
    from a source.

    Each window spans PERIODS at margin below the expected frequency, and the maximum
    step is STEPS_PER_CYCLE of the fastest at FAST_MARGIN above it, but never over
    STEP_LIMIT. Without expected frequencies a short probe gives them. A run that
    misses them (a window short of edges, or a setting faster than its step allows)
    is run once more on what it saw. The first and last periods of each window must
    agree within SETTLED, which shows that the step before the window has settled.
    With power, the ring's power in each window comes back beside the frequencies.
    band_settle follows each band step.
    """
    if expected is None:
        expected = _probe(corner, name, settings, temp)
    for _ in range(2):
        windows = [(PERIODS + 1) / (margin * frequency) for frequency in expected]
        step = min(STEP_LIMIT, 1 / (STEPS_PER_CYCLE * FAST_MARGIN * max(expected)))
        frequencies, inside, powers = _run(corner, name, settings, temp, windows, step, PERIODS + 1, band_settle)
        if all(math.isfinite(frequency) for frequency in frequencies) and step * STEPS_PER_CYCLE * max(frequencies) <= 1:
            break
        expected = [frequency if math.isfinite(frequency) else 0.6 * guess for frequency, guess in zip(frequencies, expected)]
    else:
        raise measure.MeasureError(f"{name}: the ring ran outside the expected frequencies twice ({frequencies})")

    checks = [_settled(edges) for edges in inside]
    with open(corner.folder / f"{name}.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "vctrl_v", "f_ghz", "f_first_period_ghz", "f_last_period_ghz", "settled_ppm", "ring_mw"])
        for (band, vctrl), frequency, (first, last), used in zip(settings, frequencies, checks, powers):
            table.writerow([band, vctrl, f"{frequency / 1e9:.5f}", f"{first / 1e9:.5f}",
                            f"{last / 1e9:.5f}", f"{1e6 * abs(last - first) / frequency:.0f}", f"{used * 1e3:.4f}"])
    for (band, vctrl), frequency, (first, last) in zip(settings, frequencies, checks):
        if abs(last - first) > SETTLED * frequency:
            raise measure.MeasureError(f"{name}: band {band} had not settled ({first / 1e9:.4f} then {last / 1e9:.4f} GHz)")
    return (frequencies, powers) if power else frequencies


def band_frequencies(corner, name, settings, temp=None, expected=None, power=False):
    """Frequencies at (band, vctrl) settings with vctrl held by a source, and with power
    the ring's power at each."""
    return sweep(corner, name, settings, temp, expected, power=power)


def expected_at(band, known, guess=F_GUESS):
    """Expected frequency of a band at V_c from known {band: frequency}, on the plan's
    scale of 4 + band units at V_c, from the nearest known band."""
    if not known:
        return guess
    nearest = min(known, key=lambda other: abs(other - band))
    return known[nearest] * (4 + band) / (4 + nearest)


def frequency_at(corner, name, band, vctrl, expected, temp=None):
    """Frequency at one band with vctrl held by a source, from the operating point.

    The window is twice as long as the expected frequency asks, because one run costs
    mostly the ring's start-up and a rerun would cost that again.
    """
    return sweep(corner, name, [(band, vctrl)], temp, [expected], MARGIN / 2)[0]


# ---------------------------------------------------------------- preset levels

def _levels(corner, name, body, analysis, tag, temp=None):
    """vctrl at the operating points of a deck of the bias, vc_ref and the filter."""
    log, _ = run.ngspice_with_aids(
        corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}\n.control\n{analysis}\n.endc", levels=(), temp=temp),
        circuit.OPERATING_POINT_AIDS)
    found = re.findall(rf"^{tag}\s+(\S+)\s+(\S+)\s*$", log, re.M)
    return {float(key): float(value) for key, value in found}


def _bias_core():
    return f"""
vdd      vdd 0 {{vdd}}
{circuit.bias_core()}
"""


def _bias_and_hold(k, rsel):
    return _bias_core() + circuit.preset_hold(k, rsel)


def preset_levels(corner, name, ks, rsel=0, temp=None):
    """{k: vctrl} that vc_ref holds at each preset k, from operating points at the corner,
    at temp where given.

    The oscillator runs then hold vctrl at these levels by a source: the driver holds
    the filter at DC, and its own transient would cost more than the ring it feeds.
    """
    lines = []
    for k in ks:
        code = circuit.preset_code(k)
        lines += [f"alter vpreset{bit} dc={corner.vdd if code >> bit & 1 else 0}" for bit in range(circuit.PRESET_BITS)]
        lines += ["op", "let level = v(vctrl)", f"echo LEVEL {k} $&level"]
    found = _levels(corner, name, _bias_and_hold(ks[0], rsel), "\n".join(lines), "LEVEL", temp)
    if sorted(found) != sorted(float(k) for k in ks):
        raise measure.MeasureError(f"{name}: preset levels {found} for k = {list(ks)}")
    return {int(k): value for k, value in found.items()}


def centre_over_temperature(corner, name, temperatures):
    """{temp: V_c} that vc_ref holds at k = 0 over temperature."""
    lines = []
    for temp in temperatures:
        lines += [f"option temp={temp:g}", "op", "let level = v(vctrl)", f"echo CENTRE {temp:g} $&level"]
    found = _levels(corner, name, _bias_and_hold(0, 0), "\n".join(lines), "CENTRE")
    if sorted(found) != sorted(float(temp) for temp in temperatures):
        raise measure.MeasureError(f"{name}: centre levels {found} for {list(temperatures)} C")
    return found
