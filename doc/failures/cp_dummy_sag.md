# cp: dummy node sagged during long UP pulses

## Failure

With code 53 at ss and a 2 ns UP pulse alone, the dummy node fell from 0.30 V to 0.23 V while the DN sink drew its current from it. This was seen in a one-off transient run outside the benches (vctrl stepped from 0.30 V to 0.45 V, UP pulsed every 10 ns).

## Cause

The follower's tail was I_u with an output mirror ratio of 6, so it could source only 3 I_u, less than the pump current at high codes.

## Fix

The tail was doubled to 2 I_u, so the follower sources up to 6 I_u. The same run then showed a 35 mV dip that recovers within 1 ns of the pulse end. Pulse pairs in lock leave the dummy node unloaded, so the remaining dip only appears during acquisition.
