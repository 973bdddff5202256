# ----------------------------------------------------------------------------
# controller.py: the RTL sequencer's codes on given counts
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from wimtoc import calibration

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "arith_tb.sv"
UNKNOWN = -1
RESULT = re.compile(r"^RESULT band (\d+) fail ([01]) trim (\d+) applied (\d+) k (-?\d+) unknown (\d+)$")


class ControllerError(Exception):
    """The RTL could not be run, or it read a count that was not given."""


@dataclasses.dataclass(frozen=True)
class Codes:
    band: int
    failed: bool
    trim: int          # round(T / difference), clamped to 1..63
    applied: int       # after the 1.5 times clamp
    k: int


@dataclasses.dataclass(frozen=True)
class Counts:
    """Counts that the sequencer may read: the 32-cycle count of each band at V_c, and
    the 64-cycle counts at k = 0, -16 and +16. A count never measured is UNKNOWN."""
    ratio: int
    search: dict
    levels: dict       # band: (count_vc, count_low, count_high)
    target: int = calibration.T_DEFAULT


def _vector_lines(case):
    lines = [f"case {case.ratio} {case.target}"]
    for band in range(calibration.BANDS):
        count_vc, count_low, count_high = case.levels.get(band, (UNKNOWN,) * 3)
        lines.append(f"{band} {case.search.get(band, UNKNOWN)} {count_vc} {count_low} {count_high}")
    return lines


def parse(text, cases):
    """Codes from the bench's RESULT lines, one a case, in order."""
    results = []
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise ControllerError(f"unreadable result line: {line!r}")
        band, failed, trim, applied, k, unknown = (int(value) for value in match.groups())
        if unknown:
            raise ControllerError(f"the sequencer read {unknown} counts that were not given")
        results.append(Codes(band=band, failed=bool(failed), trim=trim, applied=applied, k=k))
    if len(results) != cases:
        raise ControllerError(f"{len(results)} results for {cases} cases")
    return results


def run(cases, workdir=None):
    """Codes that rtl/sequencer.sv gives on each case's counts, by Icarus."""
    if not cases:
        raise ControllerError("no cases")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ControllerError(f"{tool} is not installed")

    with tempfile.TemporaryDirectory(dir=workdir) as folder:
        folder = pathlib.Path(folder)
        vectors = folder / "vectors.txt"
        vectors.write_text("\n".join(line for case in cases for line in _vector_lines(case)) + "\n")
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(BENCH)]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "arith.vvp"), *sources],
                                  capture_output=True, text=True)
        if compiled.returncode:
            raise ControllerError(f"iverilog failed:\n{compiled.stderr}")
        simulated = subprocess.run(["vvp", "-n", str(folder / "arith.vvp"), f"+vectors={vectors}"],
                                   capture_output=True, text=True, timeout=600)
        if simulated.returncode:
            raise ControllerError(f"the arithmetic bench failed:\n{simulated.stdout}\n{simulated.stderr}")
        return parse(simulated.stdout, len(cases))


def python_codes(case):
    """The same codes from the Python arithmetic of benches/wimtoc/calibration.py."""
    def count(band, k, cycles):
        if cycles == calibration.SEARCH_CYCLES and k == 0:
            value = case.search.get(band, UNKNOWN)
        else:
            value = case.levels.get(band, (UNKNOWN,) * 3)[{0: 0, -calibration.PRESET_MAX: 1, calibration.PRESET_MAX: 2}[k]]
        if value == UNKNOWN:
            raise ControllerError(f"the Python search read band {band}, k = {k}, which was not given")
        return value

    result = calibration.calibrate(count, case.ratio)
    if result.failed:
        return Codes(band=result.band, failed=True, trim=0, applied=0, k=0)
    difference = result.count_high - result.count_low
    return Codes(band=result.band, failed=False,
                 trim=calibration.trim_code(result.count_low, result.count_high, case.target),
                 applied=calibration.applied_trim(difference, case.target), k=result.k)
