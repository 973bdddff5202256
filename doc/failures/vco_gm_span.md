# vco_gm: fine span too narrow for the top bands' overlap

## 1 Failure

With R_deg at 7 kohm in vco_gm and in the vc_ref replica, bands 14 and 15 overlapped by 4.41 % at ss, rscale 0.85, 100 C, against the specification's 5 %. Band 15 reached only 4.020 GHz at vctrl 0.50 V at ff, rscale 1.15, 0 C. Both figures came from a copy of the bands bench with a 4 ns probe window and a 1 ns settle.

## 2 Cause

Adjacent bands share (fine span - 1) units of current, and the ring's frequency per unit falls at the top bands. At 7 kohm the fine span was about 4 units over vctrl 0.20 to 0.50 V, so the shared 3 units were not enough once band 15 compressed at 0.665 V and 100 C.

## 3 Fix

R_deg is 5 kohm in both cells, which widens the fine span to about 5 units (band 2 at tt spans 1.334 GHz against 1.061 GHz before). The overlap at ss, rscale 0.85, 100 C is now 5.80 %, and band 15 at ff, rscale 1.15, 0 C reaches 4.221 GHz at 0.50 V (the same copy of the bench, because the bench's 2 ns probe window holds a single edge of band 0 at 0.50 GHz there). V_c falls by 26 mV at tt (0.377 to 0.351 V), while the frequency at V_c stays within 0.3 % because the replica still sets the fine current at V_c to 2 I_u. The fine gain at V_c rises by about 25 %, so the pump trim code at tt falls from 46 to 37 on band 8.
