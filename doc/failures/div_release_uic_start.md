# div_release: time step too small at the uic start

## Failure

With the maximum step raised to 5 or 10 ps, the release bench stopped with "Timestep too small; trouble with node en_in", at 0.17 ns (10 ps step, during the start from zero) and at 2.49 ns (5 ps step, as div_en rose through the kit buffer).

## Cause

The supply was a step at time zero while every node started at 0 V (uic), and the buffer's input net and vco_out had no capacitance of their own behind their 200 ohm sources. The kit cells' extracted nets then left Newton without a solution once the step grew past a picosecond. The exact net was not found.

## Fix

The supply ramps from zero over 200 ps, en_in and vco_out carry their {cwire} wire loads, and the deck sets `.options method=gear`. Two releases at N = 16 then completed at tt with a 5 ps step. A 10 ps step still failed in the supply ramp, and a 20 ps step with forced small steps over the first nanosecond failed as div_en rose.

The whole deck at 5 ps then failed the same way at tt in the N = 10 and N = 12 transients (at 5.06 and 5.26 ns, about 100 ps after a d2 edge) and at ff from the first transient on. The reported node moved with the deck (en_in, div_en, a gate inside the kit buffer), so it names where Newton gave up rather than a fault of that net. The bench now runs with a 3 ps step, at which the N = 10 case that failed at 5 ps completed and counted right.

The bench no longer starts from zero: each release starts from the operating point of the
clear state (see the note on the release bench's cost), so the supply ramp is gone.
