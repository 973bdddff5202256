# model bench: the search chose a band without a tuning curve

## 1 Failure

A first run of the model on the ff table (block runs of the model_table bench, filter typed) failed in swing_down_n16. Calibrated at 100 C, the search chose band 8, the calibration counts at the trim levels came out equal and the sequencer flagged a calibration failure, so no lock followed. Every other case at ff locked.

## 2 Cause

The block runs measured tuning curves only on the band that the Python band search picks for each N at each temperature. At ff and 100 C the target of N = 16 (a 32-cycle count of 256) falls almost midway between band 8 (248.8) and band 9 (263.7), and the model's windows read band 9 one count higher than the floor of its mean, so the sequencer took the lower band by the tie rule. Band 8 had only its frequency at V_c, so the model's ring ran flat at both trim levels.

## 3 Fix

Where the two bands around the target lie within three 32-cycle counts of the same distance from it, both get a curve at every temperature, because the sequencer's counts can differ by one from the floor of the mean and so turn such a tie either way. The band above the N = 8 pick at 25 C is added for the band-move case. The ff run then locked in every case.
