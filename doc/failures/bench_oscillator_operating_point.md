# Oscillator benches: no operating point with vc_ref holding the filter

## 1 Failure

The drift bench's oscillator decks with vc_ref and the filter holding vctrl at V_c lost their operating point by chance: at tt the first cut of vc_ref converged at 25 and 100 C and failed at 0 C, and a nodeset of vctrl and c1top at 0.38 V fixed 0 C and broke 25 C (`signoff sim` of the drift bench at tt, first vc_ref). With a 10 Gohm shunt on every node the search converged and the next deck at 0 C failed on the node xvcref.vc.

## 2 Cause

Gmin and source stepping walk vc_ref's amplifier and the bias core into different states depending on where they start, so convergence hangs on the starting point. Holding the filter through a band step also cost time: the step kicks vctrl by about 2 mV, and vc_ref takes some 3 ns to pull the 20 pF back, against 0.5 ns for the ring itself. With the rebuilt vc_ref every transient that carried it ran at several seconds per nanosecond.

## 3 Fix

The level that vc_ref holds at each preset k is taken from operating points of the bias, vc_ref and the filter alone (one deck for all k, or for all temperatures), and the oscillator runs hold vctrl at those levels by a source. A levels deck whose operating point fails is repeated with the next aid from a short list (shunts of 1 to 10 Gohm, leaking under 0.4 nA from vctrl, then a nodeset). The loop bench still releases the filter from vc_ref itself and checks that vctrl sits within 2 mV of the level from the operating point just before release.
