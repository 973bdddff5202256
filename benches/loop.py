#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: closed loop on transistors from a phase error
# ----------------------------------------------------------------------------

import argparse
import json
import sys

from wimtoc import calibration, circuit, measure, run
from wimtoc.oscillator import band_frequency, preset_frequency

F_REF = 250e6
RELEASE = 24e-9          # preset held, pump off, until here
STEP_ERROR = 100e-12     # the divider output lags the reference by this at release
LOCK_WINDOW = 50e-12     # phase error window of lock, a tenth of the 2.0 GHz period
STEP = 2e-12
MODULUS = {8: 4, 10: 5, 12: 6, 16: 8}
RSEL = {8: 0, 10: 1, 12: 2, 16: 3}


# ---------------------------------------------------------------- calibration

def calibrate(corner, ratio):
    table = {}

    def count(band):
        table[band] = preset_frequency(corner, band, "vc")
        return calibration.vco2_count(table[band][0], calibration.SEARCH_CYCLES)

    band, failed, counts = calibration.band_search(count, ratio)
    if failed:
        raise measure.MeasureError(f"no band reaches N = {ratio}: counts at V_c {counts}")
    low, v_low = preset_frequency(corner, band, "low")
    high, v_high = preset_frequency(corner, band, "high")
    count_low = calibration.vco2_count(low, calibration.TRIM_CYCLES)
    count_high = calibration.vco2_count(high, calibration.TRIM_CYCLES)
    trim = calibration.trim_code(count_low, count_high)
    return {"band": band, "trim": trim, "f_vc": table[band][0], "v_c": table[band][1],
            "kvco": (high - low) / (v_high - v_low), "v_step": (v_high - v_low) / 2,
            "difference": count_high - count_low, "counts": counts}


def lock_voltage(corner, cal, ratio):
    """vctrl of the target frequency on the calibrated band: the line through the trim
    counts, then one secant step on the oscillator with vctrl held there."""
    target = ratio * F_REF
    first = cal["v_c"] + (target - cal["f_vc"]) / cal["kvco"]
    found = band_frequency(corner, cal["band"], round(first, 5))
    second = first + (target - found) * (first - cal["v_c"]) / (found - cal["f_vc"]) if abs(found - cal["f_vc"]) > 1e6 else first
    left = band_frequency(corner, cal["band"], round(second, 5)) - target
    return round(second, 5), left


def start_point(corner, ratio, start):
    """Calibration and the filter's start voltage: V_c, or the lock voltage."""
    cal = calibrate(corner, ratio) | {"start": start}
    if start == "lock":
        cal["v_start"], cal["f_left"] = lock_voltage(corner, cal, ratio)
    else:
        cal["v_start"], cal["f_left"] = cal["v_c"], cal["f_vc"] - ratio * F_REF
    return cal


# ---------------------------------------------------------------- loop runs

def loop_body(cal, ratio, delay, closed):
    """The core at the calibrated codes. With start "vc" vc_ref holds the filter at V_c
    until release; with start "lock" the filter starts at the lock voltage, undriven."""
    preset = f"pwl(0 {{vdd}} {RELEASE - 50e-12:g} {{vdd}} {RELEASE:g} 0)" if closed else "{vdd}"
    if cal["start"] == "lock":
        preset = "0"
    enable = f"pwl(0 0 {RELEASE - 50e-12:g} 0 {RELEASE:g} {{vdd}})" if closed else "0"
    return f"""
vdd      vdd 0 {{vdd}}
vsrc     src 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})
rsrc     src pad 1k
cpad     pad 0 {{20f*cscale}}
xpad1    0 vdd pad pad_b INVx1_ASAP7_75t_L
xpad2    0 vdd pad_b ref_in INVx1_ASAP7_75t_L
vbias    bias_en 0 {{vdd}}
ven      vco_en 0 pwl(0 0 100p 0 120p {{vdd}})
vdiv     div_en 0 pwl(0 0 1n 0 1.02n {{vdd}})
voe      oe 0 {{vdd}}
vpre1    preset1 0 0
vpre0    preset0 0 {preset}
vcpen    cp_en 0 {enable}
{circuit.bits("band", cal["band"], 4)}
{circuit.bits("trim", cal["trim"], 6)}
{circuit.bits("mod", MODULUS[ratio] - 1, 3)}
{circuit.bits("rsel", RSEL[ratio], 2)}
xcore    ref_in ref_clk fb_clk d2 ck_out vctrl band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+        mod2 mod1 mod0 rsel1 rsel0 preset1 preset0 bias_en vco_en div_en cp_en oe vdd 0 wimtoc_analog
cload    ck_out 0 {{50f*cscale}}
.ic v(vctrl)={cal["v_start"]:.5f} v(xcore.c1top)={cal["v_start"]:.5f}
"""


LEVELS = ("spice/vco.spice", "spice/wimtoc_analog.spice")


def loop_run(corner, name, cal, ratio, delay, closed, stop, levels=LEVELS):
    # The detector's latches have no unique operating point, so every run starts from
    # zero with the filter at its start voltage. Gear integration, because trap rings on
    # the kit cells' extracted input nets and stalled the ff run at a 2 ps step.
    body = loop_body(cal, ratio, delay, closed) + ".option method=gear\n" + circuit.transient(stop, STEP, ["ref_clk", "fb_clk", "vctrl"], f"{name}.txt", True)
    text = run.deck(corner, name, body, levels)
    _, seconds = run.ngspice(corner, name, text, stop)
    time, (reference, feedback, vctrl) = measure.read_wrdata(corner.folder / f"{name}.txt", 3)
    level = corner.vdd / 2
    return measure.crossings(time, reference, level), measure.crossings(time, feedback, level), seconds


def reference_delay(corner, cal, ratio, levels=LEVELS, name="open"):
    """Source delay that puts the reference edge STEP_ERROR ahead of the first divider edge after release."""
    trial = 1e-9
    reference, feedback, _ = loop_run(corner, name, cal, ratio, trial, False, RELEASE + 3 / F_REF, levels)
    first = feedback[feedback > RELEASE + 0.1e-9]
    if first.size == 0 or reference.size == 0:
        raise measure.MeasureError("no divider or reference edge after release in the open run")
    # Edges within the first picoseconds are the nodes leaving zero, not clock edges.
    lag = reference[reference > trial][0] - trial
    wanted = first[0] - STEP_ERROR - lag
    return wanted - 1 / F_REF * int(wanted * F_REF)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=8, choices=sorted(MODULUS))
    parser.add_argument("--ns", type=float, default=300)
    parser.add_argument("--start", choices=("lock", "vc"), default="lock")
    args = parser.parse_args()
    corner = run.Corner()
    cal = start_point(corner, args.ratio, args.start)
    delay = reference_delay(corner, cal, args.ratio)
    stop = RELEASE + args.ns * 1e-9
    reference, feedback, seconds = loop_run(corner, "loop", cal, args.ratio, delay, True, stop)
    verdict = measure.lock_verdict(reference, feedback, RELEASE, LOCK_WINDOW)
    errors = measure.phase_errors(reference, feedback)
    start = errors[reference >= RELEASE]
    (corner.folder / "loop.json").write_text(json.dumps(cal | {"delay": delay, "verdict": verdict}, indent=1))
    print(f"band = {cal['band']}")
    print(f"trim = {cal['trim']}")
    print(f"trim_count_difference = {cal['difference']}")
    print(f"f_vc_ghz = {cal['f_vc'] / 1e9:.4f}")
    print(f"v_c = {cal['v_c']:.4f}")
    print(f"v_start = {cal['v_start']:.4f}")
    print(f"start_frequency_error_mhz = {cal['f_left'] / 1e6:.2f}")
    print(f"initial_error_ps = {start[0] * 1e12:.2f}")
    print(f"phase_error_ps = {verdict['final_ps']:.3f}")
    print(f"settle_ns = {verdict['settle_ns']:.1f}")
    print(f"settle_fine_ns = {verdict['settle_fine_ns']:.1f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"cpu_bench_s = {sum(run.CPU_SECONDS):.1f}")
    print(f"locked = {verdict['locked']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"loop: {error}")
