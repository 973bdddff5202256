#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet figures from the bench runs in build/
# ----------------------------------------------------------------------------
# Writes doc/tuning_tt.png and doc/lock_tt.png from the outputs of
# `signoff sim signoff/wimtoc.toml bands --corner tt`, `... vco_gain --corner tt`
# and `... loop --corner tt`, in their default folders or in the run folders given as
# --bands, --gain and --loop, and copies doc/phase_noise_ss.png from the ss run of
# `make jitter` (the jitter bench draws it with model/noise_budget.py's
# plot_phase_noise). The PNG files are generated; rerun this script after those runs
# to renew them, or name the plots to renew with --only.

import argparse
import csv
import shutil
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from wimtoc import measure  # noqa: E402

SIM = ROOT / "build/signoff"
RELEASE_NS = loop.RELEASE * 1e9


def rows(path):
    with open(path) as stream:
        return list(csv.DictReader(stream))


def tuning(bands, gain):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for folder in sorted(bands.glob("tt_*")):
        table = rows(folder / "bands.csv")
        band = [int(row["band"]) for row in table]
        label = folder.name.replace("tt_", "").replace("_", " ")
        left.plot(band, [float(row["f_low_ghz"]) for row in table], "v-", ms=3, label=f"{label}, 0.20 V")
        left.plot(band, [float(row["f_high_ghz"]) for row in table], "^-", ms=3, label=f"{label}, 0.50 V")
    left.axhspan(2.0, 4.0, color="0.9")
    left.set(xlabel="band code", ylabel="frequency (GHz)", title="Band ends, tt (schematic)")
    left.legend(fontsize=5)
    table = rows(gain / "tt/vco_gain.csv")
    for band in sorted({row["band"] for row in table}):
        chosen = [row for row in table if row["band"] == band]
        right.plot([float(row["vctrl_v"]) for row in chosen], [float(row["f_ghz"]) for row in chosen], "o-", ms=3, label=f"band {band}")
    right.set(xlabel="vctrl (V)", ylabel="frequency (GHz)", title="Fine tuning, tt (schematic)")
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/tuning_tt.png")


def lock(folder):
    # the two-run form's settling run, or the whole transistor loop
    record = folder / "settle.txt" if (folder / "settle.txt").is_file() else folder / "loop.txt"
    # the settling run also saves c1top
    time, waves = measure.read_wrdata(record, 4 if record.name == "settle.txt" else 3)
    reference, feedback, vctrl = waves[:3]
    ref_edges, fb_edges = measure.crossings(time, reference, 0.35), measure.crossings(time, feedback, 0.35)
    errors = measure.phase_errors(ref_edges, fb_edges)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=90, sharex=True)
    top.plot(ref_edges * 1e9, errors * 1e12, ".-", ms=3)
    top.axhspan(-50, 50, color="0.9")
    for axis in (top, bottom):
        axis.axvline(RELEASE_NS, color="0.5", lw=0.8, ls="--")
    kind = "settling run, behavioural ring and dividers" if record.name == "settle.txt" else "transistor loop"
    top.set(ylabel="phase error (ps)")
    top.set_title(f"Loop, N = 8, tt, {kind}, released at {RELEASE_NS:g} ns", fontsize=8)
    step = max(1, time.size // 4000)
    bottom.plot(time[::step] * 1e9, vctrl[::step] * 1e3)
    bottom.set(xlabel="time (ns)", ylabel="vctrl (mV)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_tt.png")


def phase_noise(folder):
    source = folder / "phase_noise_ss.png"
    if not source.is_file():
        sys.exit(f"plots: no {source}; run make jitter first")
    shutil.copyfile(source, ROOT / "doc/phase_noise_ss.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", type=Path, default=SIM / "wimtoc.sim.bands/spec/bands")
    parser.add_argument("--gain", type=Path, default=SIM / "wimtoc.sim.vco_gain/spec/vco_gain")
    parser.add_argument("--loop", type=Path, default=SIM / "wimtoc.sim.loop/spec/loop/tt")
    parser.add_argument("--jitter", type=Path, default=ROOT / "build/jitter/spec/jitter/ss")
    parser.add_argument("--only", nargs="+", choices=("tuning", "lock", "phase_noise"),
                        default=("tuning", "lock", "phase_noise"))
    args = parser.parse_args()
    if "tuning" in args.only:
        tuning(args.bands, args.gain)
    if "lock" in args.only:
        lock(args.loop)
    if "phase_noise" in args.only:
        phase_noise(args.jitter)
