# model: table lookups from continuous assignments read empty keys

## 1 Failure

The pump and preset models were first written with their values taken at temperature by lookups such as value_at("pump_step_a", 0, temp_c) inside continuous assignments. Those lookups received an empty key, so the table had no such row and the run stopped.

## 2 Cause

Icarus Verilog 13.0 passes an empty string when a function with a string argument is called from a continuous assignment. A five-line test shows it: the function prints the key it was given and prints nothing between the brackets, for both calls.

## 3 Fix

The blocks evaluate their table values in processes that run at time zero and again on every change of temp_c. The continuous assignments use only the values that those processes hold.
