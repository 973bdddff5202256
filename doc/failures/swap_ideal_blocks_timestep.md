# Swap study: the loop on ideal blocks stalled

## 1 Failure

The loop closed on ideal blocks (step 0 of the swap bench) stopped with "Timestep too small ... trouble with node vbias#branch" at an edge of the reference source, at 29.6 ns with a 2 ps step limit and at 3.6 ns with 1 ps.

## 2 Cause

The event-driven PFD and dividers put ideal edges onto the analog nodes at the source's breakpoints. The solver then tried to resolve the gate leakage current of the bias enable source to the default 1 pA and could not.

## 3 Fix

The ideal blocks' file sets `abstol=1e-9`, under 0.2 % of the pump LSB and far below every bias current of the cells. 1e-10 served while every block was ideal, but step 3 (the pump on transistors) stalled the same way on the trim3 source at 7 ns, and 1e-9 cleared it. It applies to the swap study's decks only.
