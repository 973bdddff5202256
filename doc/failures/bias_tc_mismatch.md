# bias_tc: the temperature balance does not survive mismatch

## Failure

With a 10 mV 1-sigma threshold offset on every transistor of bias_tc and band_dac (24 fixed seeds, tt, band_noise bench on the cells of commit df8042f), I_u spread 18.8 % (1 sigma) and the band current's change from 0 to 100 C at code 11 spread 6.72 points (worst 16.1) about its nominal +6.2 %. The drift_mismatch row allows some 2 points of that change at the worst seed.

## Cause

Both cores balance large slopes of opposite sign (at tt core A's current falls about 2 % and core B's rises about 17 % over 0 to 100 C), and at K = 4 each core's V_R was only 0.10 to 0.18 V. A threshold offset adds a temperature-independent term to V_R, so it moves both the core's current and its slope, about 1 point of slope for each percent of current in either core. The PMOS mirrors and output copies run in weak inversion, where 10 mV on one device of core B's 4-stacks moved the band current by 4 to 7.5 %.

## What was tried

- A larger V_R: K = 16 in core A and 64 in core B, in fins, with the source resistors (25.3 and 31.3 kohm) and the output copies (24 and 29 fins against the 16-fin diodes) set again so that at each corner's own resistor scale the band current stays within 1.2 % and its change from 0 to 100 C within 0.25 points of the former cell's, and within 4 % and 0.7 points at the resistor extremes (operating points of a scratch deck with the ring's PMOS diode as the load). The bench now gives 12.9 % of I_u and 4.76 points of slope (worst 11.9). K = 64 in both cores gave 4.71 points in a scratch run of the same 24 seeds but left core A's K side only 31 to 51 mV, so K = 16 keeps 76 to 111 mV there.
- More instances: the offset falls only as the square root of their number. Doubling the output copies and nbias's diode cut the linear estimate by a tenth, and a five-fold cut of the slope spread would need some 25 times the core's devices, far beyond the CPU that the loop bench's settling run, which carries bias_tc, can take.
- A single trim of the band current at 25 C, as production test could set it through a register: the spread of slope correlates with that of current (-0.9), but no knob tried moves slope against current in the same ratio over enough range. Core A's PMOS mirror ratio came closest and still left 2.74 points (worst 8.2) in a scratch run of the 24 seeds, several of them at the end of its range.

## Next

A trim per core, with each core's current read at 25 C through a test setting of the register port, left 1.8 points in a linear fit over 40 seeds of the former cell; the rest comes from the output copies and nbias's diode, which more instances can reach because there are few of them. This stays open on signoff/pending (bias-mismatch).
