# logic: flip-flops with two asynchronous loads did not synthesise

## 1 Failure

Yosys (read_slang) stopped on "multiple asynchronous loads unsupported" in vco_domain.sv, whose stop chain was set by go and reset by rst_n, and in the standby flag of wimtoc_ctrl.sv, set by the standby pin and reset by the reference-domain reset. A second run then left two $_ALDFFE_ cells, from nsel_applied loaded from the nsel pins at reset.

## 2 Cause

The kit's DFFASRHQNx1 has a set and a reset, but Yosys takes a flop with two asynchronous controls only where both load constants from one process shape, and a reset that loads a signal is an asynchronous load, which no kit cell provides.

## 3 Fix

The stop chain is cleared by go alone and ring_on is gated by rst_n outside it. The standby flag is set by the pin and cleared synchronously, by the acknowledge or by the reference-domain reset. nsel_applied resets to 0 and takes the pins when the bias wait ends. tests/test_rtl.py now fails on any latch or asynchronous-load cell.
