# bias_tc: the temperature balance does not survive mismatch

## Failure

With a 10 mV 1-sigma threshold offset on every transistor of bias_tc and band_dac (24 fixed seeds, tt, band_noise bench on the cells of commit df8042f), I_u spread 18.8 % (1 sigma) and the band current's change from 0 to 100 C at code 11 spread 6.72 points (worst 16.1) about its nominal +6.2 %. The drift_mismatch row allows some 2 points of that change at the worst seed.

## Cause

Both cores balance large slopes of opposite sign (at tt core A's current falls about 2 % and core B's rises about 17 % over 0 to 100 C), and at K = 4 each core's V_R was only 0.10 to 0.18 V. A threshold offset adds a temperature-independent term to V_R, so it moves both the core's current and its slope, about 1 point of slope for each percent of current in either core. The PMOS mirrors and output copies run in weak inversion, where 10 mV on one device of core B's 4-stacks moved the band current by 4 to 7.5 %.

## What was tried

- A larger V_R: K = 16 in core A and 64 in core B, in fins, with the source resistors (25.3 and 31.3 kohm) and the output copies (24 and 29 fins against the 16-fin diodes) set again so that at each corner's own resistor scale the band current stays within 1.2 % and its change from 0 to 100 C within 0.25 points of the former cell's, and within 4 % and 0.7 points at the resistor extremes (operating points of a scratch deck with the ring's PMOS diode as the load). The bench now gives 12.9 % of I_u and 4.76 points of slope (worst 11.9). K = 64 in both cores gave 4.71 points in a scratch run of the same 24 seeds but left core A's K side only 31 to 51 mV, so K = 16 keeps 76 to 111 mV there.
- More instances: the offset falls only as the square root of their number. Doubling the output copies and nbias's diode cut the linear estimate by a tenth, and a five-fold cut of the slope spread would need some 25 times the core's devices, far beyond the CPU that the loop bench's settling run, which carries bias_tc, can take.
- A single trim of the band current at 25 C, as production test could set it through a register: the spread of slope correlates with that of current (-0.9), but no knob tried moves slope against current in the same ratio over enough range. Core A's PMOS mirror ratio came closest and still left 2.74 points (worst 8.2) in a scratch run of the 24 seeds, several of them at the end of its range.

## Second attempt: the PMOS mirrors' sizing

Five sizings of the cores' PMOS mirrors and output copies were tried in a scratch deck of bias_tc and band_dac into the ring's PMOS diode, each with the source resistors and output copies fitted again (Levenberg-Marquardt over the nine points tt, ss, ff at rscale 0.85, 1.0 and 1.15) so that the band current and its 0 to 100 C change stay those of the present cell, then 24 fixed seeds (10 mV, 1 sigma, every device) at tt. The present cell gives 5.05 points (1 sigma) of change spread with these seeds.

| PMOS mirrors of core A and core B | change spread, 1 sigma | range |
|---|---|---|
| two parallel 4-stacks of 8 fins (more instances, same width) | 4.27 points | 0.4 to 16.4 % |
| 8-stacks of 32 fins (more instances, same W/L) | 4.31 points | -0.5 to 17.8 % |
| 4-stacks of 64 fins (deeper weak inversion) | 7.62 points | -5.8 to 29.1 % |
| 8-stacks of 128 fins | 7.03 points | -3.6 to 24.2 % |
| core A 8 fins, core B 4 fins (stronger inversion) | 4.57 points | 0.2 to 20.7 % |

The seeds at the ends of the range show the cause. In core A the mirror's output device and the K side run with 75 to 110 mV from drain to source at 0.665 to 0.735 V (the diode side's 8-stack sits at 0.58 to 0.62 V), so core A's small negative slope comes from how far those devices are squeezed, and an offset that frees or squeezes them moves core A's own slope by up to some 25 points (at seed 1 core A's source resistor voltage goes from 0.19 V at 0 C to 0.26 V at 100 C, against 0.28 and 0.30 V nominal). Averaging over more instances cannot reach that: the squeeze itself is the sensitivity.

## Third attempt: a trim per part

Two ideal trims were tried in the same scratch deck at tt, each found per seed from that seed's own currents at 25 C, as production test would find it from the ring's counts with one core switched off at a time:

- The ratio of the two cores' shares, core B's output copy scaled continuously until the B-only and A-only band currents stand in the nominal ratio: 4.92 points before and 5.21 after. The spread does not come from the shares (the ratio itself spreads 27 %, 1 sigma, yet moves the slope by under 0.3 points for 9 % of ratio).
- Each core's own source resistor scaled until that core's own band current at 25 C is nominal: 4.92 points before, 2.95 after (-0.7 to 12.0 %). The trim needs 0.76 to 1.40 times the resistor, and a tester could only set it against an absolute current, which the process corner moves by 15 to 20 % on its own.

Neither reaches the some 2 points that drift_mismatch leaves.

## Where it stands

Three attempts are recorded: the larger V_R that is built, the mirrors' sizing and the trims. The slope balance of two cores whose one slope comes from a squeezed operating point does not survive 10 mV offsets, and a new temperature compensation whose devices all keep their saturation at 0.665 V is the way on; it is not built. This stays open on signoff/pending (bias-mismatch) until the rest of the specification is built.
