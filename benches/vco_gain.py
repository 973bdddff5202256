#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_gain.py: fine tuning gain of the oscillator over vctrl
# ----------------------------------------------------------------------------

import csv
import sys

import numpy as np

from wimtoc import measure, run
from wimtoc.oscillator import band_frequencies

BANDS = (2, 8)
VCTRL = np.round(np.arange(0.20, 0.501, 0.05), 3)


def main():
    corner = run.Corner()
    rows = []
    for band in BANDS:
        frequencies = np.array(band_frequencies(corner, f"gain_band{band:02d}", [(band, float(level)) for level in VCTRL]))
        gains = measure.tuning_gain(VCTRL, frequencies)
        rows += [(band, level, frequency, gain) for level, frequency, gain in zip(VCTRL, frequencies, [*gains, np.nan])]
        middle = len(VCTRL) // 2
        print(f"kvco_band{band}_mid_ghz_per_v = {(gains[middle - 1] + gains[middle]) / 2e9:.3f}")
        print(f"kvco_band{band}_min_ghz_per_v = {gains.min() / 1e9:.3f}")
        print(f"kvco_band{band}_max_ghz_per_v = {gains.max() / 1e9:.3f}")
    with open(corner.folder / "vco_gain.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "vctrl_v", "f_ghz", "kvco_next_ghz_per_v"])
        table.writerows([band, f"{level:.2f}", f"{frequency / 1e9:.4f}", f"{gain / 1e9:.3f}"] for band, level, frequency, gain in rows)
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"vco_gain: {error}")
