#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# band_noise.py: band current noise, settling and mismatch spread
# ----------------------------------------------------------------------------

import copy
import csv
import os
import random
import sys

from wimtoc import circuit, measure, run, spread
from wimtoc.oscillator import NBIAS_LEAST

CODE          = 11           # the N = 16 band at the slow corner
NOISE_AT      = (1e6, 1e7)
SHARE_AT      = 1e6
SETTLE_STOP   = 3e-6
SETTLE_STEP   = 0.1e-9       # 0.25 ns lost xbias.apa1 to "Timestep too small" at tt
SETTLE_AGREES = 5e-3         # settled transient against the operating point
SEEDS         = range(1, 25)
CELLS         = ("bias_tc", "band_dac")
COLD, ROOM, HOT = 0, 25, 100
CARRIES       = (0, 1, 3, 7)
MAJOR_CARRIES = (3, 7)       # where bit 2 and bit 3 take over from every bit below


# ---------------------------------------------------------------- decks

def stage(code, track, ramp=False, ac=False):
    """bias_tc feeding band_dac at code, loaded by the ring's PMOS diode, whose supply
    vsup carries the band current through a 0 V source."""
    high = "pwl(0 0 1n {vdd})" if ramp else "{vdd}"
    bits = "\n".join(f"vband{bit}   band{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(4))
    return f"""
vdd      vdd 0 {"dc {vdd} ac 1" if ac else high}
vsup     vdd vsup 0
vbias    bias_en 0 {high}
ven      en 0 {high}
vtrack   track 0 {high if track else 0}
{bits}
xbias    bias_en nbias pbias vdd 0 bias_tc
xdac     band0 band1 band2 band3 en track nbias itune vdd 0 band_dac
N1       dm1 itune vsup vsup pmos_lvt l=20n nfin=256
N2       itune itune dm1 vsup pmos_lvt l=20n nfin=256
{circuit.bias_nodeset()}
* KLU breaks .noise, so every deck names Sparse
.options sparse
"""


def noise_deck(corner, raw):
    """Band current and its noise with the filter in; the CCVS turns i(vsup) into v(nout)."""
    body = stage(CODE, track=True, ac=True) + f"""
hout     nout 0 vsup 1
rout     nout 0 1e12
.control
op
let band_noise = i(vsup)
let nbias_noise = v(nbias)
print band_noise nbias_noise
noise v(nout) vdd dec 1 {NOISE_AT[0]:g} {NOISE_AT[1]:g} 1
setplot noise1
set filetype=ascii
write {raw}
.endc
"""
    return run.deck(corner, "band_noise noise", body, levels=())


def settle_deck(corner, data):
    body = stage(CODE, track=False, ramp=True) + circuit.transient(SETTLE_STOP, SETTLE_STEP, ["i(vsup)"], data, uic=True)
    return run.deck(corner, "band_noise settling", body, levels=())


def seed_deck(corner, vdd):
    """Operating points of every code at ROOM and of CODE at COLD and HOT, bypass on,
    with a unit copy of nbias for I_u."""
    steps = []
    for temp, codes in ((ROOM, range(16)), (COLD, [CODE]), (HOT, [CODE])):
        steps.append(f"option temp={temp}")
        for code in codes:
            tag = f"t{temp}_c{code}"
            steps += [f"alter vband{bit} {vdd if code >> bit & 1 else 0}" for bit in range(4)]
            steps += ["op", f"let band_{tag} = i(vsup)", f"let unit_{tag} = i(vnp)", f"let nbias_{tag} = v(nbias)",
                      f"print band_{tag} unit_{tag} nbias_{tag}"]
    body = stage(0, track=False) + """
vnp      vdd nprobe 0
nn1      nprobe nbias n1 0 nmos_lvt l=20n nfin=2
nn2      n1 nbias n2 0 nmos_lvt l=20n nfin=2
nn3      n2 nbias n3 0 nmos_lvt l=20n nfin=2
nn4      n3 nbias 0 0 nmos_lvt l=20n nfin=2
.control
""" + "\n".join(steps) + "\n.endc"
    return run.deck(corner, "band_noise seeded operating points", body, levels=())


def offset_netlist(text, seed, sigma):
    """The cells netlist with a threshold offset from N(0, sigma) on every transistor of
    CELLS, drawn in netlist order from seed."""
    draw, lines, inside, counts = random.Random(seed), text.splitlines(), None, dict.fromkeys(CELLS, 0)
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] if len(words) > 1 and words[1] in CELLS else None
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0] in "nN":
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            lines[end] += f" delvtrand={draw.gauss(0.0, sigma):.6e}"
            counts[inside] += 1
    if not all(counts.values()):
        raise measure.MeasureError(f"the cells netlist lacks transistors of {[cell for cell, count in counts.items() if not count]}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def working(values, name, tags, vdd):
    """Fail unless every operating point of tags was printed with the bias core working."""
    for tag in tags:
        if f"band_{tag}" not in values or f"nbias_{tag}" not in values:
            raise measure.MeasureError(f"{name}: no operating point at {tag}")
        if not NBIAS_LEAST < values[f"nbias_{tag}"] < vdd:
            raise measure.MeasureError(f"{name}: nbias {values[f'nbias_{tag}']:.3f} V at {tag}, not the bias core's working state")


def noise(corner):
    raw = "band_noise.raw"
    log, _ = run.ngspice(corner, "band_noise_noise", noise_deck(corner, raw))
    values = measure.printed(log, "band_noise_noise")
    working(values, "band_noise_noise", ["noise"], corner.vdd)
    names, table = spread.read_raw(corner.folder / raw)
    densities = {frequency: spread.device_noise(names, table, frequency) for frequency in NOISE_AT}
    return values["band_noise"], densities


def settle(corner):
    data = "band_noise_settle.txt"
    run.ngspice(corner, "band_noise_settle", settle_deck(corner, data), SETTLE_STOP)
    time, (current,) = measure.read_wrdata(corner.folder / data, 1)
    return spread.settle_time(time, current)


def seed_run(corner, seed, sigma):
    """Operating points with the seed's offsets, or without any for seed None."""
    seeded = copy.copy(corner)
    if seed is not None:
        seeded.netlist = corner.folder / f"band_noise_cells_{seed}.spice"
        seeded.netlist.write_text(offset_netlist(corner.netlist.read_text(), seed, sigma))
    name = f"band_noise_seed_{seed}" if seed is not None else "band_noise_nominal"
    log, _ = run.ngspice(corner, name, seed_deck(seeded, corner.vdd))
    values = measure.printed(log, name)
    tags = [f"t{ROOM}_c{code}" for code in range(16)] + [f"t{temp}_c{CODE}" for temp in (COLD, HOT)]
    working(values, name, tags, corner.vdd)
    band = [values[f"band_t{ROOM}_c{code}"] for code in range(16)]
    cold, hot = values[f"band_t{COLD}_c{CODE}"], values[f"band_t{HOT}_c{CODE}"]
    return {"unit": values[f"unit_t{ROOM}_c{CODE}"], "band": band, "cold": cold, "hot": hot,
            "change": spread.change_pct(cold, hot, band[CODE])}


def mismatch(corner):
    try:
        sigma = float(os.environ["SIGNOFF_VTSIGMA"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"the mismatch runs need SIGNOFF_VTSIGMA: {error}") from None
    nominal = seed_run(corner, None, sigma)
    seeds = [seed_run(corner, seed, sigma) for seed in SEEDS]

    changes = [found["change"] - nominal["change"] for found in seeds]
    worst, carry, _ = spread.worst_step_error([found["band"] for found in seeds], nominal["band"], CARRIES)
    major, major_carry, _ = spread.worst_step_error([found["band"] for found in seeds], nominal["band"], MAJOR_CARRIES)
    expected = spread.relative_steps(nominal["band"], CARRIES)
    with open(corner.folder / "band_noise_seeds.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["seed", "iu_ua", f"band_t{COLD}_ua", f"band_t{ROOM}_ua", f"band_t{HOT}_ua", "tc_change_pct", "tc_error_pts"]
                       + [f"step_error_{carry}_pts" for carry in CARRIES] + [f"band_c{code}_ua" for code in range(16)])
        for seed, found in [("nominal", nominal)] + list(zip(SEEDS, seeds)):
            errors = 100 * abs(spread.relative_steps(found["band"], CARRIES) - expected)
            table.writerow([seed, f"{found['unit'] * 1e6:.5f}", f"{found['cold'] * 1e6:.4f}", f"{found['band'][CODE] * 1e6:.4f}",
                            f"{found['hot'] * 1e6:.4f}", f"{found['change']:.4f}", f"{found['change'] - nominal['change']:.4f}"]
                           + [f"{error:.4f}" for error in errors] + [f"{current * 1e6:.4f}" for current in found["band"]])
    print(f"iu_spread_pct = {spread.spread_pct([found['unit'] for found in seeds], nominal['unit']):.3f}")
    print(f"tc_spread_pts = {spread.sigma(changes):.3f}")
    print(f"tc_worst_pts = {max(abs(change) for change in changes):.3f}")
    print(f"tc_nominal_pct = {nominal['change']:.3f}")
    print(f"step_error_max_pts = {worst:.3f}")
    print(f"step_error_worst_carry = {carry}")
    print(f"step_error_major_pts = {major:.3f}")
    print(f"step_error_major_carry = {major_carry}")


def main():
    corner = run.Corner()

    band, densities = noise(corner)
    final_settle, final = settle(corner)
    if abs(final - band) > SETTLE_AGREES * band:
        raise measure.MeasureError(f"the transient settles at {final * 1e6:.2f} uA, not the operating point's {band * 1e6:.2f} uA")
    print(f"band_ua = {band * 1e6:.3f}")
    for frequency, label in zip(NOISE_AT, ("1mhz", "10mhz")):
        density = densities[frequency][0]
        print(f"noise_{label}_pa = {density * 1e12:.3f}")
        print(f"noise_{label}_ppb = {1e9 * density / band:.3f}")
    print(f"bias_share_1mhz_pct = {spread.share_pct(densities[SHARE_AT][1], 'xbias'):.2f}")
    print(f"settle_ns = {final_settle * 1e9:.1f}")

    if corner.name == "tt":
        mismatch(corner)
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"band_noise: {error}")
