# ring5: top bands overlap under 5 % at ss, 100 C

## Failure

With the starved ring that meets the drift row, bands 14 and 15 overlap by 4.41 % and bands 13 and 14 by 4.89 % at ss, rscale 0.85, 100 C, against 5 % (band bench with a 4 ns probe window and a 1 ns settle after a vctrl step, run on a copy of the bench because its own windows saw no settled band 0 there). Every other condition keeps 5.28 % or more.

## Cause

At 0.665 V and 100 C the top bands run near 5 GHz, where the ring's gain per unit of current falls and the fine span of band 15 shrinks to 6 % of its frequency. Wider inverters with a matching footer current (32 to 40 and 48 fins) raised the whole table and left the overlap at 4.2 % (scratch decks).

## Fix

A smaller R_deg in vco_gm and in vc_ref's replica (7 to 5 kohm) widened the fine span from about 4 to 5 units, so adjacent bands share four units of current instead of three. The least overlap is now 5.80 % at ss, rscale 0.85, 100 C, and band 15 at vctrl 0.50 V reaches 4.22 GHz at ff, rscale 1.15, 0 C (bands bench, see doc/failures/vco_gm_span.md).
