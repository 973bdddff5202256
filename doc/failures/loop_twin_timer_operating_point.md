# Closed loop: the settling twin's analog timer lost the operating point

## 1 Failure

The first form of the twin's analog restart compared vco_en with half the vdd node and left the timer capacitor without a DC path. In the ff loop bench on it, the settling run's operating point failed without an aid: gmin stepping, source stepping and the transient operating point all failed, ngspice warned of a singular matrix at xcore.xvco.phase, and every node ended as NaN. The bench went on to the 10 Gohm shunt aid and was stopped there. The same settling deck run only to 30 ps converged by source stepping with the XSPICE restart and failed in the same way with the first timer form.

## 2 Cause

The phase integrator has no DC solution while it runs. The XSPICE bridge held it stopped through the operating point, but the smooth timer let the iterations find vco_en above the threshold, and with the capacitor open in DC the timer then charged to its ceiling, started the integrator and sent the phase off without bound. Source stepping also lowers the vdd node with every other source, and so the threshold with it. The path was not isolated further than the two changes below. With either one alone the 30 ps deck still failed, in three variants each, and with both it converged in four, as the XSPICE restart did in three.

## 3 Fix

vco_en is compared with half the vdd parameter, and a 1 kH inductor (ltime) shorts the timer in the operating point, so the integrator is stopped there whatever vco_en does. In a transient the inductor draws some 0.3 nA of the timer's 1 mA after 250 ns, and the twin alone starts its phase within 0.1 ps of its definition at 1 and 3 ps steps (the unit test allows 0.5 ps). A unit test runs the twin's operating point with vco_en high and needs the stopped state. The ff loop bench of commit 3e61475 then found the settling run's operating point without an aid, by source stepping, and ran the whole 250 ns at 3 ps without a stall.
