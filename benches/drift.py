#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py: free-running drift over temperature at a fixed band code
# ----------------------------------------------------------------------------

import csv
import sys

from wimtoc import calibration, measure, run
from wimtoc.oscillator import preset_frequency

SET_AT = 25.0
TEMPERATURES = (0.0, 25.0, 50.0, 75.0, 100.0)
RATIOS = (8, 10, 12, 16)


def band_at(corner, ratio):
    """The band that the search picks at 25 C, vctrl preset to V_c."""
    def count(band):
        return calibration.vco2_count(preset_frequency(corner, band, "vc", SET_AT)[0], calibration.SEARCH_CYCLES)

    band, failed, counts = calibration.band_search(count, ratio)
    if failed:
        raise measure.MeasureError(f"no band reaches N = {ratio} at {SET_AT:g} C: {counts}")
    return band


def main():
    corner = run.Corner()
    rows, worst = [], 0.0
    for ratio in RATIOS:
        band = band_at(corner, ratio)
        frequencies = {temp: preset_frequency(corner, band, "vc", temp)[0] for temp in TEMPERATURES}
        drift = measure.drift_pct(frequencies.values(), frequencies[SET_AT])
        worst = max(worst, drift)
        rows += [[ratio, band, temp, f"{frequency / 1e9:.4f}", f"{drift:.2f}"] for temp, frequency in frequencies.items()]
    with open(corner.folder / "drift.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["ratio", "band", "temp_c", "f_ghz", "drift_pct"])
        table.writerows(rows)
    print(f"drift_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"drift: {error}")
