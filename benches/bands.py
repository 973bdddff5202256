#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bands.py: band table of the oscillator at the vctrl ends
# ----------------------------------------------------------------------------

import csv
import sys

from wimtoc import measure, run
from wimtoc.oscillator import band_frequencies

BANDS       = range(16)
VCTRL_ENDS  = (0.20, 0.50)
VCTRL_REACH = 0.30       # band 0 must come down to 2.0 GHz by here, where the fine gain is still high


def main():
    corner = run.Corner()

    # band 0 at the reach point leads the low end's run
    low = band_frequencies(corner, "bands_low", [(0, VCTRL_REACH)] + [(band, VCTRL_ENDS[0]) for band in BANDS])
    reach, low = low[0], low[1:]
    high = band_frequencies(corner, "bands_high", [(band, VCTRL_ENDS[1]) for band in BANDS])
    shared = measure.band_overlaps(low, high)

    with open(corner.folder / "bands.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "f_low_ghz", "f_high_ghz", "overlap_next_pct"])
        for band in BANDS:
            table.writerow([band, f"{low[band] / 1e9:.4f}", f"{high[band] / 1e9:.4f}", f"{shared[band]:.2f}" if band < 15 else ""])
    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(shared):.3f}")
    print(f"f_band0_reach_ghz = {reach / 1e9:.4f}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bands: {error}")
