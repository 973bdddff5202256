# Jitter bench: false and missing operating points of the noise decks

## 1 Failure

The jitter bench's decks at the cycle's bias points pin r1 to r5 at their instantaneous voltages and run .noise at that operating point. In the first run at ss two of the 20 phases (m08 and m18, where a stage output sits a little beyond a rail) found no operating point by Newton, gmin or source stepping, and ngspice's fallback, a short transient taken as the operating point, "succeeded" with nbias at 0.28 V: above the 0.25 V that the bench's check of the bias core's working state then read, so the false point would have passed. Each Newton and gmin search of the pinned decks also took 3000 to 5000 iterations (some 5 s), and every .noise analysis repeats it. In the second run the sensitivity decks, which draw a small DC current from itune or vnr to read the ring's gain, found no operating point with the current present from the start, while band_dac and vco_gm are still off.

## 2 Cause

With five ring nodes held by sources the ring is far from any state it can reach by itself, so the homotopies start far from the answer, and a node held beyond a rail leaves the source stepping no path. The transient fallback ends wherever the bias core happens to be after a few steps. A DC current drawn from the ring's diode while the band current is off pulls itune past the supply.

## 3 Fix

The pinned decks use source stepping alone (`.options noopiter gminsteps=-1`, under 100 iterations) with the transient fallback switched off; a phase whose stepping fails gets a deck of its own with the full search, and its solution starts the noise deck as a .nodeset. The sensitivity runs start their draw with the enable, 100 to 120 ps into the transient. Runs at ss after the change: every phase converged, no false point (ring_noise at ss, scratch runs of the bench's code).
