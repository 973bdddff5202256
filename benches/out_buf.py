#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# out_buf.py: ck_out pulse widths with oe toggled at many phases
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

FREQUENCY      = 4.0e9
PHASES         = 48
COPIES_PER_RUN = 12
SOURCE_OHMS    = 200
EDGE_S         = 15e-12
LOAD           = "50f"
SETTLE_S       = 0.5e-9
OE_RISE_S      = 1.0e-9
OE_FALL_S      = 2.6e-9
STOP_S         = 4.0e-9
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

def write_deck(path, first_phase, count):
    period = 1.0 / FREQUENCY
    width = period / 2 - EDGE_S
    lines = [
        "* out_buf phases %d to %d" % (first_phase, first_phase + count - 1),
        ".include %s" % os.environ["SIGNOFF_HEADER"],
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
        "",
        "vclk clk 0 pulse(0 {vdd} 0 %g %g %g %g)" % (EDGE_S, EDGE_S, width, period),
    ]
    for k in range(count):
        phase = (first_phase + k) * period / PHASES
        rise, fall = OE_RISE_S + phase, OE_FALL_S + phase
        lines += [
            "",
            "vdd%d vdd%d 0 {vdd}" % (k, k),
            "rclk%d clk vco%d %d" % (k, k, SOURCE_OHMS),
            "voe%d oe_src%d 0 pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)"
            % (k, k, rise, rise + EDGE_S, fall, fall + EDGE_S),
            "roe%d oe_src%d oe%d %d" % (k, k, k, SOURCE_OHMS),
            "xbuf%d vco%d oe%d ck%d vdd%d 0 out_buf" % (k, k, k, k, k),
            "cload%d ck%d 0 %s" % (k, k, LOAD),
        ]
    probes = " ".join(["v(vco0)"] + ["v(ck%d)" % k for k in range(count)])
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "save %s i(vdd0)" % probes,
        # The flops have no DC path while vco_out is held, so the run starts from zero without an operating point.
        "tran 0.5p %g uic" % STOP_S,
        "meas tran supply_avg avg i(vdd0) from=%g to=%g" % (OE_RISE_S + 0.5e-9, OE_RISE_S + 1.5e-9),
        "print supply_avg",
        "wrdata waves.txt %s" % probes,
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_waves(path, columns):
    times, traces = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != columns + 1:
                continue
            try:
                numbers = [float(f) for f in fields]
            except ValueError:
                continue
            if times and numbers[0] <= times[-1]:
                continue
            times.append(numbers[0])
            for trace, number in zip(traces, numbers[1:]):
                trace.append(number)
    return times, traces


# ---------------------------------------------------------------- run

def simulate(directory, first_phase, count):
    deck = os.path.join(directory, "out_buf_%02d.sp" % first_phase)
    log = deck[:-3] + ".log"
    write_deck(deck, first_phase, count)
    waves = os.path.join(directory, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    # ngspice can abort a transient and still exit 0, so the log and the last time point are checked too.
    lowered = text.lower()
    if result.returncode != 0 or "timestep too small" in lowered or "solution failed" in lowered:
        raise RuntimeError("ngspice failed on %s, see %s" % (deck, log))
    times, traces = read_waves(waves, count + 1)
    if not times or times[-1] < 0.999 * STOP_S:
        raise RuntimeError("transient in %s stopped early" % deck)
    supply = None
    for line in text.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[0] == "supply_avg" and fields[1] == "=":
            supply = float(fields[2])
    if supply is None:
        raise RuntimeError("supply measure failed in %s" % deck)
    os.rename(waves, deck[:-3] + ".txt")
    return times, traces, supply


def main():
    directory = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = vdd / 2

    widths, half_periods, supplies = [], [], []
    for first in range(0, PHASES, COPIES_PER_RUN):
        count = min(COPIES_PER_RUN, PHASES - first)
        times, traces, supply = simulate(directory, first, count)
        supplies.append(supply)

        # The flops power up in any state, so ck_out is judged only after oe has been low for two cycles.
        start = next(i for i, t in enumerate(times) if t >= SETTLE_S)
        times = times[start:]
        traces = [trace[start:] for trace in traces]
        clock = pulse_widths(times, traces[0], threshold)
        half_periods += [w for _, w in clock[2:]]
        for trace in traces[1:]:
            pulses = pulse_widths(times, trace, threshold)
            if not pulses:
                raise RuntimeError("ck_out never toggled in run %d" % first)
            widths += [w for _, w in pulses]

    half_period = sum(half_periods) / len(half_periods)
    runts = [w for w in widths if w < RUNT_FRACTION * half_period]
    print("phases = %d" % PHASES)
    print("pulses = %d" % len(widths))
    print("half_period_ps = %.2f" % (half_period * 1e12))
    print("min_pulse_ps = %.2f" % (min(widths) * 1e12))
    print("max_pulse_ps = %.2f" % (max(widths) * 1e12))
    print("runt_pulses = %d" % len(runts))
    print("power_mw = %.4f" % (-sum(supplies) / len(supplies) * vdd * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print("out_buf: %s" % error, file=sys.stderr)
        sys.exit(1)
