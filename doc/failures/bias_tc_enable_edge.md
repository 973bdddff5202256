# bias_tc: transient stopped on a fast bias_en edge

## Failure

The bias deck stopped with "Timestep too small" at the falling edge of bias_en when that edge took 1 ns (trouble with node xbias.apa1, `signoff sim signoff/wimtoc.toml bias --corner tt`). Gear integration did not help.

## Cause

When bias_en falls, core A's 4 x 20 nm PMOS diode stack is switched off from both ends at once and its inner nodes are left with only their wire load while the start-up node swings. The solver could not follow that step. The cell is not shown to misbehave, since the same deck with 10 ns edges turns off to 0.06 nA and restarts to 7.37 uA.

## Fix

The bias deck drives bias_en with 10 ns edges. A deck that switches bias_en faster must be expected to hit the same time-step stop.
