# ----------------------------------------------------------------------------
# liberty.py: flip-flop timing from the kit's Liberty tables
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .measure import MeasureError

LIBRARY_DIR = Path("/opt/orfs/flow/platforms/asap7/lib/NLDM")
LIBRARY     = "asap7sc7p5t_SEQ_LVT_{corner}_nldm_220123.lib"
CORNERS     = {"tt": "TT", "ss": "SS", "ff": "FF"}

# The window bits leave a rising-edge flip-flop of the reference domain and are taken
# by a falling-edge one on d2. Both clocks and the data are the kit's x1 cells on short
# nets, 20 to 30 ps edges at tt, so 40 ps and a load of one D pin with its wire err long.
LAUNCH      = "DFFHQNx1_ASAP7_75t_L"
CAPTURE     = "DFFLQNx1_ASAP7_75t_L"
TRANSITION  = 40.0       # ps
LOAD        = 1.44       # fF

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _block(text, start):
    """Text between the brace that follows start and its match."""
    opening = text.find("{", start)
    if opening < 0:
        raise MeasureError("liberty: no group after its name")
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise MeasureError("liberty: a group is not closed")


def _groups(text, kind, name=None):
    """Bodies of the groups 'kind (name) { ... }' at any depth, name None for any."""
    pattern = rf"\b{kind}\s*\(\s*\"?{re.escape(name) if name else '[^)]*'}\"?\s*\)\s*\{{"
    return [_block(text, found.start()) for found in re.finditer(pattern, text)]


def _only_level(body):
    """body with its nested groups removed, for its own attributes."""
    flat, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            flat.append(char)
    return "".join(flat)


def _attribute(body, name):
    found = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", _only_level(body))
    return found.group(1).strip() if found else None


def _numbers(text):
    return [float(value) for value in re.findall(NUMBER, text)]


def table(body):
    """(index_1, index_2 or None, values) of one lookup table group."""
    first = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    second = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    rows = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not first or not rows:
        raise MeasureError("liberty: a table without index_1 or values")
    index_1 = np.array(_numbers(first.group(1)))
    index_2 = np.array(_numbers(second.group(1))) if second else None
    values = np.array(_numbers(rows.group(1).replace("\\", " ")))
    columns = index_2.size if index_2 is not None else 1
    if values.size != index_1.size * columns:
        raise MeasureError(f"liberty: {values.size} values for a {index_1.size} by {columns} table")
    return index_1, index_2, values.reshape(index_1.size, columns)


def lookup(found, first, second):
    """Bilinear value of a table at (first, second), inside its grid."""
    index_1, index_2, values = found
    if not index_1[0] <= first <= index_1[-1]:
        raise MeasureError(f"liberty: {first} lies outside index_1 {index_1[0]} to {index_1[-1]}")
    column = np.array([np.interp(first, index_1, values[:, at]) for at in range(values.shape[1])])
    if index_2 is None:
        return float(column[0])
    if not index_2[0] <= second <= index_2[-1]:
        raise MeasureError(f"liberty: {second} lies outside index_2 {index_2[0]} to {index_2[-1]}")
    return float(np.interp(second, index_2, column))


def _arcs(text, cell, pin, related, kind):
    """Timing group bodies of cell's pin against related of timing_type kind."""
    cells = _groups(text, "cell", cell)
    if len(cells) != 1:
        raise MeasureError(f"liberty: {len(cells)} cells named {cell}")
    pins = _groups(cells[0], "pin", pin)
    if len(pins) != 1:
        raise MeasureError(f"liberty: {cell} has {len(pins)} pins named {pin}")
    arcs = [body for body in _groups(pins[0], "timing")
            if _attribute(body, "related_pin") == related and _attribute(body, "timing_type") == kind]
    if not arcs:
        raise MeasureError(f"liberty: {cell} has no {kind} arc from {related} to {pin}")
    return arcs


def worst(text, cell, pin, related, kind, tables, first, second):
    """Largest of tables (such as cell_rise and cell_fall) over the matching arcs at
    (first, second), each of them required."""
    values = []
    for arc in _arcs(text, cell, pin, related, kind):
        for name in tables:
            found = _groups(arc, name)
            if len(found) != 1:
                raise MeasureError(f"liberty: {cell} {pin} {kind} holds {len(found)} {name} tables")
            values.append(lookup(table(found[0]), first, second))
    return max(values)


def window_timing(text, transition=TRANSITION, load=LOAD):
    """(clock to output, setup, hold) in seconds of the window bits' path: the launch
    flip-flop's CLK to QN and the capture flip-flop's D against its falling CLK."""
    clock_to_out = worst(text, LAUNCH, "QN", "CLK", "rising_edge", ("cell_rise", "cell_fall"), transition, load)
    setup = worst(text, CAPTURE, "D", "CLK", "setup_falling", ("rise_constraint", "fall_constraint"),
                  transition, transition)
    hold = worst(text, CAPTURE, "D", "CLK", "hold_falling", ("rise_constraint", "fall_constraint"),
                 transition, transition)
    unit = re.search(r"time_unit\s*:\s*\"1(ps|ns)\"", text)
    if not unit:
        raise MeasureError("liberty: no time_unit of 1ps or 1ns")
    scale = 1e-12 if unit.group(1) == "ps" else 1e-9
    return clock_to_out * scale, setup * scale, hold * scale


def corner_library(corner_name, folder=LIBRARY_DIR):
    """Text of the kit's sequential library for the corner."""
    if corner_name not in CORNERS:
        raise MeasureError(f"liberty: no library for corner {corner_name}")
    path = folder / LIBRARY.format(corner=CORNERS[corner_name])
    if not path.is_file():
        raise MeasureError(f"liberty: {path} is missing")
    return path.read_text()
