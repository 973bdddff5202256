# logic bench: the pump check fired on the order of events at reset

## 1 Failure

The first form of the standing check that cp_en is high whenever lock is high and lor low reported a violation at each reset of a locked loop in the case reset_while_locked, where cp_en and lock both fall at once.

## 2 Cause

The check was a non-blocking assignment delayed by 1 ps and evaluated on every change of the three signals. cp_en fell a simulation step before lock in the same time step, so a 1 was scheduled and then a 0 for the same instant, and the flag rose and fell with no time between.

## 3 Fix

The check is a continuous assignment with an inertial delay of 1 ps, which passes only a state that holds for 1 ps. The case then passes, and the controller before the pump-hold fix still fails the check in every case that locks.
