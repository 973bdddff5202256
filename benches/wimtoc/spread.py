# ----------------------------------------------------------------------------
# spread.py: settling, seeded spread and noise shares of bias currents
# ----------------------------------------------------------------------------

import numpy as np

from .measure import MeasureError, window_mean

# Per-mechanism vectors that ngspice writes beside each device's total in a noise plot
MECHANISMS = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal"}
BALANCE    = 1e-2        # device powers against onoise_spectrum squared


def _finite(values, name, least=1):
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {name} are not numbers") from None
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"the {name} need {least} or more finite numbers")
    return values


# ---------------------------------------------------------------- settling

def settle_time(time, value, tolerance=1e-3, tail=0.05, still=5e-4):
    """(settle time, final value) of a sampled waveform.

    The final value is the time average of the last tail of the run, over which the
    waveform must move by no more than still of it. The settle time is the interpolated
    time after which the waveform stays within tolerance of the final value.
    """
    time, value = _finite(time, "times", 2), _finite(value, "values", 2)
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform needs one value for each time and times in rising order")
    start = time[-1] - tail * (time[-1] - time[0])
    final = window_mean(time, value, start, time[-1])
    last = value[time >= start]
    if final == 0 or last.size < 2:
        raise MeasureError("the last part of the run holds too few points or a zero final value")
    if np.ptp(last) > still * abs(final):
        raise MeasureError(f"the waveform still moves {100 * np.ptp(last) / abs(final):.3f} % at the end of the run")

    excess = np.abs(value - final) - tolerance * abs(final)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return float(time[0]), final
    k = outside[-1]
    return float(time[k] + excess[k] * (time[k + 1] - time[k]) / (excess[k] - excess[k + 1])), final


# ---------------------------------------------------------------- seeded spread

def sigma(values):
    """1-sigma sample spread (n - 1 in the denominator)."""
    return float(np.std(_finite(values, "samples", 2), ddof=1))


def spread_pct(values, nominal):
    """1-sigma spread of the samples in % of the nominal value."""
    if not np.isfinite(nominal) or nominal == 0:
        raise MeasureError(f"the nominal value {nominal} cannot scale a spread")
    return 100 * sigma(values) / abs(nominal)


def change_pct(cold, hot, reference):
    """Change from cold to hot in % of reference."""
    cold, hot, reference = (_finite([value], name)[0] for value, name in ((cold, "cold value"), (hot, "hot value"), (reference, "reference")))
    if reference == 0:
        raise MeasureError("a change needs a nonzero reference")
    return 100 * (hot - cold) / reference


def relative_steps(currents, carries):
    """(I(code + 1) - I(code)) / I(code) at each carry's lower code."""
    currents = _finite(currents, "currents", 2)
    if not carries or max(carries) + 1 >= currents.size or min(carries) < 0:
        raise MeasureError(f"{currents.size} codes cannot give the carries {tuple(carries)}")
    lower = currents[list(carries)]
    if np.any(lower == 0):
        raise MeasureError("a carry's lower code carries no current")
    return (currents[[carry + 1 for carry in carries]] - lower) / lower


def worst_step_error(samples, nominal, carries):
    """(error in points of %, carry, sample index) of the largest |relative step -
    nominal relative step| over the samples and the carries; the first of equals stands."""
    expected = relative_steps(nominal, carries)
    worst = None
    for index, currents in enumerate(samples):
        errors = 100 * np.abs(relative_steps(currents, carries) - expected)
        k = int(np.argmax(errors))
        if worst is None or errors[k] > worst[0]:
            worst = (float(errors[k]), carries[k], index)
    if worst is None:
        raise MeasureError("no samples to compare with the nominal steps")
    return worst


# ---------------------------------------------------------------- noise contributions

def read_raw(path):
    """(names, values) of an ngspice ascii raw file of one real plot, values[point, variable]."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    head = {}
    for number, line in enumerate(lines):
        key, _, text = line.partition(":")
        if key in ("Variables", "Values"):
            break
        head[key] = text.strip()
    else:
        raise MeasureError(f"{path} holds no variables")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        if head["Flags"] != "real" or lines[number] != "Variables:" or count < 1 or points < 1:
            raise ValueError
        names = []
        for index, line in enumerate(lines[number + 1:number + 1 + count]):
            words = line.split()
            if int(words[0]) != index:
                raise ValueError
            names.append(words[1])
        if lines[number + 1 + count] != "Values:":
            raise ValueError
        words = " ".join(lines[number + 2 + count:]).split()
        if len(words) != points * (count + 1):
            raise ValueError
        table = np.array(words, float).reshape(points, count + 1)
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} is not a whole ascii raw file of one real plot") from None
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a garbled point")
    return names, table[:, 1:]


def device_noise(names, values, frequency):
    """(onoise density, {device: noise power}) at frequency from a noise plot with
    per-device vectors; each device's density is squared so that powers add."""
    values = np.asarray(values, float)
    if values.ndim != 2 or values.shape[1] != len(names) or "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError("a noise plot needs frequency, onoise_spectrum and one column each")
    frequencies = values[:, names.index("frequency")]
    near = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6, atol=0))[0]
    if near.size != 1:
        raise MeasureError(f"the noise plot holds {near.size} points at {frequency:g} Hz, not one")
    row = values[near[0]]
    density = float(row[names.index("onoise_spectrum")])

    present, powers = set(names), {}
    for name, density_of in zip(names, row):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device, _, mechanism = name[len("onoise_"):].rpartition("_")
        if mechanism in MECHANISMS and f"onoise_{device}" in present:
            continue
        device = name[len("onoise_"):]
        if device in powers:
            raise MeasureError(f"the noise plot holds device {device} twice")
        powers[device] = float(density_of) ** 2
    if not powers:
        raise MeasureError("the noise plot holds no device contributions")
    if not density > 0 or abs(sum(powers.values()) - density ** 2) > BALANCE * density ** 2:
        raise MeasureError(f"the device contributions do not add up to onoise_spectrum at {frequency:g} Hz")
    return density, powers


def share_pct(powers, instance):
    """Share in % of the noise power from the devices inside subcircuit instance."""
    inside = [power for device, power in powers.items() if instance in device.split(".")[1:-1]]
    total = sum(powers.values())
    if not inside or not total > 0:
        raise MeasureError(f"no noise from devices inside {instance}, or none at all")
    return 100 * sum(inside) / total
