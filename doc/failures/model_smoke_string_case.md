# Model smoke testbench: case on a string

## 1 Failure

The smoke testbench chose its check with a case statement on a string plusarg. Under Icarus 13 every run printed "VVP ERROR: %cmp/u operand width mismatch", took the first branch whatever the plusarg said, and exited with code 0.

## 2 Cause

Icarus 13 compiles a case on a string variable into a vector compare of zero width. Equality on strings works.

## 3 Fix

The check is chosen by an if chain with string equality. The pytest reads every run's log for "ERROR" and for the testbench's closing line, so a run that took the wrong branch or stopped early fails.

The closed-loop testbench of the logic bench met the same fault (vvp stopped on an operand width error there), and it selects its case by an if-else chain of string comparisons. tests/test_logic_bench.py checks that every case that benches/logic.py runs is one that the testbench knows.
