# pfd_release: transient aborted at a 5 ps step limit

## 1 Failure

The first run of the PFD release testbench at tt stopped at 11.15 ns with "Timestep too small ... trouble with node xbias.apa1" (maximum step 5 ps). This is the moment of the first release, when the retimed enable turns on the PFD and the pump together.

## 2 Cause

The pump's enable and steering switches kick the high-impedance bias node of bias_tc, and trap integration could not be solved across that step at the longer limit. The oscillator benches met the same node at steps above 2 ps.

## 3 Fix

The testbench limits the step to 2 ps. The whole 179 ns run then completes at tt, ss and ff in 515, 467 and 541 s of CPU.
