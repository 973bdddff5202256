# div2_tspc: no operating point with the divider held

## Failure

The first run of benches/divider.sp at tt (`signoff sim signoff/wimtoc.toml divider --corner tt`) stopped before the first time point. ngspice reported that gmin stepping, source stepping and the transient operating point all failed, and every node of the deck read nan.

## Cause

The first cut held the divider only by pulling node a low. With div_en low, q had no DC path while vco_out was low, and b had none while vco_out was high. Together with the kit flip-flops of div_prog and the loads, the floating nodes left the operating point without a solution.

## Fix

Two devices were added. MNQ holds q low and MPR holds b high while div_en is low, so every node is driven in the held state at either clock level and d2 is low. The same command then ran to the end at tt.
