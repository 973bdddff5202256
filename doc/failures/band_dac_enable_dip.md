# band_dac: wake pulled nbias down

## Failure

The first enable passed nbias to the mirror gates through a transmission gate and pulled the gates low in standby. At each wake nbias fell from 0.46 V to 0.21 V and took about 0.3 ns to return (scratch deck of the oscillator at tt, rscale 0.85, 0 C). nbias also feeds the pump and vc_ref.

## Cause

The discharged gates of 31 mirror units shared their charge with nbias, which the bias output diode refills with only I_u.

## Fix

The mirror gates stay on nbias and one series NMOS switch (32 fins) between iband and the legs carries the enable. The code inputs are untouched. The switch drop was not measured on its own and is inside the band table.
