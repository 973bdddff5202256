#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py: the datasheet's crossings table from the run of make crossings
# ----------------------------------------------------------------------------
# make crossings runs each block's shortest bench at the corners of
# signoff/crossings.toml. Its `signoff sim` leaves one folder a bench and point,
# spec/BENCH/CORNER[_POINT]/, whose run.log (a deck) or command.log (a command) holds
# the printed figures as "name = value", and spec/values.csv with every row's value at
# every corner. This writes an RST table of each block's key figures at each crossing,
# then each row's value there against its limit:
#
#   python3 doc/crossings.py --run "RUN" --out build/crossings [LATER ...] > doc/crossings_table.rst
#
# Where a bench ran again at a crossing (a mended deck) into a later folder, the later
# folder's figures and values stand for it.
# A bench that printed no line at a crossing stands as 'no figures' and fails the
# generator after the table is written, since a crossing that did not run is not a result.

import argparse
import csv
import importlib.util
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
CROSSINGS = HERE.parent / "signoff" / "crossings.toml"

_spec = importlib.util.spec_from_file_location("margins", HERE / "margins.py")
margins = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margins)

# The figures that say whether each block works, bench by bench.
KEY_FIGURES = {
    "bias":              ("iu_ua", "iu_restart_ua"),
    "ref_buf":           ("ref_buf_delay_ps", "ref_buf_duty_pct", "ref_buf_hyst_mv"),
    "pfd":               ("pfd_reset_ps", "diff_ps_0", "up_ps_p100"),
    "cp":                ("mismatch_max_pct", "leak_off_na"),
    "lpf":               ("r1_sel0_v375_kohm", "r1_sel3_v375_kohm"),
    "vc_ref":            ("step_ratio", "error_vc_mv", "settle_power_up_ns", "release_step_c1top_mv",
                          "release_gap_ps"),
    "preset_leak":       ("leak_na", "standby_na"),
    "vco_gain":          ("kvco_band2_mid_ghz_per_v", "kvco_band8_mid_ghz_per_v", "kvco_band8_min_ghz_per_v"),
    "div_release_short": ("release_count_errors",),
    "out_buf":           ("min_pulse_6p5g_ps", "runt_pulses_6p5g", "standby_runts", "standby_edges_oe_low",
                          "standby_open_stops"),
}
BLOCKS = {
    "bias": "bias_tc", "ref_buf": "ref_buf", "pfd": "pfd", "cp": "cp", "lpf": "lpf",
    "vc_ref": "vc_ref", "preset_leak": "vc_ref, released", "vco_gain": "band_dac, vco_gm, ring5",
    "div_release_short": "div2_tspc, div_prog", "out_buf": "out_buf",
}


class CrossingError(Exception):
    pass


def read_corners(path=CROSSINGS):
    """[(name, description)] of the crossings, in the file's order."""
    data = tomllib.loads(Path(path).read_text())
    described = []
    for corner in data.get("corner", []):
        params = corner.get("params", {})
        described.append((corner["name"], f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                          f"rscale {params.get('rscale', 1):g}, cscale {params.get('cscale', 1):g}"))
    if not described:
        raise CrossingError(f"{path}: no corners")
    return described


def read_out(folder, corners):
    """{corner: {bench: {point: {figure: value text}}}} of the key benches' point folders
    under folder/spec; a point is its folder's name after the corner's ('' for none)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CrossingError(f"{spec}: no such folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir() and path.name in KEY_FIGURES):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = next((name for name in sorted(corners, key=len, reverse=True)
                           if point.name == name or point.name.startswith(name + "_")), None)
            if corner is None:
                raise CrossingError(f"{point}: not a point of the crossings {', '.join(corners)}")
            logs = [point / name for name in margins.LOGS if (point / name).is_file()]
            if not logs:
                raise CrossingError(f"{point}: no run log")
            figures = dict(margins.FIGURE.findall(logs[0].read_text(errors="replace")))
            label = point.name[len(corner):].lstrip("_")
            found.setdefault(corner, {}).setdefault(bench.name, {})[label] = figures
    if not found:
        raise CrossingError(f"{spec}: no bench of the crossings ran")
    return found


def read_outs(folders, corners):
    """read_out of each folder, a later folder's bench at a corner standing for an earlier's."""
    found = {}
    for folder in folders:
        for corner, benches in read_out(folder, corners).items():
            found.setdefault(corner, {}).update(benches)
    return found


def read_row_values(paths, rows):
    """{(row, corner): [value, ...]} of one values.csv or several, a later file's row at a
    corner standing for an earlier's."""
    values = {}
    for path in [paths] if isinstance(paths, (str, Path)) else paths:
        values.update(_read_values(Path(path), rows))
    return values


def _read_values(path, rows):
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: not a sign-off values file (row, where, value)")
        for line in reader:
            if line["row"] not in rows:
                raise CrossingError(f"{path}: row {line['row']!r} is not in the configuration")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            values.setdefault((line["row"], line["where"].split()[0]), []).append(value)
    return values


def cell(figures, bench):
    """Key figures of bench at one crossing, point by point; 'no figures' where a point
    printed none of them."""
    points = figures.get(bench)
    if not points:
        return "no figures"
    texts = []
    for label, values in sorted(points.items()):
        shown = [f"{name} {float(values[name]):.4g}" for name in KEY_FIGURES[bench] if name in values]
        text = ", ".join(shown) if shown else "no figures"
        texts.append(f"{label.replace('_', ' ')}: {text}" if label else text)
    return "; ".join(texts)


def row_cell(values, spec):
    if not values:
        return "not run"
    worst = min(values, key=lambda value: margins.margin(value, spec))
    verdict = "met" if margins.margin(worst, spec) >= 0 else "MISSED"
    return f"{worst:.4g} {spec.get('unit', '')}, {verdict}".replace(" ,", ",")


def table(corners, figures, row_values, rows):
    """(RST lines, [missing corner: bench]) of the key figures and rows at each crossing."""
    names = [name for name, _ in corners]
    missing = [f"{name}: {bench}" for name in names for bench in KEY_FIGURES
               if "no figures" in cell(figures.get(name, {}), bench)]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Block (bench)"]
    lines += [f"     - {name} ({description})" for name, description in corners]
    for bench in KEY_FIGURES:
        lines.append(f"   * - {BLOCKS[bench]} ({bench})")
        lines += [f"     - {cell(figures.get(name, {}), bench)}" for name in names]
    for row in [row for row in rows if any((row, name) in row_values for name in names)]:
        lines.append(f"   * - row {row} ({margins.limit_text(rows[row])})")
        lines += [f"     - {row_cell(row_values.get((row, name)), rows[row])}" for name in names]
    return lines, missing


def main(argv):
    parser = argparse.ArgumentParser(description="the crossings table")
    parser.add_argument("--run", required=True, help="the run that made the logs")
    parser.add_argument("--out", nargs="+", required=True, help="signoff sim --out folders, later ones standing")
    args = parser.parse_args(argv)
    rows = margins.read_rows()
    corners = read_corners()
    names = [name for name, _ in corners]
    values = read_row_values([Path(folder) / "spec" / "values.csv" for folder in args.out], rows)
    lines, missing = table(corners, read_outs(args.out, names), values, rows)
    print(f".. Generated by doc/crossings.py from the run folders of {args.run}; do not edit.")
    print()
    print("\n".join(lines))
    if missing:
        raise CrossingError("no figures from " + "; ".join(missing))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CrossingError, margins.MarginError) as error:
        sys.exit(f"crossings: {error}")
