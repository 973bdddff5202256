# cp: the pump trim ran out of range on the top bands

## 1 Failure

The model bench at ss, N = 16, calibrated at 100 C, put the pump trim at code 62 of 63. The search had picked band 12, whose 64-cycle count difference is 35, and the trim is the default target 2157 over that difference. Band 15 gives a difference of 28 at ss, which asks for code 77, so a ring pushed onto it by a swing or a band move would have run with the trim saturated and its loop gain cut by 63/77.

## 2 Cause

The pump LSB was I_u/12 (the diode stack of 24 fins), sized when the trim only had to cover the lower bands at tt. The fine gain, and with it the count difference, falls by 2.5 times from band 0 to band 15 and by another 20 % from ff to ss, so the codes needed ran from 23 (a difference of 95 on band 0 at ff) to 77.

## 3 Fix

The diode stack has 16 fins, so the LSB is I_u/8, and the default target is 1438, two thirds of 2157, which keeps the pump current on every difference. A difference of 28 now takes code 51, the trim saturates only below a difference of 23, and the largest difference in the model bench's tables of the clean-clone CI run of commit 6bc6547, 95 on band 0 at ff, takes code 15, a step of under 7 %. The clamp keeps its rule of 1.5 times the default target's code.
