# band_dac: the gate filter could not charge in the bias step

## Failure

With the gate line behind 160 kohm and 20 pF and an 8-fin PMOS bypass, the band current at code 11 took 647 ns after bias_en rose to come within 0.1 % of its final value at ss (scratch transient of bias_tc, band_dac and the ring's PMOS diode from a 1 ns power-up, schematic devices). The controller counts 25 reference cycles (100 ns) from reset release to the first band count, so the search would have started on a band current still rising.

## Cause

Two limits in series. The bypass, with its gate at 0 V and its source on nbias, sees only some 0.44 V of drive, and 8 fins passed too little current to charge 20 pF quickly. Behind it, nbias itself is fed by I_u alone, about 7 uA, which needs over a microsecond to bring 20 pF to 0.44 V.

## Fix

The bypass is 64 fins wide (274 ns at 128 fins showed the switch was no longer the limit), nbias's output stage carries 4 I_u so that the line charges four times faster, and the bias no longer stops in reset: bias_en is held high whenever the supply is up, so the filter is charged before rst_n is released and the counted 25-cycle step stays as it was. The datasheet gives the power-up settling time that rst_n must cover.
