#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_ring_noise_cases.py: writes ring_noise_pin_r1.raw to r5.raw beside it
# ----------------------------------------------------------------------------
# Each file is a pinned node's ascii noise plot with known densities: through a CCVS of
# R ohms, each device's output density is R sqrt(W + F / f), with its thermal part
# beside it as ngspice names it. The .raw files are generated; rerun this script to
# renew them.
import math
from pathlib import Path
R = 1e3
FREQ = [1e4, 1e6, 1e8]
# device: (W, F) in A^2/Hz; the stage devices of r_j carry j in their names
def devices(j):
    return {f"n.xring.nmh{j}1": (4e-23, 2e-18), f"n.xring.nmf{j}2": (1e-23, 0.0), f"n.xring.nmpd1": (3e-23, 1e-18),
            "n.xbias.nmn31": (5e-23, 4e-18)}
for j in range(1, 6):
    devs = devices(j)
    names = ["frequency", "inoise_spectrum"]
    for d in devs:
        names.append(f"onoise_{d}")
        names.append(f"onoise_{d}_id")
    names.append("onoise_spectrum")
    lines = ["Title: * ring_noise case, written by tests/cases/make_ring_noise_cases.py", "Date: Thu Jan  1 00:00:00  1970", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQ)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'frequency grid=3' if n == 'frequency' else 'voltage-density'}" for i, n in enumerate(names)]
    lines.append("Values:")
    for p, f in enumerate(FREQ):
        values = [f, 1e-3]
        total = 0.0
        for d, (w, fl) in devs.items():
            density = R * math.sqrt(w + fl / f)
            values += [density, density * math.sqrt(w / (w + fl / f))]
            total += density ** 2
        values.append(math.sqrt(total))
        lines.append(f" {p}\t{values[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in values[1:]]
        lines.append("")
    Path(__file__).with_name(f"ring_noise_pin_r{j}.raw").write_text("\n".join(lines) + "\n")
