# logic: the wake count read zero

## 1 Failure

In a first testbench of the controller (an ideal ring whose frequency followed band and preset), relock after standby read a 32-cycle count of 0 at the stored preset. The secant step then took k far out of range, the sequencer moved to the neighbour band, counted 0 again and released on band 2 with k = -16. The loop still locked there, 0.66 us after wake.

## 2 Cause

The lock windows alternate between the two ripple counters by window_select. Standby was entered while counter B held the window, and the wake count opened the gate with window_select still high, so B counted while A, the counter that the sequencer reads, stayed cleared.

## 3 Fix

Every calibration and wake count now selects counter A when it opens its window. Relock in the same testbench then locked 0.50 us after the standby pin fell, on the stored band and k.
