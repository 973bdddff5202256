#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# out_buf.py: ck_out pulse widths with oe toggled at many phases
# ----------------------------------------------------------------------------

import math
import re
import sys

from wimtoc import measure, run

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


# ---------------------------------------------------------------- pulse widths

def pulse_widths(times, values, threshold):
    """Return (level, width) for every complete pulse, level 1 high and 0 low.

    The stretches before the first and after the last threshold crossing are
    not pulses and are left out. Raises ValueError on malformed input.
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

    crossings = []
    above = values[0] > threshold
    for i in range(1, len(times)):
        now = values[i] > threshold
        if now != above:
            t0, t1 = times[i - 1], times[i]
            v0, v1 = values[i - 1], values[i]
            crossings.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), now))
            above = now
    return [(1 if rising else 0, t_next - t)
            for (t, rising), (t_next, _) in zip(crossings, crossings[1:])]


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
            f"xbuf{k} vco{k} oe{k} ck{k} vdd{k} 0 out_buf",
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
    corner = run.Corner()
    print(f"phases = {PHASES}")
    for label, frequency in FREQUENCIES.items():
        sweep(corner, label, frequency)
    print(f"cpu_s = {sum(run.CPU_SECONDS):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"out_buf: {error}")
