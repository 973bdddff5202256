#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py: controller layout through ORFS, and its figures
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "flow" / "run.sh"
DESIGN  = "asap7/wimtoc_ctrl/base"
CORNERS = ("slow", "fast")

FIGURES_FILE = "reports/" + DESIGN + "/6_figures.rpt"
METRICS_FILE = "logs/" + DESIGN + "/6_report.json"
ROUTE_LOG    = "logs/" + DESIGN + "/5_2_route.log"
ROUTE_DRC    = "reports/" + DESIGN + "/5_route_drc.rpt"

CORNER_KEYS = ("setup_slack_ps", "setup_path", "hold_slack_ps", "hold_path",
               "window_setup_slack_ps", "window_setup_path",
               "window_hold_slack_ps", "window_hold_path", "power_uw")
DERATE_KEYS = ("late_path", "late_arrival_ps", "late_pct", "early_path", "early_arrival_ps", "early_pct")

METRICS = {
    "area_um2":        "finish__design__instance__area__stdcell",
    "cells":           "finish__design__instance__count__stdcell",
    "utilisation_pct": "finish__design__instance__utilization",
}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text} is not finite")
    return value


def parse_figures(text):
    """Sections of 6_figures.rpt as {section: {key: text}}, every expected key present."""
    sections = {}
    current = None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        header = re.fullmatch(r"\[(corner \w+|derate)\]", line)
        if header:
            current = header.group(1)
            if current in sections:
                raise BenchError(f"figures: section [{current}] appears twice")
            sections[current] = {}
            continue
        fields = line.split(None, 1)
        if current is None or len(fields) != 2:
            raise BenchError(f"figures: garbled line {line_number}: {line}")
        sections[current][fields[0]] = fields[1]

    for corner in CORNERS:
        wanted = [(f"corner {corner}", key) for key in CORNER_KEYS]
        missing = [key for section, key in wanted if key not in sections.get(section, {})]
        if f"corner {corner}" not in sections or missing:
            raise BenchError(f"figures: corner {corner} lacks {', '.join(missing) or 'its section'}")
    missing = [key for key in DERATE_KEYS if key not in sections.get("derate", {})]
    if "derate" not in sections or missing:
        raise BenchError(f"figures: derate lacks {', '.join(missing) or 'its section'}")
    return sections


def timing(sections):
    """Worst figures over the corners, and each corner's own, from parse_figures."""
    corners = {}
    for corner in CORNERS:
        values = sections[f"corner {corner}"]
        corners[corner] = {key: number(values[key], f"{corner} {key}")
                           for key in CORNER_KEYS if not key.endswith("_path")}
        corners[corner].update({key: values[key] for key in CORNER_KEYS if key.endswith("_path")})

    def worst(key):
        return min(corners[corner][key] for corner in CORNERS)

    derate = sections["derate"]
    late = number(derate["late_pct"], "derate late_pct")
    early = number(derate["early_pct"], "derate early_pct")
    return {
        "setup_slack_ns":  worst("setup_slack_ps") / 1000,
        "hold_slack_ns":   worst("hold_slack_ps") / 1000,
        "window_slack_ns": min(worst("window_setup_slack_ps"), worst("window_hold_slack_ps")) / 1000,
        "window_setup_slack_ns": worst("window_setup_slack_ps") / 1000,
        "power_uw":        max(corners[corner]["power_uw"] for corner in CORNERS),
        "derate_late_pct":  late,
        "derate_early_pct": early,
        "derate_pct":      min(late, early),
    }, corners


def parse_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"metrics: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise BenchError("metrics: not a table of figures")
    figures = {}
    for name, key in METRICS.items():
        if key not in metrics:
            raise BenchError(f"metrics: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"metrics: {key} is not a number")
        figures[name] = number(str(value), f"metrics {key}")
    # ORFS gives utilisation as a fraction
    figures["utilisation_pct"] *= 100
    figures["cells"] = int(figures["cells"])
    return figures


def route_violations(log_text, drc_text):
    """The detailed router's last violation count, checked against its DRC report."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log_text, re.MULTILINE)
    if not counts or "Complete detail routing" not in log_text:
        raise BenchError("route: the router's log has no final violation count")
    last = counts[-1]
    if not last.isdigit():
        raise BenchError(f"route: garbled violation count '{last}'")
    violations = int(last)
    if drc_text is not None:
        listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
        if listed != violations:
            raise BenchError(f"route: the log counts {violations} violations, the DRC report lists {listed}")
    elif violations:
        raise BenchError(f"route: {violations} violations and no DRC report")
    return violations


def read_run(work):
    """Every figure of one flow run from the flow's own reports under work."""
    work = Path(work)

    def text(name, required=True):
        path = work / name
        if not path.is_file():
            if required:
                raise BenchError(f"no {name}")
            return None
        return path.read_text(errors="replace")

    figures, corners = timing(parse_figures(text(FIGURES_FILE)))
    figures.update(parse_metrics(text(METRICS_FILE)))
    figures["route_violations"] = route_violations(text(ROUTE_LOG), text(ROUTE_DRC, required=False))
    return figures, corners


# ---------------------------------------------------------------- run

def run_flow(work, log):
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as output:
        status = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if status != 0:
        raise BenchError(f"the flow stopped with status {status}, see {log}")
    return time.monotonic() - start, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reports", help="read a finished run in this folder, run nothing")
    arguments = parser.parse_args()

    if arguments.reports:
        work = Path(arguments.reports).resolve()
    else:
        if not arguments.out:
            parser.error("give --out DIR or set SIGNOFF_DIR")
        out = Path(arguments.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        work = out / "orfs"
        wall, cpu = run_flow(work, out / "flow.log")
        print(f"flow_wall_s = {wall:.0f}")
        print(f"flow_cpu_s = {cpu:.0f}")

    figures, corners = read_run(work)
    for corner in CORNERS:
        values = corners[corner]
        print(f"INFO {corner} setup {values['setup_slack_ps']:.2f} ps: {values['setup_path']}")
        print(f"INFO {corner} hold {values['hold_slack_ps']:.2f} ps: {values['hold_path']}")
        print(f"INFO {corner} window {values['window_setup_slack_ps']:.2f} ps: {values['window_setup_path']}")
        print(f"window_slack_{corner}_ns = {values['window_setup_slack_ps'] / 1000:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        sys.exit(1)
