# Oscillator benches: trap integration lost the bias at a longer step

## 1 Failure

With the maximum step set from the period (50 steps a cycle, 5.9 ps at 3.1 GHz), the vco_gain run at tt stopped at 109 ps on "Timestep too small" at the node pbias, and at 5 ps it stopped at 10 ns on the same node. On the rebuilt cells a 4 ps limit stopped on the bias node xvco.xbias.apa1 at 2.6 ns, and gear at 4 ps stopped there too.

## 2 Cause

Trap integration rings on the high-impedance bias nodes when the steps grow across the ring's edges. At 50 steps a cycle the period of one window also scattered by 0.3 %, which is as large as the fidelity asked of the bands.

## 3 Fix

The oscillator runs keep trap with a 2 ps limit, and the rule of steps a cycle (64) only binds above 7.8 GHz. On the rebuilt cells a 3 ps limit ran slower than 2 ps (14 s against 9 s for one 3.9 ns run), because more steps were rejected.
