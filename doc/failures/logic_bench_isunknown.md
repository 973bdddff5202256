# logic bench: $isunknown on a concatenation reported known outputs

## 1 Failure

The first reset test counted unknown bits with $isunknown over one concatenation of every controller output, and reported unknowns where each output, printed alone, was 0 or 1.

## 2 Cause

Icarus Verilog 13 gives a wrong result for $isunknown on that concatenation.

## 3 Fix

The reset test checks each output with a reduction XOR compared to 1'bx by ===, bit by bit. A copy of the controller with one register's reset deleted then reported 6080 unknown bits, and the clean controller 0.
