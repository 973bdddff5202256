#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: real-number model at the corner from its block runs
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import logic                                             # noqa: E402
import model_table                                       # noqa: E402
from loop_response import Loop, LoopError, nearest_limit  # noqa: E402
from wimtoc import calibration, measure, run             # noqa: E402

TEMPERATURES = (0, 25, 100)
BW_LIMITS    = (6.0, 15.0)            # MHz, the bandwidth row's
RELOCK_LIMIT = 0.6                    # us

# Simulated end of each case in us
CASES = {
    "cold_n8":                    4,
    "cold_n10":                   4,
    "cold_n12":                   4,
    "cold_n16":                   4,
    "swing_up_n8":                6,
    "swing_up_n10":               6,
    "swing_up_n12":               6,
    "swing_up_n16":               6,
    "swing_down_n8":              6,
    "swing_down_n10":             6,
    "swing_down_n12":             6,
    "swing_down_n16":             6,
    "swing_up_open_window_n8":    6,
    "swing_up_open_window_n16":   6,
    "swing_down_open_window_n8":  6,
    "swing_down_open_window_n16": 6,
    "band_move_n8":               7,
    "ref_outside_bands":          6,
    "trim_override_63":           5,
}
# The short bench (--short): cold start at N = 8 and 16 at 25 C from the block runs of 25 C
# alone, the row that the pump's ratio moves, for the planted pump fault
SHORT_CASES  = {"cold_n8": 4, "cold_n16": 4}
SHORT_TEMPERATURES = (25,)
SHORT_RATIOS = (8, 16)
# The open-window cases enter standby before their first lock
COLD_CASES   = [name for name in CASES if name.startswith(("cold_", "swing_", "band_move_"))
                and "open_window" not in name]
RELOCK_CASES = [name for name in CASES if name.startswith("swing_")]
MOVE_CASES   = [name for name in CASES if name.startswith("band_move_")]
FAIL_CASE    = "ref_outside_bands"

INFO = re.compile(r"INFO (\S+) (.*)")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- table

def table_values(text):
    """{(key, index): value} of a 'key index value' table, every line checked."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3 or not fields[1].isdigit():
            raise BenchError(f"table line {number} is not 'key index value': {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"table line {number} has no number: {line!r}") from None
        key = (fields[0], int(fields[1]))
        if key in values:
            raise BenchError(f"table holds {fields[0]} {fields[1]} twice")
        values[key] = value
    return values


# ---------------------------------------------------------------- filter

def filter_lines(corner, values, temps=TEMPERATURES):
    lines = ["", "# " + "-" * 64 + " filter",
             "# R1, C1 and C2 from the lpf cell's admittance at 1 kHz, 10 MHz and 100 GHz,",
             "# vctrl at V_c, at each temperature (schematic)."]
    for temp in temps:
        lines += model_table.filter_rows(temp, model_table.filter_run(corner, temp, values["v_c@" + str(temp), 0]))
    return lines


# ---------------------------------------------------------------- case notes

def case_notes(text):
    """{key: [value text, ...]} of a case's INFO lines."""
    notes = {}
    for line in text.splitlines():
        match = INFO.fullmatch(line.rstrip())
        if match:
            notes.setdefault(match.group(1), []).append(match.group(2))
    return notes


def single(notes, key, case):
    found = notes.get(key, [])
    if len(found) != 1:
        raise BenchError(f"{case}: {len(found)} {key} notes")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{case}: {key} is not a number: {found[0]!r}") from None


LOOP_FIELDS = ("TEMP_C", "RATIO", "BAND", "TRIM", "DIFF", "RSEL", "VCTRL_V", "KVCO_HZ_PER_V",
               "ICP_A", "R1_OHM", "C1_F", "C2_F", "FREF_HZ")


def loop_points(notes, case):
    """(label, {field: value}) of each LOOP note, every field present and numeric."""
    points = []
    for text in notes.get("LOOP", []):
        words = text.split()
        if len(words) % 2 != 1:
            raise BenchError(f"{case}: LOOP note is not a label and pairs: {text!r}")
        fields = dict(zip(words[1::2], words[2::2]))
        missing = [name for name in LOOP_FIELDS if name not in fields]
        if missing:
            raise BenchError(f"{case}: LOOP note lacks {', '.join(missing)}")
        try:
            points.append((words[0], {name: float(fields[name]) for name in LOOP_FIELDS}))
        except ValueError:
            raise BenchError(f"{case}: LOOP note holds a field that is not a number: {text!r}") from None
    return points


def response(point):
    """(bandwidth in MHz, peaking in dB) of the loop at one LOOP note."""
    try:
        loop = Loop(point["ICP_A"], point["KVCO_HZ_PER_V"], point["R1_OHM"], point["C1_F"],
                    point["C2_F"], point["RATIO"], point["FREF_HZ"])
        return loop.bandwidth() / 1e6, loop.peaking_db()
    except LoopError as error:
        raise BenchError(f"loop at {point}: {error}") from None


# ---------------------------------------------------------------- figures

def figures(results):
    """Row figures from {case: (passed, reason, notes)}; every case of CASES must be there."""
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")

    cold, relock, moves, loops, margins, violations = [], [], [], [], [], 0
    for name, (passed, reason, notes) in results.items():
        violations += int(single(notes, "VIOLATIONS", name))
        if name in COLD_CASES:
            key = "LOCK_TIME_US" if name.startswith("cold_") else "COLD_LOCK_US"
            if key not in notes:
                raise BenchError(f"{name} never locked from cold: {reason}")
            cold.append((single(notes, key, name), name))
        if name in RELOCK_CASES:
            if "RELOCK_TIME_US" not in notes:
                raise BenchError(f"{name} never relocked: {reason}")
            relock.append((single(notes, "RELOCK_TIME_US", name), name))
        if name in MOVE_CASES and "BAND_MOVE_RELOCK_US" in notes:
            moves.append((single(notes, "BAND_MOVE_RELOCK_US", name), name))
        for label, point in loop_points(notes, name):
            loops.append((name, label, point) + response(point))
        if "WINDOW_MARGIN_PS" in notes or name in COLD_CASES + RELOCK_CASES:
            margins.append((single(notes, "WINDOW_MARGIN_PS", name), name))

    if not loops:
        raise BenchError("no loop was noted at lock")
    bandwidths = [bandwidth for *_, bandwidth, _ in loops]
    fail_passed, _, fail_notes = results[FAIL_CASE]
    return dict(cold=max(cold), relock=max(relock), moves=moves, loops=loops,
                bandwidth=nearest_limit(bandwidths, *BW_LIMITS),
                peaking=max(peaking for *_, peaking in loops),
                flagged=1 if fail_passed else 0, violations=violations, margin=min(margins))


# ---------------------------------------------------------------- run

def run_case(out, image, table, name, cases=CASES):
    text = logic.simulate(out, image, name, [f"+case={name}", f"+table={table}", f"+end_us={cases[name]}"])
    passed, reason = logic.parse_verdict(text, name)
    return name, (passed, reason, case_notes(text))


def model_runs(out, table, jobs, cases=CASES):
    rtl, model = logic.design_sources()
    image = logic.compile_bench(out, "closed_loop", rtl + model + [logic.ROOT / logic.CLOSED])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(lambda name: run_case(out, image, table, name, cases), cases))


def short_figures(results):
    """Row figures of the short bench from {case: (passed, reason, notes)}: the bandwidth
    nearest a limit and the largest peaking over the loops noted at lock, and the cold
    start; every case of SHORT_CASES must have locked."""
    missing = [name for name in SHORT_CASES if name not in results]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")
    cold, loops = [], []
    for name, (passed, reason, notes) in results.items():
        if "LOCK_TIME_US" not in notes:
            raise BenchError(f"{name} never locked from cold: {reason}")
        cold.append((single(notes, "LOCK_TIME_US", name), name))
        for label, point in loop_points(notes, name):
            loops.append((name, label, point) + response(point))
    if not loops:
        raise BenchError("no loop was noted at lock")
    return dict(cold=max(cold), loops=loops, bandwidth=nearest_limit([bw for *_, bw, _ in loops], *BW_LIMITS),
                peaking=max(peaking for *_, peaking in loops))


def report(found, results):
    for name, (passed, reason, _) in results.items():
        print(f"case {name} {'PASS' if passed else 'FAIL ' + reason}")
    print("loop at lock, model figures: case, when, temperature, N, band, trim, difference, bandwidth, peaking")
    for name, label, point, bandwidth, peaking in found["loops"]:
        print(f"  {name} {label}: {point['TEMP_C']:.0f} C, N {point['RATIO']:.0f}, band {point['BAND']:.0f}, "
              f"trim {point['TRIM']:.0f}, difference {point['DIFF']:.0f}, {bandwidth:.2f} MHz, {peaking:.2f} dB")
    print("preset k after the wake count, model figures (the band move comes beyond -16 to +16)")
    for name in RELOCK_CASES:
        notes = results[name][2]
        print(f"  {name}: k {' '.join(notes.get('K', ['none']))}, band {' '.join(notes.get('BAND', ['none']))}")
    timed = {name for _, name in found["moves"]}
    for time, name in found["moves"]:
        verdict = "within" if time <= RELOCK_LIMIT else "beyond"
        print(f"band move at wake, {name}: relock in {time:.4f} us, {verdict} the 0.6 us relock limit (model)")
    for name in MOVE_CASES:
        if name not in timed:
            print(f"band move at wake, {name}: no relock after a band move, so no time (model)")
    print(f"cold start, worst: {found['cold'][1]} (model)")
    print(f"relock, worst: {found['relock'][1]} (model)")
    print(f"window margin, least: {found['margin'][1]} (model, the kit's flip-flop timing)")
    print(f"cold_lock_us = {found['cold'][0]:.4f}")
    print(f"relock_us = {found['relock'][0]:.4f}")
    print(f"bw_mhz = {found['bandwidth']:.3f}")
    print(f"peaking_db = {found['peaking']:.3f}")
    print(f"window_margin_ps = {found['margin'][0]:.1f}")
    print(f"cal_fail_flagged = {found['flagged']}")
    print(f"assertion_failures = {found['violations']}")
    if found["moves"]:
        print(f"band_move_relock_us = {max(found['moves'])[0]:.4f}")
    print(f"cases_failed = {sum(1 for passed, _, _ in results.values() if not passed)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--table", help="a table already written, in place of the block runs")
    parser.add_argument("--short", action="store_true", help="cold start at N = 8 and 16 at 25 C alone")
    arguments = parser.parse_args()
    temps, ratios, cases = ((SHORT_TEMPERATURES, SHORT_RATIOS, SHORT_CASES) if arguments.short
                            else (TEMPERATURES, calibration.RATIOS, CASES))

    if arguments.table:
        out = Path(os.environ.get("SIGNOFF_DIR") or "build/model").resolve()
        out.mkdir(parents=True, exist_ok=True)
        table = Path(arguments.table).resolve()
        stages, block_seconds = {}, 0.0
    else:
        corner = run.Corner()
        out = corner.folder
        text, stages = model_table.characterise(corner, arguments.jobs, temps, ratios)
        before = len(run.CPU_SECONDS)
        text = text.rstrip("\n") + "\n" + "\n".join(filter_lines(corner, table_values(text), temps)) + "\n"
        stages["filter"] = sum(run.CPU_SECONDS[before:])
        block_seconds = sum(stages.values())
        table = out / "model_table.txt"
        table.write_text(text)
    values = table_values(table.read_text())
    for (key, index), value in sorted(values.items()):
        if key.startswith("restart_s@"):
            print(f"restart_t{key.split('@')[1]}_b{index}_ps = {value * 1e12:.2f}")
    if ("div_prog_latency_s", 0) in values:
        print(f"div_prog_latency_ps = {values['div_prog_latency_s', 0] * 1e12:.2f}")

    results = model_runs(out, table, arguments.jobs, cases)
    if arguments.short:
        found = short_figures(results)
        for name, (passed, reason, _) in results.items():
            print(f"case {name} {'PASS' if passed else 'FAIL ' + reason}")
        for name, label, point, bandwidth, peaking in found["loops"]:
            print(f"  {name} {label}: N {point['RATIO']:.0f}, band {point['BAND']:.0f}, trim {point['TRIM']:.0f}, "
                  f"{bandwidth:.2f} MHz, {peaking:.2f} dB")
        print(f"cold_lock_us = {found['cold'][0]:.4f}")
        print(f"bw_mhz = {found['bandwidth']:.3f}")
        print(f"peaking_db = {found['peaking']:.3f}")
    else:
        report(figures(results), results)
    spent = os.times()
    for stage, seconds in stages.items():
        print(f"cpu_{stage}_s = {seconds:.1f}")
    print(f"cpu_blocks_s = {block_seconds:.1f}")
    print(f"cpu_s = {spent.user + spent.system + spent.children_user + spent.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic.BenchError, measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"model bench: {error}")
