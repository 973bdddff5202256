# Two-run form: transistor run left the lock window from the settled state

## 1 Failure

The transistor run of the two-run form was first started in the settling run's settled state with both filter plates set by an initial condition, vc_ref off, the ring and dividers started as in the other runs and the pump enabled at 7 ns. At tt (`signoff sim signoff/wimtoc.toml loop --corner tt`, schematic) its phase error went from +28.9 ps at the first reference edge after release to +67.3 ps at the sixth, so not every error of the ten cycles lay inside +-50 ps. The transistor ring ran at 1.9965 GHz at the settled vctrl, against 2.000 GHz for the oscillator twin.

With the twin corrected (section 3), tt still climbed from +30.3 to +56.1 ps, although the transistor ring now started within 0.03 MHz of the twin. Over the first four cycles c1top fell by 0.11 mV while the phase error called for UP pulses, and vctrl sat 0.2 to 0.3 mV below c1top. At ss, where the same run passed, vctrl had instead risen 0.31 mV above its initial condition before release.

## 2 Cause

The twin was a quadratic through the calibration runs at k = -16, 0 and +16. At tt the preset was k = -5, where the quadratic stood some 2 MHz above the calibration run at k = -5 (2.0078 GHz at 0.3318 V). The oscillator deck also ran 1 to 2 MHz faster than the whole core at the same vctrl (div_prog on d2, gear integration in the core, the reference's coupling). A ring 3.5 MHz slow gains about 70 ps of lag over ten cycles, more than the loop takes back in that time.

The second failure came from enabling the pump at release. The filter lost about 2 fC over the first four cycles while the pump should have added about as much, which is the pump's own start from its off state rather than anything a locked loop does, because in lock the pump never turns off.

## 3 Fix

The twin is a quadratic through the three calibration runs nearest the preset, centred on the preset and moved to the frequency that the whole transistor core gives there with vc_ref holding the preset (a pump-off run of the core, 190 to 280 s of CPU). The transistor run has its pump on from the operating point, starts its dividers at 7 ns and has no reference edge before the first pair, so the PFD compares nothing before the ten cycles. Because the open run that places the reference has the pump off, the first edge lands a few picoseconds from where it was placed, and the run is judged on the displacement that it starts with (at least 30 ps).
