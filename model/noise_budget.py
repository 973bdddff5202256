#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py: random jitter of the clock multiplier from its phase noise
# ----------------------------------------------------------------------------
#
# First entry: the ring's jitter estimated from a figure of merit, before the ISF
# bench gives the ring's own phase noise. This is an estimate by formula, not a
# simulation of noise.
#
#   L(df)    = FoM - 10 log10(P / 1 mW) + 20 log10(f0 / df)      ring phase noise, 1/f^2 region
#   |H(df)|^2 = df^2 / (df^2 + fc^2)                              loop's first-order high-pass on the ring
#   sigma^2  = 2 integral from f1 to f2 of L(df) |H(df)|^2 ddf    phase variance, both sidebands
#            = 2 L(1 Hz) / fc (atan(f2 / fc) - atan(f1 / fc))     with L(df) = L(1 Hz) / df^2
#   jitter   = sigma / (2 pi f0)
#
# Budget: each source's one-sided density, in the units of its kind, shaped onto the
# output phase at f_out = N fref by the third-order loop of loop_response.py (G in
# cycles, as Loop gives it, with its sampling delay):
#
#   Z(f)        = (R1 + 1 / (s C1)) || 1 / (s C2)                    s = 2 pi j f, Loop's C1, C2, R1
#   E(f)        = 1 / (1 + G(f))                                      error transfer
#   H(f)        = G(f) / (1 + G(f))                                   output over N times reference
#   vco_phase       S_out = |E|^2 S_phi                               S_phi in rad^2/Hz
#   vctrl_voltage   S_out = |E|^2 Kvco^2 S_v / f^2                    Kvco in Hz/V, S_v in V^2/Hz
#   filter_current  S_out = |E|^2 Kvco^2 |Z|^2 S_i / f^2              S_i in A^2/Hz
#   reference_phase S_out = N^2 |H|^2 S_ref                           S_ref in rad^2/Hz at the PFD
#
#   sigma^2  = integral from f1 to f2 of S_out(f) df                  one-sided, so no factor 2
#   jitter   = sigma / (2 pi f_out)
#   total    = sqrt(sum of jitter^2)                                  independent sources
#   L(f)     = 10 log10(S_out(f) / 2)                                 dBc/Hz, one sideband
#
# A source's density is log-log interpolated between its own points (a power law in
# each interval, exact for 1/f^n), linearly where an end is an exact zero, onto a grid of
# POINTS_PER_DECADE from f1 to f2; the loop's transfer is evaluated on that grid; the
# integral takes each grid interval as a power law too. The figures are estimates from
# simulated sensitivities and device noise, not a noise simulation of the whole loop.

import argparse
import math
from pathlib import Path

import numpy as np

from loop_response import Loop

F_OUT   = 4.0e9      # the jitter row's output frequency
F_LOOP  = 8.0e6      # loop bandwidth at N = 16 seen by the ring, first order
F_LOW   = 10e3       # integration band of the jitter row
F_HIGH  = 100e6

KINDS   = ("vco_phase", "vctrl_voltage", "filter_current", "reference_phase")
GROUPS  = ("ring", "bias", "pump", "in-band")    # in the budget's printing order
POINTS_PER_DECADE = 200  # fine grid; the loop's peak spans about a decade
EDGE    = 1e-9       # relative slack of a source grid's ends against the band's
F_OUT_AGREES = 1e-3  # f_out against N fref: the budget is at lock
PLOT_INCHES = (6.4, 4.2)
PLOT_DPI    = 100    # 640 x 420 px
PLOT_DEPTH  = 80     # dB shown below the highest level
PLOT_BYTES  = 60e3   # the largest PNG the repository keeps


def ring_phase_noise(fom_dbc, power_mw, f0, offset):
    """L(offset) in dBc/Hz of a ring of figure of merit fom_dbc at power_mw and f0."""
    if not (power_mw > 0 and f0 > 0 and offset > 0):
        raise ValueError("power, carrier and offset must be positive")
    return fom_dbc - 10 * math.log10(power_mw) + 20 * math.log10(f0 / offset)


def ring_jitter(fom_dbc, power_mw, f0=F_OUT, corner=F_LOOP, low=F_LOW, high=F_HIGH):
    """RMS jitter in s of the ring's 1/f^2 noise through the loop's high-pass."""
    if not 0 < low < high or not corner > 0:
        raise ValueError("the band must rise from a positive lower end, with a positive corner")
    at_1hz = 10 ** (ring_phase_noise(fom_dbc, power_mw, f0, 1.0) / 10)
    variance = 2 * at_1hz / corner * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(variance) / (2 * math.pi * f0)


# ---------------------------------------------------------------- budget

class BudgetError(ValueError):
    """A source, loop or band the budget cannot integrate."""


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not (math.isfinite(number) and number > 0):
        raise BudgetError(f"{what} must be a positive frequency, not {value!r}")
    return number


def _band(low, high):
    low, high = _positive(low, "the band's lower end"), _positive(high, "the band's upper end")
    if not low < high:
        raise BudgetError(f"the band must rise, not run from {low:g} to {high:g} Hz")
    return low, high


def _record(f, psd, low, high, name="record"):
    """Offsets and densities checked: finite, offsets rising and positive, densities not
    negative, the offsets covering low..high."""
    try:
        f, psd = np.asarray(f, dtype=float), np.asarray(psd, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: offsets and densities must be numbers") from None
    if f.ndim != 1 or f.shape != psd.shape:
        raise BudgetError(f"{name}: one density for each offset, in one row")
    if f.size < 2:
        raise BudgetError(f"{name}: {f.size} points, a density needs two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise BudgetError(f"{name}: offsets and densities must be finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise BudgetError(f"{name}: offsets must be positive and rising")
    if np.any(psd < 0):
        raise BudgetError(f"{name}: a density is negative")
    if f[0] > low * (1 + EDGE) or f[-1] < high * (1 - EDGE):
        raise BudgetError(f"{name}: offsets {f[0]:.4g} to {f[-1]:.4g} Hz do not cover {low:.4g} to {high:.4g} Hz")
    return f, psd


def interpolate(f, psd, grid):
    """psd at the offsets grid, a power law between neighbouring points of f (log-log),
    a straight line where either neighbour is an exact zero; grid inside f[0]..f[-1]."""
    grid = np.clip(np.asarray(grid, dtype=float), f[0], f[-1])
    k = np.clip(np.searchsorted(f, grid, side="right") - 1, 0, f.size - 2)
    f0, f1, s0, s1 = f[k], f[k + 1], psd[k], psd[k + 1]
    positive = (s0 > 0) & (s1 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.log(grid / f0) / np.log(f1 / f0)
        power = np.exp(np.log(s0) + fraction * (np.log(s1) - np.log(s0)))
    line = s0 + (grid - f0) / (f1 - f0) * (s1 - s0)
    return np.where(positive, power, line)


def _integral(f, psd):
    """Integral of psd over f with each interval a power law, or a line where an end is 0."""
    f0, f1, s0, s1 = f[:-1], f[1:], psd[:-1], psd[1:]
    positive = (s0 > 0) & (s1 > 0)
    ratio = np.log(f1 / f0)
    with np.errstate(divide="ignore", invalid="ignore"):
        # S = s0 (f / f0)^a: integral = s0 f0 ((f1 / f0)^(a + 1) - 1) / (a + 1)
        exponent = np.log(s1 / s0) / ratio + 1
        x = exponent * ratio
        growth = np.where(np.abs(x) > 1e-12, np.expm1(x) / x, 1.0)    # 1 at a = -1: s0 f0 ln(f1 / f0)
        power = s0 * f0 * ratio * growth
    line = (s0 + s1) / 2 * (f1 - f0)
    return float(np.sum(np.where(positive, power, line)))


def jitter_s(f, s_out, f_out, low=F_LOW, high=F_HIGH):
    """RMS jitter in s (an estimate) of the one-sided output phase density s_out
    (rad^2/Hz) at the offsets f, integrated from low to high, at the carrier f_out."""
    low, high = _band(low, high)
    f_out = _positive(f_out, "the carrier")
    f, s_out = _record(f, s_out, low, high, "output density")
    inside = (f > low) & (f < high)
    ends = interpolate(f, s_out, [low, high])
    offsets = np.concatenate(([low], f[inside], [high]))
    density = np.concatenate(([ends[0]], s_out[inside], [ends[1]]))
    variance = _integral(offsets, density)
    if not variance > 0:
        raise BudgetError("the output density is zero over the whole band")
    return math.sqrt(variance) / (2 * math.pi * f_out)


def impedance(loop, f):
    """Z(f) in ohm of Loop's filter: R1 in series with C1, both across C2."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    return (1 + s * loop.r1 * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * series))


def error_transfer(loop, f):
    """E(f) = 1 / (1 + G(f)): how the loop passes the oscillator's own phase."""
    return 1 / (1 + loop.open_loop(f))


def transfer(kind, loop, f):
    """S_out / S of a source of kind at the offsets f (Hz): the factor of the header's
    equations, in rad^2 per unit of the kind's density."""
    if not isinstance(loop, Loop):
        raise BudgetError(f"the loop must be a loop_response.Loop, not {type(loop).__name__}")
    f = np.asarray(f, dtype=float)
    if kind not in KINDS:
        raise BudgetError(f"unknown source kind {kind!r}; the kinds are {', '.join(KINDS)}")
    if kind == "reference_phase":
        return loop.ratio ** 2 * np.abs(loop.closed_loop(f)) ** 2
    error = np.abs(error_transfer(loop, f)) ** 2
    if kind == "vco_phase":
        return error
    tuning = loop.kvco ** 2 / f ** 2 * error
    if kind == "vctrl_voltage":
        return tuning
    return np.abs(impedance(loop, f)) ** 2 * tuning


def shaped(source, loop, grid, low=F_LOW, high=F_HIGH):
    """The source's output phase density (rad^2/Hz) on grid, its own density
    interpolated between its points."""
    if not isinstance(source, dict):
        raise BudgetError(f"a source is a dict, not {type(source).__name__}")
    missing = [key for key in ("name", "group", "kind", "f", "psd") if key not in source]
    if missing:
        raise BudgetError(f"source {source.get('name', '?')!r} lacks {', '.join(missing)}")
    name, kind = source["name"], source["kind"]
    if kind not in KINDS:
        raise BudgetError(f"{name}: unknown source kind {kind!r}; the kinds are {', '.join(KINDS)}")
    if source["group"] not in GROUPS:
        raise BudgetError(f"{name}: unknown group {source['group']!r}; the groups are {', '.join(GROUPS)}")
    f, psd = _record(source["f"], source["psd"], low, high, name)
    s_out = interpolate(f, psd, grid) * transfer(kind, loop, grid)
    if not np.any(s_out > 0):
        raise BudgetError(f"{name}: the density is zero over the whole band")
    return s_out


def budget(sources, loop, f_out=None, low=F_LOW, high=F_HIGH):
    """Integrated jitter of each source and group and their RSS total, an estimate, at
    the output of the loop at lock (f_out = N fref, the default).

    Returns a dict: sources, rows {name, group, kind, jitter_s, share_pct} in the given
    order; groups, rows {group, jitter_s, share_pct} in GROUPS order; total_s;
    worst_source (jitter_s, name); worst_group (jitter_s, group); f, the common grid in Hz;
    level_dbc {group or "total": L(f) in dBc/Hz}; f_out, low, high.
    """
    low, high = _band(low, high)
    if not isinstance(loop, Loop):
        raise BudgetError(f"the loop must be a loop_response.Loop, not {type(loop).__name__}")
    locked = loop.ratio * loop.fref
    f_out = locked if f_out is None else _positive(f_out, "the output frequency")
    if abs(f_out / locked - 1) > F_OUT_AGREES:
        raise BudgetError(f"the output {f_out:.6g} Hz is not N fref = {locked:.6g} Hz of the loop")
    sources = list(sources)
    if not sources:
        raise BudgetError("no source to budget")
    names = [source.get("name") if isinstance(source, dict) else None for source in sources]
    repeated = sorted({str(name) for name in names if names.count(name) > 1})
    if repeated:
        raise BudgetError(f"sources named twice: {', '.join(repeated)}")

    grid = np.geomspace(low, high, int(round(POINTS_PER_DECADE * math.log10(high / low))) + 1)
    rows, density = [], {}
    for source in sources:
        s_out = shaped(source, loop, grid, low, high)
        rows.append(dict(name=source["name"], group=source["group"], kind=source["kind"],
                         jitter_s=jitter_s(grid, s_out, f_out, low, high)))
        density[source["group"]] = density.get(source["group"], 0) + s_out

    total_variance = sum(row["jitter_s"] ** 2 for row in rows)
    groups = []
    for group in GROUPS:
        members = [row for row in rows if row["group"] == group]
        if members:
            groups.append(dict(group=group, jitter_s=math.sqrt(sum(row["jitter_s"] ** 2 for row in members))))
    for row in rows + groups:
        row["share_pct"] = 100 * row["jitter_s"] ** 2 / total_variance
    density["total"] = sum(density[row["group"]] for row in groups)
    with np.errstate(divide="ignore"):
        level = {key: 10 * np.log10(value / 2) for key, value in density.items()}
    return dict(sources=rows, groups=groups, total_s=math.sqrt(total_variance),
                worst_source=max(((row["jitter_s"], row["name"]) for row in rows), key=lambda pair: pair[0]),
                worst_group=max(((row["jitter_s"], row["group"]) for row in groups), key=lambda pair: pair[0]),
                f=grid, level_dbc=level, f_out=f_out, low=low, high=high)


def lines(result):
    """The budget as printable lines, each figure marked as an estimate."""
    band = f"{result['low'] / 1e3:g} kHz to {result['high'] / 1e6:g} MHz"
    out = [f"random jitter at {result['f_out'] / 1e9:.4g} GHz, {band} "
           "(estimate from simulated sensitivities and device noise)"]
    for row in result["sources"]:
        out.append(f"  {row['group']:8} {row['name']:24} {row['kind']:16} "
                   f"{row['jitter_s'] * 1e15:9.1f} fs  {row['share_pct']:5.1f} %")
    for row in result["groups"]:
        out.append(f"  group {row['group']:8} {row['jitter_s'] * 1e15:9.1f} fs  {row['share_pct']:5.1f} %")
    out.append(f"  total (RSS) {result['total_s'] * 1e15:9.1f} fs (estimate); "
               f"worst source {result['worst_source'][1]}, worst group {result['worst_group'][1]}")
    return out


def plot_phase_noise(result, path):
    """PNG at path of L(f) at the output by group and in total, from a budget result."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, level = result["f"], result["level_dbc"]
    # lines drawn without antialiasing keep the PNG near half of PLOT_BYTES
    with plt.rc_context({"lines.antialiased": False}):
        figure, axis = plt.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
        try:
            for row in result["groups"]:
                curve = np.where(np.isfinite(level[row["group"]]), level[row["group"]], np.nan)
                axis.semilogx(f, curve, lw=1.2, label=f"{row['group']}, {row['jitter_s'] * 1e15:.0f} fs")
            axis.semilogx(f, level["total"], "k", lw=1.8, label=f"total, {result['total_s'] * 1e15:.0f} fs")
            top = float(np.nanmax(np.where(np.isfinite(level["total"]), level["total"], np.nan)))
            axis.set_ylim(top - PLOT_DEPTH, top + 5)
            axis.set_xlim(result["low"], result["high"])
            axis.grid(True, lw=0.3, color="0.85")
            axis.set_xlabel("offset frequency (Hz)")
            axis.set_ylabel("L(f) (dBc/Hz)")
            axis.set_title(f"Output phase noise at {result['f_out'] / 1e9:.3g} GHz: an estimate from\n"
                           "simulated sensitivities and device noise", fontsize=9)
            axis.legend(fontsize=7, loc="lower left")
            figure.tight_layout()
            figure.savefig(path)
        finally:
            plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise BudgetError(f"{path}: {size} bytes, more than the {PLOT_BYTES:.0f} a plot may hold")

def main():
    parser = argparse.ArgumentParser(description="ring jitter by the figure-of-merit formula (an estimate)")
    parser.add_argument("power_mw", type=float, help="the ring's power at 4.0 GHz")
    parser.add_argument("--fom", type=float, nargs="+", default=[-155.0, -160.0])
    args = parser.parse_args()
    for fom in args.fom:
        print(f"FoM {fom:.0f} dBc/Hz: L(1 MHz) = {ring_phase_noise(fom, args.power_mw, F_OUT, 1e6):.1f} dBc/Hz, "
              f"ring jitter = {ring_jitter(fom, args.power_mw) * 1e12:.2f} ps (estimate)")


if __name__ == "__main__":
    main()
