# ----------------------------------------------------------------------------
# test_settling_twin.py: edges of the settling run's oscillator and divider twin
# ----------------------------------------------------------------------------
# The twin runs alone in ngspice at a fixed vctrl, with a test stub in place of
# bias_tc (the twin only passes nbias and pbias through), and each edge is checked
# against its place from the twin's definition: ring edge n at the phase's crossing
# of n, d2 and fb_clk at their latencies after ring edges.

import subprocess

import numpy as np
import pytest

from wimtoc import measure, run

VDD, FC, KV, VC = 0.7, 2.0e9, 5.0e9, 0.35
RESTART, LAT2, LATP = 300e-12, 25e-12, 55e-12
ENABLE = 1e-9            # vco_en crosses vdd/2 here


def simulate(folder, modulus, vctrl):
    deck = f"""* settling twin alone
.param vdd={VDD}
.include "{run.ROOT / 'benches/settling_twins.spice'}"
.subckt bias_tc bias_en nbias pbias vdd vss
rn nbias vss 1k
rp pbias vdd 1k
.ends bias_tc
vdd vdd 0 {VDD}
vc vctrl 0 {vctrl}
ven vco_en 0 pwl(0 0 {ENABLE - 10e-12} 0 {ENABLE + 10e-12} {VDD})
rd2 d2 0 1meg
rfb fb_clk 0 1meg
rout vco_out 0 1meg
x1 vctrl 0 0 0 0 vdd vdd vco_en vco_en vco_out d2 fb_clk nbias pbias vdd 0 vco_div_twin
+ fc={FC} kv={KV} kq=0 vc={VC} restart={RESTART} modulus={modulus} lat2={LAT2} latp={LATP}
.save v(x1.phase) v(vco_out) v(d2) v(fb_clk)
.tran 1e-12 {ENABLE + 12e-9} 0 1e-12
.control
run
wrdata twin.txt v(x1.phase) v(vco_out) v(d2) v(fb_clk)
.endc
.end
"""
    (folder / "twin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "twin.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    time, waves = measure.read_wrdata(folder / "twin.txt", 4)
    return time, waves


@pytest.mark.parametrize("modulus, vctrl", [(4, 0.35), (5, 0.39)])
def test_twin_edges_follow_the_phase(tmp_path, modulus, vctrl):
    f = FC + KV * (vctrl - VC)
    time, (phase, ring, d2, fb) = simulate(tmp_path, modulus, vctrl)
    level = VDD / 2
    # ring edge n is the phase's crossing of n
    ring_rise = np.array([measure.crossings(time, phase, n + 0.0)[0] for n in range(1, int(phase.max()))])
    d2_rise = np.asarray(measure.crossings(time, d2, level))
    d2_fall = np.asarray(measure.crossings(time, d2, level, edge="fall"))
    fb_rise = np.asarray(measure.crossings(time, fb, level))
    fb_fall = np.asarray(measure.crossings(time, fb, level, edge="fall"))
    # held state before the restart: d2 high, fb_clk low; vco_out stays low throughout
    before = time < ENABLE
    assert d2[before].min() > 0.9 * VDD and fb[before].max() < 0.1 * VDD
    assert np.abs(ring).max() < 1e-6
    # the phase starts at 0.75 RESTART - 0.25 / fc after vco_en, so ring edge n comes
    # at ENABLE + RESTART - 0.25 / fc + (n - 0.75) / f, RESTART after vco_en at f = fc
    edge = ENABLE + RESTART - 0.25 / FC + (np.arange(ring_rise.size) + 0.25) / f
    assert ring_rise == pytest.approx(edge, abs=2e-12)
    # d2 falls after ring edge 1 and rises after ring edge 2, each lat2 later
    assert d2_fall[0] == pytest.approx(edge[0] + LAT2, abs=2e-12)
    assert d2_rise[0] == pytest.approx(edge[1] + LAT2, abs=2e-12)
    # fb_clk rises after ring edge 2 M, lat2 + latp later, then every 2 M ring cycles,
    # and stays high for 2 floor(M / 2) ring cycles
    first = edge[2 * modulus - 1] + LAT2 + LATP
    assert fb_rise[:2] == pytest.approx([first, first + 2 * modulus / f], abs=2e-12)
    assert fb_fall[0] - fb_rise[0] == pytest.approx(2 * (modulus // 2) / f, abs=2e-12)
