#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py: the datasheet's margins table, each row's figure at the corners'
# wire load and at twice that load
# ----------------------------------------------------------------------------
# Reads the spec/values.csv that a sign-off run leaves (row, where, value, unit,
# netlist) for the corners' wire load and for the doubled load, and the rows' limits
# from the sign-off configuration, and writes an RST table:
#
#   python3 doc/margins.py --base BASE.csv --base-run "RUN" \
#       --doubled build/wire_load/*/spec/values.csv --doubled-run "RUN" > doc/margins_table.rst
#
# A row's margin is its distance inside its limit in the row's unit (the lesser of the
# two where the row has both a least and a greatest value), negative when the row is
# missed. Where a row runs several points at a corner (temperatures, resistor scales),
# the point of least margin stands for the corner.

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "wimtoc.toml"


class MarginError(Exception):
    pass


# ---------------------------------------------------------------- rows and values

def read_rows(config=CONFIG):
    """{row name: spec entry} of the configuration and every file it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_rows(config.parent.parent / name))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def margin(value, spec):
    """Distance of value inside the row's limits, in the row's unit; negative outside."""
    if not math.isfinite(value):
        raise MarginError(f"{spec['name']}: the value {value} is not finite")
    distances = []
    if "min" in spec:
        distances.append(value - float(spec["min"]))
    if "max" in spec:
        distances.append(float(spec["max"]) - value)
    if not distances:
        raise MarginError(f"{spec['name']} has no limit")
    return min(distances)


def point(where):
    """(corner, conditions without the wire load) of a values.csv 'where' field."""
    words = where.split()
    if not words:
        raise MarginError("a value has no corner")
    return words[0], conditions_text(dict(word.split("=", 1) for word in words[1:] if "=" in word))


def conditions_text(conditions):
    """'key=value ...' of a point's conditions without the wire load, keys in order and
    numbers in one form, so that two runs name the same point alike."""
    def number(value):
        try:
            return f"{float(value):g}"
        except ValueError:
            return str(value)
    return " ".join(f"{key}={number(value)}" for key, value in sorted(conditions.items()) if key != "cwire")


def read_values(paths, rows, every=None):
    """{(row, corner): (value, conditions, margin)} of the point of least margin of each
    row at each corner, over one values file or several, for the rows of the
    configuration. every, where given, gathers {(row, corner): {conditions: found}} of
    every point."""
    worst = {}
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        _read_one(Path(path), rows, worst, every)
    if not worst:
        raise MarginError(f"{paths}: no values")
    return worst


def _read_one(path, rows, worst, every):
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path}: not a sign-off values file (row, where, value)")
        for line in reader:
            name = line["row"]
            if name not in rows:
                raise MarginError(f"{path}: row {name!r} is not in the configuration")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: row {name} has the value {line['value']!r}") from None
            corner, conditions = point(line["where"] or "")
            found = (value, conditions, margin(value, rows[name]))
            key = (name, corner)
            if key not in worst or found[2] < worst[key][2]:
                worst[key] = found
            if every is not None:
                every.setdefault(key, {})[conditions] = found


# ---------------------------------------------------------------- run folders
# A run that did not finish leaves no values.csv, but each of its points that ended left
# its figures in spec/BENCH/CORNER[_KEY_VALUE...]/run.log or command.log as
# "name = value". A row takes the points of its bench whose conditions are its own:
# the keys of its `at` and no others, besides the wire load.

PARAMETERS = ("temp", "vdd", "rscale", "cscale", "rtc1", "cwire", "vtsigma")
LOGS = ("run.log", "command.log")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def point_conditions(name):
    """(corner, {parameter: value}) of a point folder's name, such as
    tt_cwire_3e-16_rscale_0.85_temp_0."""
    words = name.split("_")
    corner, conditions, index = words[0], {}, 1
    while index < len(words):
        key = words[index]
        if key not in PARAMETERS or index + 1 >= len(words):
            raise MarginError(f"{name}: not a point folder (corner, then parameter and value pairs)")
        try:
            conditions[key] = float(words[index + 1])
        except ValueError:
            raise MarginError(f"{name}: {key} has no number") from None
        index += 2
    return corner, conditions


def _row_takes(spec, corner, conditions):
    if spec.get("corners") and corner not in spec["corners"]:
        return False
    at = spec.get("at", {})
    if set(conditions) - {"cwire"} != set(at):
        return False
    return all(any(math.isclose(conditions[key], float(value)) for value in
                   (wanted if isinstance(wanted, list) else [wanted])) for key, wanted in at.items())


def read_points(folders, rows, every=None):
    """{(row, corner): (value, conditions, margin)} like read_values, from the point
    folders under each folder's spec/; every as in read_values."""
    worst = {}
    for folder in [folders] if isinstance(folders, (str, Path)) else folders:
        spec_folder = Path(folder) / "spec"
        if not spec_folder.is_dir():
            raise MarginError(f"{spec_folder}: no such folder")
        for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
            figures = {name: spec for name, spec in rows.items()
                       if spec.get("figure", "").split(".")[0] == bench.name}
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                corner, conditions = point_conditions(point.name)
                logs = [point / name for name in LOGS if (point / name).is_file()]
                printed = dict(FIGURE.findall(logs[0].read_text(errors="replace"))) if logs else {}
                for name, spec in figures.items():
                    if not _row_takes(spec, corner, conditions):
                        continue
                    key = spec["figure"].split(".", 1)[1]
                    if key not in printed:
                        continue                  # a point that did not end
                    try:
                        value = float(printed[key])
                    except ValueError:
                        raise MarginError(f"{point}: {key} = {printed[key]!r}") from None
                    where = conditions_text(conditions)
                    found = (value, where, margin(value, spec))
                    if (name, corner) not in worst or found[2] < worst[name, corner][2]:
                        worst[name, corner] = found
                    if every is not None:
                        every.setdefault((name, corner), {})[where] = found
    return worst


# ---------------------------------------------------------------- table

def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def _number(value):
    return f"{value:.4g}"


def cell(low, high):
    """One corner's entry: the figure at 0.15 and at 0.30 fF, and the margin at each, with
    the point of each where it has one (one name where both are the same point)."""
    if low is None and high is None:
        return "not run → not run"
    figures = " → ".join(_number(found[0]) if found else "not run" for found in (low, high))
    margins_ = " → ".join(f"{found[2]:+.3g}" if found else "-" for found in (low, high))
    points = [found[1] for found in (low, high) if found and found[1]]
    if len(points) == 2 and points[0] != points[1]:
        where = f" ({points[0]} → {points[1]})"
    else:
        where = f" ({points[0]})" if points else ""
    return f"{figures}, margin {margins_}{where}"


def table(base, doubled, rows, base_label, doubled_label, base_every=None):
    """RST list-table lines, one row of the configuration a line and one corner a column,
    in the configuration's order. Where base_every holds the doubled run's worst point,
    the 0.15 fF figure is taken at that same point."""
    benches = {rows[key[0]]["figure"].split(".")[0] for key in (*base, *doubled)}
    names = [name for name in rows if rows[name].get("figure", "").split(".")[0] in benches]
    corners = [corner for corner in ("tt", "ss", "ff") if any(key[1] == corner for key in (*base, *doubled))]
    corners += sorted({key[1] for key in (*base, *doubled)} - set(corners))
    lines = [".. list-table::", "   :header-rows: 1", "",
             f"   * - Row (limit); at each corner the figure at 0.15 fF ({base_label}) → at 0.30 fF"
             f" ({doubled_label}), and the margin at each"] + [f"     - {corner}" for corner in corners]
    for name in names:
        spec = rows[name]
        stretch = ", stretch" if spec.get("stretch") else ""
        lines.append(f"   * - {name} ({limit_text(spec)}{stretch})")
        own = spec.get("corners") or corners
        for corner in corners:
            low, high = base.get((name, corner)), doubled.get((name, corner))
            if high and base_every and high[1] in base_every.get((name, corner), {}):
                low = base_every[name, corner][high[1]]
            lines.append(f"     - {cell(low, high) if corner in own else ''}".rstrip())
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="the margins table at 0.15 and 0.30 fF")
    parser.add_argument("--base", nargs="+", default=[], help="values.csv of the corners' wire load")
    parser.add_argument("--base-out", nargs="+", default=[], help="run folders of an unfinished run at that load")
    parser.add_argument("--base-run", default="no run given", help="the run that made them")
    parser.add_argument("--doubled", nargs="+", default=[], help="values.csv of the doubled wire load")
    parser.add_argument("--doubled-out", nargs="+", default=[], help="run folders of an unfinished run at that load")
    parser.add_argument("--doubled-run", required=True, help="the run that made them")
    args = parser.parse_args(argv)
    rows = read_rows()
    every = {}
    base = {**(read_points(args.base_out, rows, every) if args.base_out else {}),
            **(read_values(args.base, rows, every) if args.base else {})}
    doubled = {**(read_points(args.doubled_out, rows) if args.doubled_out else {}),
               **(read_values(args.doubled, rows) if args.doubled else {})}
    if not doubled:
        raise MarginError("no values at the doubled wire load")
    print(f".. Generated by doc/margins.py from the values of {args.base_run} (0.15 fF) and of"
          f" {args.doubled_run} (0.30 fF); do not edit.")
    print()
    print("\n".join(table(base, doubled, rows, args.base_run, args.doubled_run, every)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MarginError as error:
        sys.exit(f"margins: {error}")
