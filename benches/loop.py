#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: closed loop on transistors released from the preset
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import resource
import sys

import numpy as np

from wimtoc import calibration, circuit, measure, run
from wimtoc.oscillator import expected_at, frequency_at, preset_levels

F_REF       = 250e6
RELEASE     = 7e-9           # preset held from the preset state's operating point, pump off, until here
RING_ON     = 6.5e-9         # the ring starts this long before release, dividers 1 ns later
STEP_ERROR  = 100e-12        # the reference edge leads the divider edge by this at release
LOCK_WINDOW = 50e-12         # phase error window of lock, a tenth of the 2.0 GHz period
STEP        = 2e-12
SETTLE_STEP = 3e-12          # behavioural oscillator and dividers, no transistor ring
PRESET_LEFT = 2e-3           # largest vctrl error at release against the held preset
START_ERROR = 20e-12         # largest phase error at release of a run started in lock
TRANSISTOR_CYCLES = 10       # reference cycles of the two-run form's transistor run
MODULUS     = {8: 4, 10: 5, 12: 6, 16: 8}
RSEL        = {8: 0, 10: 1, 12: 2, 16: 3}
LEVELS      = ("spice/vco.spice", "spice/wimtoc_analog.spice")


# ---------------------------------------------------------------- calibration

def calibrate(corner, ratio, start="preset"):
    """Band, trim and k from counts of the simulated ring at the levels that vc_ref
    holds. With start "vc" the loop is released from k = 0."""
    span = circuit.PRESET_SPAN
    levels = preset_levels(corner, "cal_levels", [0, -span, span], RSEL[ratio])
    found, known = {}, {}

    def at(band, k):
        if k not in levels:
            levels.update(preset_levels(corner, f"cal_levels_k{k:+d}", [k], RSEL[ratio]))
        if (band, k) not in found:
            expected = known[band] if band in known else expected_at(band, known)
            found[band, k] = frequency_at(corner, f"cal_band{band:02d}_k{k:+d}", band, levels[k], expected)
            if k == 0:
                known[band] = found[band, k]
        return found[band, k], levels[k]

    result = calibration.calibrate(lambda band, k, cycles: calibration.vco2_count(at(band, k)[0], cycles), ratio)
    if result.failed:
        raise measure.MeasureError(f"calibration failed at N = {ratio}: {result}")
    k = result.k if start == "preset" else 0
    band = result.band
    return {"band": band, "trim": result.trim, "k": k, "k_calibrated": result.k,
            "difference": result.count_high - result.count_low,
            "counts": [result.count_vc, result.count_low, result.count_high], "search": result.search,
            "f_vc": at(band, 0)[0], "v_c": at(band, 0)[1], "f_low": at(band, -span)[0], "v_low": at(band, -span)[1],
            "f_high": at(band, span)[0], "v_high": at(band, span)[1], "f_preset": at(band, k)[0], "v_preset": at(band, k)[1],
            "start": start}


# ---------------------------------------------------------------- loop runs

def loop_body(cal, ratio, delay, closed):
    """The core in its preset state at the calibrated codes (bias on, vc_ref holding
    the filter at k, ring, dividers and pump off), the ring and dividers started, and
    at release the pump on."""
    ring = RELEASE - RING_ON
    preset = f"pwl(0 {{vdd}} {RELEASE - 50e-12:.6e} {{vdd}} {RELEASE:.6e} 0)" if closed else "{vdd}"
    pump = f"pwl(0 0 {RELEASE - 50e-12:.6e} 0 {RELEASE:.6e} {{vdd}})" if closed else "0"
    return f"""
vdd      vdd 0 {{vdd}}
vsrc     src 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})
rsrc     src pad 1k
cpad     pad 0 {{20f*cscale}}
xpad1    0 vdd pad pad_b INVx1_ASAP7_75t_L
xpad2    0 vdd pad_b ref_in INVx1_ASAP7_75t_L
vbias    bias_en 0 {{vdd}}
ven      vco_en 0 pwl(0 0 {ring:.6e} 0 {ring + 20e-12:.6e} {{vdd}})
vdiv     div_en 0 pwl(0 0 {ring + 1e-9:.6e} 0 {ring + 1.02e-9:.6e} {{vdd}})
voe      oe 0 {{vdd}}
vpre_en  pre_en 0 {preset}
vcp_en   cp_en 0 {pump}
{circuit.bits("preset", circuit.preset_code(cal["k"]), circuit.PRESET_BITS)}
{circuit.bits("band", cal["band"], 4)}
{circuit.bits("trim", cal["trim"], 6)}
{circuit.bits("mod", MODULUS[ratio] - 1, 3)}
{circuit.bits("rsel", RSEL[ratio], 2)}
xcore    ref_in ref_clk fb_clk d2 ck_out vctrl band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+        mod2 mod1 mod0 rsel1 rsel0 pre_en {circuit.preset_word()} bias_en vco_en div_en cp_en oe vdd 0 wimtoc_analog
cload    ck_out 0 {{50f*cscale}}
"""


def loop_run(corner, name, cal, ratio, delay, closed, stop, levels=LEVELS, step=STEP):
    """(reference edges, divider edges, time, vctrl, CPU seconds) of one run from the preset state."""
    # The run starts from the operating point of the preset state, which the chip holds
    # for as long as its logic keeps it there: every node is a DC solution of the
    # circuit, none is set by hand. Started from zero, the bias and vc_ref took 13 ns
    # of 2 ps steps on the whole core to bring the filter up. The operating point of
    # vc_ref's amplifier converges or fails by chance (circuit.OPERATING_POINT_AIDS), so
    # a failed one is run once more with the next aid. Gear integration, because trap
    # rings on the kit cells' extracted input nets and stalled the ff run at a 2 ps step.
    body = (loop_body(cal, ratio, delay, closed) + ".option method=gear\n"
            + circuit.transient(stop, step, ["ref_clk", "fb_clk", "vctrl"], f"{name}.txt"))
    _, seconds = run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", levels),
                                       circuit.OPERATING_POINT_AIDS, stop)
    time, (reference, feedback, vctrl) = measure.read_wrdata(corner.folder / f"{name}.txt", 3)
    level = corner.vdd / 2
    return measure.crossings(time, reference, level), measure.crossings(time, feedback, level), time, vctrl, seconds


def reference_delay(corner, cal, ratio, levels=LEVELS, step=STEP, name="open", lead=STEP_ERROR):
    """Source delay that puts the reference edge lead ahead of the first divider edge
    after release."""
    return open_run(corner, cal, ratio, levels, step, name, lead)[0]


def open_run(corner, cal, ratio, levels=LEVELS, step=STEP, name="open", lead=STEP_ERROR):
    """(source delay, CPU seconds) of reference_delay, from a run with the preset held on."""
    # The run stops a tenth of a divider period after the first divider edge after
    # release. Up to release it is the closed run's own deck, and no later edge is used.
    trial = 1e-9
    stop = RELEASE + 0.1e-9 + 1.1 * ratio / cal["f_preset"]
    reference, feedback, _, _, seconds = loop_run(corner, name, cal, ratio, trial, False, stop, levels, step)
    first = feedback[feedback > RELEASE + 0.1e-9]
    if first.size == 0 or reference[reference > trial].size == 0:
        raise measure.MeasureError("no divider or reference edge after release in the open run")
    # Edges within the first picoseconds are the nodes leaving zero, not clock edges.
    lag = reference[reference > trial][0] - trial
    wanted = first[0] - lead - lag
    return wanted - 1 / F_REF * int(wanted * F_REF), seconds


def preset_left(time, vctrl, cal):
    """vctrl just before release less the level that vc_ref held in the calibration run,
    failing where the preset phase was too short."""
    before = (time >= RELEASE - 1e-9) & (time <= RELEASE - 0.1e-9)
    if not before.any():
        raise measure.MeasureError("no vctrl sample in the last nanosecond of the preset")
    left = float(vctrl[before].mean()) - cal["v_preset"]
    if not abs(left) <= PRESET_LEFT:
        raise measure.MeasureError(f"vctrl is {left * 1e3:.1f} mV from the preset at release, so the preset phase is too short")
    return left


def initial_error(reference, feedback, limit=None):
    """Phase error at the first reference edge after release, failing outside limit."""
    errors = measure.phase_errors(reference, feedback)[np.asarray(reference, float) >= RELEASE]
    if errors.size == 0 or np.isnan(errors[0]):
        raise measure.MeasureError("no phase error at the first reference edge after release")
    if limit is not None and abs(errors[0]) > limit:
        raise measure.MeasureError(f"the run was not started in lock: {errors[0] * 1e12:.1f} ps at release")
    return float(errors[0])


# ---------------------------------------------------------------- two-run form

def behavioural_top(cal, ratio, folder):
    """The analog top with the oscillator and both dividers behavioural, the oscillator
    a quadratic through the calibration runs at k = -16, 0 and +16."""
    low, high = cal["v_low"] - cal["v_c"], cal["v_high"] - cal["v_c"]
    matrix = np.array([[low, low * low], [high, high * high]])
    gain, curve = np.linalg.solve(matrix, [cal["f_low"] - cal["f_vc"], cal["f_high"] - cal["f_vc"]])
    models = {"vco": f"vco_model fc={cal['f_vc']:.6e} kv={gain:.6e} kq={curve:.6e} vc={cal['v_c']:.5f}",
              "div2_tspc": "div2_tspc_model", "div_prog": f"div_prog_model m={MODULUS[ratio]}"}
    text = (run.ROOT / "spice/wimtoc_analog.spice").read_text()
    for block, model in models.items():
        text, count = re.subn(rf"(?m)^(x\w+\s.*\s){block}\s*$", lambda match: match[1] + model, text)
        if count != 1:
            raise measure.MeasureError(f"the analog top has {count} instances of {block}")
    path = folder / "wimtoc_analog_behavioural.spice"
    path.write_text(text)
    offset = cal["v_preset"] - cal["v_c"]
    fitted = cal["f_vc"] + gain * offset + curve * offset * offset
    return ("spice/vco.spice", "benches/design/behavioural.spice", str(path)), fitted


def nearest_preset(vctrl, cal):
    """The preset code whose level lies nearest vctrl, the levels V_c + k (v_high - v_low)/32."""
    step = (cal["v_high"] - cal["v_low"]) / (2 * circuit.PRESET_SPAN)
    if not step > 0:
        raise measure.MeasureError(f"the trim levels do not rise with k ({cal['v_low']:.4f}, {cal['v_high']:.4f})")
    k = math.floor((vctrl - cal["v_c"]) / step + 0.5)
    return max(-circuit.PRESET_SPAN, min(circuit.PRESET_SPAN, k))


def count_after(reference, feedback, release, cycles):
    """Divider edges within cycles reference periods from the first reference edge after
    release, each window end half a period before a reference edge."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    after = reference[reference >= release]
    if after.size < cycles + 1:
        raise measure.MeasureError(f"{after.size} reference edges after release, {cycles + 1} needed")
    half = np.median(np.diff(after)) / 2
    return int(np.count_nonzero((feedback > after[0] - half) & (feedback <= after[cycles] - half)))


def vctrl_move(reference, time, vctrl, release, cycles):
    """vctrl change over cycles reference periods from release, each read just before a
    reference edge, with the pump idle."""
    after = np.asarray(reference, float)
    after = after[after >= release][:cycles + 1]
    if after.size < cycles + 1:
        raise measure.MeasureError(f"{after.size} reference edges after release, {cycles + 1} needed")
    before = [float(np.interp(edge - 20e-12, time, vctrl)) for edge in (after[0], after[-1])]
    return before[1] - before[0]


def settle(corner, cal, ratio, levels, stop, step):
    """The behavioural settling run and its open run, at step or, where the solver
    stalls there, at the transistor runs' step."""
    # The settling deck stalled ("Timestep too small") at a 4 ps limit at tt and at
    # 3 ps at ff, so a stall is run once more at STEP rather than failing.
    for limit in dict.fromkeys((step, STEP)):
        try:
            delay, open_seconds = open_run(corner, cal, ratio, levels, limit, "settle_open")
            return (*loop_run(corner, "settle", cal, ratio, delay, True, stop, levels, limit), open_seconds, limit)
        except measure.MeasureError as error:
            if "Timestep too small" not in str(error) or limit == STEP:
                raise
            for name in ("settle_open", "settle"):
                log = corner.folder / f"{name}.log"
                if log.exists() and "Timestep too small" in log.read_text():
                    log.rename(corner.folder / f"{name}_stalled.log")


def mean_error(reference, feedback, release, cycles):
    """Mean phase error at the cycles reference edges from release, which the pump
    integrates into the vctrl move over those cycles."""
    reference = np.asarray(reference, float)
    errors = measure.phase_errors(reference, feedback)[reference >= release][:cycles]
    if errors.size < cycles or np.any(np.isnan(errors)):
        raise measure.MeasureError(f"no phase error at each of the {cycles} reference edges after release")
    return float(errors.mean())


def transistor_stop(delay):
    """End of the transistor run, a quarter period after the reference edge that closes
    TRANSISTOR_CYCLES periods from the first reference edge after release."""
    first = delay + math.ceil((RELEASE - delay) * F_REF) / F_REF
    return first + (TRANSISTOR_CYCLES + 0.25) / F_REF


def two_run(corner, args, cal, step):
    """Settling on the behavioural oscillator and dividers, then ten reference cycles on
    transistors from the preset nearest the settled vctrl, started in lock.

    The correction is of the right sign when vctrl moves against the mean phase error
    of the ten cycles. The ring's own frequency error at the preset, from a
    calibration run, is printed beside it but does not set the sign, because the
    release step of vctrl leaves some 13 ps at the first edge, and against a
    frequency error of 1.4 MHz (ss) that phase error leads the pump for the ten cycles.
    """
    levels, fitted = behavioural_top(cal, args.ratio, corner.folder)
    stop = RELEASE + args.ns * 1e-9
    reference, feedback, time, vctrl, settle_seconds, settle_open_seconds, settle_step = settle(
        corner, cal, args.ratio, levels, stop, args.settle_step_ps * 1e-12)
    verdict = measure.lock_verdict(reference, feedback, RELEASE, LOCK_WINDOW)
    settled = float(vctrl[time >= stop - 16 / F_REF].mean())
    settle_initial = initial_error(reference, feedback)

    near = cal | {"k": nearest_preset(settled, cal)}
    if near["k"] != cal["k"]:
        level = preset_levels(corner, f"cal_levels_k{near['k']:+d}", [near["k"]], RSEL[args.ratio])[near["k"]]
        near["f_preset"] = frequency_at(corner, f"cal_band{cal['band']:02d}_k{near['k']:+d}", cal["band"], level, cal["f_preset"])
        near["v_preset"] = level
    error = near["f_preset"] - args.ratio * F_REF
    delay, open_seconds = open_run(corner, near, args.ratio, step=step, name="transistor_open", lead=0.0)
    stop = transistor_stop(delay)
    reference, feedback, time, vctrl, seconds = loop_run(corner, "transistor", near, args.ratio, delay, True, stop, step=step)
    left = preset_left(time, vctrl, near)
    start = initial_error(reference, feedback, START_ERROR)
    edges = count_after(reference, feedback, RELEASE, TRANSISTOR_CYCLES)
    moved = vctrl_move(reference, time, vctrl, RELEASE, TRANSISTOR_CYCLES)
    seen = mean_error(reference, feedback, RELEASE, TRANSISTOR_CYCLES)
    sign_ok = seen * moved > 0
    count_ok = edges == TRANSISTOR_CYCLES
    figures = {"settle_fit_error_mhz": (fitted - cal["f_preset"]) / 1e6, "settle_initial_error_ps": settle_initial * 1e12,
               "settle_phase_error_ps": verdict["final_ps"], "settle_ns": verdict["settle_ns"],
               "settle_vctrl": settled, "settle_locked": verdict["locked"], "settle_step_ps": settle_step * 1e12,
               "settle_open_cpu_s": settle_open_seconds, "settle_cpu_s": settle_seconds,
               "transistor_k": near["k"], "transistor_preset_left_mv": left * 1e3,
               "transistor_initial_error_ps": start * 1e12, "transistor_edges": edges, "transistor_count_ok": int(count_ok),
               "transistor_error_mhz": error / 1e6, "transistor_mean_error_ps": seen * 1e12,
               "transistor_vctrl_move_mv": moved * 1e3,
               "transistor_sign_ok": int(sign_ok), "transistor_open_cpu_s": open_seconds, "transistor_cpu_s": seconds}
    figures["locked"] = int(verdict["locked"] and count_ok and sign_ok)
    return figures


# ---------------------------------------------------------------- full loop

def full(corner, args, cal, step):
    """The whole transistor loop released from the preset."""
    delay, open_seconds = open_run(corner, cal, args.ratio, step=step)
    stop = RELEASE + args.ns * 1e-9
    reference, feedback, time, vctrl, seconds = loop_run(corner, "loop", cal, args.ratio, delay, True, stop, step=step)
    left = preset_left(time, vctrl, cal)
    verdict = measure.lock_verdict(reference, feedback, RELEASE, LOCK_WINDOW)
    start = initial_error(reference, feedback)
    return {"preset_left_mv": left * 1e3, "initial_error_ps": start * 1e12, "phase_error_ps": verdict["final_ps"],
            "settle_ns": verdict["settle_ns"], "settle_fine_ns": verdict["settle_fine_ns"], "open_cpu_s": open_seconds,
            "cpu_s": seconds, "locked": verdict["locked"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=8, choices=sorted(MODULUS))
    parser.add_argument("--ns", type=float, default=300.0, help="closed run after release")
    parser.add_argument("--start", choices=("preset", "vc"), default="preset")
    parser.add_argument("--form", choices=("full", "two-run"), default="full")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--settle-step-ps", type=float, default=SETTLE_STEP * 1e12)
    args = parser.parse_args()
    # The lock verdict counts edges over the last two 16-cycle windows (128 ns) and
    # reads the phase error over the last one. A preset up to half a count and half a
    # k step off (10 MHz at ss) pulls in through R1 C1 for some 150 ns, so 200 ns
    # after release left the settling run at ss outside the window; both forms run
    # 300 ns.
    corner = run.Corner()
    step = args.step_ps * 1e-12

    cal = calibrate(corner, args.ratio, args.start)
    calibration_seconds = sum(run.CPU_SECONDS)
    figures = (full if args.form == "full" else two_run)(corner, args, cal, step)
    figures["calibration_cpu_s"] = calibration_seconds
    figures["cpu_bench_s"] = sum(run.CPU_SECONDS)
    figures["peak_mb"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    (corner.folder / "loop.json").write_text(json.dumps(cal | figures, indent=1))

    print(f"band = {cal['band']}")
    print(f"trim = {cal['trim']}")
    print(f"k = {cal['k']}")
    print(f"trim_count_difference = {cal['difference']}")
    print(f"f_vc_ghz = {cal['f_vc'] / 1e9:.4f}")
    print(f"f_preset_ghz = {cal['f_preset'] / 1e9:.4f}")
    print(f"preset_error_mhz = {(cal['f_preset'] - args.ratio * F_REF) / 1e6:.2f}")
    print(f"preset_ns = {RELEASE * 1e9:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.{0 if isinstance(value, int) else 3}f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"loop: {error}")
