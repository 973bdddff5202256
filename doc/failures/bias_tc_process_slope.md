# bias_tc: temperature slope of I_u followed process

## Failure

With the pair and mirror redrawn as 4 x 20 nm stacks, one beta-multiplier core in moderate inversion gave I_u slopes over 0 to 100 C of +4.9 %, -0.1 % and +9.1 % at tt, ss and ff (rtc1 = 1e-3, operating points of a scratch deck on the schematic's devices). Added to the ring's own slope, that spread of 9 points could not fit the 4 % drift row at all three corners whatever Rs and K were.

## Cause

At ss and 0.665 V the 4-fin PMOS mirror left the K-side stack about 0.12 V, so the pair sat near the edge of saturation, and in moderate inversion the balance between the falling mobility and the resistor TC moves with the threshold voltage. A core driven into strong inversion (8 x 20 nm pair) gave -5.3 %, -5.1 % and -5.5 %, and a weaker core with a 16-fin mirror gave +13.7 %, +12.1 % and +14.5 %, each flat over process but of the wrong size.

## Fix

bias_tc now holds two beta-multiplier cores with 16-fin mirrors: core A with an 8 x 20 nm pair (falls with temperature) and core B with a 4 x 20 nm pair (rises). Copies of 5/16 of core A and 11/16 of core B are summed into the NMOS unit diode, which gives I_u slopes of +6.2 %, +5.8 % and +6.3 %, the opposite of the starved ring's own slope. nbias and pbias are output diodes of the unit geometry, so the bias contract holds.
