# ----------------------------------------------------------------------------
# test_settling_twin.py: edges of the settling run's oscillator and divider twin
# ----------------------------------------------------------------------------
# The twin runs alone in ngspice at a fixed vctrl, with a test stub in place of
# bias_tc (the twin only passes nbias and pbias through), and each edge is checked
# against its place from the twin's definition: ring edge n at the phase's crossing
# of n, d2 and fb_clk at their latencies after ring edges. vco_en falls and rises
# again, so the second release is checked the same way from the held state.

import subprocess

import numpy as np
import pytest

import loop
from wimtoc import measure, run

VDD, FC, KV, VC = 0.7, 2.0e9, 5.0e9, 0.35
LAT2, LATP = 25e-12, 55e-12
ENABLE = 1e-9            # vco_en crosses vdd/2 here
STOP   = 12e-9           # vco_en falls through vdd/2
SECOND = 14e-9           # vco_en rises again
END    = 25e-9


def twin_header(title, vctrl):
    """Title, the twin, a stub in place of bias_tc and the supply and vctrl sources."""
    return f"""* {title}
.param vdd={VDD}
.include "{run.ROOT / 'benches/settling_twins.spice'}"
.subckt bias_tc bias_en nbias pbias vdd vss
rn nbias vss 1k
rp pbias vdd 1k
.ends bias_tc
vdd vdd 0 {VDD}
vc vctrl 0 {vctrl}
"""


def simulate(folder, modulus, vctrl, restart, step):
    ramps = [(ENABLE, 0, VDD), (STOP, VDD, 0), (SECOND, 0, VDD)]
    points = " ".join(f"{edge - 10e-12:.6e} {before} {edge + 10e-12:.6e} {after}" for edge, before, after in ramps)
    deck = twin_header("settling twin alone", vctrl) + f"""ven vco_en 0 pwl(0 0 {points})
rd2 d2 0 1meg
rfb fb_clk 0 1meg
rout vco_out 0 1meg
x1 vctrl 0 0 0 0 vdd vdd vco_en vco_en vco_out d2 fb_clk nbias pbias 0 vdd 0 vco_div_twin
+ fc={FC} kv={KV} kq=0 vc={VC} restart={restart} modulus={modulus} lat2={LAT2} latp={LATP}
.save v(x1.phase) v(vco_out) v(d2) v(fb_clk)
.tran {step} {END} 0 {step}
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


def release_edges(time, phase, d2, fb, release, stop):
    """Ring, d2 and fb_clk edges of the release at release, up to stop."""
    inside = (time > release) & (time < stop)
    time, phase, d2, fb = time[inside], phase[inside], d2[inside], fb[inside]
    level = VDD / 2
    ring = np.array([measure.crossings(time, phase, n + 0.0)[0] for n in range(1, int(phase.max()))])
    return (ring, np.asarray(measure.crossings(time, d2, level)), np.asarray(measure.crossings(time, d2, level, "fall")),
            np.asarray(measure.crossings(time, fb, level)), np.asarray(measure.crossings(time, fb, level, "fall")))


@pytest.mark.parametrize("modulus, vctrl, restart, step", [(4, 0.35, 300e-12, 1e-12), (5, 0.39, 450e-12, 1e-12),
                                                           (5, 0.39, 450e-12, loop.SETTLE_STEP)])
def test_twin_edges_follow_the_phase(tmp_path, modulus, vctrl, restart, step):
    f = FC + KV * (vctrl - VC)
    delay = restart - 0.25 / FC
    time, (phase, ring, d2, fb) = simulate(tmp_path, modulus, vctrl, restart, step)
    # held state before the restart: d2 high, fb_clk low; vco_out stays low throughout
    before = time < ENABLE
    assert d2[before].min() > 0.9 * VDD and fb[before].max() < 0.1 * VDD
    assert np.abs(ring).max() < 1e-6

    for release, stop in ((ENABLE, STOP), (SECOND, END)):
        ring_rise, d2_rise, d2_fall, fb_rise, fb_fall = release_edges(time, phase, d2, fb, release, stop)
        # the phase leaves 0.75 delay = restart - 0.25 / fc after vco_en, so ring edge n
        # comes at release + delay + (n - 0.75) / f, restart after vco_en at f = fc
        assert ring_rise[0] - 0.25 / f - release == pytest.approx(delay, abs=0.5e-12)
        edge = release + delay + (np.arange(ring_rise.size) + 0.25) / f
        assert ring_rise == pytest.approx(edge, abs=2e-12)
        # d2 falls after ring edge 1 and rises after ring edge 2, each lat2 later
        assert d2_fall[0] == pytest.approx(edge[0] + LAT2, abs=2e-12)
        assert d2_rise[0] == pytest.approx(edge[1] + LAT2, abs=2e-12)
        # fb_clk rises after ring edge 2 M, lat2 + latp later, then every 2 M ring cycles,
        # and stays high for 2 floor(M / 2) ring cycles
        first = edge[2 * modulus - 1] + LAT2 + LATP
        assert fb_rise[:2] == pytest.approx([first, first + 2 * modulus / f], abs=2e-12)
        assert fb_fall[0] - fb_rise[0] == pytest.approx(2 * (modulus // 2) / f, abs=2e-12)


def test_twin_stops_and_holds_while_vco_en_is_low(tmp_path):
    time, (phase, ring, d2, fb) = simulate(tmp_path, 4, 0.35, 300e-12, 1e-12)
    # the integrator stops with vco_en, within a picosecond of ring time
    at_stop = np.interp([STOP, STOP + 20e-12], time, phase)
    assert phase.max() > 10 and abs(at_stop[1] - at_stop[0]) < 1e-12 * FC
    # d2 high and fb_clk low from the stop, the phase back at 0.75 before the second release
    low = (time > STOP + 20e-12) & (time < SECOND)
    assert d2[low].min() > 0.9 * VDD and fb[low].max() < 0.1 * VDD
    settled = (time > SECOND - 0.5e-9) & (time < SECOND)
    assert np.abs(phase[settled] - 0.75).max() < 1e-3
    assert np.abs(ring).max() < 1e-6


def test_twin_operating_point_is_stopped_with_vco_en_high(tmp_path):
    # the operating point finds the restart timer shorted, so the integrator is stopped
    deck = twin_header("settling twin operating point", VC) + f"""ven vco_en 0 {VDD}
x1 vctrl 0 0 0 0 vdd vdd vco_en vco_en vco_out d2 fb_clk nbias pbias 0 vdd 0 vco_div_twin
+ fc={FC} kv={KV} kq=0 vc={VC} restart=300e-12 modulus=4 lat2={LAT2} latp={LATP}
.control
op
wrdata twin_op.txt v(x1.phase) v(d2) v(fb_clk)
.endc
.end
"""
    (tmp_path / "twin_op.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "twin_op.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    _, (phase, d2, fb) = measure.read_wrdata(tmp_path / "twin_op.txt", 3)
    assert phase[0] == pytest.approx(0.75, abs=1e-6)
    assert d2[0] > 0.9 * VDD and fb[0] < 0.1 * VDD
