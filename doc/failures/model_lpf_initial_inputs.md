# lpf model: inputs set by initialisers were never taken

## 1 Failure

The smoke testbench held the filter model at a 0.30 V preset for 20 ns with pre_en high from its declaration, then released it and drove 10 uA for 2 ns. Both plates read 0 V at the release, and the step ended at 32.3 mV on vctrl instead of 332.3 mV. The same step with rsel moved at time zero started from 0.30 V.

## 2 Cause

The model keeps the current, R1, pre_en and the level that held over the last interval and takes the new ones on every change of an input. A variable set by its declaration raises no event at time zero, so nothing was taken until the first change and the filter ran with pre_en low and no current.

## 3 Fix

The inputs are also taken by an initial block at time zero. The smoke test now checks that both plates start at the preset level before each filter step.
