# Closed loop: no lock in 300 ns from V_c

## 1 Failure

Started with the filter preset to V_c and a 100 ps phase error, the transistor loop at tt was not inside a +-50 ps phase window after 300 ns (`make loop-from-vc`, bench loop_from_vc at tt). The phase error went from +99 ps at release to -1.08 ns at 72 ns and decayed to -74 ps at 312 ns, with the reference and divider counts equal throughout. Band 1 runs at 2.149 GHz at V_c, 149 MHz above the target.

## 2 Cause

The band search leaves the frequency at V_c up to half a band unit (about 190 MHz at 2 GHz, tt) from the target, not the 16 MHz of one count that the frequency budget assumed. After release the integrating capacitor must move by that frequency over Kvco (about 30 mV), and the proportional path holds a phase error of that step times T_ref/(R1 Icp) while it does, decaying with R1 C1 = 105 ns. From 1 ns that takes about 320 ns to reach 50 ps, so no start at V_c can settle in 300 ns at every band and corner.

## 3 Fix

The loop bench now starts the filter at the lock voltage: the line through the two trim counts gives a first estimate, one secant step on the oscillator with vctrl held there refines it (residual 0.03 MHz at tt), and the run starts from that voltage with the 100 ps phase error. This is the phase-step response that the lock rows judge. Acquisition from V_c, with its pull-in of up to half a band, belongs to the cold-start and relock rows of the model, and the V_c start stays a recorded make target (make loop-from-vc). A faster acquisition (a short high-current pump gear) is the lever for relock_stretch.

## 4 Later change

The lock-voltage start set the filter by `.ic` to a voltage that the chip cannot preset. The loop bench now releases the loop from the frequency preset k that the calibration arithmetic computes from 64-cycle counts of the simulated ring, with vc_ref holding both plates until release, which leaves the residual of one preset step and one count instead of half a band. The V_c start stays a recorded make target (make loop-from-vc, now the preset k = 0).
