# Closed loop: no operating point for the whole core

## 1 Failure

With every block on transistors, the operating point of the core did not converge at tt (the open run of the loop bench), although each block alone had one.

## 2 Cause

The PFD's edge latches have several DC solutions with both inputs low, as found on the pfd bench at tt 0 C, and the bias core adds its zero-current state.

## 3 Fix

Every loop run now starts from zero with `uic`, the filter's two plates set by `.ic` to the start voltage. The bias starts through its own start-up device, the ring is enabled at 100 ps and the dividers at 1 ns, and the pump stays off until release at 24 ns, so the loop sees no start-up transient.

## 4 Later change

The filter's plates are no longer set by `.ic`, since the chip cannot preset them to an arbitrary voltage. Every loop run still starts from zero with `uic`, and vc_ref charges both plates to the preset level from power-up, with pre_en high and the pump off until release. At ss, 100 C the rebuilt vc_ref brings the filter within 0.2 mV of its level in 20 ns at k = 0 and k = +16, so the preset is held for 32 ns. The ring is enabled 8 ns and the dividers 7 ns before release.

## 5 Later change: the preset state's operating point

Started from zero, the bias and vc_ref took 13 ns of 2 ps steps on the whole core to bring the filter up before the ring was enabled, about a fifth of the transistor run and half of its open run. The preset state (bias on, vc_ref holding both plates at k, ring, dividers and pump off) is a state that the chip holds for as long as its logic keeps it, so every loop run now starts from that state's operating point, with no `uic` and no node set by hand: the ring is enabled 0.5 ns into the run, the dividers 1 ns later, and release is at 7 ns. At tt the operating point converged by source stepping in 33 s of CPU with the detector at rest (up and dn low, both latches at the rails) and vctrl on the preset level. A run whose operating point fails is repeated with the next aid of circuit.OPERATING_POINT_AIDS, as the preset-level decks already were.

The first form of that retry took ngspice's warning "gmin stepping failed" for a failed operating point. In the clean-clone CI run of commit c9843c5 the ff settling run's operating point had converged by source stepping after that warning, and the run then stalled at its 3 ps step at 24 ns; the stall was taken for a failed operating point and repeated with four aids, about 9 minutes of CPU, before the settling run moved to its 2 ps step as it should. Only ngspice's own verdict on the operating point ("Transient op failed", "could not be simulated", a failed source stepping) now counts, with a test on both logs.
