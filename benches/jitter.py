#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter.py: random jitter at 4.0 GHz, an estimate from the ring's ISF and device noise
# ----------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so
# the random jitter is an estimate from simulated sensitivities and device noise:
#
#   ring      the ISF of each ring node from charge kicks in one transient, and the
#             noise of the ring's devices at the cycle's bias points (benches/wimtoc/
#             ring_noise.py, isf.py)
#   bias      bias_tc, band_dac with its gate filter, vco_gm and the ring's diode and
#             replica, through the ring's sensitivity to the currents at itune and vnr
#   pump      cp with its dummy amplifier, R1 and vc_ref, as vctrl's open-loop noise,
#             and the pump's own noise over its on-time (benches/wimtoc/loop_noise.py)
#   in-band   ref_buf, the PFD and the dividers, as white timing noise of their edges
#
# Each source is shaped by the loop's own third-order transfer with the model's
# parameters at the corner (model/noise_budget.py): the pump at the calibrated trim, R1,
# C1 and C2 of the lpf cell at rsel 3, and the slope of the ring's curve at vctrl
# through the calibration's three points, as the model bench's LOOP notes take them.
# The first estimate by the figure-of-merit formula is printed beside it.

import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import model_table  # noqa: E402
import noise_budget  # noqa: E402
from loop_response import Loop, LoopError  # noqa: E402
from wimtoc import isf, loop_noise, measure, ring_noise, run  # noqa: E402

RATIO      = 16              # 4.0 GHz, the jitter row's output
F_REF      = 250e6
RSEL       = loop.RSEL[RATIO]
FOM_FIRST  = -155.0          # the figure of merit the first estimate assumed, dBc/Hz
JOBS       = int(os.environ.get("JITTER_JOBS", "1"))   # ngspice runs at a time


class BenchError(Exception):
    pass


def kvco_at(cal):
    """Slope of the ring's curve at the preset level, through the calibration's three
    points (k = -16, 0, +16), as the model's piecewise curve gives it, in Hz/V."""
    points = [(cal["v_low"], cal["f_low"]), (cal["v_c"], cal["f_vc"]), (cal["v_high"], cal["f_high"])]
    if not all(b[0] > a[0] and b[1] > a[1] for a, b in zip(points, points[1:])):
        raise BenchError(f"the calibration's points do not rise: {points}")
    (v0, f0), (v1, f1) = points[:2] if cal["v_preset"] <= cal["v_c"] else points[1:]
    return (f1 - f0) / (v1 - v0)


def loop_parameters(corner, cal):
    """The loop at lock: Icp (trim times the pump's step), Kvco, R1, C1, C2 at the corner."""
    level, trim = cal["v_preset"], int(cal["trim"])
    currents, _, _, _ = model_table.pump_run(corner, corner.temp, level, (trim,), "jitter_pump")
    step, _ = model_table.pump_at_trim(currents, trim)
    r1, c1, c2 = model_table.filter_run(corner, corner.temp, level, "jitter_filter")[RSEL]
    values = {"icp_a": trim * step, "kvco_hz_per_v": kvco_at(cal), "r1_ohm": r1, "c1_f": c1, "c2_f": c2}
    try:
        return values, Loop(values["icp_a"], values["kvco_hz_per_v"], r1, c1, c2, RATIO, F_REF)
    except LoopError as error:
        raise BenchError(f"loop at {values}: {error}") from None


# ---------------------------------------------------------------- sources

def pump_and_in_band(corner, cal):
    """vctrl's open-loop noise, the pump's own noise over its on-time, and the white
    timing noise of ref_buf, the PFD and the dividers, at the lock point."""
    vctrl, trim, k = cal["v_preset"], int(cal["trim"]), int(cal["k"])
    vctrl_sources, _ = loop_noise.vctrl_sources(corner, vctrl, trim, k, RSEL)
    pulse = loop_noise.reset_pulse(corner, vctrl)
    pump_on, on_figures = loop_noise.pump_on_source(corner, vctrl, trim, pulse)
    slopes = loop_noise.stage_slopes(corner, vctrl)
    in_band, found = loop_noise.reference_sources(corner, vctrl, trim, slopes)
    figures = {"reset_pulse_ps": pulse * 1e12, "pump_duty": on_figures["duty"]}
    figures.update({f"sigma_t_{block}_fs": sigma_t * 1e15 for block, (sigma_t, _) in found.items()})
    return vctrl_sources + [pump_on] + in_band, figures


def ring_sources(ring, offsets):
    """The ring's own devices through the ISF as one vco_phase source each for white and
    flicker noise at offsets, and the shared bias's sources of ring_noise."""
    white, flicker = isf.ring_phase_noise(ring["isf"], ring["noise"], offsets)
    own = [{"name": "ring thermal", "group": "ring", "kind": "vco_phase", "f": offsets, "psd": white},
           {"name": "ring flicker", "group": "ring", "kind": "vco_phase", "f": offsets, "psd": flicker}]
    shared = [dict(source, name=f"bias {source['name']}") for source in ring["sources"]]
    return own + shared, white + flicker


# ---------------------------------------------------------------- report

def write_rows(path, result):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["group", "source", "kind", "jitter_fs", "share_pct"])
        for row in result["sources"]:
            table.writerow([row["group"], row["name"], row["kind"], f"{row['jitter_s'] * 1e15:.2f}", f"{row['share_pct']:.2f}"])


def main():
    corner = run.Corner()
    cal = loop.calibrate(corner, RATIO)
    values, lock = loop_parameters(corner, cal)
    f_out = RATIO * F_REF

    ring = ring_noise.estimate(corner, cal["band"], cal["k"], RSEL, cal["f_preset"], processes=JOBS)
    offsets = loop_noise.grid()
    ring_list, ring_phase = ring_sources(ring, offsets)
    pump_list, pump_figures = pump_and_in_band(corner, cal)
    try:
        result = noise_budget.budget(ring_list + pump_list, lock, f_out)
    except noise_budget.BudgetError as error:
        raise BenchError(f"budget: {error}") from None

    period = ring["cycle"]["period"]
    power = ring["cycle"]["ring_power_w"]
    bandwidth = lock.bandwidth()
    at_1mhz = float(noise_budget.interpolate(offsets, ring_phase, [1e6])[0])
    fom = isf.figure_of_merit(at_1mhz, 1e6, 1 / period, power)

    print("# random jitter: an estimate from simulated sensitivities and device noise (ISF and .noise)")
    for line in noise_budget.lines(result):
        print("# " + line)
    print(f"rj_ps = {result['total_s'] * 1e12:.4f}")
    for row in result["groups"]:
        print(f"rj_{row['group'].replace('-', '_')}_ps = {row['jitter_s'] * 1e12:.4f}")
    print(f"ring_l_1mhz_dbc = {10 * math.log10(at_1mhz / 2):.2f}")
    print(f"ring_fom_dbc = {fom:.2f}")
    print(f"ring_power_mw = {power * 1e3:.4f}")
    print(f"ring_ghz = {1e-9 / period:.4f}")
    print(f"fom_first_estimate_ps = {noise_budget.ring_jitter(FOM_FIRST, power * 1e3, f_out, bandwidth) * 1e12:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {lock.peaking_db():.3f}")
    for key, value in values.items():
        print(f"loop_{key} = {value:.6g}")
    for key, value in pump_figures.items():
        print(f"{key} = {value:.4g}")
    for key, value in ring["checks"].items():
        print(f"check_{key} = {value:.4g}")
    print(f"k_itune_hz_per_a = {ring['gains']['itune']:.5g}")
    print(f"k_vnr_hz_per_a = {ring['gains']['vnr']:.5g}")
    write_rows(corner.folder / "jitter_budget.csv", result)
    noise_budget.plot_phase_noise(result, corner.folder / f"phase_noise_{corner.name}.png")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, BenchError) as error:
        sys.exit(f"jitter: {error}")
