# ----------------------------------------------------------------------------
# test_div_release.py: known answers for the divider first-count measurement
# ----------------------------------------------------------------------------
# The release loop runs on ideal dividers whose edges come at set counts and
# delays, so each release's verdict is known.

import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
LOOP  = ROOT / "benches" / "div_first_count.spice"
STUBS = ROOT / "tests" / "cases" / "div_release_stubs.spice"

# The stubs' counters gain about 1 % an edge, which moves their crossings up to 2 ps
# early by the eighth edge.
LATENCY_PS = 20 + 40          # d2 and fb_clk delays of the stubs
LATENCY_ABS = 4
OFFSET_PS  = 115              # phase 0 burst after div_en, through an ideal buffer
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def simulate(folder, moduli, phases, prog_rise=4, d2_start=1, glitch_at=None, right=True):
    """Runs the release loop on the stubs and returns its figures and log; right asks
    for a clean exit."""
    lists = ""
    if moduli:
        lists += f"set moduli = ( {' '.join(str(n) for n in moduli)} )\n"
    if phases:
        lists += f"set phases = ( {' '.join(str(i) for i in phases)} )\n"
    deck = f"""* first count on ideal dividers
.param vdd=0.7 cwire=0.15f
.param prog_rise={prog_rise} d2_start={d2_start}
.param glitch={0 if glitch_at is None else 1} glitch_at={glitch_at or 0}
.include "{STUBS}"
.control
{lists}.endc
.include "{LOOP}"
.end
"""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "release.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "release.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 or not right, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


def edges(log):
    return [int(count) for count in re.findall(r"fb_clk at vco_out edge (\d+)", log)]


# ---------------------------------------------------------------- right counts

def test_first_count_at_n(tmp_path):
    figures, log = simulate(tmp_path, [8], [0, 4])
    assert figures["release_count_errors"] == 0
    assert figures["releases"] == 2
    assert edges(log) == [8, 8]
    assert figures["f1_latency_min_ps"] == pytest.approx(LATENCY_PS, abs=LATENCY_ABS)
    assert figures["f1_latency_max_ps"] == pytest.approx(LATENCY_PS, abs=LATENCY_ABS)


@pytest.mark.parametrize("phases", [[0, 4], [4, 0]])
def test_offsets_in_either_order(tmp_path, phases):
    # phase 4 at N = 8 starts the burst half a 500 ps period later
    figures, _ = simulate(tmp_path, [8], phases)
    assert figures["first_edge_after_div_en_min_ps"] == pytest.approx(OFFSET_PS, abs=1)
    assert figures["first_edge_after_div_en_max_ps"] == pytest.approx(OFFSET_PS + 250, abs=1)


@pytest.mark.parametrize("moduli", [[8, 16], [16, 8]])
def test_one_modulus_wrong_in_either_order(tmp_path, moduli):
    figures, log = simulate(tmp_path, moduli, [0])
    assert figures["release_count_errors"] == 1
    assert figures["releases"] == 2
    assert sorted(edges(log)) == [8, 8]
    assert "release n 16 phase 0 wrong or missing first count" in log
    assert figures["f1_latency_max_ps"] == pytest.approx(LATENCY_PS, abs=LATENCY_ABS)


# ---------------------------------------------------------------- wrong counts

def test_terminal_clear_counts_on_the_first_d2_rise(tmp_path):
    figures, log = simulate(tmp_path, [8, 16], [0], prog_rise=1)
    assert figures["release_count_errors"] == 2
    assert edges(log) == [2, 2]


def test_half_count_is_wrong(tmp_path):
    figures, log = simulate(tmp_path, [8], [0], prog_rise=2)
    assert figures["release_count_errors"] == 1
    assert edges(log) == [4]


def test_early_d2_is_wrong(tmp_path):
    # d2 low in clear rises on the first ring edge, which puts F1 on edge 7
    figures, log = simulate(tmp_path, [8], [0], d2_start=0)
    assert figures["release_count_errors"] == 1
    assert edges(log) == [7]


@pytest.mark.parametrize("glitch_at, counted", [(0.25e-9, []), (2.0e-9, [4])])
def test_early_fb_clk_edge_is_wrong(tmp_path, glitch_at, counted):
    # before the first ring edge, and after the fourth with F1 still due on the eighth
    figures, log = simulate(tmp_path, [8], [0], glitch_at=glitch_at)
    assert figures["release_count_errors"] == 1
    assert edges(log) == counted


# ---------------------------------------------------------------- missing input

def test_missing_fb_clk_is_wrong(tmp_path):
    figures, log = simulate(tmp_path, [8], [0], prog_rise=10)
    assert figures["release_count_errors"] == 1
    assert "release n 8 phase 0 wrong or missing first count" in log


def test_unset_phases_give_no_figure(tmp_path):
    figures, log = simulate(tmp_path, [8], [], right=False)
    assert "release_count_errors" not in figures
    assert "releases" not in figures
    assert "no release run" in log
