# div_prog: no operating point at ss and 0 C

## Failure

`signoff sim signoff/wimtoc.toml divider --corner ss --at temp=0` printed ratio 0 for every run with mod2 high (M = 5, 6 and 8) and fmax_ghz = 0. ngspice reported that the transient operating point failed, so those runs never started. The runs with M = 4 divided right, and tt, ss (100 C) and ff had converged.

## Cause

With mod2 high, the operating point of div_prog's kit flip-flops and gates together with the TSPC stage did not converge at ss and 0 C. The circuit itself was not at fault, because the same configurations divided right at the other corners.

## Fix

Every transient in benches/divider.sp starts from zero with `uic`. div_en is low at the start, so div2_tspc and div_prog begin in reset and their states are defined without an operating point. The rerun at ss and 0 C divided right for every M at 1, 2, 4 and 7.5 GHz and gave fmax_ghz = 14.
