# ----------------------------------------------------------------------------
# measure.py: edges, frequency, phase error and lock criterion
# ----------------------------------------------------------------------------

import math
import re

import numpy as np


class MeasureError(Exception):
    """The waveform or log cannot give the figure asked for."""


# ---------------------------------------------------------------- waveforms

def read_wrdata(path, columns):
    """Time and one array per signal from an ngspice wrdata file.

    wrdata writes a time column before every signal, so a file of k signals has
    2k columns, and every time column must be the same.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != 2 * columns for row in rows):
        raise MeasureError(f"{path}: every row must have {2 * columns} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # Event-driven parts repeat a time point; the last value at that time stands.
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [table[keep, 2 * k + 1] for k in range(columns)]


def crossing_samples(time, value, level, edge="rise"):
    """(time, value, index) of a waveform as arrays, index the samples after which value
    crosses level on the edge kind."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more points and one value for each time")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    return time, value, index


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value, index = crossing_samples(time, value, level, edge)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None, least=3):
    """Mean frequency of the edges that lie between start and stop."""
    edges = np.asarray(edges, float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < least:
        raise MeasureError(f"{edges.size} edges in the window, {least} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ---------------------------------------------------------------- bands and drift

def band_overlaps(low, high):
    """Overlap of each band with the next, in % of the frequency where they meet.

    low[k] and high[k] are band k's frequencies at the two vctrl ends. A gap between
    bands gives a negative overlap.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != high.shape or low.size < 2 or np.any(~np.isfinite(low)) or np.any(~np.isfinite(high)):
        raise MeasureError("band overlap needs two or more bands with both ends measured")
    if np.any(high <= low):
        raise MeasureError("a band's top end is not above its bottom end")
    meet = (high[:-1] + low[1:]) / 2
    return 100 * (high[:-1] - low[1:]) / meet


def drift_pct(frequencies, reference):
    """Spread of the frequencies as a % of the reference frequency."""
    values = np.asarray(list(frequencies), float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not reference > 0:
        raise MeasureError("drift needs two or more frequencies and a positive reference")
    return 100 * (values.max() - values.min()) / reference


def tuning_gain(vctrl, frequency):
    """Gain between neighbouring points of a tuning curve, in Hz/V."""
    vctrl, frequency = np.asarray(vctrl, float), np.asarray(frequency, float)
    if vctrl.shape != frequency.shape or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("a tuning curve needs two or more points at rising vctrl")
    return np.diff(frequency) / np.diff(vctrl)


def window_mean(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule on the
    samples inside and the values interpolated at both ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("a mean needs two or more finite points and one value for each time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    at = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(at, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(at)) / 2 / (stop - start))


def value_at_frequency(frequencies, values, target):
    """values interpolated linearly at target between the two settings whose frequencies
    bracket it, failing where no two settings do."""
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    if frequencies.shape != values.shape or frequencies.size < 2:
        raise MeasureError("an interpolation needs two or more settings with one value each")
    order = np.argsort(frequencies)
    frequencies, values = frequencies[order], values[order]
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the settings' frequencies must be finite and distinct")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target:g} Hz is outside the settings' {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return float(np.interp(target, frequencies, values))


# ---------------------------------------------------------------- loop

def latency(source, target, after=0.0):
    """Median time from each target edge after after back to the latest source edge
    before it."""
    source, target = np.asarray(source, float), np.asarray(target, float)
    target = target[target > after]
    index = np.searchsorted(source, target) - 1
    found = index >= 0
    if np.count_nonzero(found) < 2:
        raise MeasureError(f"{np.count_nonzero(found)} edges with an edge before them, 2 needed")
    return float(np.median(target[found] - source[index[found]]))


def _edges(edges, name):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the {name} edges must be finite times in rising order")
    return edges


def phase_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, for each reference edge.

    Positive means the divider output lags the reference. A reference edge with no
    feedback edge within half a reference period gives nan.
    """
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("phase error needs two reference edges and one feedback edge")
    period = np.median(np.diff(reference))
    position = np.searchsorted(feedback, reference)
    errors = np.full(reference.size, np.nan)
    for k, (edge, at) in enumerate(zip(reference, position)):
        near = [feedback[j] - edge for j in (at - 1, at) if 0 <= j < feedback.size]
        best = min(near, key=abs) if near else math.inf
        if abs(best) < period / 2:
            errors[k] = best
    return errors


def counts_agree(reference, feedback, start, cycles, windows):
    """Whether each of the last windows of cycles reference edges holds as many feedback edges.

    A window opens and closes half a period away from the reference edges, at the
    midpoints between them, so a feedback edge a little before or after its reference
    edge is counted once whichever side it falls on. Windows that end on reference edges
    gain or lose an edge when the phase error changes sign, with no slip.
    """
    reference, feedback = _edges(reference, "reference"), _edges(feedback, "feedback")
    if cycles < 1 or windows < 1:
        raise MeasureError(f"{windows} windows of {cycles} cycles cannot be counted")
    if np.count_nonzero(reference >= start) < cycles * windows or reference.size < 2:
        return False
    half = np.median(np.diff(reference)) / 2
    bounds = np.concatenate(([reference[0] - half], (reference[:-1] + reference[1:]) / 2, [reference[-1] + half]))
    for window in range(windows):
        stop = reference.size - window * cycles
        inside = (feedback > bounds[stop - cycles]) & (feedback <= bounds[stop])
        if np.count_nonzero(inside) != cycles:
            return False
    return True


def _entry(errors, inside):
    """Index of the first error after which every error is inside."""
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else outside[-1] + 1


def lock_verdict(reference, feedback, release, window, cycles=16, windows=2, fine=2e-12):
    """Lock figures of a closed-loop run released at time release.

    The loop is locked when the divider and reference counts agree over the last
    windows of cycles and every phase error of the last window lies inside
    +-window. The settle time counts from release to the first reference edge after
    which every error stays inside the window. The final error is the mean of the
    last window, and the fine settle time is that of staying within fine of it.
    """
    reference = np.asarray(reference, float)
    after = reference >= release
    errors = phase_errors(reference, feedback)[after]
    times = reference[after]
    if errors.size < cycles * windows or np.any(np.isnan(errors[-cycles:])):
        return {"locked": 0, "final_ps": math.nan, "settle_ns": math.nan, "settle_fine_ns": math.nan}
    final = float(np.mean(errors[-cycles:]))
    first = _entry(errors, np.abs(errors) <= window)
    steady = _entry(errors, np.abs(errors - final) <= fine)
    inside = first <= errors.size - cycles
    agree = counts_agree(reference, feedback, release, cycles, windows)

    def since(index):
        return (times[index] - release) * 1e9 if index < times.size else math.nan

    return {"locked": int(bool(inside and agree)), "final_ps": final * 1e12, "settle_ns": since(first), "settle_fine_ns": since(steady)}


NUMBER = re.compile(r"^(\w+) = (\S+)$", re.M)


def printed(log, name, keys=()):
    """{key: value} of the 'key = value' lines of an ngspice log; a value that is not a
    number fails, and so does any of keys that is missing or not finite."""
    values = {}
    for key, text in NUMBER.findall(log):
        try:
            values[key] = float(text)
        except ValueError:
            raise MeasureError(f"{name}: {key} = {text} is not a number") from None
    missing = [key for key in keys if key not in values or not math.isfinite(values[key])]
    if missing:
        raise MeasureError(f"{name}: no finite {', '.join(missing)} in the log")
    return values
