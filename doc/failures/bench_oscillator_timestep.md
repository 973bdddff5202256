# Oscillator benches: trap integration lost the bias at a longer step

## 1 Failure

With the maximum step set from the period (50 steps a cycle, 5.9 ps at 3.1 GHz), the vco_gain run at tt stopped at 109 ps on "Timestep too small" at the node pbias, and at 5 ps it stopped at 10 ns on the same node. On the rebuilt cells a 4 ps limit stopped on the bias node xvco.xbias.apa1 at 2.6 ns, and gear at 4 ps stopped there too.

## 2 Cause

Trap integration rings on the high-impedance bias nodes when the steps grow across the ring's edges. At 50 steps a cycle the period of one window also scattered by 0.3 %, which is as large as the fidelity asked of the bands.

## 3 Fix

The oscillator runs keep trap with a 2 ps limit, and the rule of steps a cycle (64) only binds above 7.8 GHz. On the rebuilt cells a 3 ps limit ran slower than 2 ps (14 s against 9 s for one 3.9 ns run), because more steps were rejected.

## 4 Longer steps to cut the run cost

A run's CPU follows its number of steps, so longer steps were tried again on the bands deck at tt (rscale 0.85, 100 C). Limits of 6, 8 and 12 ps stopped at 0.84 ns, at the ring's first edge, on "Timestep too small" at apa1 with trap, and at en_b with gear. A larger itl4, vntol, abstol, rshunt, xmu or trtol changed nothing. A 4 ps limit ran at tt but stopped at 0.61 ns on itune on the top bands at ff, rscale 0.85, 0 C. On the four bands points at tt it cut the CPU by 13 to 33 %, but the single-period settle check read up to 2871 of its 3000 ppm and the top bands moved 0.1 %. The 2 ps limit was kept.

## 5 A 3 ps limit on the core with the filtered band DAC

On the core with band_dac's gate filter and unit legs, the bands bench ran twice at tt, rscale 0.85, 0 C (`signoff sim signoff/wimtoc.toml bands --corner tt --at temp=0 --at rscale=0.85`, schematic, one thread each, side by side with nothing else but the jitter bench running), once at the 2 ps limit and once at 3 ps. Both ran to the end without a stall, and 3 ps cut the CPU from 343.8 to 288.8 s (16 %). Against the 2 ps run every band frequency moved down, bands 0 to 9 by 0.000 to 0.050 % and bands 10 to 15 by 0.031 to 0.117 % (f_high 5.9937 against 5.9882 GHz); the step of the top bands is the period's (1/(64 x 1.05 f)), 2.5 to 2.8 ps there, so the 3 ps limit lengthens it too. That is more than the 0.05 % the bands may move, so the 2 ps limit stays. A 4 ps limit was not run again on this core, as it moved the top bands 0.1 % and stalled at ff on the earlier one.
