# logic: lor rose on the eleventh fb_clk edge

## 1 Failure

The logic bench's cases of a lost reference and of reset released with no reference require lor within 8 fb_clk cycles. lor rose 11 cycles after the missing reference edge (ref_lost_return: edge due at 2.3924 us, lor at 2.4335 us) and 11 cycles after the first fb_clk edge with no reference at all.

## 2 Cause

The watchdog counted 8 fb_clk cycles of an unchanged Gray count after its two-flop synchroniser and its compare register, so the synchroniser's three cycles came on top of the 8.

## 3 Fix

The stale count is 5, so lor rises on the eighth fb_clk edge after the last reference edge. fb_clk is at most 3.2 times the reference (6.45 GHz, the plan's highest ring frequency, at N = 8), so a running reference is seen to move at least every fourth fb_clk edge and the shorter count cannot raise a false alarm. Both cases pass.
