# ring5: a ring sized for 0.5 mW slowed its tuning node

## Failure

A ring with its stage widths and its header and footer ratios raised to draw about 0.43 mW in the stages at 3.9 GHz (0.58 mW with its mirrors, tt, scratch deck) moved the pole of the tuning node itune down to 264 MHz on band 0 (235 MHz on vnr). It gave no edge within 2.5 ns of vco_en on band 0 at vctrl 0.20 V (tt, rscale 0.85, 0 C), and the band bench's transient stopped with "Timestep too small" at its 4 ps step (the same deck ran at 3 ps).

## Cause

The ring's stage current is a copy of the diode current I_u (2 + band) + I_fine, so a larger stage current needs a larger mirror ratio, and the gate capacitance of the headers and footers on itune and vnr grows with it while the diode's transconductance does not.

## Fix

The stages were sized at about seven times the old stage current instead: 0.25 mW from the ring's supply at 4.05 GHz (tt), of which the diode and its copy take 0.15 mW. The itune pole is 1.6 GHz on band 0 and 3.0 GHz on band 15. More ring power for jitter needs a larger diode current than I_u (2 + band) + I_fine, which the bias contract does not give today.

## Later fix

The diode current itself is now four times larger, with I_u kept: band_dac's unit mirrors and switches and vco_gm's stack are four times wider (I_band = 4 I_u (2 + code), R_deg four 5 kohm units in parallel, vc_ref's replica one quarter of vco_gm at 2 I_u), and every device of ring5's diodes, stages, tap loads and enable is four times wider. Every capacitance on itune and vnr and the diode's transconductance grow together, so the poles and the frequency plan stay where they were, while the pump LSB, the preset string and V_c are unchanged. On the bands bench at tt the ring draws 0.92 to 1.01 mW at 4.0 GHz (interpolated between the bands that bracket it, the larger of the two vctrl ends), band 15 rose by about 1 % because div2_tspc and out_buf are now lighter loads, and every band row stayed met (`signoff sim signoff/wimtoc.toml bands --corner tt`, schematic).
