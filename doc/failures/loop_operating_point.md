# Closed loop: no operating point for the whole core

## 1 Failure

With every block on transistors, the operating point of the core did not converge at tt (the open run of the loop bench), although each block alone had one.

## 2 Cause

The PFD's edge latches have several DC solutions with both inputs low, as found on the pfd bench at tt 0 C, and the bias core adds its zero-current state.

## 3 Fix

Every loop run now starts from zero with `uic`, the filter's two plates set by `.ic` to the start voltage. The bias starts through its own start-up device, the ring is enabled at 100 ps and the dividers at 1 ns, and the pump stays off until release at 24 ns, so the loop sees no start-up transient.
