# out_buf: no operating point at ff

## Failure

`signoff sim signoff/wimtoc.toml out_buf --corner ff` exited with 1. ngspice could not find the operating point of the first deck (singular matrix at the pull-up of the second flop) and every node read nan. The tt and ss runs had converged.

## Cause

The TSPC flops keep their state on dynamic nodes. With vco_out held at its initial level, some of those nodes (q1, q2 and the precharged b nodes) have no DC path, so the operating point is ill-defined, and at ff it did not converge.

## Fix

The testbench starts the transient with `uic`, from zero on every node, and judges ck_out only after oe has been low for two VCO cycles (0.5 ns), when both flops hold a low. The cell is unchanged. The ff run then gave runt_pulses = 0.
