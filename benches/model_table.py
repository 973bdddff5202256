#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_table.py: band table of the real-number ring
# ----------------------------------------------------------------------------

import argparse
import math
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

from wimtoc import calibration, circuit, measure, run
from wimtoc.oscillator import frequency_at, preset_levels

BANDS       = range(16)
SPAN        = circuit.PRESET_SPAN
PRESETS     = (-SPAN, 0, SPAN)
LOW_END     = 0.20
HIGH_END    = 0.50
BAND0_LOW   = 1.08e9     # band 0 at 0.20 V, worst of the bands bench's points at tt
BAND15_HIGH = 4.79e9     # band 15 at 0.50 V
FINE_UNITS  = 5          # fine span of vco_gm in ring units over 0.20 to 0.50 V
NAMES       = {-SPAN: "low", 0: "vc", SPAN: "high"}


# ---------------------------------------------------------------- guesses

def units(band, vctrl):
    return 2 + band + FINE_UNITS * (vctrl - LOW_END) / (HIGH_END - LOW_END)


def guess(band, vctrl):
    """Frequency on a power law of the ring's current through the two ends of the
    bands bench. A window still holds its periods with a guess 1.5 times high, and a
    low guess costs only time."""
    low, high = units(0, LOW_END), units(15, HIGH_END)
    power = math.log(BAND15_HIGH / BAND0_LOW) / math.log(high / low)
    return BAND0_LOW * (units(band, vctrl) / low) ** power


# ---------------------------------------------------------------- runs

def band_row(band, levels):
    """({vctrl: frequency} of one band at both ends and the preset levels, CPU seconds),
    V_c first and every later guess scaled from it."""
    corner = run.Corner()
    before = len(run.CPU_SECONDS)
    order = [levels[0], LOW_END, levels[-SPAN], levels[SPAN], HIGH_END]
    found, scale = {}, 1.0
    for vctrl in order:
        name = f"band{band:02d}_v{vctrl * 1e3:.0f}"
        found[vctrl] = frequency_at(corner, name, band, vctrl, scale * guess(band, vctrl))
        if vctrl == levels[0]:
            scale = found[vctrl] / guess(band, vctrl)
    return found, sum(run.CPU_SECONDS[before:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="oscillator runs at once, one band each")
    args = parser.parse_args()
    corner = run.Corner()

    levels = preset_levels(corner, "levels", list(PRESETS))
    seconds = sum(run.CPU_SECONDS)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(band_row, BANDS, [levels] * len(BANDS)))

    for k in PRESETS:
        print(f"v_{NAMES[k]} = {levels[k]:.5f}")
    for band, (found, spent) in zip(BANDS, rows):
        seconds += spent
        points = [(f"{LOW_END * 100:03.0f}", LOW_END)] + [(NAMES[k], levels[k]) for k in PRESETS] + \
                 [(f"{HIGH_END * 100:03.0f}", HIGH_END)]
        for label, vctrl in points:
            print(f"f_band{band:02d}_{label}_ghz = {found[vctrl] / 1e9:.5f}")
    print(f"cpu_bench_s = {seconds:.1f}")
    print(f"peak_mb = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"model_table: {error}")
