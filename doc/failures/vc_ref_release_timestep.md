# vc_ref: release run stalled under a 2 ps step limit

## Failure

A scratch copy of the vc_ref deck, released at 30 ns with a maximum step of 2 ps so that the switch currents could be read, stopped at the release edge at tt with "Timestep too small" on the branch of an rsel source. The same deck with the bench's 10 ps step and no step limit ran through.

## Cause

The cause was not isolated. It has the signature of the stall in the failure note "vc_ref: transient stalled at input edges": a 15 ps edge behind 200 ohm, a node in the message with no part in the circuit, and trapezoidal integration.

## Fix

The bench keeps its 10 ps step with no limit and chgtol=1e-16. To check that the release step is resolved, the bench was run once at tt with reltol=1e-4: c1top gave +0.0904 mV against +0.0908 mV and vctrl +0.0803 mV against +0.0748 mV, so the figures hold to about 6 uV. The first cell's operating point failed at that reltol, so it was not compared there.
