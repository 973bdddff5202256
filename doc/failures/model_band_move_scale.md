# model bench: the band-move case did not move

## 1 Failure

The band-move case at N = 8 held the ring 8 % slow through standby, the slowdown that had forced a move at N = 16. The sequencer relocked on the stored band 2 in 0.496 us, the case failed on the band not moving, and the fallback was never timed at N = 8.

## 2 Cause

At N = 8 the lock point sat at k = -5 on a band whose trim levels span about 600 MHz, so an 8 % slower ring still lay inside the preset's range (k = +3 at wake). A fixed slowdown tests a different margin at every N and corner.

## 3 Fix

The case sets the ring's scale from the table so that the ring at the stored band's upper trim level falls short of the target by a quarter of that band's trim span. No preset on the band can then reach the target, and the move runs at any N and corner.
