#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_top.py: dividers driven by the ring at its top band
# ----------------------------------------------------------------------------

import sys

import numpy as np

from wimtoc import circuit, measure, run

BAND = 15
VCTRL = 0.50
PERIODS = {4: 6, 5: 5, 6: 4, 8: 3}     # fb_clk periods judged at each modulus, about 50 ring periods
DIV_ENABLE = 1e-9
SETTLE = 3e-9
STOP = 18e-9             # the judged edges fit down to a 4.3 GHz ring
STEP = 2e-12
NBIAS_LEAST = 0.25       # the working bias core holds nbias at 0.4 to 0.5 V, its zero-current state near 0


# ---------------------------------------------------------------- measure

def ratio_errors(ring, divided, ratio, start, count):
    """(errors, judged) over the first count periods of divided after start.

    Each period must be ratio ring periods within a quarter of a ring period. The
    ring period is the mean over the same time. Periods missing at the end of the
    run count as errors and are not judged.
    """
    ring, divided = np.asarray(ring, float), np.asarray(divided, float)
    if not (np.all(np.isfinite(ring)) and np.all(np.isfinite(divided))):
        raise measure.MeasureError("an edge time is not finite")
    if np.any(np.diff(ring) <= 0) or np.any(np.diff(divided) <= 0):
        raise measure.MeasureError("edge times must rise")
    if ratio < 1 or count < 1:
        raise measure.MeasureError("ratio and count must be positive")
    edges = divided[divided >= start][:count + 1]
    judged = max(edges.size - 1, 0)
    stop = edges[-1] if judged else ring[-1] if ring.size else start
    inside = ring[(ring >= start) & (ring <= stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} ring edges in the window, 2 needed")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    wrong = np.abs(np.diff(edges) - ratio * period) > period / 4
    return int(np.count_nonzero(wrong)) + count - judged, judged


# ---------------------------------------------------------------- deck

def body():
    # One div2_tspc drives four div_prog copies, one at each modulus. That loads d2
    # harder than the product's single div_prog and calibration counter, which is
    # conservative for div2_tspc.
    lines = [f"""
vdd      vdd 0 {{vdd}}
vbias    bias_en 0 {{vdd}}
ven      vco_en 0 pwl(0 0 100p 0 120p {{vdd}})
vdiv     div_en 0 pwl(0 0 {DIV_ENABLE:g} 0 {DIV_ENABLE + 20e-12:g} {{vdd}})
vctrl    vctrl 0 {VCTRL}
{circuit.bits("band", BAND, 4)}
xvco     vctrl band3 band2 band1 band0 bias_en vco_en vco_en vco_out nbias pbias 0 vdd 0 vco
xdiv2    vco_out div_en d2 vdd 0 div2_tspc
xout     vco_out vdd vco_en ck_out vdd 0 out_buf
cload    ck_out 0 {{50f*cscale}}
{circuit.bias_nodeset()}
{circuit.KIT_SOLVER}
"""]
    for modulus in PERIODS:
        lines.append(f"""
{circuit.bits(f"m{modulus}_mod", modulus - 1, 3)}
xprog{modulus}   d2 m{modulus}_mod2 m{modulus}_mod1 m{modulus}_mod0 div_en fb{modulus} vdd 0 div_prog
xpfd{modulus}    0 vdd fb{modulus} fb{modulus}_b INVx1_ASAP7_75t_L
cfb{modulus}     fb{modulus} 0 {{1f*cscale}}
""")
    signals = ["vco_out", "nbias"] + [f"fb{modulus}" for modulus in PERIODS]
    return "\n".join(line.strip() for line in lines), signals


# ---------------------------------------------------------------- run

def main():
    corner = run.Corner()
    text, signals = body()
    # From the operating point with the ring stopped, as the chip holds it before vco_en:
    # bias_tc takes 0.6 to 1.1 us to settle from power-up, far longer than this run, so a
    # start from zero leaves the band current short. The kit flip-flops of div_prog have
    # no operating point of their own at every corner, so a failed one is run with the
    # next aid. div_en is low until 1 ns, so both dividers start in reset.
    run.ngspice_with_aids(corner, "div_top",
                          lambda aid: run.deck(corner, "div_top", f"{aid}\n{text}"
                                               + circuit.transient(STOP, STEP, signals, "div_top.txt")),
                          circuit.OPERATING_POINT_AIDS, STOP)
    time, waves = measure.read_wrdata(corner.folder / "div_top.txt", len(signals))
    lowest = float(waves[1][time >= SETTLE].min())
    if not NBIAS_LEAST < lowest < corner.vdd:
        raise measure.MeasureError(f"nbias falls to {lowest:.3f} V, not the bias core's working state")

    level = corner.vdd / 2
    ring = measure.crossings(time, waves[0], level)
    errors = judged = 0
    for (modulus, periods), wave in zip(PERIODS.items(), waves[2:]):
        wrong, count = ratio_errors(ring, measure.crossings(time, wave, level), 2 * modulus, SETTLE, periods)
        print(f"errors_m{modulus} = {wrong}")
        errors += wrong
        judged += count

    print(f"f_ring_ghz = {measure.frequency(ring, SETTLE) / 1e9:.4f}")
    print(f"periods = {judged}")
    print(f"errors = {errors}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"div_top: {error}")
