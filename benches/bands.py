#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bands.py: band table of the oscillator at the vctrl ends
# ----------------------------------------------------------------------------

import csv
import sys

import numpy as np

from wimtoc import measure, run
from wimtoc.oscillator import band_frequencies

BANDS       = range(16)
VCTRL_ENDS  = (0.20, 0.50)
VCTRL_REACH = 0.30       # band 0 must come down to 2.0 GHz by here, where the fine gain is still high
RING_POWER_AT = 4.0e9    # the top output frequency, where the jitter row is set


def ring_power(tables, target):
    """The least power at target over the (frequencies, powers) tables whose bands reach
    it, because the least ring power bounds the jitter. At the slow crossings band 15 at
    vctrl 0.20 V stays below 4.0 GHz, so that table is left out."""
    found = []
    for frequencies, powers in tables:
        try:
            frequencies = np.asarray(frequencies, float)
        except (TypeError, ValueError) as error:
            raise measure.MeasureError("a band table's frequencies are not numbers") from error
        if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
            raise measure.MeasureError("a band table has no frequencies or one that is not a number")
        if frequencies.min() <= target <= frequencies.max():
            found.append(measure.value_at_frequency(frequencies, powers, target))
    if not found:
        raise measure.MeasureError(f"no vctrl end reaches {target / 1e9:g} GHz, so the ring's power there is unknown")
    return min(found)


def main():
    corner = run.Corner()

    # band 0 at the reach point leads the low end's run
    low, low_mw = band_frequencies(corner, "bands_low", [(0, VCTRL_REACH)] + [(band, VCTRL_ENDS[0]) for band in BANDS], power=True)
    reach, low, low_mw = low[0], low[1:], low_mw[1:]
    high, high_mw = band_frequencies(corner, "bands_high", [(band, VCTRL_ENDS[1]) for band in BANDS], power=True)
    # Take the least ring power of the vctrl ends that reach 4.0 GHz, because the least
    # power bounds the jitter estimate.
    ring_mw = ring_power(((low, low_mw), (high, high_mw)), RING_POWER_AT)
    shared = measure.band_overlaps(low, high)

    with open(corner.folder / "bands.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["band", "f_low_ghz", "f_high_ghz", "overlap_next_pct", "ring_low_mw", "ring_high_mw"])
        for band in BANDS:
            table.writerow([band, f"{low[band] / 1e9:.4f}", f"{high[band] / 1e9:.4f}", f"{shared[band]:.2f}" if band < 15 else "",
                            f"{low_mw[band] * 1e3:.4f}", f"{high_mw[band] * 1e3:.4f}"])
    print(f"f_low_ghz = {low[0] / 1e9:.4f}")
    print(f"f_high_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {min(shared):.3f}")
    print(f"f_band0_reach_ghz = {reach / 1e9:.4f}")
    print(f"ring_power_mw = {ring_mw * 1e3:.4f}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"bands: {error}")
