# vc_ref: released preset leaked into the filter

## Failure

With the preset released and vctrl and c1top held at 0.37 V, a DC run of the first cell gave 7.8 nA into vctrl and 46.9 nA into c1top at ss 100 C (1.7 nA at tt). The locked loop sat at -18.1 ps at ss 100 C against -5.0 ps at tt, which needs about 68 nA of net current into the filter.

## Cause

When released, the driver's output devices (384 and 128 fins) were turned off and its output node floated to a voltage set by their leakage, near a rail. The off output switches then saw about 0.3 V between drain and source with a gate-source voltage near zero, and a 20 nm lvt fin leaks about 1 nA at ss 100 C in that state.

## Fix

While the preset is released and the pump is enabled, the amplifier now runs on a one-unit tail as a unity-gain follower of c1top, and only x1 output copies drive its output, because the x16 devices have their gates parked at the rails. The output node then sits within 5 mV of c1top from 0.25 to 0.50 V, so every off switch has a negative gate-source voltage and almost no voltage across it. The tree output is cut from the amplifier input by a T-switch whose middle node is held at the output node. What remains is gate-induced drain leakage of the NMOS half of the c1top switch. With 144 NMOS fins the preset_leak bench gave 0.52 nA at ff 100 C, so that half was cut to 48 fins, and the bench now gives at most 0.28 nA at tt, ss and ff, each at 0 and 100 C. The follower draws about 10 uW at tt.
