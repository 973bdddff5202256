# bias_tc: operating point lost with vc_ref attached

## 1 Failure

The first calibration deck (oscillator, vc_ref and lpf at preset V_c) stopped before the transient with "Transient op failed, timestep too small" and "trouble with node pbias" (`signoff sim signoff/wimtoc.toml loop --corner tt`, deck preset_band08_vc).

## 2 Cause

A beta multiplier has a second operating point at zero current. With the vc_ref driver and the pump mirrors hanging on nbias and pbias, gmin and source stepping wandered between the two and converged to neither.

## 3 Fix

The benches start the operating point near the working state with `.nodeset v(nbias)=0.47 v(pbias)=0.38` (circuit.bias_nodeset). The cell is unchanged, and its start-up device still brings it up from zero in the transient runs that start with uic.
