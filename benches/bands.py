#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bands.py: band table of the oscillator at the vctrl ends
# ----------------------------------------------------------------------------

import csv
import sys

from wimtoc import measure, run
from wimtoc.oscillator import band_frequency

VCTRL_ENDS = (0.20, 0.50)
VCTRL_REACH = 0.30       # band 0 must come down to 2.0 GHz by here, where the fine gain is still high


def main():
    corner = run.Corner()
    low, high = [], []
    for band in range(16):
        low.append(band_frequency(corner, band, VCTRL_ENDS[0]))
        high.append(band_frequency(corner, band, VCTRL_ENDS[1]))
    shared = measure.band_overlaps(low, high)
    reach = band_frequency(corner, 0, VCTRL_REACH)
    with open(corner.folder / "bands.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "f_low_ghz", "f_high_ghz", "overlap_next_pct"])
        for band in range(16):
            table.writerow([band, f"{low[band] / 1e9:.4f}", f"{high[band] / 1e9:.4f}", f"{shared[band]:.2f}" if band < 15 else ""])
    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(shared):.3f}")
    print(f"f_band0_reach_ghz = {reach / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bands: {error}")
