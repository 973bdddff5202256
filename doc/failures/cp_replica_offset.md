# cp: UP and DN parted at vctrl 0.50 V after the 20 nm rebuild

## Failure

The first rebuild on 20 nm stacks kept the earlier sizes, with each long device replaced by a series stack (UP source of 4 x 20 nm and 48 fins, replica amplifier with single 20 nm input devices and 2 x 20 nm loads of 2 fins). At ss, 100 C, code 53 and vctrl 0.50 V the UP current came out 2.3 % above the DN current, against 2 %, and 2.5 % with an ideal 9 uA bias in place of bias_tc. The runs were the cp bench over vctrl 0.20 to 0.50 V at ss with `--at temp=0,100`.

## Cause

Only about 0.13 V is left across the UP source at vctrl 0.50 V and 0.665 V, so the source sits at the edge of saturation and its current moves by about 3.5 % for every 10 mV at its drain. The replica amplifier's input pair had its tail node at 0.28 V and its drains at 0.33 and 0.36 V, so both input devices were close to triode. The amplifier's gain was too low to hold the replica node within 8 mV of vctrl, and that offset reached the UP current through the source's output conductance.

## Fix

The UP source and its replica went to 96 fins, which halves their output conductance at that point, and the steering switches to 16 (PMOS) and 12 (NMOS) fins for a smaller drop. The amplifier's input devices became 2 x 20 nm stacks of 8 fins and its loads 4 x 20 nm stacks of 8 fins, which raises its gain and puts the loads' Vsg near the UP source's at mid code. The worst mismatch over codes 15 to 53 and vctrl 0.20 to 0.50 V is now 0.16 % (ss, 100 C), and 0.22 % with the ideal 9 uA bias.
