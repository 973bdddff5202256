# vc_ref: slow settling at ss after the move to 20 nm stacks

## Failure

The first cell with 20 nm stacks settled both plates to 1 mV in 14.2 ns after a step from k = -16 to +16 and in 11.6 ns after a step from k = 0 to -16 at ss 100 C, close to the 16 ns that calibration allows. The final level at k = +16 was 2.4 mV low. These came from a scratch deck with an ideal unit bias of 7.5 uA, not from the vc_ref bench.

## Cause

The 48-fin c1top switch had about 270 ohm near 0.45 V, where its NMOS sees only 0.2 V of gate drive at 0.665 V. With C1 this gives a time constant near 6 ns, and the amplifier output ran into the supply trying to overcome it. At the lowest level (0.31 V) the input pair left 0.11 V on the tail node, which pushed the four-device tail stack into triode and cut its current by about a third.

## Fix

The PMOS half of the c1top switch was widened to 144 fins, the input pair to 192 fins and the tail switch to 48 fins. The same deck then settled in 10.1 ns and 8.2 ns at ss 100 C. A three-device output stack cut the level error only from 3.4 mV to 3.0 mV over the full range and slowed the up step to 14.3 ns, so the two-device stack was kept.
