#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py: free-running drift over temperature at a fixed band code
# ----------------------------------------------------------------------------

import argparse
import csv
import sys

from wimtoc import calibration, measure, run
from wimtoc.oscillator import band_frequencies, centre_over_temperature

SET_AT       = 25.0
TEMPERATURES = (0.0, 25.0, 50.0, 75.0, 100.0)
RATIOS       = (8, 10, 12, 16)
BANDS        = range(16)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frozen", action="store_true", help="also hold vctrl at 25 C's V_c at every temperature")
    args = parser.parse_args()
    corner = run.Corner()

    # band search at 25 C, vctrl at the V_c that vc_ref holds at each temperature
    # The chip presets vctrl to V_c before every release, so the row holds vctrl there.
    # The frozen figure keeps 25 C's V_c at every temperature, for comparison only, and
    # doubles the runs away from 25 C, so CI leaves it to make drift-frozen.
    centre = centre_over_temperature(corner, "drift_centre", TEMPERATURES)
    table = band_frequencies(corner, f"drift_t{SET_AT:g}", [(band, centre[SET_AT]) for band in BANDS], SET_AT)
    chosen = {ratio: calibration.band_search(lambda band: calibration.vco2_count(table[band], calibration.SEARCH_CYCLES), ratio)[0]
              for ratio in RATIOS}

    # the chosen codes over temperature, vctrl at each temperature's V_c, and frozen at 25 C's
    bands = sorted(set(chosen.values()))
    spread = {band: {SET_AT: table[band]} for band in bands}
    frozen = {band: {SET_AT: table[band]} for band in bands}
    for temp in TEMPERATURES:
        if temp == SET_AT:
            continue
        held = [centre[temp], centre[SET_AT]] if args.frozen else [centre[temp]]
        settings = [(band, level) for band in bands for level in held]
        found = band_frequencies(corner, f"drift_t{temp:g}", settings, temp, expected=[table[band] for band, _ in settings])
        for index, band in enumerate(bands):
            spread[band][temp] = found[len(held) * index]
            if args.frozen:
                frozen[band][temp] = found[len(held) * index + 1]

    rows, worst, worst_frozen = [], 0.0, 0.0
    for ratio, band in chosen.items():
        drift = measure.drift_pct(spread[band].values(), spread[band][SET_AT])
        worst = max(worst, drift)
        if args.frozen:
            drift_frozen = measure.drift_pct(frozen[band].values(), frozen[band][SET_AT])
            worst_frozen = max(worst_frozen, drift_frozen)
        for temp in TEMPERATURES:
            row = [ratio, band, f"{temp:g}", f"{centre[temp]:.4f}", f"{spread[band][temp] / 1e9:.4f}", f"{drift:.2f}"]
            if args.frozen:
                row += [f"{frozen[band][temp] / 1e9:.4f}", f"{drift_frozen:.2f}"]
            rows.append(row)
    with open(corner.folder / "drift.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["ratio", "band", "temp_c", "v_c", "f_ghz", "drift_pct"]
                        + ["f_frozen_ghz", "drift_frozen_pct"] * args.frozen)
        writer.writerows(rows)
    print(f"drift_pct = {worst:.3f}")
    if args.frozen:
        print(f"drift_frozen_vctrl_pct = {worst_frozen:.3f}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"drift: {error}")
