# pfd: operating point failed at tt 0 C

## 1 Failure

The pfd testbench ran at tt, ss, ff and tt 100 C, but at tt 0 C the operating point before the transient did not converge (`signoff sim signoff/wimtoc.toml pfd --corner tt --at temp=0`). Gmin and source stepping both failed, and no figure was printed. Node sets on the latch nodes of every PFD did not help.

## 2 Cause

Each side of the detector holds two loops with positive feedback (the edge latch, and the input gate with the output gate). At a DC point with both inputs low, these loops have several solutions, and the solver lost its way between them.

## 3 Fix

The transient now starts with uic from all nodes at zero. The detector settles during the first reference cycle, and every figure is read in the second. At tt 25 C every figure is the same as in the run from the operating point. The cell itself was not changed. The ref_buf testbench, whose buffers drive pfd cells, failed in the same way at tt 0 C and starts the same way.
