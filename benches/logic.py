#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py: controller reset test and closed-loop cases
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
TABLE   = "tests/cases/logic_table_tt.txt"
RESET   = "benches/logic/reset_tb.sv"
CLOSED  = "benches/logic/closed_loop_tb.sv"
PACKAGE = "model/wimtoc_table.sv"
WORKERS = 2

# Simulated end of each case in us, a time-out inside the bench itself
CASES = {
    "cold_n8":                4,
    "cold_n10":               4,
    "cold_n12":               4,
    "cold_n16":               4,
    "ref_outside_bands":      6,
    "target_below_band0":     16,
    "target_above_band15":    6,
    "ref_lost_return":        7,
    "reset_without_ref":      2,
    "standby_ref_stopped":    5,
    "standby_wake_n8":        5,
    "standby_wake_n16":       5,
    "standby_open_window":    5,
    "band_short_1pct":        6,
    "band_short_3pct":        6,
    "ring_low_1p0":           6,
    "ring_low_1p5":           6,
    "ring_low_1p0_released":  8,
    "ring_low_1p5_released":  8,
    "trim_target_double":     5,
    "trim_override_63":       5,
    "ref_gap_3_n8":           5,
    "ref_gap_3_n16":          5,
    "ref_jump_late_n8":       5,
    "ref_jump_early_n16":     5,
    "ref_jump_small_n16":     5,
    "ref_jump_small_n8":      5,
    "ref_jump_mid_late_n16":  5,
    "ref_jump_mid_early_n16": 5,
    "ref_jump_mid_late_n8":   5,
    "ref_jump_mid_early_n8":  5,
    "ref_jump_inside_n16":    5,
    "ref_step_up_n8":         5,
    "ref_step_down_n16":      5,
    "nsel_change":            7,
    "reset_in_calibration":   5,
    "standby_in_calibration": 5,
    "count_carry_128":        14,
    "count_carry_256":        14,
    "ring_slip_0p1_n8":       9,
    "ring_slip_0p2_n8":       9,
    "ring_slip_0p4_n8":       9,
    "ring_slip_0p1_n16":      9,
    "ring_slip_0p2_n16":      9,
    "ring_slip_0p4_n16":      9,
    "watchdog_skew_n8":       5,
    "watchdog_skew_n16":      5,
    "ref_30mhz_n8":           26,
    "ref_30mhz_n16":          26,
    "ref_60mhz_n8":           14,
    "ref_60mhz_n16":          14,
    "ref_125mhz_n8":          8,
    "ref_125mhz_n16":         8,
    "ref_30mhz_lost":         26,
    "recalibrate_locked":     6,
    "recalibrate_in_standby": 7,
    "reset_while_locked":     9,
    "steady_lock_n8":         7,
    "steady_lock_n10":        7,
    "steady_lock_n12":        7,
    "steady_lock_n16":        7,
}

# Power-ups of the reset test: standby low with a second reset, and standby held high
POWER_UPS = {
    "reset":         [],
    "reset_standby": ["+standby_power_up"],
}

VERDICT = re.compile(r"CASE (\S+) (PASS|FAIL)(?: (\S.*))?")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- parsing

def parse_verdict(text, name):
    """(passed, reason) from one case's output, which must hold exactly one verdict for name."""
    found = []
    for line in text.splitlines():
        if not line.startswith("CASE"):
            continue
        match = VERDICT.fullmatch(line.rstrip())
        if not match:
            raise BenchError(f"garbled verdict line: {line!r}")
        case, outcome, reason = match.groups()
        if case != name:
            raise BenchError(f"verdict for {case} in the run of {name}")
        if outcome == "PASS" and reason:
            raise BenchError(f"PASS with a reason: {line!r}")
        if outcome == "FAIL" and not reason:
            raise BenchError(f"FAIL without a reason: {line!r}")
        found.append((outcome == "PASS", reason or ""))
    if not found:
        raise BenchError(f"no verdict for {name}")
    if len(found) > 1:
        raise BenchError(f"{len(found)} verdicts for {name}")
    return found[0]


def parse_unknowns(text):
    counts = []
    for line in text.splitlines():
        if line.startswith("unknown_outputs"):
            match = UNKNOWN.fullmatch(line.rstrip())
            if not match:
                raise BenchError(f"garbled count line: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} unknown_outputs lines in the reset test")
    return counts[0]


def total_unknowns(texts):
    """Unknown bits over the reset test's power-ups, each output holding exactly one count."""
    if not texts:
        raise BenchError("no power-up was run")
    return sum(parse_unknowns(text) for text in texts)


def tally(results):
    """Counts of passed and failed cases from (name, passed, reason) rows, names unique."""
    names = [name for name, _, _ in results]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"case run twice: {', '.join(repeated)}")
    passed = sum(1 for _, ok, _ in results if ok)
    return passed, len(results) - passed


def case_lines(results):
    return [f"{name} {'PASS' if ok else 'FAIL'}{' ' + reason if reason else ''}"
            for name, ok, reason in results]


# ---------------------------------------------------------------- simulation

def compile_bench(out, name, sources):
    target = out / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"compile of {name} failed")
    return target


def simulate(out, image, name, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (out / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name} ended with code {result.returncode}")
    return text


def sources(pattern):
    return sorted((ROOT / pattern).parent.glob(Path(pattern).name))


def design_sources():
    """(RTL files, model files), the package ahead of the blocks that import it."""
    rtl = sources("rtl/*.sv")
    model = [ROOT / PACKAGE] + [path for path in sources("model/*.sv") if path != ROOT / PACKAGE]
    if not rtl or len(model) < 2:
        raise BenchError("rtl/ or model/ holds no SystemVerilog")
    return rtl, model


def run_case(out, image, table, name):
    text = simulate(out, image, name, [f"+case={name}", f"+table={table}", f"+end_us={CASES[name]}"])
    passed, reason = parse_verdict(text, name)
    return name, passed, reason


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", action="append", choices=sorted(CASES), default=None)
    parser.add_argument("--table", default=TABLE)
    arguments = parser.parse_args()
    if not arguments.out:
        parser.error("give --out DIR or set SIGNOFF_DIR")
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    table = (ROOT / arguments.table).resolve()
    if not table.is_file():
        raise BenchError(f"no table at {table}")

    rtl, model = design_sources()
    reset_image = compile_bench(out, "reset", rtl + [ROOT / RESET])
    closed_image = compile_bench(out, "closed_loop", rtl + model + [ROOT / CLOSED])

    # Both power-ups count towards the row
    texts = []
    for name, plusargs in POWER_UPS.items():
        texts.append(simulate(out, reset_image, name, plusargs))
        print(f"INFO {name}: {parse_unknowns(texts[-1])} unknown bits")
        for line in texts[-1].splitlines():
            if line.startswith("INFO unknown"):
                print(line)
    unknowns = total_unknowns(texts)

    names = arguments.case or list(CASES)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda name: run_case(out, closed_image, table, name), names))

    passed, failed = tally(results)
    (out / "cases.txt").write_text("\n".join(case_lines(results)) + "\n")
    for line in case_lines(results):
        print(f"case {line}")
    print(f"unknown_outputs = {unknowns}")
    print(f"cases_passed = {passed}")
    print(f"cases_failed = {failed}")
    print(f"cases_total = {len(results)}")
    spent = os.times()
    print(f"cpu_s = {spent.user + spent.system + spent.children_user + spent.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        sys.exit(1)
