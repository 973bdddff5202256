# logic: the relock step wrapped and moved the band the wrong way

## 1 Failure

With the wake count at 0 (failure note "logic: the wake count read zero"), the secant step was +200 preset steps. k + 200 was held in 8 signed bits and read as -66, so the sequencer took the band below instead of the band above.

## 2 Cause

The step 64 e / difference was sized for the few counts of error that a temperature swing leaves, and the sum with k was not widened for a count that is far off.

## 3 Fix

The count error is limited to 127 before the multiply by the stored reciprocal (127 counts is beyond any band's preset range), and k + step is held in 12 signed bits before it is compared with +-16. The controller's arithmetic test (tests/test_controller.py) covers the codes, and the relock cases of the logic bench cover the step.
