# cp: UP and DN currents did not match

## Failure

The first pump set the UP source from a PMOS diode fed by a replica NMOS DAC. The UP and DN currents differed by up to 6 % at tt (code 15 at vctrl 0.30 V, code 53 at 0.45 V) and by 12.6 % at ss, code 53, vctrl 0.45 V. The run was `signoff sim signoff/wimtoc.toml cp --corner ss`.

## Cause

The diode and the replica DAC sat at fixed drain voltages while the UP source and the DN DAC followed vctrl, so channel-length modulation split the two currents away from vctrl = 0.375 V. At ss the UP source also ran short of headroom (0.215 V between vdd and vctrl).

## Fix

The replica branch is now a copy of the whole output path (UP source, both steering switches on, DAC), and a small amplifier with a 250 fF Miller capacitor drives the common PMOS gate so that the replica's middle node equals vctrl. The worst mismatch is now 1.1 % (ss, code 53, vctrl 0.45 V) and under 0.4 % elsewhere.
