# Controller: any slip in tracking ended in a new calibration

## 1 Failure

The sequencer sums the window errors since the release and sets lock only while the sum is zero. A loop that slips a count once, from a short reference gap or a jump of the reference's phase, and then comes back in phase can never show a zero sum again, so 16 wrong windows (2 us) passed and a new calibration followed, 3.9 to 4.1 us without lock (design review, J3).

## 2 Cause

The sum was cleared only at a release, to catch a ring that slips steadily (design review, D1); nothing told a single slip from a steady one.

## 3 Fix

Once lock has been set after a release, two exact windows in a row with the sum off zero re-anchor it at zero and may set lock again. A wrong window within 16 windows of a re-anchor is a second slip and starts a new calibration, and 16 wrong windows still do. The ring_slip cases (a ring held 0.1 to 0.4 % low) still end in a flagged calibration failure; the 0.1 and 0.2 % cases at N = 8, which locked once before their first slip, now lock a second time after the re-anchor before the second slip (listed misses, signoff/pending). The logic bench takes the controller's re-anchor for its own check of the phase since the release, and its check of the count over the last 32 cycles is unchanged. Phase jumps of +0.7 and -0.6 ns at N = 16 still leave lock high for up to a window while that count is off, since lock is cleared at once only through the pump hold; those two cases stay in as listed misses.
