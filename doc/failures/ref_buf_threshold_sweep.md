# ref_buf: threshold sweep did not converge

## 1 Failure

The first testbench read the two switching thresholds from a DC sweep of the receiver input, upward and then downward. At ff and at tt 0 C the downward sweep stopped at 0.2745 V with "Timestep too small" on the input node, so ref_buf_hyst_mv was not printed (`signoff sim signoff/wimtoc.toml ref_buf --corner ff`, and `--corner tt --at temp=0,100`).

## 2 Cause

At each threshold the Schmitt loop regenerates, and the operating point jumps between two branches within one sweep step. The solver's gmin and source stepping could not follow the jump from the previous point.

## 3 Fix

The thresholds are now read from a slow transient ramp (20 ns each way) at the Schmitt node, which crosses the jump in time. At tt the ramp gives about 141 mV of hysteresis, against 129 mV from the DC sweep where it converged. The difference is the slow start of regeneration near each threshold, so the figure is a slight overestimate.
