#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# out_buf.py: ck_out pulse widths with oe toggled at many phases
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

from wimtoc import circuit, measure, run

# 6.5 GHz lies above band 15's top, 6.02 GHz measured at tt, rscale 0.85 and 0 C and
# 6.45 GHz in the frequency plan.
FREQUENCIES    = {"4g": 4.0e9, "6p5g": 6.5e9}
PHASES         = 48
COPIES_PER_RUN = 12
SOURCE_OHMS    = 200
EDGE_S         = 15e-12
LOAD           = "50f"
SETTLE_S       = 0.5e-9
OE_RISE_S      = 1.0e-9
OE_FALL_S      = 2.6e-9
SUPPLY_FROM_S  = 1.5e-9
SUPPLY_SPAN_S  = 1.0e-9
STOP_S         = 4.0e-9
STEP_S         = 0.5e-12
RUNT_FRACTION  = 0.8

# Standby entry and wake on the transistor oscillator at band 4, vctrl 0.35 V.
STANDBY_BAND     = 4
STANDBY_VCTRL    = 0.35
VCTRL_OHMS       = 1000
PIN_EDGE_S       = 20e-12
REF_PERIOD_S     = 4e-9
REF_EDGE_S       = 50e-12
RESET_END_S      = 0.2e-9
STANDBY_AT_S     = 3.7e-9
WAKE_AT_S        = 7.7e-9
REF_FIRST_S      = 0.0
STANDBY_STOP_S   = 11.5e-9
STANDBY_STEP_S   = 2e-12
STANDBY_RUNT     = 0.4
STOP_GAP         = 1.5
STANDBY_AIDS     = ("", ".option rshunt=1e10", ".option rshunt=1e9")


# ---------------------------------------------------------------- pulse widths

def crossings(times, values, threshold):
    """(time, rising) for every crossing of threshold, linearly interpolated.

    Raises ValueError on malformed input.
    """
    if len(times) != len(values):
        raise ValueError("time and value lists differ in length")
    if len(times) < 2:
        raise ValueError("waveform has fewer than two points")
    for t, v in zip(times, values):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise ValueError("waveform holds a value that is not finite")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("time does not increase")

    found = []
    above = values[0] > threshold
    for i in range(1, len(times)):
        now = values[i] > threshold
        if now != above:
            t0, t1 = times[i - 1], times[i]
            v0, v1 = values[i - 1], values[i]
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), now))
            above = now
    return found


def pulse_widths(times, values, threshold):
    """Return (level, width) for every complete pulse, level 1 high and 0 low.

    The stretches before the first and after the last threshold crossing are
    not pulses and are left out.
    """
    found = crossings(times, values, threshold)
    return [(1 if rising else 0, t_next - t) for (t, rising), (t_next, _) in zip(found, found[1:])]


# ---------------------------------------------------------------- deck

def write_deck(corner, name, frequency, first_phase, count):
    period = 1.0 / frequency
    width = period / 2 - EDGE_S
    # supply window of whole clock periods
    supply_to = SUPPLY_FROM_S + round(SUPPLY_SPAN_S * frequency) * period
    lines = [f"vclk clk 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {width:g} {period:g})"]
    for k in range(count):
        phase = (first_phase + k) * period / PHASES
        rise, fall = OE_RISE_S + phase, OE_FALL_S + phase
        lines += [
            "",
            f"vdd{k} vdd{k} 0 {{vdd}}",
            f"rclk{k} clk vco{k} {SOURCE_OHMS}",
            f"voe{k} oe_src{k} 0 pwl(0 0 {rise:g} 0 {rise + EDGE_S:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE_S:g} 0)",
            f"roe{k} oe_src{k} oe{k} {SOURCE_OHMS}",
            f"xbuf{k} vco{k} oe{k} vdd{k} ck{k} vdd{k} 0 out_buf",
            f"cload{k} ck{k} 0 {LOAD}",
        ]
    probes = " ".join(["v(vco0)"] + [f"v(ck{k})" for k in range(count)])
    lines += [
        "",
        ".control",
        f"save {probes} i(vdd0)",
        # The flops have no DC path while vco_out is held, so the run starts from zero without an operating point.
        f"tran {STEP_S:g} {STOP_S:g} uic",
        f"meas tran supply_avg avg i(vdd0) from={SUPPLY_FROM_S:g} to={supply_to:g}",
        "print supply_avg",
        f"wrdata {name}.txt {probes}",
        "let endtime = time[length(time)-1]",
        "echo ENDTIME = $&endtime",
        ".endc",
    ]
    title = f"out_buf at {frequency / 1e9:g} GHz, phases {first_phase} to {first_phase + count - 1}"
    return run.deck(corner, title, "\n".join(lines), levels=())


# ---------------------------------------------------------------- waveforms

def read_run(path, copies):
    """Time, the clock and each copy's ck_out from one run's wrdata file, from SETTLE_S on.

    The flops power up in any state, so ck_out is judged only after oe has been low for
    two cycles or more.
    """
    time, waves = measure.read_wrdata(path, copies + 1)
    if time[-1] < 0.999 * STOP_S:
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, before {STOP_S:g} s")
    keep = time >= SETTLE_S
    return time[keep], [wave[keep] for wave in waves]


def supply_current(log, name):
    found = re.findall(r"^supply_avg\s*=\s*(\S+)", log, re.M)
    if not found:
        raise measure.MeasureError(f"the supply measure failed in {name}")
    return float(found[-1])


# ---------------------------------------------------------------- standby

def edge_times(times, values, threshold):
    """(rising, falling) crossing times of values through threshold."""
    found = crossings(times, values, threshold)
    return [t for t, rising in found if rising], [t for t, rising in found if not rising]


def ring_period(rising):
    """Median time between rising ring edges."""
    if len(rising) < 3:
        raise ValueError(f"{len(rising)} rising ring edges, 3 needed for a period")
    gaps = sorted(b - a for a, b in zip(rising, rising[1:]))
    return gaps[len(gaps) // 2]


def ring_stops(times, ring, threshold, period):
    """(start, end) of every stretch in which the ring made no edge for STOP_GAP periods,
    the run's start and end included. start is the last ring edge before the stretch."""
    rising, falling = edge_times(times, ring, threshold)
    edges = sorted(rising + falling)
    bounds = [times[0]] + edges + [times[-1]]
    return [(a, b) for a, b in zip(bounds, bounds[1:]) if b - a > STOP_GAP * period]


def open_stops(times, gate, threshold, stops, period):
    """Ring stops during which the gate was open, from half a period before the ring's
    last edge to its next edge."""
    count = 0
    for start, end in stops:
        window = [v for t, v in zip(times, gate) if start - period / 2 <= t <= end]
        if window and max(window) > threshold:
            count += 1
    return count


def stop_cycles(ring_rising, requests, stops):
    """Rising ring edges from each standby request to the stop that follows it."""
    counts = []
    for request in requests:
        after = [start for start, _ in stops if start > request]
        if not after:
            raise ValueError(f"the ring did not stop after the standby request at {request:g} s")
        counts.append(sum(1 for t in ring_rising if request < t <= after[0]))
    return counts


def restart_delays(ring_rising, enables):
    """Time from each rising vco_en to the ring's next rising edge."""
    delays = []
    for enable in enables:
        after = [t for t in ring_rising if t > enable]
        if not after:
            raise ValueError(f"the ring did not restart after vco_en rose at {enable:g} s")
        delays.append(after[0] - enable)
    return delays


def standby_lines(reference):
    """Oscillator, divider, two out_buf copies (oe pin high and low) and the standby logic
    of the VCO domain in kit cells. With reference, standby is taken on a 250 MHz ref_clk;
    without, the pin drives the VCO domain and the reference source is flat."""
    pins = {"rst_n": f"pwl(0 0 {RESET_END_S:g} 0 {RESET_END_S + PIN_EDGE_S:g} {{vdd}})",
            "stby": f"pwl(0 0 {STANDBY_AT_S:g} 0 {STANDBY_AT_S + PIN_EDGE_S:g} {{vdd}} "
                    f"{WAKE_AT_S:g} {{vdd}} {WAKE_AT_S + PIN_EDGE_S:g} 0)",
            "oe_high": "{vdd}",
            "oe_low": "0"}
    if reference:
        high = REF_PERIOD_S / 2 - REF_EDGE_S
        pins["ref_clk"] = f"pulse(0 {{vdd}} {REF_FIRST_S:g} {REF_EDGE_S:g} {REF_EDGE_S:g} {high:g} {REF_PERIOD_S:g})"
        standby = "xsync    0 vdd ref_clk stby rst_n vdd run_req DFFASRHQNx1_ASAP7_75t_L"
    else:
        pins["ref_clk"] = "0"
        standby = "xsync    0 vdd stby run_req INVx1_ASAP7_75t_L"
    lines = []
    for pin, source in pins.items():
        lines += [f"v{pin:<8} {pin}_src 0 {source}",
                  f"r{pin:<8} {pin}_src {pin}_pad {SOURCE_OHMS}",
                  f"x{pin}_in1 0 vdd {pin}_pad {pin}_b INVx1_ASAP7_75t_L",
                  f"x{pin}_in2 0 vdd {pin}_b {pin} INVx1_ASAP7_75t_L"]

    return "\n".join(lines) + f"""

* rst_n sets the stopped state, so the operating point has the ring stopped and every
* flip-flop defined
{standby}
xgo      0 vdd run_req rst_n go AND2x2_ASAP7_75t_L
xgob     0 vdd go go_b INVx1_ASAP7_75t_L

* vco_en falls on the third d2 edge after go falls and rises with go
xstop1   0 vdd d2 vdd go_b rst_n stop1_b DFFASRHQNx1_ASAP7_75t_L
xstop2   0 vdd d2 stop1_b rst_n go_b stop2_b DFFASRHQNx1_ASAP7_75t_L
xstop3   0 vdd d2 stop2_b go_b rst_n vco_en_q DFFASRHQNx1_ASAP7_75t_L
xen1     0 vdd vco_en_q vco_en_b INVx1_ASAP7_75t_L
xen2     0 vdd vco_en_b vco_en INVx4_ASAP7_75t_L

* oe falls with go and rises on the second d2 edge after it
xwake1   0 vdd d2 vdd go vdd wake1_b DFFASRHQNx1_ASAP7_75t_L
xwake2   0 vdd d2 wake1_b vdd go awake DFFASRHQNx1_ASAP7_75t_L
xoeh     0 vdd awake oe_high oe_int_high AND2x2_ASAP7_75t_L
xoel     0 vdd awake oe_low oe_int_low AND2x2_ASAP7_75t_L

vdd      vdd 0 {{vdd}}
vtune    tune_en 0 {{vdd}}
vctrl    vctrl_src 0 {STANDBY_VCTRL}
rctrl    vctrl_src vctrl {VCTRL_OHMS}
{circuit.bits("band", STANDBY_BAND, 4)}
{circuit.bias_core()}
xdac     band0 band1 band2 band3 tune_en 0 nbias itune vdd 0 band_dac
xgm      vctrl tune_en itune vdd 0 vco_gm
xring    itune vco_en vco_out vdd 0 ring5
xdiv2    vco_out vco_en d2 vdd 0 div2_tspc

* One ring drives both copies, a heavier load on vco_out than the chip's single out_buf.
xouthigh vco_out oe_int_high vco_en ck_high vdd 0 out_buf
xoutlow  vco_out oe_int_low vco_en ck_low vdd 0 out_buf
cloadh   ck_high 0 {{50f*cscale}}
cloadl   ck_low 0 {{50f*cscale}}
"""


STANDBY_SIGNALS = ["vco_out", "ck_high", "ck_low", "xouthigh.en", "xoutlow.en", "vco_en", "go"]


def standby_case(corner, label, reference):
    """Figures of one standby deck: runts, oe-low edges, open stops, stop cycles, restarts."""
    name = f"standby_{label}"
    data = corner.folder / f"{name}.txt"
    text = standby_lines(reference) + f"\n{circuit.KIT_SOLVER}\n" + circuit.transient(STANDBY_STOP_S, STANDBY_STEP_S, STANDBY_SIGNALS, data.name)

    def start_held():
        _, waves = measure.read_wrdata(data, len(STANDBY_SIGNALS))
        high = [signal for signal, wave in zip(STANDBY_SIGNALS, waves) if wave[0] > corner.vdd / 2]
        return f"{', '.join(high)} high at the start" if high else None

    # The kit flip-flops leave the operating point to chance at ff (failure note
    # "out_buf: no operating point for the standby case"), so a failed one is repeated
    # with a shunt of 1 to 10 Gohm on every node.
    run.ngspice_with_aids(corner, name, lambda aid: run.deck(corner, f"out_buf standby, {label}", f"{aid}\n{text}", levels=()),
                          STANDBY_AIDS, STANDBY_STOP_S, start_held)
    time, waves = measure.read_wrdata(data, len(STANDBY_SIGNALS))
    if time[-1] < 0.999 * STANDBY_STOP_S:
        raise measure.MeasureError(f"{name} ends at {time[-1]:g} s, before {STANDBY_STOP_S:g} s")
    return judge_standby(list(time), [list(wave) for wave in waves], corner.vdd / 2)


def judge_standby(time, waves, threshold):
    """Figures of one standby run from the waves of STANDBY_SIGNALS, in that order."""
    ring, ck_high, ck_low, en_high, en_low, vco_en, go = waves
    ring_rising, _ = edge_times(time, ring, threshold)
    period = ring_period(ring_rising)
    stops = ring_stops(time, ring, threshold, period)

    go_rising, go_falling = edge_times(time, go, threshold)
    enable_rising, _ = edge_times(time, vco_en, threshold)
    if not go_falling or not enable_rising:
        raise ValueError("the run holds no standby entry or no ring start")

    high_pulses = pulse_widths(time, ck_high, threshold)
    wakes = [t for t in go_rising if t > go_falling[0]]
    if not wakes or not any(level for level, _ in pulse_widths(
            [t for t in time if t > wakes[0]], [v for t, v in zip(time, ck_high) if t > wakes[0]], threshold)):
        raise ValueError("ck_out with the oe pin high made no pulse after the wake")

    low_rising, low_falling = edge_times(time, ck_low, threshold)
    widths = [width for _, width in high_pulses + pulse_widths(time, ck_low, threshold)]
    return {
        "period": period,
        "least_pulse": min(widths),
        "runts": sum(1 for width in widths if width < STANDBY_RUNT * period),
        "edges_oe_low": len(low_rising) + len(low_falling) + (1 if ck_low[0] > threshold else 0),
        "open_stops": max(open_stops(time, en_high, threshold, stops, period),
                          open_stops(time, en_low, threshold, stops, period)),
        "stop_cycles": max(stop_cycles(ring_rising, go_falling, stops)),
        "restart": max(restart_delays(ring_rising, enable_rising)),
    }


def standby(corner):
    results = [standby_case(corner, "ref_running", True), standby_case(corner, "ref_stopped", False)]
    print(f"f_standby_ghz = {1e-9 / max(result['period'] for result in results):.4f}")
    print(f"standby_least_pulse_ps = {min(result['least_pulse'] for result in results) * 1e12:.1f}")
    print(f"standby_runts = {sum(result['runts'] for result in results)}")
    print(f"standby_edges_oe_low = {sum(result['edges_oe_low'] for result in results)}")
    print(f"standby_open_stops = {sum(result['open_stops'] for result in results)}")
    print(f"stop_cycles = {max(result['stop_cycles'] for result in results)}")
    print(f"restart_ps = {max(result['restart'] for result in results) * 1e12:.0f}")


# ---------------------------------------------------------------- run

def sweep(corner, label, frequency):
    threshold = corner.vdd / 2
    widths, half_periods, supplies = [], [], []
    for first in range(0, PHASES, COPIES_PER_RUN):
        count = min(COPIES_PER_RUN, PHASES - first)
        name = f"out_buf_{label}_{first:02d}"
        log, _ = run.ngspice(corner, name, write_deck(corner, name, frequency, first, count), STOP_S)
        supplies.append(supply_current(log, name))
        time, waves = read_run(corner.folder / f"{name}.txt", count)

        clock = pulse_widths(time, waves[0], threshold)
        half_periods += [width for _, width in clock[2:]]
        for copy, wave in enumerate(waves[1:]):
            pulses = pulse_widths(time, wave, threshold)
            if not pulses:
                raise measure.MeasureError(f"ck_out of copy {copy} never toggled in {name}")
            widths += [width for _, width in pulses]

    half_period = sum(half_periods) / len(half_periods)
    runts = [width for width in widths if width < RUNT_FRACTION * half_period]
    print(f"pulses_{label} = {len(widths)}")
    print(f"half_period_{label}_ps = {half_period * 1e12:.2f}")
    print(f"min_pulse_{label}_ps = {min(widths) * 1e12:.2f}")
    print(f"max_pulse_{label}_ps = {max(widths) * 1e12:.2f}")
    print(f"runt_pulses_{label} = {len(runts)}")
    print(f"power_{label}_mw = {-sum(supplies) / len(supplies) * corner.vdd * 1e3:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--part", choices=("all", "sweep", "standby"), default="all")
    part = parser.parse_args().part
    corner = run.Corner()
    if part in ("all", "sweep"):
        print(f"phases = {PHASES}")
        for label, frequency in FREQUENCIES.items():
            sweep(corner, label, frequency)
    if part in ("all", "standby"):
        before = sum(run.CPU_SECONDS)
        standby(corner)
        print(f"standby_cpu_s = {sum(run.CPU_SECONDS) - before:.1f}")
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"out_buf: {error}")
