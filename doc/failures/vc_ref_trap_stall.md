# vc_ref: transient stalled at input edges

## Failure

The vc_ref settling deck stopped with "Timestep too small" at the pre_en edge at 1.03 ns at ff 0 C (plates starting at 0 V), and at the k = -16 edge at 61 ns at ff 100 C and at tt. The node named in the message was nbias, pbias or an unrelated supply branch. Gear integration and larger bias capacitance also stalled.

## Cause

The cause was not isolated. The stall needs the fast edge (15 ps behind 200 ohm), since a 50 ps edge ran through, and it goes away when the charge tolerance or the relative tolerance is tightened, which points to the time-step control of the trapezoidal rule rather than the circuit.

## Fix

The vc_ref bench sets chgtol=1e-16. At tt the settling times then agree within 0.001 ns between a 10 ps and a 1 ps step limit (39 s against 344 s of CPU). A reltol of 1e-4 also ran through the first 5 ns at ff 0 C.
