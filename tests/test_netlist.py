# ----------------------------------------------------------------------------
# test_netlist.py: every leaf transistor at the kit's 20 nm gate
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

NETLISTS = Path(__file__).resolve().parents[1] / "build" / "netlist"
LEAVES = ("ref_buf", "pfd", "cp", "lpf", "vc_ref", "bias_tc", "band_dac", "vco_gm",
          "ring5", "div2_tspc", "div_prog", "out_buf")
DEVICE = re.compile(r"^N\S+\s+(?:\S+\s+){4}(nmos_lvt|pmos_lvt)\b(.*)$", re.I)


def lengths(text):
    """Gate length of every nmos_lvt and pmos_lvt device line, in netlist order."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            length = re.search(r"\bl=(\S+)", match[2])
            found.append(length[1] if length else None)
    return found


def test_lengths_are_read_from_device_lines():
    text = "NM1 d g s b nmos_lvt l=20n nfin=2\nNM2 d g s b pmos_lvt nfin=4 l=40n\nCW1 a vss {cwire}\n"
    assert lengths(text) == ["20n", "40n"]
    assert lengths("NM3 d g s b nmos_lvt nfin=2\n") == [None]


@pytest.mark.parametrize("cell", LEAVES)
def test_every_gate_is_20nm(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist")
    found = lengths(path.read_text())
    assert all(length == "20n" for length in found), f"{cell}: gate lengths {sorted(set(map(str, found)))}"
