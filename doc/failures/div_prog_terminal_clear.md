# div_prog: cleared into the terminal count

## Failure

div_prog was reset to count zero while div_en was low, and div2_tspc held d2 low. Zero is the terminal count, so the first fb_clk edge came on the first d2 edge after the release, and that d2 edge came on the first vco_out edge. The phase-aligned release needs the first fb_clk edge on the N-th rising vco_out edge. With div2_tspc already changed and div_prog's old clear put back (the planted fault of the same name), the release bench at tt and N = 8 put the first fb_clk edge on vco_out edge 2 in all eight releases, and the next two on edges 10 and 18.

## Cause

A reset to zero is the natural clear of a down counter, but the output register takes the terminal count on the next d2 edge, so the first count is one d2 cycle long instead of M.

## Fix

div2_tspc now has a third output inverter, so d2 is high in clear while q is still held low by MNQ. The first vco_out edge takes d2 low and the second gives the first d2 rise. div_prog's count flip-flops are set or reset per bit while div_en is low, to the load value M - 1 (3 for mod2 low), through one NAND2xp5 per SETN and RESETN pin. The first fb_clk edge then comes on the M-th d2 rise, which is vco_out edge 2 M = N. The release bench counts N for the first edge and the two that follow at every N and phase.
