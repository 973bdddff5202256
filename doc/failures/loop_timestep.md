# Closed loop: transient aborted at a 4 ps step limit

## 1 Failure

The first transistor loop run stopped at 6.048 ns with "Timestep too small ... trouble with node ref_in" (deck open.sp of the loop bench at tt, maximum step 4 ps). Without a step limit it stopped at the same time point.

## 2 Cause

The reference receiver's Schmitt trigger regenerates while the rest of the core switches at the VCO rate, and the BSIM-CMG models with gate current on could not be solved across that step. Tighter tolerances, gear integration and a lower source impedance did not help.

## 3 Fix

The loop bench limits the step to 2 ps. The 36 ns open run then took 113 s of CPU, against 87 s at 3 ps and 180 s at 1 ps. The loop's recorded CPU time follows from this step.

## 4 Second failure

At ff the 300 ns loop run stopped the same way at 36.5 ns on ref_in with the 2 ps limit (`signoff sim signoff/wimtoc.toml loop --corner ss,ff`). A 1 ps limit passed but cost 233 s of CPU for 60 ns. The reference now reaches ref_in through two kit inverters (INVx1_ASAP7_75t_L) behind the 1 kohm source and 20 fF pad, as from a pad buffer, so the Schmitt trigger's input is driven at low impedance. The same deck then ran to 60 ns at 2 ps in 139 s.

## 5 Third failure

With the pad inverters in place, the ff run stopped again at 8.5 ns, now on the node pad between the source resistor and the first kit inverter. Pad levels 2 mV inside the rails, a 100 Mohm leak on pad, abstol 1e-10, vntol 1e-7 and reltol 5e-4 each failed at 8.5 or 44.5 ns. Gear integration ran the whole 324 ns at ff in 841 s of CPU and locked. The trapezoidal rule rings on stiff nodes, here the kit cells' extracted input nets with their small resistors and gate charge, and gear damps that. The loop decks now use gear; the oscillator's calibration runs, which never stalled, keep trap.
