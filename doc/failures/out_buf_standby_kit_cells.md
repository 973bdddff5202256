# out_buf: kit cells missing from the standby deck

## 1 Failure

The first run of the standby case stopped at once with "unknown subckt" on the first INVx1_ASAP7_75t_L of the pin buffers.

## 2 Cause

The sign-off tool writes only the cells of a command bench's cell list, and those under them, into the netlist that the bench includes. None of bias_tc, band_dac, vco_gm, ring5, div2_tspc and out_buf uses a kit cell, so the standby logic's inverters, AND gates and flip-flops were not in it.

## 3 Fix

The bench's cell list names the kit cells that the standby logic uses (INVx1, INVx4, AND2x2 and DFFASRHQNx1, each _ASAP7_75t_L) beside the six transistor cells.
