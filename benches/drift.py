#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py: free-running drift over temperature at a fixed band code
# ----------------------------------------------------------------------------

import csv
import sys

from wimtoc import calibration, measure, run
from wimtoc.oscillator import band_frequencies, centre_over_temperature

SET_AT       = 25.0
TEMPERATURES = (0.0, 25.0, 50.0, 75.0, 100.0)
RATIOS       = (8, 10, 12, 16)
BANDS        = range(16)


def main():
    corner = run.Corner()

    # band search at 25 C, vctrl at the V_c that vc_ref holds at each temperature
    centre = centre_over_temperature(corner, "drift_centre", TEMPERATURES)
    table = band_frequencies(corner, f"drift_t{SET_AT:g}", [(band, centre[SET_AT]) for band in BANDS], SET_AT)
    chosen = {ratio: calibration.band_search(lambda band: calibration.vco2_count(table[band], calibration.SEARCH_CYCLES), ratio)[0]
              for ratio in RATIOS}

    # the chosen codes over temperature
    bands = sorted(set(chosen.values()))
    spread = {band: {SET_AT: table[band]} for band in bands}
    for temp in TEMPERATURES:
        if temp != SET_AT:
            found = band_frequencies(corner, f"drift_t{temp:g}", [(band, centre[temp]) for band in bands], temp,
                                     expected=[table[band] for band in bands])
            for band, frequency in zip(bands, found):
                spread[band][temp] = frequency

    rows, worst = [], 0.0
    for ratio, band in chosen.items():
        drift = measure.drift_pct(spread[band].values(), spread[band][SET_AT])
        worst = max(worst, drift)
        rows += [[ratio, band, f"{temp:g}", f"{centre[temp]:.4f}", f"{spread[band][temp] / 1e9:.4f}", f"{drift:.2f}"] for temp in TEMPERATURES]
    with open(corner.folder / "drift.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["ratio", "band", "temp_c", "v_c", "f_ghz", "drift_pct"])
        writer.writerows(rows)
    print(f"drift_pct = {worst:.3f}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"drift: {error}")
