# ring5: top bands drifted at ss

## Failure

The first 20 nm ring (2 x 20 nm stacks, headers and footers at twice the diode current, 32-fin diodes) lost 16 % of its gain per unit of current from 0 to 100 C at ss on band 13 (3.8 GHz), against 7 % on band 3. With any single bias slope the drift row could not be met on both bands at once (scratch decks, band current from band_dac, fine current from a 2-unit copy of nbias, 0, 50 and 100 C).

## Cause

At 0.665 V the 32-fin diodes ran at a high source-gate voltage on the top bands, the footers came close to the inverters' own drive, and the stage delay followed the inverters, which slow down with temperature, instead of the mirrored current.

## Fix

The PMOS and NMOS diodes were doubled (64 and 32 fins, 2 x 20 nm), so the headers and footers copy at a lower gate voltage and starve the stages harder. The footers carry 1.25 times the diode current, the headers twice, and the tap loads were cut to 4 fins. The gain slope at ss fell to about 9 % on band 13 against 5 % on band 3, and the bias slope of about +6 % now offsets it.
