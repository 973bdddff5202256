# bias_tc: a 16 I_u output stage stalled the bias bench

## Failure

With nbias's output stage raised to 16 I_u (80- and 176-fin PMOS copies, a 32-fin diode) to charge the band DAC's gate filter, the bias bench stopped at tt with "Timestep too small" at 305 ns, on node xbias.apa1, just after bias_en began to fall (`signoff sim signoff/wimtoc.toml bias --corner tt,ss,ff`). ss and ff went through.

## Cause

The wide output copies hang some 1,000 fins of gate on pa and pb. When bias_en falls, the enable devices pull both gates to the supply through single fins, and the stacks' inner nodes of core A follow too fast for the step control.

## Fix

The output stage carries 4 I_u (an 8-fin diode under its two PMOS copies). The bias bench then ran at every corner, with I_u unchanged at 7.37, 6.32 and 9.03 uA, and the gate filter still charges before rst_n is released because the bias runs through reset. After the cores' K was raised (failure note "bias_tc: the temperature balance does not survive mismatch") the same stop came back at ff on the 10 ns edge, so the bench's bias_en edges now take 30 ns; the controller holds bias_en high in any case.
