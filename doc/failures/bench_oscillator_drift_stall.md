# Oscillator benches: a drift run stalled at a band step

## Failure

In the clean-clone CI run of commit 7e1007a the drift bench failed at ff, at every
resistor TC: its 25 C run stopped with "Timestep too small" at 17.6 ns, at a vctrl and
band step, on the node vvctrl#branch. The same deck had run on the cells before the
release change (out_buf's clear on vco_en, div2_tspc's third output inverter), so the
stall follows the small change of the circuit, not a fault of one net.

## Cause

Trap integration at the 2 ps limit meets the kit cells' nets at a breakpoint, as in the
note "Oscillator benches: trap integration lost the bias at a longer step". Which run
stalls moves with the last digits of the circuit.

## Fix

An oscillator run that stalls is repeated at three quarters of its step and then with
gear, and the stalled log is kept as NAME_stalled_K.log (unit tests in
tests/test_oscillator.py). A run that passes first is unchanged, so the bands and the
other points keep their figures. The drift bench at ff on the fix
(`signoff sim signoff/wimtoc.toml drift --corner ff`) repeated the 25 C run at 1.5 ps at
each TC and gave 2.516 %, 14.40 % and 8.90 %, as before the release change, at 652 to
663 s of CPU a point against 343 to 352 s.
