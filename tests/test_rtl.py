# ----------------------------------------------------------------------------
# test_rtl.py: the controller compiles in Icarus and synthesises without a latch
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_icarus_compiles(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "wimtoc_ctrl", "-o", str(tmp_path / "ctrl.vvp"), *SOURCES],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()


def test_yosys_synthesises_without_latch(tmp_path):
    script = (f"read_slang {' '.join(SOURCES)} --top wimtoc_ctrl; synth -top wimtoc_ctrl -flatten; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              "select -assert-none t:$_ALDFF_* t:$_ALDFFE_*; stat")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path,
                            env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"(\d+) cells", result.stdout)
    assert cells and int(cells.group(1)) > 100
