# ----------------------------------------------------------------------------
# isf.py: the ring's phase noise from its impulse sensitivity and device noise
# ----------------------------------------------------------------------------
#
# A charge q injected into a ring node at phase x of the period moves every later
# edge by dt; the impulse sensitivity function is h(x) = -2 pi dt / (T q) in rad/C,
# positive where added charge brings the edges earlier (ring_noise.py measures it).
#
# The phase noise is an estimate: ngspice has no periodic noise analysis and its
# devices are silent in transient, so each device's current density at the cycle's
# bias points, S_d(f) = W_d + F_d / f, is weighted by the ISF at those points. The
# white part adds as mean(h^2 W) / (2 pi f)^2; a device's flicker is coherent over
# the cycle and upconverts as (mean(h sqrt(F)))^2 / f / (2 pi f)^2. All densities
# are one-sided.

import math

import numpy as np

from .measure import MeasureError

ROUNDING      = 1e-3         # relative: two densities closer than this are one flat density
GRID_AGREES   = 1e-6         # phases of the noise grid against m / M, in periods
MILLIWATT     = 1e-3


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"the {name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"the {name} {value} is not finite")
    return value


def _wrap(phase):
    """Phase folded into [-1/2, 1/2) of a period."""
    return (phase + 0.5) % 1.0 - 0.5


# ---------------------------------------------------------------- device noise

def white_flicker(s1, f1, s2, f2):
    """(W, F) of S(f) = W + F / f through one-sided densities s1 at f1 and s2 at f2 > f1.

    A density that rises with offset by less than ROUNDING of itself is flat (F = 0,
    W = s2); more fails. A W below zero by less than ROUNDING of s2 becomes 0; more
    fails, as the density then falls faster than 1/f.
    """
    s1, f1, s2, f2 = (_number(v, n) for v, n in ((s1, "density"), (f1, "offset"), (s2, "density"), (f2, "offset")))
    if not 0 < f1 < f2:
        raise MeasureError(f"the offsets {f1:g} and {f2:g} Hz are not positive and rising")
    if s1 < 0 or s2 < 0:
        raise MeasureError("a noise density is negative")
    flicker = (s1 - s2) / (1 / f1 - 1 / f2)
    if flicker < 0:
        if s2 - s1 > ROUNDING * s2:
            raise MeasureError(f"the density rises from {s1:g} to {s2:g} with offset")
        return s2, 0.0
    white = s1 - flicker / f1
    if white < 0:
        if -white > ROUNDING * s2:
            raise MeasureError(f"the density falls faster than 1/f from {s1:g} to {s2:g}")
        white = 0.0
    return white, flicker


def _isf(node, samples):
    try:
        x, h = (np.asarray(v, float) for v in samples)
    except (TypeError, ValueError):
        raise MeasureError(f"the ISF of {node} is not (phases, values)") from None
    if x.ndim != 1 or x.shape != h.shape or x.size < 2:
        raise MeasureError(f"the ISF of {node} needs two or more phases with one value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(h))) or np.any(np.diff(x) <= 0) or x[0] < 0 or x[-1] >= 1:
        raise MeasureError(f"the ISF of {node} needs finite values at rising phases in [0, 1)")
    return x, h


def _grid(node, points):
    """(phases, devices, W[m, d], F[m, d]) of one node's noise at its bias points."""
    try:
        phases = np.array([_number(x, "phase") for x, _ in points])
        tables = [dict(table) for _, table in points]
    except (TypeError, ValueError):
        raise MeasureError(f"the noise of {node} is not [(phase, {{device: (W, F)}})]") from None
    count = phases.size
    if count < 2:
        raise MeasureError(f"the noise of {node} needs two or more phases")
    if np.any(np.abs(_wrap(phases - phases[0] - np.arange(count) / count)) > GRID_AGREES) or not 0 <= phases[0] < 1:
        raise MeasureError(f"the noise phases of {node} are not equally spaced over one period")
    devices = sorted(tables[0])
    if not devices or any(sorted(table) != devices for table in tables):
        raise MeasureError(f"the noise of {node} names no devices, or not the same ones at every phase")
    white, flicker = np.zeros((count, len(devices))), np.zeros((count, len(devices)))
    for m, table in enumerate(tables):
        for d, device in enumerate(devices):
            try:
                white[m, d], flicker[m, d] = (_number(v, "density") for v in table[device])
            except (TypeError, ValueError):
                raise MeasureError(f"the noise of {device} at {node} is not (W, F)") from None
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError(f"a white or flicker density at {node} is negative")
    return phases, devices, white, flicker


def ring_phase_noise(isf_by_node, noise_by_node, offsets, group=None):
    """Estimated one-sided S_phi(f) in rad^2/Hz of the free-running ring at offsets.

    isf_by_node is {node: (x, h)}, the ISF in rad/C at rising phases in [0, 1);
    noise_by_node is {node: [(x_m, {device: (W, F)})]} at M equally spaced phases, each
    device's current density into the pinned node being W + F / f in A^2/Hz. h at x_m
    comes from periodic linear interpolation. Returns (white, flicker) arrays, and with
    group, a function of a device name, also {group: (white, flicker)}.
    """
    try:
        offsets = np.asarray(offsets, float)
    except (TypeError, ValueError):
        raise MeasureError("the offsets are not numbers") from None
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise MeasureError("the offsets must be one or more positive frequencies")
    if not isf_by_node or set(isf_by_node) != set(noise_by_node):
        raise MeasureError(f"the ISF nodes {sorted(isf_by_node)} and the noise nodes {sorted(noise_by_node)} differ")

    shares = {}
    for node in sorted(isf_by_node):
        x, h = _isf(node, isf_by_node[node])
        phases, devices, white, flicker = _grid(node, noise_by_node[node])
        at = np.interp(phases, x, h, period=1.0)[:, None]
        white_power = np.mean(at ** 2 * white, axis=0)              # A^2/Hz times (rad/C)^2
        flicker_power = np.mean(at * np.sqrt(flicker), axis=0) ** 2
        for d, device in enumerate(devices):
            name = group(device) if group else None
            total = shares.setdefault(name, [0.0, 0.0])
            total[0] += white_power[d]
            total[1] += flicker_power[d]

    omega2 = (2 * math.pi * offsets) ** 2
    parts = {name: (w / omega2, f / offsets / omega2) for name, (w, f) in shares.items()}
    white = sum(part[0] for part in parts.values())
    flicker = sum(part[1] for part in parts.values())
    return (white, flicker, parts) if group else (white, flicker)


def figure_of_merit(s_phi, offset, carrier, power):
    """Estimated FoM in dBc/Hz, L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), with
    L = S_phi / 2 from the one-sided S_phi in rad^2/Hz at offset df."""
    s_phi, offset, carrier, power = (_number(v, n) for v, n in ((s_phi, "phase noise"), (offset, "offset"), (carrier, "carrier"), (power, "power")))
    if s_phi <= 0 or offset <= 0 or carrier <= 0 or power <= 0:
        raise MeasureError("the phase noise, offset, carrier and power must be positive")
    return 10 * math.log10(s_phi / 2) - 20 * math.log10(carrier / offset) + 10 * math.log10(power / MILLIWATT)
