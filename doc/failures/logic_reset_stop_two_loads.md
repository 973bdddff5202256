# logic: a reset set on the ring's stop chain did not synthesise

## 1 Failure

To give the ring a defined stop on a power-up into standby, the stop chain of vco_domain.sv was first set while rst_n is low and cleared by go. read_slang stopped on "multiple asynchronous loads unsupported", as in the note "logic: flip-flops with two asynchronous loads did not synthesise", also with both controls written as rising edges.

## 2 Cause

The chain then had two asynchronous controls, rst_n and go, which the frontend does not take in one process.

## 3 Fix

A second stop flip-flop is set while rst_n is low and cleared on d2 once go is high, and it stops the ring only while go is low. go alone still clears the chain, so the ring restarts at once with no d2 edge. A version that cleared the second stop on the rising go edge was not kept, because go rises with rst_n at power-up and that flip-flop's reset removal would race its clock.
