# ----------------------------------------------------------------------------
# test_loop_response_sv.py: the SystemVerilog loop bandwidth against loop_response.py
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from loop_response import Loop  # noqa: E402

FREF = 250e6
# (Icp, Kvco, R1, C1, C2, N): the plan's N = 8 and 16 loops, a trim at the clamp, a
# pump at twice its ratio, and a loop so slow that the delay does not matter
LOOPS = [
    (30e-6, 2.6e9, 5.23e3, 20e-12, 0.4e-12, 8),
    (30e-6, 2.6e9, 7.39e3, 20e-12, 0.4e-12, 16),
    (31.5e-6 * 1.5, 2.01e9, 9.14e3, 22.0e-12, 0.44e-12, 16),
    (2 * 24e-6, 3.77e9, 6.12e3, 18.0e-12, 0.36e-12, 8),
    (1e-6, 1e9, 1e3, 100e-12, 1e-12, 16),
]
BENCH = """
`timescale 1ps/1fs
module loop_response_tb;
  initial begin
{lines}
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the loop bandwidth's test")
    folder = tmp_path_factory.mktemp("loop_response")
    cases = LOOPS + [(0.0, 2.6e9, 5.23e3, 20e-12, 0.4e-12, 8), (30e-6, 2.6e9, 5.23e3, 20e-12, -0.4e-12, 8)]
    lines = "\n".join(f'    $display("bw_{index} = %0.9e", loop_response::bandwidth({icp:.6e}, {kvco:.6e}, '
                      f'{r1:.6e}, {c1:.6e}, {c2:.6e}, {ratio:.1f}, {FREF:.6e}));'
                      for index, (icp, kvco, r1, c1, c2, ratio) in enumerate(cases))
    bench = folder / "loop_response_tb.sv"
    bench.write_text(BENCH.format(lines=lines))
    image = folder / "loop_response.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/loop_response.sv"), str(bench)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {int(index): float(value) for index, value in re.findall(r"^bw_(\d+) = (\S+)$", done.stdout, re.M)}


@pytest.mark.parametrize("index", range(len(LOOPS)))
def test_the_bandwidth_is_the_python_loops(printed, index):
    icp, kvco, r1, c1, c2, ratio = LOOPS[index]
    assert printed[index] == pytest.approx(Loop(icp, kvco, r1, c1, c2, ratio, FREF).bandwidth(), rel=1e-6)


def test_a_loop_without_a_positive_figure_has_no_bandwidth(printed):
    assert printed[len(LOOPS)] == 0.0 and printed[len(LOOPS) + 1] == 0.0
