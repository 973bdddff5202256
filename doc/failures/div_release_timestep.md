# div_release: a 1 ps step made each release cost minutes

## Failure

The first cut of benches/div_release.sp ran every release as its own transient with `tran 1p ... uic`, with div_en from a kit DFFHQNx1 clocked by a reference source. At tt, run by `signoff sim` from a trial configuration, a 5 ns run that only measured the div_en crossing took 151 s, and each 16 ns release took about 8 minutes of CPU, so 32 releases would have taken over 4 hours a corner.

## Cause

ngspice caps the time step at the print step when no maximum is given, so `tran 1p` forced some 22,000 points a release, quiet stretches included. The kit cells come with their extracted parasitics, which puts each point near 25 ms. A larger maximum step then failed at the uic start (see the note on the release bench's start).

## Fix

The eight releases of one N share one transient of 128 ns, one 16 ns slot each. Each slot's vco_out burst is its own pulse source of 3 N + 1 cycles, and the eight sources are in series. div_en comes from a source through 200 ohm and a kit BUFx2, as a controller output through its own impedance. Two releases at N = 16 with a 5 ps step then took 91 s of wall time at tt, setup included, and counted 16 edges to each of their three fb_clk edges. The step had to come down to 3 ps (see the note on the release bench's start), at which one 16 ns slot takes about 65 s at tt, so the 32 releases cost about half an hour a corner, three times the aim of 10 minutes.

## Second fix

Half an hour a corner was still too long for CI, and the 128 ns transients stopped with
"Timestep too small" at ff. The bench now runs each release as its own short transient
from the operating point of the clear state, which the clear makes a single DC state
(div2_tspc with d2 high, div_prog at count M - 1, vco_out low), and judges the first
count alone, so a release lasts N + 0.5 VCO periods plus 0.6 ns. The operating point of
the kit flip-flops failed at tt and ff without aid (gmin and source stepping, then the
transient op) and converged with a 10 Gohm shunt on every node (`.options rshunt=1e10`,
at most 70 pA a node against the flip-flops' microamperes). A release then takes about
25 s of CPU at tt, some 13 minutes for the 32.
