# logic: the reach test passed a band with no fine gain

## 1 Failure

In the logic case of a ring held 0.1 % below the target at N = 8 from the release, the loop left tracking after sixteen wrong windows and started a new cold calibration. With the ring still held at the same ceiling at every vctrl, that calibration passed, read C_high - C_low = 1 on band 15, applied trim 63, and locked again, so no calibration failure came before the end of the case.

## 2 Cause

The two 64-cycle counts at k = -16 and +16 were of one frequency, 255.7 counts, and read 255 and 256 by quantisation. The reach test failed a band only where C_high <= C_low, so a difference of one count, which two counts of one frequency can always show, passed as a fine gain.

## 3 Fix

The reach test also fails a band where C_high - C_low is under 2. The new calibration of the same case then fails and calibration failure is flagged 4.18 us after the release. tests/test_controller.py checks a difference of 1 (failed) and of 2 (calibrated).
