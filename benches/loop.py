#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py: closed loop on transistors released from the preset
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

import logic
import model_table
from wimtoc import calibration, circuit, controller, measure, run
from wimtoc.oscillator import START, expected_at, frequency_at, preset_levels

F_REF        = 250e6
RELEASE      = 7e-9          # pump on and vc_ref off: the falling reference edge after E0, or a held run's release
RESTART      = RELEASE - 0.5 / F_REF   # source edge of E0, on which the ring restarts and the dividers run
FIRST_EDGE   = RESTART - 1 / F_REF     # first reference edge of a released run
RESET_END    = 0.5e-9        # the release flops leave reset
REQUEST      = RESTART - 1.5e-9        # the controller's release request, between E(-1) and E0
RING_ON      = 6.5e-9        # a held run's ring starts this long before its release
STEP_ERROR   = 100e-12       # every reference edge from E1 on is delayed by this
LOCK_WINDOW  = 50e-12        # phase error window of lock, a tenth of the 2.0 GHz period
STEP         = 2e-12
SETTLE_STEP  = 3e-12         # behavioural oscillator and dividers, no transistor ring
HOLD_LEFT    = 2e-3          # largest vctrl error at release against the level held
HELD_START   = 1e-3          # largest plate error at the start of a held run
DISPLACEMENT = 40e-12        # reference edge moved from the settled phase in the transistor run
LEAST_DISPLACEMENT = 30e-12  # least displacement that the transistor run may start with
TRANSISTOR_CYCLES = 10       # reference cycles of the two-run form's transistor run
PUMP_IDLE    = 20e-12        # plates read this long before a reference edge
MODULUS      = model_table.MODULUS
RSEL         = {8: 0, 10: 1, 12: 2, 16: 3}
LEVELS       = ("spice/vco.spice", "spice/wimtoc_analog.spice")
TWINS        = "benches/settling_twins.spice"
C1, C2       = 20e-12, 0.4e-12   # lpf's capacitors before cscale, each with one cwire beside it
PHASE_STEP   = "benches/logic/phase_step_tb.sv"
FIRST_PAIR_AGREEMENT = 2e-12     # the model's closed first pair against the run's, once the step is set
RING_AGREEMENT = 1e-5            # the model's ring at E1 against the transistor ring, relative


# ---------------------------------------------------------------- calibration

def calibrate(corner, ratio):
    """Band, trim and k from counts of the simulated ring at the levels that vc_ref
    holds."""
    span = circuit.PRESET_SPAN
    levels = preset_levels(corner, "cal_levels", [0, -span, span], RSEL[ratio])
    found, known = {}, {}

    def at(band, k):
        if k not in levels:
            levels.update(preset_levels(corner, f"cal_levels_k{k:+d}", [k], RSEL[ratio]))
        if (band, k) not in found:
            expected = known[band] if band in known else expected_at(band, known)
            found[band, k] = frequency_at(corner, f"cal_band{band:02d}_k{k:+d}", band, levels[k], expected)
            if k == 0:
                known[band] = found[band, k]
        return found[band, k], levels[k]

    result = calibration.calibrate(lambda band, k, cycles: calibration.vco2_count(at(band, k)[0], cycles), ratio)
    if result.failed:
        raise measure.MeasureError(f"calibration failed at N = {ratio}: {result}")

    # the codes are the RTL sequencer's own, on the same counts
    counts = controller.Counts(
        ratio=ratio,
        search={band: calibration.vco2_count(f, calibration.SEARCH_CYCLES) for (band, k), f in found.items() if k == 0},
        levels={result.band: tuple(calibration.vco2_count(at(result.band, k)[0], calibration.TRIM_CYCLES)
                                   for k in (0, -span, span))})
    codes, = controller.run([counts], workdir=os.environ.get("SIGNOFF_DIR"))
    if (codes.band, codes.failed, codes.applied, codes.k) != (result.band, False, result.trim, result.k):
        raise measure.MeasureError(f"the RTL gives {codes} where the Python arithmetic gives {result}")
    band, k = codes.band, codes.k
    return {"band": band, "trim": codes.applied, "k": k,
            "difference": result.count_high - result.count_low,
            "counts": [result.count_vc, result.count_low, result.count_high], "search": result.search,
            "f_vc": at(band, 0)[0], "v_c": at(band, 0)[1], "f_low": at(band, -span)[0], "v_low": at(band, -span)[1],
            "f_high": at(band, span)[0], "v_high": at(band, span)[1], "f_preset": at(band, k)[0], "v_preset": at(band, k)[1]}


def divider_latencies(corner, cal, ratio):
    """((div2_tspc, div_prog) latencies, CPU seconds) of the transistor dividers at the
    calibrated band and preset, each from its rising input crossing to its rising output
    crossing."""
    return model_table.divider_latencies(corner, cal["band"], cal["v_preset"], cal["f_preset"], ratio, STEP,
                                         periods=3)


def latencies_beside(corner, cal, ratio, then):
    """(divider latencies, their CPU seconds, then()) with the latency run in a process
    of its own beside then, which starts the loop bench's chain of runs."""
    # A process rather than a thread, so that each side's CPU is read from its own
    # children alone.
    with ProcessPoolExecutor(max_workers=1) as pool:
        future = pool.submit(divider_latencies, corner, cal, ratio)
        found = then()
        latencies, seconds = future.result()
    return latencies, seconds, found


# ---------------------------------------------------------------- loop runs

def reference_source(stop, delay=STEP_ERROR):
    """The reference source: edges on the 250 MHz grid from FIRST_EDGE up to E0, every
    later edge delayed by delay, each with 50 ps edges and high for half a period."""
    points = ["0 0"]
    for index in range(int((stop - FIRST_EDGE) * F_REF) + 2):
        edge = FIRST_EDGE + index / F_REF + (delay if index >= 2 else 0.0)
        points += [f"{edge:.6e} 0", f"{edge + 50e-12:.6e} {{vdd}}", f"{edge + 0.5 / F_REF:.6e} {{vdd}}",
                   f"{edge + 0.5 / F_REF + 50e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def release_lines(closed):
    """The release as the controller drives it, from kit flip-flops clocked by ref_clk:
    the request is taken on E0, which restarts the ring and runs the dividers, and
    again on the falling edge after it, which lifts the PFD's clear, turns the pump on
    and releases vc_ref. An open run keeps the second flop in reset, pump off."""
    second = "rst_n" if closed else "0"
    return f"""
vrst     rst_src 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + 20e-12:.6e} {{vdd}})
vreq     req_src 0 pwl(0 0 {REQUEST:.6e} 0 {REQUEST + 20e-12:.6e} {{vdd}})
xrst1    0 vdd rst_src rst_b INVx1_ASAP7_75t_L
xrst2    0 vdd rst_b rst_n INVx1_ASAP7_75t_L
xreq1    0 vdd req_src req_b INVx1_ASAP7_75t_L
xreq2    0 vdd req_b req INVx1_ASAP7_75t_L
xrun     0 vdd ref_clk req rst_n vdd run_b DFFASRHQNx1_ASAP7_75t_L
xrunbuf  0 vdd run_b vco_en INVx2_ASAP7_75t_L
xrefinv  0 vdd ref_clk ref_clk_b INVx1_ASAP7_75t_L
xpump    0 vdd ref_clk_b vco_en {second} vdd pre_en DFFASRHQNx1_ASAP7_75t_L
xpumpbuf 0 vdd pre_en pump INVx2_ASAP7_75t_L
"""


def loop_body(cal, ratio, delay, closed, held=None, stop=None):
    """The core in its preset state at the calibrated codes: bias, band DAC and
    transconductor on, vc_ref holding the filter at k, the ring stopped, dividers and
    PFD in clear, pump off. Released, it runs as the chip does (release_lines), with
    the reference of reference_source up to stop. With held, both filter plates start
    at held's levels, vc_ref stays off, the ring runs from the start and the dividers
    from release, and a closed run has the pump on from the start and its first
    reference edge at delay."""
    if held:
        ring = RELEASE - RING_ON
        pump = "{vdd}" if closed else "0"
        controls = f"""
vsrc     src 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})
ven      vco_en 0 pwl(0 0 {ring:.6e} 0 {ring + 20e-12:.6e} {{vdd}})
vdiv     div_en 0 pwl(0 0 {RELEASE:.6e} 0 {RELEASE + 20e-12:.6e} {{vdd}})
vpre_en  pre_en 0 0
vpump    pump 0 {pump}
"""
        dividers = "div_en"
        plates = f".ic v(vctrl)={held['vctrl']:.6f} v(xcore.c1top)={held['c1top']:.6f}"
    else:
        controls = f"vsrc     src 0 {reference_source(stop)}\n" + release_lines(closed)
        dividers = "vco_en"
        plates = ""
    return f"""
vdd      vdd 0 {{vdd}}
{controls.strip()}
rsrc     src pad 1k
cpad     pad 0 {{20f*cscale}}
xpad1    0 vdd pad pad_b INVx1_ASAP7_75t_L
xpad2    0 vdd pad_b ref_in INVx1_ASAP7_75t_L
vbias    bias_en 0 {{vdd}}
vtune    tune_en 0 {{vdd}}
voe      oe 0 {{vdd}}
{circuit.bits("preset", circuit.preset_code(cal["k"]), circuit.PRESET_BITS)}
{circuit.bits("band", cal["band"], 4)}
{circuit.bits("trim", cal["trim"], 6)}
{circuit.bits("mod", MODULUS[ratio] - 1, 3)}
{circuit.bits("rsel", RSEL[ratio], 2)}
xcore    ref_in ref_clk fb_clk d2 dn ck_out vctrl band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+        mod2 mod1 mod0 rsel1 rsel0 pre_en {circuit.preset_word()}
+        bias_en tune_en vco_en {dividers} pump pump oe vdd 0 wimtoc_analog
cload    ck_out 0 {{50f*cscale}}
xdnload  0 vdd fb_clk dn vdd vdd dn_held DFFASRHQNx1_ASAP7_75t_L
{plates}
"""


def loop_run(corner, name, cal, ratio, delay, closed, stop, levels=LEVELS, step=STEP, held=None, extra=()):
    """(reference edges, divider edges, time, {signal: wave}, CPU seconds) of one run
    from the preset state, vctrl and extra among the waves."""
    # The run starts from the operating point of the preset state, which the chip holds
    # for as long as its logic keeps it there: every node is a DC solution of the
    # circuit, none is set by hand. Started from zero, the bias and vc_ref took 13 ns
    # of 2 ps steps on the whole core to bring the filter up. The operating point of
    # vc_ref's amplifier converges or fails by chance (circuit.LOOP_AIDS), so
    # a failed one is run once more with the next aid. Gear integration, because trap
    # rings on the kit cells' extracted input nets and stalled the ff run at a 2 ps step.
    # A held run's plates are set by .ic, which the simulator's last operating point
    # fallback (transient op, after gmin and source stepping fail) does not keep: one
    # such run at tt started 17 mV low and 80 MHz slow. Its plates are read at the
    # start, and a run that lost them counts as a failed operating point.
    signals = ["ref_clk", "fb_clk", "vctrl", *extra]
    if held and "xcore.c1top" not in signals:
        signals.append("xcore.c1top")
    body = (loop_body(cal, ratio, delay, closed, held, stop) + f".option method=gear\n{circuit.KIT_SOLVER}\n"
            + circuit.transient(stop, step, signals, f"{name}.txt"))

    def start_held():
        time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", len(signals))
        return plates_lost(dict(zip(signals, waves)), held)

    _, seconds = run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, name, f"{aid}\n{body}", levels),
                                       circuit.LOOP_AIDS, stop, start_held if held else None)
    time, waves = measure.read_wrdata(corner.folder / f"{name}.txt", len(signals))
    level = corner.vdd / 2
    return (measure.crossings(time, waves[0], level), measure.crossings(time, waves[1], level), time,
            dict(zip(signals[2:], waves[2:])), seconds)


def open_run(corner, cal, ratio, lead, held, step=STEP, name="transistor_open"):
    """(source delay that puts the first reference edge after release lead ahead of the
    first divider edge, CPU seconds, ring frequency from d2), from a held run with the
    pump off."""
    # The run stops a tenth of a divider period after the first divider edge after
    # release. Up to that edge it is the closed run's own deck, but for the pump and
    # the reference edges before it, and no later edge is used.
    trial = 1e-9
    stop = RELEASE + 0.1e-9 + 1.1 * ratio / cal["f_preset"]
    reference, feedback, time, waves, seconds = loop_run(corner, name, cal, ratio, trial, False, stop, LEVELS, step,
                                                         held, ("d2",))
    first = feedback[feedback > RELEASE]
    if first.size == 0 or reference[reference > trial].size == 0:
        raise measure.MeasureError("no divider or reference edge after release in the open run")
    # Edges within the first picoseconds are the nodes leaving zero, not clock edges.
    lag = reference[reference > trial][0] - trial
    counted = measure.crossings(time, waves["d2"], corner.vdd / 2)
    return first[0] - lead - lag, seconds, 2 * measure.frequency(counted, RELEASE + 0.3e-9)


def restart_figures(reference, feedback, time, run, ring, level, until_e1=False):
    """Figures of a release: the ring's restart latency from the vco_en crossing after
    E0 to the first rising ring crossing, the ring's frequency from its later edges
    (up to E1 with until_e1, for a run whose pump acts from there), and the first-pair
    error F1 - E1, E1 the first reference edge after RELEASE and F1 the first divider
    edge after E0, also without the reference step."""
    reference = np.asarray(reference, float)
    restarts = measure.crossings(time, run, level)
    edges = measure.crossings(time, ring, level)
    e0 = e0_edge(reference)
    enable = restarts[restarts > e0]
    if enable.size == 0:
        raise measure.MeasureError("vco_en does not rise after E0")
    ring_edges = edges[edges > enable[0]]
    if ring_edges.size < 4:
        raise measure.MeasureError(f"{ring_edges.size} ring edges after the restart, 4 needed")
    pair = first_pair(reference, feedback, e0, RELEASE)
    e1 = reference[reference >= RELEASE][0]
    return {"restart_ps": (ring_edges[0] - enable[0]) * 1e12,
            "ring_ghz": measure.frequency(ring_edges, enable[0] + 1e-9, e1 if until_e1 else None) / 1e9,
            "first_pair_error_ps": pair * 1e12,
            "release_offset_ps": (pair + STEP_ERROR) * 1e12}


def e0_edge(reference):
    """E0, the one reference edge within half a nanosecond before the restart and release."""
    e0 = np.asarray(reference, float)
    e0 = e0[(e0 > RESTART - 0.5e-9) & (e0 < RELEASE)]
    if e0.size != 1:
        raise measure.MeasureError(f"{e0.size} reference edges near E0, 1 needed")
    return float(e0[0])


def first_pair(reference, feedback, e0, release):
    """F1 - E1: E1 the first reference edge at or after release, F1 the first divider
    edge after E0."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    e1, f1 = reference[reference >= release], feedback[feedback > e0]
    if e1.size == 0 or f1.size == 0:
        raise measure.MeasureError("no reference edge after release or no divider edge after E0")
    return float(f1[0] - e1[0])


def release_open(corner, cal, ratio, levels=LEVELS, step=STEP, name="release_open"):
    """(restart_figures, CPU seconds) of the released core with the pump kept off, up to
    a tenth of a divider period after F1."""
    stop = RELEASE + 2.5e-9 + 1.1 * ratio / cal["f_preset"]
    reference, feedback, time, waves, seconds = loop_run(corner, name, cal, ratio, None, False, stop, levels, step,
                                                         extra=("vco_en", "xcore.vco_out"))
    return restart_figures(reference, feedback, time, waves["vco_en"], waves["xcore.vco_out"], corner.vdd / 2), seconds


def plates_lost(waves, held, tolerance=HELD_START):
    """Why the first sample of the filter plates is not the level that held sets, or
    None where both plates start within tolerance of it."""
    wrong = []
    for plate, wave in (("vctrl", "vctrl"), ("c1top", "xcore.c1top")):
        if wave not in waves or len(waves[wave]) == 0:
            return f"no {plate} sample"
        start = float(waves[wave][0])
        if not abs(start - held[plate]) <= tolerance:
            wrong.append(f"{plate} starts at {start:.4f} V against {held[plate]:.4f} V")
    return "; ".join(wrong) or None


def held_left(time, vctrl, level):
    """vctrl just before release less the level held, failing where the hold was too
    short or did not take."""
    before = (time >= RELEASE - 1e-9) & (time <= RELEASE - 0.1e-9)
    if not before.any():
        raise measure.MeasureError("no vctrl sample in the last nanosecond before release")
    left = float(vctrl[before].mean()) - level
    if not abs(left) <= HOLD_LEFT:
        raise measure.MeasureError(f"vctrl is {left * 1e3:.1f} mV from the level held at release")
    return left


def initial_error(reference, feedback):
    """Phase error at the first reference edge after release."""
    errors = measure.phase_errors(reference, feedback)[np.asarray(reference, float) >= RELEASE]
    if errors.size == 0 or np.isnan(errors[0]):
        raise measure.MeasureError("no phase error at the first reference edge after release")
    return float(errors[0])


def starting_displacement(initial, settled):
    """Displacement of the transistor run's first phase error from the settled phase,
    failing where it is under LEAST_DISPLACEMENT, so that the run has an error to
    correct."""
    # The open run has the pump off, so the first edge lands a few picoseconds from
    # where it was placed, and the run is judged on the displacement that it had.
    displacement = initial - settled
    if not abs(displacement) >= LEAST_DISPLACEMENT:
        raise measure.MeasureError(f"the run starts {displacement * 1e12:.1f} ps from the settled phase, "
                                   f"under {LEAST_DISPLACEMENT * 1e12:.0f} ps")
    return displacement


# ---------------------------------------------------------------- model on the same phase step

def model_blocks(corner, cal):
    """Figures of the blocks that the model takes from this bench's own runs at the
    corner's temperature, beside the calibration and release runs: the pump at the
    calibrated trim with vctrl at the preset level (its step and the mismatch that sets
    its static offset) and its headroom, the filter's R1, C1 and C2, the PFD's reset
    pulse and ref_buf's delay, and the preset's time constant."""
    temp, level = corner.temp, cal["v_preset"]
    trim = int(cal["trim"])
    currents, low, high, notes = model_table.pump_run(corner, temp, level, (trim,), "model_pump")
    step, mismatch = model_table.pump_at_trim(currents, trim)
    found = model_table.filter_run(corner, temp, level, "model_filter")
    (ref_buf_delay, pfd_reset), _ = model_table.edges_stage(corner, level, temp, "model_edges")
    tau, _ = model_table.preset_tau_stage(corner, cal, temp, "model_preset_tau")
    return {"pump_step_a": step, "pump_mismatch": mismatch, "vctrl_min_v": low, "vctrl_max_v": high,
            "filter": found, "pfd_reset_s": pfd_reset, "ref_buf_delay_s": ref_buf_delay, "preset_tau_s": tau,
            "notes": notes}


def model_preset_step(cal):
    """Preset step of the model's vc_ref, which puts its level at the calibrated k on
    the level measured there (at k = 0, the mean step over the trim levels)."""
    if cal["k"] == 0:
        return (cal["v_high"] - cal["v_low"]) / (2 * circuit.PRESET_SPAN)
    return (cal["v_preset"] - cal["v_c"]) / cal["k"]


def model_table_text(corner_name, temp, cal, blocks, timing):
    """Text of the one-temperature model table of this bench, from the calibration
    (preset levels and the calibrated band at them), blocks (model_blocks) and timing
    (restart_s, div2_latency_s and div_prog_latency_s from the release and latency runs)."""
    if float(temp) != round(temp):
        raise measure.MeasureError(f"the model table holds whole temperatures, not {temp:g} C")
    temp, band, row = int(round(temp)), cal["band"], model_table._row
    if not cal["v_low"] < cal["v_c"] < cal["v_high"] or not cal["f_low"] < cal["f_vc"] < cal["f_high"]:
        raise measure.MeasureError("the calibrated band's levels and frequencies do not rise with k")
    lines = ["# " + "-" * 76, f"# loop_model_table.txt: real-number core of the loop bench at corner {corner_name}",
             "# " + "-" * 76,
             f"# Generated by benches/loop.py at corner {corner_name}, {temp} C (schematic), from the bench's own",
             "# runs: the calibration's preset levels and its band at them, the release with the pump",
             "# off (restart), the divider latencies, and the pump, filter, PFD, ref_buf and preset",
             "# runs of model_blocks. Only the calibrated band is held."]
    lines += [f"# {note}" for note in blocks.get("notes", ())]
    lines += ["", row("temperature", 0, f"{temp:d}"), ""]
    lines += [row(f"{key}@{temp}", 0, f"{cal[key]:.6e}") for key in ("v_low", "v_c", "v_high")]
    lines.append(row(f"preset_step_v@{temp}", 0, f"{model_preset_step(cal):.6e}"))
    lines += [row(f"{key}@{temp}", 0, f"{blocks[key]:.6e}")
              for key in ("pump_step_a", "pump_mismatch", "vctrl_min_v", "vctrl_max_v")]
    lines += ["", row(f"f_low@{temp}", band, f"{cal['f_low']:.6e}"), row(f"f_c@{temp}", band, f"{cal['f_vc']:.6e}"),
              row(f"f_high@{temp}", band, f"{cal['f_high']:.6e}"), ""]
    lines += model_table.filter_rows(temp, blocks["filter"]) + [""]
    for key in ("restart_s", "div2_latency_s", "div_prog_latency_s"):
        lines.append(row(key, 0, f"{timing[key]:.6e}"))
    for key in ("pfd_reset_s", "ref_buf_delay_s", "preset_tau_s"):
        lines.append(row(key, 0, f"{blocks[key]:.6e}"))
    return "\n".join(lines) + "\n"


def model_curve(cal, vctrl):
    """The model ring's frequency at vctrl before its ring_scale: linear between the
    calibrated band's three points, held beyond them, as vco.sv runs it."""
    return float(np.interp(vctrl, [cal["v_low"], cal["v_c"], cal["v_high"]], [cal["f_low"], cal["f_vc"], cal["f_high"]]))


EDGE_LINE = re.compile(r"^(E0|REF|FB|RELEASE|RING_HZ|VCTRL_AT_RELEASE|END) (\S+)\s*$")


def model_edges(text):
    """{'reference', 'feedback': edge times in s, 'e0', 'release', 'end': s, 'ring_hz',
    'vctrl'} from the phase-step bench's output, each single figure given once."""
    found = {"REF": [], "FB": []}
    for line in text.splitlines():
        match = EDGE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"the phase-step bench printed a figure that is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"the phase-step bench printed a figure that is not finite: {line!r}")
        found.setdefault(match.group(1), []).append(value)
    single = {}
    for key in ("E0", "RELEASE", "RING_HZ", "VCTRL_AT_RELEASE", "END"):
        if len(found.get(key, [])) != 1:
            raise measure.MeasureError(f"the phase-step bench printed {key} {len(found.get(key, []))} times, not once")
        single[key] = found[key][0]
    reference, feedback = (np.array(found[key]) * 1e-12 for key in ("REF", "FB"))
    return {"reference": reference, "feedback": feedback, "e0": single["E0"] * 1e-12,
            "release": single["RELEASE"] * 1e-12, "end": single["END"] * 1e-12, "ring_hz": single["RING_HZ"],
            "vctrl": single["VCTRL_AT_RELEASE"]}


def step_for_first_pair(open_step, open_pair, wanted):
    """Reference step that moves the model's first pair from open_pair, seen at
    open_step, to wanted: a later E1 makes F1 - E1 smaller by as much."""
    step = open_step + open_pair - wanted
    if not abs(step) < 0.25 / F_REF:
        raise measure.MeasureError(f"the model would need a reference step of {step * 1e12:.1f} ps, beyond a "
                                   "quarter period")
    return step


def errors_after(reference, feedback, release, count=None):
    """Phase errors at the reference edges at or after release, the first count of them
    where count is given, failing on an edge with no divider edge within half a period."""
    reference = np.asarray(reference, float)
    errors = measure.phase_errors(reference, feedback)[reference >= release]
    if count is not None:
        if errors.size < count:
            raise measure.MeasureError(f"{errors.size} reference edges after release, {count} needed")
        errors = errors[:count]
    if errors.size == 0 or np.any(np.isnan(errors)):
        raise measure.MeasureError("a reference edge after release has no divider edge within half a period")
    return errors


def model_error_pct(run_errors, model_errors):
    """Largest difference of the model's phase error from the run's at the same
    reference edges after release, as a % of the run's largest phase error. The model
    must cover every edge of the run."""
    run_errors, model_errors = np.asarray(run_errors, float), np.asarray(model_errors, float)
    if run_errors.ndim != 1 or model_errors.ndim != 1 or run_errors.size < 2:
        raise measure.MeasureError("the comparison needs two or more phase errors of the run")
    if model_errors.size < run_errors.size:
        raise measure.MeasureError(f"the model gives {model_errors.size} phase errors after release, "
                                   f"the run {run_errors.size}")
    model_errors = model_errors[:run_errors.size]
    if not (np.all(np.isfinite(run_errors)) and np.all(np.isfinite(model_errors))):
        raise measure.MeasureError("a phase error of the comparison is not finite")
    largest = float(np.max(np.abs(run_errors)))
    if not largest > 0:
        raise measure.MeasureError("the run has no phase error to compare")
    return 100 * float(np.max(np.abs(model_errors - run_errors))) / largest


def model_run(corner, image, table, cal, ratio, ring_scale, step, closed, end, name):
    """model_edges of one phase-step run of the model at the corner's temperature."""
    arguments = [f"+table={table}", f"+temp_c={corner.temp:g}", f"+band={cal['band']}", f"+trim={cal['trim']}",
                 f"+preset={circuit.preset_code(cal['k'])}", f"+mod={MODULUS[ratio] - 1}", f"+rsel={RSEL[ratio]}",
                 f"+ring_scale={ring_scale:.9f}", f"+step_ps={step * 1e12:.4f}", f"+closed={int(closed)}",
                 f"+end_ns={end * 1e9:.4f}"]
    try:
        return model_edges(logic.simulate(corner.folder, image, name, arguments))
    except logic.BenchError as error:
        raise measure.MeasureError(f"{name}: {error}; see {corner.folder / name}.log") from None


def model_held_run(corner, image, table, cal, ratio, ring_scale, plates, first_edge, closed, end, name):
    """model_edges of the model started as the two-run form's transistor run: plates
    held at their settled levels, the ring on RING_ON before release, the dividers from
    RELEASE and the first reference source edge at first_edge."""
    arguments = [f"+table={table}", f"+temp_c={corner.temp:g}", f"+band={cal['band']}", f"+trim={cal['trim']}",
                 f"+preset={circuit.preset_code(cal['k'])}", f"+mod={MODULUS[ratio] - 1}", f"+rsel={RSEL[ratio]}",
                 f"+ring_scale={ring_scale:.9f}", "+step_ps=0", f"+closed={int(closed)}",
                 f"+end_ns={end * 1e9:.4f}", f"+held_vctrl={plates['vctrl']:.6f}",
                 f"+held_c1top={plates['c1top']:.6f}", f"+ring_on_ns={RING_ON * 1e9:.4f}",
                 f"+release_ns={RELEASE * 1e9:.4f}", f"+first_edge_ns={first_edge * 1e9:.4f}"]
    try:
        return model_edges(logic.simulate(corner.folder, image, name, arguments))
    except logic.BenchError as error:
        raise measure.MeasureError(f"{name}: {error}; see {corner.folder / name}.log") from None


def model_held_comparison(corner, cal, ratio, blocks, timing, plates, ring_hz, first_edge, reference, feedback):
    """Figures of the model on the transistor run: started on the same plates, its ring
    scaled to the transistor ring's frequency at the start (ring_hz, from d2 in the open
    run), its first reference edge moved until its first phase error is the run's, and
    compared edge by edge over the run's reference cycles."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = corner.folder / "loop_model_table.txt"
    if not table.exists():
        table.write_text(model_table_text(corner.name, corner.temp, cal, blocks, timing))
    _, model = logic.design_sources()
    image = logic.compile_bench(corner.folder, "phase_step", model + [logic.ROOT / PHASE_STEP])
    run_errors = errors_after(reference, feedback, RELEASE)
    wanted = float(run_errors[0])
    end = np.asarray(reference, float)[-1] - RELEASE + 1.5 / F_REF

    # The plates relax towards each other through R1 before release, as the transistor
    # run's do, so the ring is scaled at the model's vctrl at release, where ring_hz
    # was taken; that vctrl does not depend on the scale while the pump is off.
    probe = model_held_run(corner, image, table, cal, ratio, 1.0, plates, first_edge, False, 0.1e-9,
                           "model_held_probe")
    ring_scale = ring_hz / model_curve(cal, probe["vctrl"])
    opened = model_held_run(corner, image, table, cal, ratio, ring_scale, plates, first_edge, False,
                            first_edge - RELEASE + 1.5 / F_REF, "model_held_open")
    open_error = float(errors_after(opened["reference"], opened["feedback"], opened["release"], 1)[0])
    moved = first_edge + open_error - wanted
    if not abs(moved - first_edge) < 0.25 / F_REF:
        raise measure.MeasureError(f"the held model would need its first edge moved {(moved - first_edge) * 1e12:.1f} ps, "
                                   "beyond a quarter period")
    closed = model_held_run(corner, image, table, cal, ratio, ring_scale, plates, moved, True, end, "model_held")
    model_errors = errors_after(closed["reference"], closed["feedback"], closed["release"], run_errors.size)
    if not abs(model_errors[0] - wanted) <= FIRST_PAIR_AGREEMENT:
        raise measure.MeasureError(f"the held model's first phase error is {model_errors[0] * 1e12:.2f} ps, not the "
                                   f"run's {wanted * 1e12:.2f} ps")
    error_pct = model_error_pct(run_errors, model_errors)
    (corner.folder / "model_held_comparison.csv").write_text(
        "edge,run_ps,model_ps\n" + "".join(f"{index},{a * 1e12:.3f},{b * 1e12:.3f}\n"
                                           for index, (a, b) in enumerate(zip(run_errors, model_errors))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"model_held_error_pct": error_pct, "model_held_ring_scale": ring_scale,
            "model_held_worst_edge": int(np.argmax(np.abs(model_errors - run_errors))),
            "model_held_first_edge_ps": (moved - first_edge) * 1e12,
            "model_held_cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)}


def model_comparison(corner, cal, ratio, blocks, timing, ring_hz, reference, feedback):
    """Figures of the model run on the same phase step as a run whose edges are given,
    started at the transistor ring's frequency at release (ring_hz) and at the run's own
    first-pair error, its pump carrying the measured mismatch."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = corner.folder / "loop_model_table.txt"
    table.write_text(model_table_text(corner.name, corner.temp, cal, blocks, timing))
    _, model = logic.design_sources()
    image = logic.compile_bench(corner.folder, "phase_step", model + [logic.ROOT / PHASE_STEP])
    ring_scale = ring_hz / model_curve(cal, cal["v_preset"])

    run_errors = errors_after(reference, feedback, RELEASE)
    wanted = first_pair(reference, feedback, e0_edge(reference), RELEASE)
    end = np.asarray(reference, float)[-1] - RELEASE + 1.5 / F_REF

    opened = model_run(corner, image, table, cal, ratio, ring_scale, STEP_ERROR, False, 2 / F_REF, "model_open")
    if not abs(opened["ring_hz"] / ring_hz - 1) <= RING_AGREEMENT:
        raise measure.MeasureError(f"the model's ring runs at {opened['ring_hz'] / 1e9:.6f} GHz at E1, not at the "
                                   f"transistor ring's {ring_hz / 1e9:.6f} GHz")
    open_pair = first_pair(opened["reference"], opened["feedback"], opened["e0"], opened["release"])
    step = step_for_first_pair(STEP_ERROR, open_pair, wanted)
    closed = model_run(corner, image, table, cal, ratio, ring_scale, step, True, end, "model_closed")
    pair = first_pair(closed["reference"], closed["feedback"], closed["e0"], closed["release"])
    if not abs(pair - wanted) <= FIRST_PAIR_AGREEMENT:
        raise measure.MeasureError(f"the model's first pair is {pair * 1e12:.2f} ps, not the run's "
                                   f"{wanted * 1e12:.2f} ps")
    model_errors = errors_after(closed["reference"], closed["feedback"], closed["release"], run_errors.size)
    error_pct = model_error_pct(run_errors, model_errors)
    (corner.folder / "model_comparison.csv").write_text(
        "edge,run_ps,model_ps\n" + "".join(f"{index},{a * 1e12:.3f},{b * 1e12:.3f}\n"
                                           for index, (a, b) in enumerate(zip(run_errors, model_errors))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    worst = int(np.argmax(np.abs(model_errors - run_errors)))
    return {"model_error_pct": error_pct, "model_first_pair_ps": wanted * 1e12, "model_step_ps": step * 1e12,
            "model_ring_scale": ring_scale, "model_pump_mismatch_pct": 100 * blocks["pump_mismatch"],
            "model_static_offset_ps": -blocks["pump_mismatch"] * blocks["pfd_reset_s"] / (1 - abs(blocks["pump_mismatch"]) / 2) * 1e12,
            "model_peak_error_ps": float(np.max(np.abs(run_errors))) * 1e12,
            "model_worst_edge": worst, "model_end_error_ps": float(np.mean(model_errors[-16:])) * 1e12,
            "run_end_error_ps": float(np.mean(run_errors[-16:])) * 1e12,
            "model_cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)}


# ---------------------------------------------------------------- two-run form

def oscillator_fit(cal, anchor=None):
    """(centre, frequency, kv, kq) of f = frequency + kv (v - centre) + kq (v - centre)^2
    through the three calibration runs nearest the preset (k = -16, 0, +16 and the
    preset k), centred on the preset and, where anchor is given, shifted to pass
    through anchor there."""
    points = {cal["v_low"]: cal["f_low"], cal["v_c"]: cal["f_vc"], cal["v_high"]: cal["f_high"],
              cal["v_preset"]: cal["f_preset"]}
    nearest = sorted(points, key=lambda level: abs(level - cal["v_preset"]))[:3]
    if len(nearest) < 3:
        raise measure.MeasureError(f"the oscillator fit needs three distinct vctrl levels, not {sorted(points)}")
    offsets = np.array(nearest) - cal["v_preset"]
    curve, gain, level = np.polyfit(offsets, [points[value] for value in nearest], 2)
    if anchor is not None:
        level = anchor
    return cal["v_preset"], float(level), float(gain), float(curve)


def fitted_frequency(fit, vctrl):
    centre, level, gain, curve = fit
    return level + gain * (vctrl - centre) + curve * (vctrl - centre) ** 2


def behavioural_top(fit, ratio, latencies, restart, folder):
    """Deck levels with the oscillator and both dividers as the settling run's twin,
    the oscillator on fit with the measured restart latency and the dividers at their
    measured latencies."""
    centre, level, gain, curve = fit
    div2, prog = latencies
    text = (run.ROOT / "spice/wimtoc_analog.spice").read_text()
    lines = {}
    for block in ("vco", "div2_tspc", "div_prog"):
        found = list(re.finditer(rf"(?m)^(x\w+)\s+(.*\S)\s+{block}[ \t]*$", text))
        if len(found) != 1:
            raise measure.MeasureError(f"the analog top has {len(found)} instances of {block}")
        lines[block] = found[0]
    name, vco = lines["vco"][1], lines["vco"][2].split()
    div2_ports, prog_ports = lines["div2_tspc"][2].split(), lines["div_prog"][2].split()
    # vco: vctrl band3..band0 bias_en tune_en vco_en vco_out nbias pbias track vdd vss;
    # div2_tspc: vco_out div_en d2 vdd vss; div_prog: d2 mod2 mod1 mod0 div_en fb_clk vdd vss
    if len(vco) != 14 or len(div2_ports) != 5 or len(prog_ports) != 8 or div2_ports[0] != vco[8] \
            or prog_ports[0] != div2_ports[2]:
        raise measure.MeasureError("the analog top's oscillator and dividers are not wired as the twin expects")
    ports = vco[:8] + [div2_ports[1], vco[8], div2_ports[2], prog_ports[5]] + vco[9:]
    twin = (f"{name} {' '.join(ports)} vco_div_twin fc={level:.6e} kv={gain:.6e} kq={curve:.6e} vc={centre:.6f}"
            f" restart={restart:.4e} modulus={MODULUS[ratio]} lat2={div2:.4e} latp={prog:.4e}")
    text = (text.replace(lines["div2_tspc"][0] + "\n", "").replace(lines["div_prog"][0] + "\n", "")
            .replace(lines["vco"][0], twin))
    path = folder / "wimtoc_analog_behavioural.spice"
    path.write_text(text)
    return ("spice/vco.spice", TWINS, str(path))


def settle(corner, cal, ratio, levels, stop, step):
    """The behavioural settling run released as the chip releases, at step or, where
    the solver stalls there, at the transistor runs' step."""
    # The settling deck stalled ("Timestep too small") at a 4 ps limit at tt and at
    # 3 ps at ff, so a stall is run once more at STEP rather than failing.
    for limit in dict.fromkeys((step, STEP)):
        try:
            found = loop_run(corner, "settle", cal, ratio, None, True, stop, levels, limit,
                             extra=("xcore.c1top",))
            return (*found, limit)
        except measure.MeasureError as error:
            if "Timestep too small" not in str(error) or limit == STEP:
                raise
            log = corner.folder / "settle.log"
            if log.exists() and "Timestep too small" in log.read_text():
                log.rename(corner.folder / "settle_stalled.log")


def settled_state(reference, feedback, time, waves):
    """Both filter plates and the phase error at the last reference edge that has a
    phase error, the plates read PUMP_IDLE before it."""
    reference = np.asarray(reference, float)
    errors = measure.phase_errors(reference, feedback)
    known = np.nonzero(~np.isnan(errors))[0]
    if known.size == 0:
        raise measure.MeasureError("no reference edge of the settling run has a phase error")
    at = reference[known[-1]] - PUMP_IDLE
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError("the last reference edge lies outside the saved waves")
    plates = {name: float(np.interp(at, time, waves[wave])) for name, wave in (("vctrl", "vctrl"), ("c1top", "xcore.c1top"))}
    return plates, float(errors[known[-1]])


def displaced(settled):
    """Phase error to start the transistor run at: DISPLACEMENT from settled, towards
    the other side of zero so that the start stays inside the lock window."""
    return settled + (DISPLACEMENT if settled <= 0 else -DISPLACEMENT)


def count_after(reference, feedback, release, cycles):
    """Divider edges within cycles reference periods from the first reference edge after
    release, each window end half a period before a reference edge."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    after = reference[reference >= release]
    if after.size < cycles + 1:
        raise measure.MeasureError(f"{after.size} reference edges after release, {cycles + 1} needed")
    half = np.median(np.diff(after)) / 2
    return int(np.count_nonzero((feedback > after[0] - half) & (feedback <= after[cycles] - half)))


def plate_move(reference, time, wave, release, cycles):
    """Change of a filter plate over cycles reference periods from release, each end
    read PUMP_IDLE before a reference edge, with the pump idle."""
    after = np.asarray(reference, float)
    after = after[after >= release][:cycles + 1]
    if after.size < cycles + 1:
        raise measure.MeasureError(f"{after.size} reference edges after release, {cycles + 1} needed")
    ends = [float(np.interp(edge - PUMP_IDLE, time, wave)) for edge in (after[0], after[-1])]
    return ends[1] - ends[0]


def filter_charge(reference, time, waves, release, cycles, cscale, cwire):
    """Net charge into the filter over cycles reference periods from release, from
    the moves of both plates."""
    moves = {wave: plate_move(reference, time, waves[wave], release, cycles) for wave in ("vctrl", "xcore.c1top")}
    return (C1 * cscale + cwire) * moves["xcore.c1top"] + (C2 * cscale + cwire) * moves["vctrl"]


def transistor_verdict(reference, feedback, charge, displacement, release=RELEASE, cycles=TRANSISTOR_CYCLES,
                       window=LOCK_WINDOW):
    """Figures and verdict of the transistor run: cycles divider edges in cycles
    reference periods, every phase error of those cycles inside +-window, and a net
    filter charge of the sign that removes the displacement (positive where the
    divider was moved late)."""
    edges = count_after(reference, feedback, release, cycles)
    reference = np.asarray(reference, float)
    errors = measure.phase_errors(reference, feedback)[reference >= release][:cycles]
    complete = errors.size == cycles and not np.any(np.isnan(errors))
    worst = float(errors[np.nanargmax(np.abs(errors))]) if complete else math.nan
    inside = complete and abs(worst) <= window
    sign_ok = charge * displacement > 0
    locked = edges == cycles and inside and sign_ok
    return {"edges": edges, "worst_error_ps": worst * 1e12, "inside": int(inside), "sign_ok": int(sign_ok),
            "locked": int(locked)}


def transistor_stop(delay):
    """End of the transistor run, a quarter period after the reference edge that closes
    TRANSISTOR_CYCLES periods from the first reference edge after release."""
    first = delay + math.ceil((RELEASE - delay) * F_REF) / F_REF
    return first + (TRANSISTOR_CYCLES + 0.25) / F_REF


def two_run(corner, args, cal, step):
    """Settling on the behavioural oscillator and dividers, released from the preset as
    the chip releases, then ten reference cycles on transistors started in its settled
    state, the reference displaced from the settled phase."""
    # The oscillator twin takes the shape of its tuning curve from the calibration runs,
    # and its frequency at the preset and its restart latency from the whole transistor
    # core released with the pump off. The oscillator deck alone ran 1 to 2 MHz faster
    # than the core (its quadratic through k = -16, 0, +16 another 2 MHz off at the
    # preset), and at that error the ten transistor cycles drifted out of the lock
    # window. The transistor run has its pump on from the operating point and no clock
    # edge before the first pair, because with the pump enabled at release the filter
    # lost some 2 fC over the first four cycles, where it should have gained as much,
    # and the error grew to 56 ps at tt.
    latencies, latency_seconds, (anchor, anchor_seconds) = latencies_beside(
        corner, cal, args.ratio, lambda: release_open(corner, cal, args.ratio, step=step))
    fit = oscillator_fit(cal, anchor["ring_ghz"] * 1e9)
    levels = behavioural_top(fit, args.ratio, latencies, anchor["restart_ps"] * 1e-12, corner.folder)
    stop = RELEASE + args.ns * 1e-9
    reference, feedback, time, waves, settle_seconds, settle_step = settle(
        corner, cal, args.ratio, levels, stop, args.settle_step_ps * 1e-12)
    blocks = model_blocks(corner, cal)
    timing = {"restart_s": anchor["restart_ps"] * 1e-12, "div2_latency_s": latencies[0],
              "div_prog_latency_s": latencies[1]}
    compared = model_comparison(corner, cal, args.ratio, blocks, timing, anchor["ring_ghz"] * 1e9, reference, feedback)
    verdict = measure.lock_verdict(reference, feedback, RELEASE, LOCK_WINDOW)
    plates, settled = settled_state(reference, feedback, time, waves)
    settle_initial = initial_error(reference, feedback)

    aim = displaced(settled)
    delay, open_seconds, ring = open_run(corner, cal, args.ratio, aim, plates, step)
    stop = transistor_stop(delay)
    reference, feedback, time, waves, seconds = loop_run(corner, "transistor", cal, args.ratio, delay, True, stop,
                                                         step=step, held=plates, extra=("xcore.c1top",))
    left = held_left(time, waves["vctrl"], plates["vctrl"])
    initial = initial_error(reference, feedback)
    displacement = starting_displacement(initial, settled)
    charge = filter_charge(reference, time, waves, RELEASE, TRANSISTOR_CYCLES, corner.cscale, corner.cwire)
    checks = transistor_verdict(reference, feedback, charge, displacement)
    fitted = fitted_frequency(fit, plates["vctrl"])
    figures = {"div2_latency_ps": latencies[0] * 1e12, "div_prog_latency_ps": latencies[1] * 1e12,
               "restart_ps": anchor["restart_ps"], "first_pair_error_ps": anchor["first_pair_error_ps"],
               "release_offset_ps": anchor["release_offset_ps"],
               "twin_anchor_offset_mhz": (anchor["ring_ghz"] * 1e9 - cal["f_preset"]) / 1e6,
               "anchor_open_cpu_s": anchor_seconds, "latency_cpu_s": latency_seconds,
               "settle_initial_error_ps": settle_initial * 1e12,
               "settle_phase_error_ps": verdict["final_ps"], "settle_ns": verdict["settle_ns"],
               "settle_vctrl": plates["vctrl"], "settle_c1top": plates["c1top"], "settle_end_error_ps": settled * 1e12,
               "settle_locked": verdict["locked"], "settle_step_ps": settle_step * 1e12,
               "settle_cpu_s": settle_seconds,
               "transistor_held_left_mv": left * 1e3, "transistor_start_error_mhz": (ring - fitted) / 1e6,
               "transistor_start_ghz": ring / 1e9, "transistor_aim_ps": aim * 1e12,
               "transistor_initial_error_ps": initial * 1e12, "transistor_displacement_ps": displacement * 1e12,
               "transistor_edges": checks["edges"],
               "transistor_worst_error_ps": checks["worst_error_ps"], "transistor_inside": checks["inside"],
               "transistor_charge_fc": charge * 1e15, "transistor_sign_ok": checks["sign_ok"],
               "transistor_open_cpu_s": open_seconds, "transistor_cpu_s": seconds}
    figures.update(compared)
    held = model_held_comparison(corner, cal, args.ratio, blocks, timing, plates, ring, delay, reference, feedback)
    figures.update(held)
    # The row's figure is the larger of the model's two comparisons: on the settling
    # run's phase step, and on the transistor run, whose ring and dividers are the chip's
    figures["model_settle_error_pct"] = figures["model_error_pct"]
    figures["model_error_pct"] = max(figures["model_settle_error_pct"], held["model_held_error_pct"])
    figures["locked"] = int(verdict["locked"] and checks["locked"])
    return figures


# ---------------------------------------------------------------- full loop

def full(corner, args, cal, step):
    """The whole transistor loop released from the preset as the chip releases."""
    stop = RELEASE + args.ns * 1e-9
    latencies, _ = divider_latencies(corner, cal, args.ratio)
    reference, feedback, time, waves, seconds = loop_run(corner, "loop", cal, args.ratio, None, True, stop, step=step,
                                                         extra=("vco_en", "xcore.vco_out"))
    blocks = model_blocks(corner, cal)
    left = held_left(time, waves["vctrl"], cal["v_preset"])
    release = restart_figures(reference, feedback, time, waves["vco_en"], waves["xcore.vco_out"], corner.vdd / 2,
                              until_e1=True)
    timing = {"restart_s": release["restart_ps"] * 1e-12, "div2_latency_s": latencies[0],
              "div_prog_latency_s": latencies[1]}
    compared = model_comparison(corner, cal, args.ratio, blocks, timing, release["ring_ghz"] * 1e9, reference, feedback)
    verdict = measure.lock_verdict(reference, feedback, RELEASE, LOCK_WINDOW)
    return {"preset_left_mv": left * 1e3, **release, "div2_latency_ps": latencies[0] * 1e12,
            "div_prog_latency_ps": latencies[1] * 1e12, "phase_error_ps": verdict["final_ps"],
            "settle_ns": verdict["settle_ns"], "settle_fine_ns": verdict["settle_fine_ns"], "cpu_s": seconds,
            **compared, "locked": verdict["locked"]}


# ---------------------------------------------------------------- release alone

def release_only(corner, args, cal, step):
    """The core released from the preset with the pump off, for the restart latency and
    the first-pair error at any ratio."""
    figures, seconds = release_open(corner, cal, args.ratio, step=step)
    return {**figures, "release_cpu_s": seconds}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=8, choices=sorted(MODULUS))
    parser.add_argument("--ns", type=float, help="closed run after release (300 ns, or 250 ns for two-run)")
    parser.add_argument("--form", choices=("full", "two-run", "release"), default="full")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--settle-step-ps", type=float, default=SETTLE_STEP * 1e12)
    args = parser.parse_args()
    # The lock verdict counts edges over the last two 16-cycle windows (128 ns) and
    # reads the phase error over the last one. Before the phase-aligned release and
    # the controller's codes, a preset 10 MHz off at ss pulled in through R1 C1 for
    # some 150 ns, and 200 ns after release left the settling run outside the window.
    # In the CI run of commit bea8be2 the settling runs entered the window 46, 82 and
    # 66 ns after release at tt, ss and ff, and the mean error of the last 16 cycles
    # was -3.2, -16.0 and -0.9 ps at 250 ns against -2.0, -10.9 and +0.1 ps at 300 ns
    # (the lock verdict on that run's waves cut at each time). The two-run form's
    # settling run lasts 250 ns, which keeps the loop bench inside CI's time; the full
    # form runs 300 ns.
    if args.ns is None:
        args.ns = 250.0 if args.form == "two-run" else 300.0
    corner = run.Corner()
    step = args.step_ps * 1e-12

    cal = calibrate(corner, args.ratio)
    calibration_seconds = sum(run.CPU_SECONDS)
    figures = {"full": full, "two-run": two_run, "release": release_only}[args.form](corner, args, cal, step)
    figures["calibration_cpu_s"] = calibration_seconds
    figures["cpu_bench_s"] = sum(run.CPU_SECONDS) + figures.get("latency_cpu_s", 0.0)
    figures["peak_mb"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    (corner.folder / "loop.json").write_text(json.dumps(cal | figures, indent=1))

    print(f"band = {cal['band']}")
    print(f"trim = {cal['trim']}")
    print(f"k = {cal['k']}")
    print(f"trim_count_difference = {cal['difference']}")
    print(f"f_vc_ghz = {cal['f_vc'] / 1e9:.4f}")
    print(f"f_preset_ghz = {cal['f_preset'] / 1e9:.4f}")
    print(f"preset_error_mhz = {(cal['f_preset'] - args.ratio * F_REF) / 1e6:.2f}")
    print(f"preset_ns = {RELEASE * 1e9:.0f}")
    for name, value in figures.items():
        print(f"{name} = {value:.{0 if isinstance(value, int) else 3}f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, calibration.CalibrationError) as error:
        sys.exit(f"loop: {error}")
