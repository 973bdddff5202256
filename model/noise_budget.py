#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py: random jitter of the clock multiplier from its phase noise
# ----------------------------------------------------------------------------
#
# First entry: the ring's jitter estimated from a figure of merit, before the ISF
# bench gives the ring's own phase noise. This is an estimate by formula, not a
# simulation of noise.
#
#   L(df)    = FoM - 10 log10(P / 1 mW) + 20 log10(f0 / df)      ring phase noise, 1/f^2 region
#   |H(df)|^2 = df^2 / (df^2 + fc^2)                              loop's first-order high-pass on the ring
#   sigma^2  = 2 integral from f1 to f2 of L(df) |H(df)|^2 ddf    phase variance, both sidebands
#            = 2 L(1 Hz) / fc (atan(f2 / fc) - atan(f1 / fc))     with L(df) = L(1 Hz) / df^2
#   jitter   = sigma / (2 pi f0)

import argparse
import math

F_OUT   = 4.0e9      # the jitter row's output frequency
F_LOOP  = 8.0e6      # loop bandwidth at N = 16 seen by the ring, first order
F_LOW   = 10e3       # integration band of the jitter row
F_HIGH  = 100e6


def ring_phase_noise(fom_dbc, power_mw, f0, offset):
    """L(offset) in dBc/Hz of a ring of figure of merit fom_dbc at power_mw and f0."""
    if not (power_mw > 0 and f0 > 0 and offset > 0):
        raise ValueError("power, carrier and offset must be positive")
    return fom_dbc - 10 * math.log10(power_mw) + 20 * math.log10(f0 / offset)


def ring_jitter(fom_dbc, power_mw, f0=F_OUT, corner=F_LOOP, low=F_LOW, high=F_HIGH):
    """RMS jitter in s of the ring's 1/f^2 noise through the loop's high-pass."""
    if not 0 < low < high or not corner > 0:
        raise ValueError("the band must rise from a positive lower end, with a positive corner")
    at_1hz = 10 ** (ring_phase_noise(fom_dbc, power_mw, f0, 1.0) / 10)
    variance = 2 * at_1hz / corner * (math.atan(high / corner) - math.atan(low / corner))
    return math.sqrt(variance) / (2 * math.pi * f0)


def main():
    parser = argparse.ArgumentParser(description="ring jitter by the figure-of-merit formula (an estimate)")
    parser.add_argument("power_mw", type=float, help="the ring's power at 4.0 GHz")
    parser.add_argument("--fom", type=float, nargs="+", default=[-155.0, -160.0])
    args = parser.parse_args()
    for fom in args.fom:
        print(f"FoM {fom:.0f} dBc/Hz: L(1 MHz) = {ring_phase_noise(fom, args.power_mw, F_OUT, 1e6):.1f} dBc/Hz, "
              f"ring jitter = {ring_jitter(fom, args.power_mw) * 1e12:.2f} ps (estimate)")


if __name__ == "__main__":
    main()
