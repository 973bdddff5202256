# Closed loop: the transistor run's sign check failed at ss

## 1 Failure

At ss the two-run form's transistor run (preset k = 0, ring 1.4 MHz above 2.0 GHz) counted 10 divider edges in 10 reference cycles, but vctrl rose by 0.031 mV where the check asked for a fall against the ring's frequency error, so the loop read as not locked. At tt (4.95 MHz fast) vctrl fell by 0.31 mV and the same check passed.

## 2 Cause

The run starts with the reference edge on the divider edge of an open run, but the release step of vctrl (vc_ref off, pump on) leaves +12 to +13 ps at the first edge after release at tt and ss. At ss that error decayed from +13.4 to +0.5 ps over the ten cycles, because the 1.4 MHz error moves the phase by only 2.8 ps a cycle, so the error stayed positive and the pump pushed up for the whole run. The pump corrected the error the detector saw, and the check compared it with another error.

## 3 Fix

The check now asks vctrl to move against the mean phase error of the ten cycles, which the pump integrates (transistor_mean_error_ps). The frequency error from the calibration run is still printed. At ss the mean error was +7.4 ps with a rise of 0.031 mV, and at tt -18.1 ps with a fall of 0.31 mV, both of the right sign.
