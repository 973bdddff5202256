# logic bench: a reset set by its declaration reset nothing

## 1 Failure

With rst_n declared as `logic rst_n = 1'b0`, the controller's registers stayed unknown through the whole reset pulse of the first closed-loop runs.

## 2 Cause

A declaration's initial value raises no event at time zero, so no negedge rst_n reached the asynchronous resets, and without a reference clock nothing else loads them.

## 3 Fix

Both logic testbenches drive rst_n low from an initial block, which is a falling edge from x. The same hazard met the filter model (failure note "lpf model: inputs set by initialisers were never taken").
