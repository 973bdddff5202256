# ----------------------------------------------------------------------------
# ring_noise.py: ring ISF from charge kicks, device noise at the cycle's bias
# points and the shared bias noise through the tuning sensitivity
# ----------------------------------------------------------------------------
#
# Every figure here feeds a phase noise estimate: ngspice has no periodic noise
# analysis and its devices are silent in transient.
#
# The oscillator is the vco stage at a calibrated band with vc_ref holding vctrl at
# its preset. A top-level element reaches a net inside the ring by its flattened
# name (xring.r1): ngspice names the instance's nets so, and a source on that name
# joins the net without a change to the cell.
#
# ISF. A cycle run without kicks gives the period, the origin (a rising vdd/2
# crossing of xring.r1 after the start-up) and the node voltages over one cycle.
# Each kick run carries KICKS current pulses into one node, kick i at phase i/KICKS
# in its own block of SPACING periods. A run with the same pulses at zero charge is
# the reference: its time points break at the same instants, and the edge times of
# a kick run less its own carry only the kicks' shifts, free of the period's
# alternation under the divide-by-2 load and of any drift, so a shift is read one
# period after its kick.
#
# Bias points. At PHASES equally spaced phases of the cycle, r1 to r5 are pinned at
# their voltages; the short-circuit noise current into each pin, turned into a
# voltage by a CCVS, gives each ring device's density, S = W + F / f from two offsets.
#
# Shared bias. bias_tc, band_dac, vco_gm and the ring's diode and replica move every
# stage at once: their noise currents into itune and vnr, each pinned at its mean
# over a cycle, turn into frequency noise through the ring's sensitivities to a
# current drawn from those nets, S_f = K^2 S_I, and S_phi = S_f / f^2.

import math
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import circuit, isf, measure, run, spread
from .oscillator import NBIAS_LEAST, START, STEP_LIMIT

NODES            = ("r1", "r2", "r3", "r4", "r5")
REFERENCE        = "r1"         # the origin is its rising vdd/2 crossing
STEPS_PER_PERIOD = 200          # trapezoidal, maximum step T / 200 at the expected frequency
FASTER_MOST      = 0.01         # a ring this much faster than expected breaks the T / 200 step
CYCLE_PERIODS    = 2.5          # cycle run after START: the origin, one whole cycle and a margin
KICKS            = 20           # kicks a run, at phases i / KICKS
SPACING          = 2            # periods a kick: each shift is read a period after its kick
PULSE            = 2e-12        # flat top of a kick's current pulse
PULSE_EDGE       = 1e-12        # its rise and fall, so the charge is current times PULSE
CHARGE           = 0.1e-15      # 0.5 % of C vdd: shifts to 0.35 ps, 300 times the edges' numerical noise
SETTLE_AFTER     = 1.0          # periods from a kick's end to the edge its shift is read on
SLIP_MOST        = 0.25         # an edge of a kick run further than this from the reference's, in periods
PHASES           = 20           # bias points over the cycle
FIT_AT           = (1e4, 1e8)   # offsets of S = W + F / f
CHECK_AT         = 1e6          # third offset, against the fit
RISING           = 1e-3         # relative rise with offset beyond isf.white_flicker's flat rounding
TRANSRESISTANCE  = 1e3          # CCVS gain in V/A: a pinned current of 1 pA/rtHz reads 1 nV/rtHz
CAP_AT           = 1e9          # offset of the node capacitance estimate from the pins' admittance
GRID_DECADE      = 5            # shared-bias offsets a decade, 10 kHz to 100 MHz
GRID             = (1e4, 1e8)
DRAW             = 5e-3         # current drawn from itune or vnr for K, of the diode's current
DRAW_FROM        = (100e-12, 120e-12)   # the draw rises with vco_en
K_STEP           = STEP_LIMIT   # sensitivity runs: a difference of frequencies at one step
K_PERIODS        = 8            # whole periods in a sensitivity window, an even number
PROCESSES        = 2
# Devices of ring5 by role: the stage's own (MH, MP, MN, MF with stage digit and series
# index, ML and MLN with the stage digit, and stage 1's enable switches MEN in its foot
# and MEP on r1), the shared bias (diode MPD, replica MPN and MND) and the output buffer.
STAGE_DEVICE     = re.compile(r"^nm(?:(?:h|p|n|f)([1-5])[12]|(?:l|ln)([1-5])|(en|ep))$")
SHARED_DEVICE    = re.compile(r"^nm(?:pd|pn|nd)[12]$")
BUFFER_DEVICE    = re.compile(r"^nm(?:b|bn)[12]$")
# Top-level instances of the vco stage by noise group; vc_ref and the filter hold vctrl
# here but are the pump group's sources, and the dividers and buffer load vco_out.
CELL_GROUP       = {"xbias": "bias_tc", "xdac": "band_dac", "xgm": "vco_gm", "xring": "ring_bias"}
ASIDE            = {"xvcref", "xlpf", "xdiv2", "xout"}
# Newton and gmin stepping fail on the stage's operating point after 3000 to 5000
# iterations (5 s, and every .noise and .ac computes it again); source stepping alone
# reaches the same working state in under 100. It fails on a few pinned points (a node
# pinned beyond a rail), which then take the full procedure once in an operating point
# of their own, whose solution starts the noise deck as a .nodeset. No deck falls back
# on a transient operating point: a short one ended off the working state.
OPERATING_POINT  = ".options noopiter gminsteps=-1\n"
SOURCE_STEPPING  = "optran 0 0 1 0 0 0"     # source stepping alone, no transient operating point
FULL_PROCEDURE   = "optran 1 1 1 0 0 0"     # Newton, gmin stepping, source stepping


def _fail(text):
    raise measure.MeasureError(text)


# ---------------------------------------------------------------- stage and runs

def stage(band, k, rsel):
    """The vco stage at band with vc_ref holding vctrl at preset k, filter range rsel,
    its operating point found by source stepping."""
    return OPERATING_POINT + circuit.vco_stage(band, circuit.preset_hold(k, rsel=rsel))


def tracking(text):
    """The stage with band_dac's gate filter in (track high), as in the closed loop."""
    line = re.compile(r"^(xdac\s+band0 band1 band2 band3 vco_en) 0 (nbias itune vdd 0 band_dac)$", re.M)
    found, count = line.subn(r"\1 vdd \2", text)
    if count != 1:
        _fail("the vco stage holds no band_dac line to track")
    return found


def step_of(expected):
    """Maximum step of the kick and cycle runs at the expected frequency."""
    return 1 / (STEPS_PER_PERIOD * expected)


def run_all(corner, jobs, processes=PROCESSES):
    """(logs, CPU seconds) of jobs, each (name, text_of(aid), stop) run through the
    operating-point aids or a function returning a log, processes ngspice runs at a
    time. The batch's CPU seconds replace its runs' entries in run.CPU_SECONDS, as
    runs that overlap share the count of finished children."""
    mark, before = len(run.CPU_SECONDS), resource.getrusage(resource.RUSAGE_CHILDREN)

    def one(job):
        if callable(job):
            return job()
        name, text_of, stop = job
        return run.ngspice_with_aids(corner, name, text_of, circuit.OPERATING_POINT_AIDS, stop)[0]

    with ThreadPoolExecutor(max_workers=processes) as pool:
        logs = list(pool.map(one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    del run.CPU_SECONDS[mark:]
    run.CPU_SECONDS.append(seconds)
    return logs, seconds


def _deck(corner, name, body):
    return lambda aid: run.deck(corner, name, f"{aid}\n{body}")


def working(nbias, name, vdd):
    """Fail unless nbias shows the bias core's working state."""
    if not NBIAS_LEAST < nbias < vdd:
        _fail(f"{name}: nbias {nbias:.3f} V, not the bias core's working state")


def pinned_run(corner, name, body_of, leave):
    """A function running the deck body_of(optran line, start lines) by source stepping,
    or where that finds no operating point, by the full procedure from the solution of
    an operating point of its own; returns the log."""
    def attempt():
        try:
            return run.ngspice(corner, name, run.deck(corner, name, body_of(SOURCE_STEPPING, "")))[0]
        except measure.MeasureError:
            log = corner.folder / f"{name}.log"
            if not run.NO_OPERATING_POINT.search(log.read_text()):
                raise
            log.rename(corner.folder / f"{name}_no_operating_point.log")
        point = f"{name}_op"
        control = f"{FULL_PROCEDURE}\nalter ven dc={corner.vdd:g}\nop\nset filetype=ascii\nwrite {point}.raw"
        body = body_of("", "").split(".control")[0] + f".control\n{control}\n.endc\n"
        run.ngspice_with_aids(corner, point, _deck(corner, point, body), circuit.OPERATING_POINT_AIDS)
        start = nodesets(*spread.read_raw(corner.folder / f"{point}.raw"), leave=leave)
        # the deck's first op can still stall where its noise analyses converge (ff, one
        # phase of twenty), so it is repeated with the shunts of the operating-point aids
        return run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, body_of(FULL_PROCEDURE, start + aid + "\n")),
                                     circuit.OPERATING_POINT_AIDS)[0]
    return attempt


def nodesets(names, table, leave=()):
    """.nodeset lines holding every net of an operating point but the nets in leave
    (which the deck pins) and the devices' internal nodes."""
    table = np.asarray(table, float)
    if table.shape != (1, len(names)):
        _fail("an operating point holds one value a vector")
    pairs = [(name[2:-1], value) for name, value in zip(names, table[0])
             if name.startswith("v(") and "#" not in name and name[2:-1] not in leave]
    if not pairs:
        _fail("the operating point holds no node voltages")
    return "".join(".nodeset " + " ".join(f"v({net})={value:.9g}" for net, value in pairs[i:i + 6]) + "\n"
                   for i in range(0, len(pairs), 6))


# ---------------------------------------------------------------- cycle

CYCLE_SIGNALS = [f"xring.{node}" for node in NODES] + ["itune", "xring.vnr", "vctrl", "nbias", "i(vring)"]
PINNED_NETS   = ("itune", "xring.vnr", "vctrl")


def cycle_job(corner, text, expected, name="ring_noise_cycle"):
    """The cycle run of the stage text: START, then CYCLE_PERIODS of the expected
    period, saving the ring nodes, itune, vnr, vctrl, nbias and the ring's own supply
    current."""
    stop = START + CYCLE_PERIODS / expected
    body = ".options method=trap\n" + text + circuit.transient(stop, step_of(expected), CYCLE_SIGNALS, f"{name}.txt")
    return name, _deck(corner, name, body), stop


def cycle(time, waves, vdd, expected):
    """{period, origin, waves, time, means} of a cycle run: the origin is the first rising
    vdd/2 crossing of the reference node after START, the period the time to the next."""
    if len(waves) != len(CYCLE_SIGNALS):
        _fail(f"the cycle run holds {len(waves)} signals, not {len(CYCLE_SIGNALS)}")
    waves = dict(zip(CYCLE_SIGNALS, waves))
    working(float(np.min(waves["nbias"][time >= START])) if np.any(time >= START) else math.nan, "cycle", vdd)
    every = measure.crossings(time, waves[f"xring.{REFERENCE}"], vdd / 2)
    edges = every[every >= START]
    if edges.size < 2:
        _fail(f"the cycle run holds {edges.size} rising edges after START, 2 needed")
    origin, period = float(edges[0]), float(edges[1] - edges[0])
    if period * expected < 1 - FASTER_MOST:
        _fail(f"the ring runs at {1e-9 / period:.4f} GHz, more than {100 * FASTER_MOST:g} % above the expected {expected / 1e9:.4f} GHz")
    means = {name: measure.window_mean(time, waves[name], origin, origin + period) for name in PINNED_NETS}
    # vring feeds the ring alone (circuit.vco_stage), so its mean current over the cycle
    # is the ring's power; a supply's branch current is negative while it delivers
    power = -vdd * measure.window_mean(time, waves["i(vring)"], origin, origin + period)
    if not power > 0:
        _fail(f"the ring draws {power:g} W from vring over the cycle")
    return {"origin": origin, "period": period, "edges": every, "time": time, "waves": waves, "means": means,
            "ring_power_w": power}


def read_cycle(corner, name, expected):
    """The settled cycle of a cycle run, as cycle() returns it."""
    time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", len(CYCLE_SIGNALS))
    return cycle(time, waves, corner.vdd, expected)


# ---------------------------------------------------------------- kicks

def kick_times(origin, period, count=KICKS, spacing=SPACING):
    """[(t, x)]: kick i at planned phase x = i / count, t = origin + (i spacing + x) T."""
    if count < 1 or spacing < 1 or not period > 0:
        _fail(f"{count} kicks of {spacing} periods of {period:g} s cannot be placed")
    return [(origin + (i * spacing + i / count) * period, i / count) for i in range(count)]


def kick_source(node, kicks, charge):
    """A current source putting charge into xring.node at each kick, as a pulse of
    PULSE flat top and PULSE_EDGE edges centred on the kick."""
    level = charge / PULSE
    half = PULSE / 2 + PULSE_EDGE
    points = ["0 0"]
    for t, _ in kicks:
        points += [f"{t - half:.6e} 0", f"{t - PULSE / 2:.6e} {level:.6e}", f"{t + PULSE / 2:.6e} {level:.6e}",
                   f"{t + half:.6e} 0"]
    lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return f"ikick    0 xring.{node} pwl(" + "\n+ ".join(lines) + ")"


def kick_stop(kicks, period):
    """End of a kick run: the last kick's read edge and one period more."""
    return kicks[-1][0] + (SETTLE_AFTER + 2) * period + PULSE


def kick_job(corner, text, expected, node, kicks, charge, stop, name):
    """A kick run of the stage text saving only the reference node."""
    body = (".options method=trap\n" + text + kick_source(node, kicks, charge) + "\n"
            + circuit.transient(stop, step_of(expected), [f"xring.{REFERENCE}"], f"{name}.txt"))
    return name, _deck(corner, name, body), stop


def read_edges(corner, name):
    """Rising vdd/2 crossings of the reference node in a kick run."""
    time, (wave,) = measure.read_wrdata(corner.folder / f"{name}.txt", 1)
    return measure.crossings(time, wave, corner.vdd / 2)


def _edge_times(edges, name):
    try:
        edges = np.asarray(edges, float)
    except (TypeError, ValueError):
        _fail(f"the {name} edges are not numbers")
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        _fail(f"the {name} edges must be two or more finite times in rising order")
    return edges


def kick_shifts(edges, reference, kicks, period):
    """(x, dt) of each kick: dt, positive when later, is the change of (kick run's edge
    less the reference run's) from the last edge before the kick's pulse to the first
    edge SETTLE_AFTER periods after it; x is the phase the kick landed at against the
    reference run's edges. A record too short for a kick, an edge further than
    SLIP_MOST periods from the reference's, or a read edge past the next kick's
    first edge fails."""
    edges, reference = _edge_times(edges, "kick run"), _edge_times(reference, "reference run")
    if not period > 0 or not kicks:
        _fail("kick shifts need a positive period and one or more kicks")
    last = reference[-1] if reference.size <= edges.size else reference[edges.size - 1]
    common = min(edges.size, reference.size)
    difference = edges[:common] - reference[:common]
    if np.any(np.abs(difference) > SLIP_MOST * period):
        _fail("an edge of the kick run lies far from the reference run's: an edge was lost or the runs differ")
    half = PULSE / 2 + PULSE_EDGE
    phases, shifts, limit = [], [], None
    for t, _ in sorted(kicks):
        before = int(np.searchsorted(reference, t - half, side="right")) - 1
        after = int(np.searchsorted(reference, t + half + SETTLE_AFTER * period, side="left"))
        if before < 0 or after >= common or reference[after] > last:
            _fail(f"the edge record is too short for the kick at {t:g} s")
        if limit is not None and before < limit:
            _fail(f"the kick at {t:g} s lands before the previous kick's shift is read: blocks too short")
        limit = after
        phases.append((t - reference[before]) / (reference[before + 1] - reference[before]) % 1.0)
        shifts.append(difference[after] - difference[before])
    return np.array(phases), np.array(shifts)


def sensitivity(phases, shifts, period, charge):
    """(x, h) sorted by phase: the ISF h = -2 pi dt / (T q) in rad/C."""
    phases, shifts = np.asarray(phases, float), np.asarray(shifts, float)
    if phases.shape != shifts.shape or phases.size < 2 or not charge or not period > 0:
        _fail("an ISF needs two or more shifts, a charge and a period")
    order = np.argsort(phases, kind="stable")
    if np.any(np.diff(phases[order]) <= 0):
        _fail("two kicks landed at one phase")
    return phases[order], -2 * math.pi * shifts[order] / (period * charge)


def edge_noise(edges):
    """Numerical noise of one edge time: the spread of second differences over two
    periods (the same parity under the divide-by-2 load), over sqrt(6)."""
    edges = _edge_times(edges, "reference run")
    if edges.size < 5:
        _fail(f"{edges.size} edges cannot give a second difference over two periods")
    second = edges[4:] - 2 * edges[2:-2] + edges[:-4]
    return float(np.std(second, ddof=1) / math.sqrt(6))


def kick_plan(corner, text, expected, found, nodes=NODES, charge=CHARGE, extra=(), count=KICKS, spacing=SPACING):
    """Jobs of the reference run and of a kick run for each node (and each (node,
    charge) in extra), with the kicks placed from the cycle run found."""
    kicks = kick_times(found["origin"], found["period"], count, spacing)
    stop = kick_stop(kicks, found["period"])
    jobs = [kick_job(corner, text, expected, REFERENCE, kicks, 0.0, stop, "ring_noise_zero")]
    runs = {}
    for node, amount in [(node, charge) for node in nodes] + list(extra):
        name = f"ring_noise_kick_{node}" if amount == charge else f"ring_noise_kick_{node}_{amount * 1e18:.0f}a"
        jobs.append(kick_job(corner, text, expected, node, kicks, amount, stop, name))
        runs[name] = (node, amount)
    return kicks, jobs, runs


def same_start(edges, found, kicks):
    """Fail unless a kick run's edges before its first kick are the cycle run's, which
    shows that both started from one operating point."""
    edges = _edge_times(edges, "kick run")
    end = kicks[0][0] - found["period"] / 4
    cycle, mine = found["edges"][found["edges"] < end], edges[edges < end]
    if cycle.size == 0 or cycle.size != mine.size or np.max(np.abs(cycle - mine)) > found["period"] / 1000:
        _fail("a kick run does not start as the cycle run: its operating point differs")


# ---------------------------------------------------------------- noise at the bias points

def bias_points(found, count=PHASES):
    """[(x_m, {node: voltage})] at x_m = m / count of the period after the origin."""
    if count < 2:
        _fail(f"{count} bias points cannot sample a cycle")
    points = []
    for m in range(count):
        at = found["origin"] + m / count * found["period"]
        points.append((m / count, {node: float(np.interp(at, found["time"], found["waves"][f"xring.{node}"])) for node in NODES}))
    return points


def _raw(name, node):
    return f"{name}_{node}.raw"


def pinned_job(corner, text, name, voltages):
    """Operating point with r1 to r5 pinned at voltages, then per node a .noise of the
    pin's current through a CCVS (an ascii raw each) and the node's capacitance from
    the pin's admittance at CAP_AT; a function running it (pinned_run)."""
    if sorted(voltages) != sorted(NODES):
        _fail(f"{name}: pins {sorted(voltages)} are not the ring's nodes")
    lines = []
    for node in NODES:
        lines += [f"vp{node} xring.{node} 0 dc {voltages[node]:.6f}", f"hn{node} n{node} 0 vp{node} {TRANSRESISTANCE:g}"]
    steps = [f"alter ven dc={corner.vdd:g}", "op", "let nbias_op = v(nbias)", "print nbias_op",
             "alter vring acmag=1", "set filetype=ascii"]
    for index, node in enumerate(NODES):
        steps += [f"noise v(n{node}) vring dec 1 {FIT_AT[0]:g} {FIT_AT[1]:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {_raw(name, node)}"]
    steps.append("alter vring acmag=0")
    for node in NODES:
        steps += [f"alter vp{node} acmag=1", f"ac lin 1 {CAP_AT:g} {CAP_AT:g}",
                  f"let cap_{node} = -imag(i(vp{node})) / {2 * math.pi * CAP_AT:.10g}", f"print cap_{node}",
                  f"alter vp{node} acmag=0"]

    def body_of(optran, start):
        return (text + start + "\n".join(lines) + "\n* KLU breaks .noise\n.options sparse\n.control\n"
                + "\n".join([optran] + steps) + "\n.endc\n")
    return pinned_run(corner, name, body_of, [f"xring.{node}" for node in NODES])


def stage_of(device):
    """Stage 1 to 5 of a ring device from its noise name (n.xring.nmh11), 0 for the
    ring's shared bias, None for its output buffer; any other name fails."""
    parts = device.split(".")
    if len(parts) != 3 or parts[1] != "xring":
        _fail(f"{device} is not a device of the ring")
    found = STAGE_DEVICE.match(parts[2])
    if found:
        return int(found[1] or found[2] or 1)
    if SHARED_DEVICE.match(parts[2]):
        return 0
    if BUFFER_DEVICE.match(parts[2]):
        return None
    _fail(f"{device} matches no stage, the ring's bias or its buffer")


def pinned_noise(names, table):
    """({device: (W, F)} in A^2/Hz of the ring's stage devices from one pinned node's
    noise plot, S = W + F / f through the densities at FIT_AT; the fit's relative error
    at CHECK_AT over all of them; the share of the white power from densities that rise
    with offset). A density rising with offset reaches the pin through capacitance; it
    is taken as white at its FIT_AT[1] value, an upper bound below that offset. A
    density falling faster than 1/f (a device near cut-off behind its own pole, some
    1e-6 of the largest at ff) is taken as flicker through its FIT_AT[0] value, with no
    white part, an upper bound above that offset while S f falls."""
    powers = {}
    for frequency in FIT_AT + (CHECK_AT,):
        _, found = spread.device_noise(names, table, frequency)
        powers[frequency] = {device: power / TRANSRESISTANCE ** 2 for device, power in found.items()
                             if device.split(".")[1:2] == ["xring"] and stage_of(device)}
    if not powers[FIT_AT[0]]:
        _fail("the noise plot holds no device of the ring's stages")
    fits, rising = {}, 0.0
    for device, low in powers[FIT_AT[0]].items():
        high = powers[FIT_AT[1]][device]
        if high > low * (1 + RISING):
            fits[device], rising = (high, 0.0), rising + high
        elif high * FIT_AT[1] < low * FIT_AT[0] * (1 - RISING):
            fits[device] = (0.0, low * FIT_AT[0])
        else:
            fits[device] = isf.white_flicker(low, FIT_AT[0], high, FIT_AT[1])
    predicted = sum(white + flicker / CHECK_AT for white, flicker in fits.values())
    measured = sum(powers[CHECK_AT].values())
    white = sum(white for white, _ in fits.values())
    if not measured > 0 or not white > 0:
        _fail("the ring's stages give no noise")
    return fits, predicted / measured - 1, rising / white


def read_pinned(corner, name, log):
    """({node: ({device: (W, F)}, fit error)}, {node: capacitance}) of one bias point."""
    values = measure.printed(log, name)
    if "nbias_op" not in values:
        _fail(f"{name}: no operating point printed")
    working(values["nbias_op"], name, corner.vdd)
    noise, caps = {}, {}
    for node in NODES:
        names, table = spread.read_raw(corner.folder / _raw(name, node))
        noise[node] = pinned_noise(names, table)
        if f"cap_{node}" not in values:
            _fail(f"{name}: no capacitance of {node}")
        caps[node] = values[f"cap_{node}"]
    return noise, caps


def noise_by_node(points):
    """{node: [(x_m, {device: (W, F)})]} from [(x_m, {node: {device: (W, F)}})], which
    must be equally spaced over one period and name every node at every phase."""
    phases = np.array([x for x, _ in points], float)
    count = phases.size
    if count < 2 or np.any(np.abs(phases - np.arange(count) / count) > 1e-9):
        _fail(f"the bias points {phases.tolist()} are not m / M of one period")
    result = {node: [] for node in NODES}
    for x, tables in points:
        if sorted(tables) != sorted(NODES):
            _fail(f"the bias point at {x:g} holds nodes {sorted(tables)}")
        for node in NODES:
            result[node].append((x, tables[node]))
    return result


# ---------------------------------------------------------------- shared bias

def group_of(device):
    """Noise group of a device of the vco stage outside the ring's stages, None for
    the devices this path leaves to others (the stages, vc_ref, the filter, the
    dividers and the buffers); an unknown instance fails."""
    parts = device.split(".")
    if len(parts) < 3:
        _fail(f"{device} lies in no instance of the vco stage")
    cell = parts[1]
    if cell in ASIDE:
        return None
    if cell not in CELL_GROUP:
        _fail(f"{device} lies in {cell}, no cell of the vco stage")
    if cell == "xring":
        return CELL_GROUP[cell] if stage_of(device) == 0 else None
    return CELL_GROUP[cell]


def bias_job(corner, text, means, name="ring_noise_bias"):
    """itune and vnr pinned at their cycle means in the stage text: the operating point
    with the diode's current, and a .noise of each pin's current; a function running it.

    vctrl is pinned too: vc_ref holds it here only to set the operating point, and in
    the closed loop the noise at vctrl is the pump group's. Left free, bias_tc's noise
    reached itune through vc_ref and vco_gm, 28 times its own path at 1 MHz."""
    lines = [f"vpitune itune 0 dc {means['itune']:.6f}", f"vpvnr xring.vnr 0 dc {means['xring.vnr']:.6f}",
             f"vpvctrl vctrl 0 dc {means['vctrl']:.6f}",
             f"hnitune nitune 0 vpitune {TRANSRESISTANCE:g}", f"hnvnr nvnr 0 vpvnr {TRANSRESISTANCE:g}"]
    steps = [f"alter ven dc={corner.vdd:g}", "op", "let nbias_op = v(nbias)", "let diode_op = @n.xring.nmpd1[ids]",
             "print nbias_op diode_op", "alter vring acmag=1", "set filetype=ascii"]
    for index, pin in enumerate(("itune", "vnr")):
        steps += [f"noise v(n{pin}) vring dec {GRID_DECADE} {GRID[0]:g} {GRID[1]:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {_raw(name, pin)}"]

    def body_of(optran, start):
        return (text + start + "\n".join(lines) + "\n* KLU breaks .noise\n.options sparse\n.control\n"
                + "\n".join([optran] + steps) + "\n.endc\n")
    return pinned_run(corner, name, body_of, list(PINNED_NETS))


def group_noise(names, table):
    """(offsets, {group: S_I array in A^2/Hz}) of one pinned net's noise plot."""
    if "frequency" not in names:
        _fail("the noise plot holds no frequency")
    offsets = np.asarray(table, float)[:, names.index("frequency")]
    groups = {}
    for row, frequency in enumerate(offsets):
        _, powers = spread.device_noise(names, table, frequency)
        for device, power in powers.items():
            group = group_of(device)
            if group:
                groups.setdefault(group, np.zeros(offsets.size))[row] += power / TRANSRESISTANCE ** 2
    if sorted(groups) != sorted(CELL_GROUP.values()):
        _fail(f"the noise plot holds the groups {sorted(groups)}, not {sorted(CELL_GROUP.values())}")
    return offsets, groups


def read_bias(corner, name, log):
    """(diode current, offsets, {pin: {group: S_I}}, {pin: {device: S_I at CHECK_AT}})
    of the shared-bias run."""
    values = measure.printed(log, name)
    if "nbias_op" not in values or "diode_op" not in values:
        _fail(f"{name}: no operating point printed")
    working(values["nbias_op"], name, corner.vdd)
    found, devices, offsets = {}, {}, None
    for pin in ("itune", "vnr"):
        names, table = spread.read_raw(corner.folder / _raw(name, pin))
        grid, found[pin] = group_noise(names, table)
        if offsets is not None and not np.array_equal(grid, offsets):
            _fail(f"{name}: the two pins' offsets differ")
        offsets = grid
        devices[pin] = {device: power / TRANSRESISTANCE ** 2
                        for device, power in spread.device_noise(names, table, CHECK_AT)[1].items() if group_of(device)}
    return abs(values["diode_op"]), offsets, found, devices


def correlation_bound(devices, gains):
    """Largest share that the cross terms 2 K_itune K_vnr sqrt(S_itune S_vnr) of each
    device could add to the frequency noise of the uncorrelated sum."""
    total = sum(gains[pin] ** 2 * power for pin in devices for power in devices[pin].values())
    cross = sum(2 * abs(gains["itune"] * gains["vnr"]) * math.sqrt(power * devices["vnr"].get(device, 0.0))
                for device, power in devices["itune"].items())
    if not total > 0:
        _fail("the shared bias gives no frequency noise")
    return cross / total


def draw_job(corner, text, expected, net, current, name):
    """A run with current drawn from net (itune or xring.vnr), saving the reference node
    for the frequency over K_PERIODS after START."""
    stop = START + (K_PERIODS + 1.5) / expected
    # drawn from the enable on: with the ring, band_dac and vco_gm off at the operating
    # point, a current pushed into itune has nowhere to go
    body = (".options method=trap\n" + text + f"idraw    {net} 0 pwl(0 0 {DRAW_FROM[0]:g} 0 {DRAW_FROM[1]:g} {current:.6e})\n"
            + circuit.transient(stop, K_STEP, [f"xring.{REFERENCE}"], f"{name}.txt"))
    return name, _deck(corner, name, body), stop


def window_frequency(edges, periods=K_PERIODS):
    """Frequency over the first periods whole periods of the edges after START."""
    edges = np.asarray(edges, float)
    edges = edges[edges >= START]
    if edges.size < periods + 1:
        _fail(f"{edges.size} edges after START, {periods + 1} needed")
    return measure.frequency(edges[:periods + 1])


def tuning_sensitivity(f_plus, f_minus, i_plus, i_minus):
    """K in Hz/A: the change of frequency per current drawn from a net, from the
    frequencies at two drawn currents."""
    values = [float(value) for value in (f_plus, f_minus, i_plus, i_minus)]
    if not all(math.isfinite(value) for value in values) or values[2] == values[3] or min(values[:2]) <= 0:
        _fail("a sensitivity needs two positive frequencies at two different currents")
    return (values[0] - values[1]) / (values[2] - values[3])


def bias_sources(offsets, noise, gains):
    """'vco_phase' sources, one a group: S_phi = (K_itune^2 S_I,itune + K_vnr^2
    S_I,vnr) / f^2 in rad^2/Hz, an estimate that takes each device's two pin currents
    as uncorrelated (a device drives one of the nets; the other sees it through
    capacitance only)."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(offsets <= 0):
        _fail("the shared-bias offsets must be positive")
    if sorted(noise) != ["itune", "vnr"] or sorted(gains) != ["itune", "vnr"]:
        _fail("the shared-bias noise needs itune and vnr, each with a sensitivity")
    groups = sorted(set(noise["itune"]) | set(noise["vnr"]))
    sources = []
    for group in groups:
        frequency_noise = sum(gains[pin] ** 2 * np.asarray(noise[pin].get(group, np.zeros(offsets.size)), float)
                              for pin in ("itune", "vnr"))
        if frequency_noise.shape != offsets.shape:
            _fail(f"the {group} densities do not match the offsets")
        sources.append({"name": group, "group": "bias", "kind": "vco_phase", "f": offsets,
                        "psd": frequency_noise / offsets ** 2})
    return sources


# ---------------------------------------------------------------- the estimate

def _batch(corner, jobs, processes, cpu, kind):
    logs, seconds = run_all(corner, jobs, processes)
    cpu[kind] = cpu.get(kind, 0.0) + seconds
    return logs


def isf_figures(x, h, capacitance, vdd):
    """{peak, rms, mean} of an ISF in rad/C, and each times q_max = C vdd."""
    h = np.asarray(h, float)
    figures = {"peak": float(h[np.argmax(np.abs(h))]), "rms": float(np.sqrt(np.mean(h ** 2))), "mean": float(np.mean(h))}
    return figures, {key: value * capacitance * vdd for key, value in figures.items()}


def device_kind(device):
    """Role of a stage device: header, pull-up, pull-down, foot, load or enable."""
    name = device.split(".")[-1]
    for prefix, kind in (("nmln", "load"), ("nml", "load"), ("nmh", "header"), ("nmp", "pull-up"), ("nmn", "pull-down"),
                         ("nmf", "foot"), ("nme", "enable")):
        if name.startswith(prefix):
            return kind
    _fail(f"{device} has no stage role")


def estimate(corner, band, k, rsel, expected, processes=PROCESSES, linearity=False):
    """Estimated ring and shared-bias phase noise of the vco stage at band, preset k
    and filter range rsel, running near expected Hz: the ISF of each node, the stage
    devices' noise at the bias points, the shared-bias 'vco_phase' sources and the
    checks behind them, with the CPU seconds of each kind of run."""
    cpu = {}
    text = stage(band, k, rsel)

    _batch(corner, [cycle_job(corner, text, expected)], 1, cpu, "cycle")
    found = read_cycle(corner, "ring_noise_cycle", expected)
    period = found["period"]

    log, = _batch(corner, [bias_job(corner, tracking(text), found["means"])], 1, cpu, "bias_noise")
    diode, offsets, bias_noise, bias_devices = read_bias(corner, "ring_noise_bias", log)

    extra = [(REFERENCE, CHARGE / 2)] if linearity else []
    kicks, jobs, runs = kick_plan(corner, text, expected, found, extra=extra)
    _batch(corner, jobs, processes, cpu, "kicks")
    zero = read_edges(corner, "ring_noise_zero")
    same_start(zero, found, kicks)
    shifts = {}
    for name, (node, amount) in runs.items():
        edges = read_edges(corner, name)
        same_start(edges, found, kicks)
        shifts[node, amount] = kick_shifts(edges, zero, kicks, period)
    isf_by_node = {node: sensitivity(*shifts[node, CHARGE], period, CHARGE) for node in NODES}
    span = zero[zero >= kicks[0][0]]
    checks = {"edge_noise_s": edge_noise(span),
              "shift_peak_s": max(float(np.max(np.abs(shifts[node, CHARGE][1]))) for node in NODES)}
    if linearity:
        full, half = shifts[REFERENCE, CHARGE][1], shifts[REFERENCE, CHARGE / 2][1]
        checks["half_charge_error"] = float(np.max(np.abs(2 * half - full)) / np.max(np.abs(full)))

    points = bias_points(found)
    names = [f"ring_noise_pin_m{m:02d}" for m in range(len(points))]
    jobs = [pinned_job(corner, text, name, voltages) for name, (_, voltages) in zip(names, points)]
    logs = _batch(corner, jobs, processes, cpu, "bias_points")
    tables, caps, fit_errors, rising = [], {node: [] for node in NODES}, [], []
    for (x, _), name, log in zip(points, names, logs):
        noise, found_caps = read_pinned(corner, name, log)
        tables.append((x, {node: noise[node][0] for node in NODES}))
        fit_errors += [noise[node][1] for node in NODES]
        rising += [noise[node][2] for node in NODES]
        for node in NODES:
            caps[node].append(found_caps[node])
    noise_by = noise_by_node(tables)
    checks["fit_error_worst"] = float(max(fit_errors, key=abs))
    checks["rising_share_worst"] = float(max(rising))
    capacitance = {node: float(np.mean(values)) for node, values in caps.items()}

    draw = DRAW * diode
    jobs = [draw_job(corner, text, expected, net, sign * draw, f"ring_noise_draw_{pin}_{label}")
            for pin, net in (("itune", "itune"), ("vnr", "xring.vnr"))
            for sign, label in ((1, "plus"), (-1, "minus"))]
    _batch(corner, jobs, processes, cpu, "sensitivity")
    frequencies = {name: window_frequency(read_edges(corner, name)) for name, _, _ in jobs}
    gains = {pin: tuning_sensitivity(frequencies[f"ring_noise_draw_{pin}_plus"], frequencies[f"ring_noise_draw_{pin}_minus"],
                                     draw, -draw) for pin in ("itune", "vnr")}

    checks["correlation_bound"] = correlation_bound(bias_devices, gains)
    return {"cycle": found, "kicks": kicks, "shifts": shifts, "isf": isf_by_node, "noise": noise_by,
            "capacitance": capacitance, "diode": diode, "draw": draw, "frequencies": frequencies, "gains": gains,
            "bias_noise": (offsets, bias_noise), "sources": bias_sources(offsets, bias_noise, gains),
            "checks": checks, "cpu": cpu}
