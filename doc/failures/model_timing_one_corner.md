# Model: restart latency from one band, div_prog's latency typed from tt

## 1 Failure

The model bench took the ring's restart latency from one run on the N = 8 band at 25 C (273, 291 and 303 ps at tt, ss and ff) and used it at every N and temperature, against about 145 ps on the N = 16 band, so the model's first pair at N = 16 came some 130 to 160 ps late. div_prog's latency was typed from the loop bench at tt (53.1 ps) at every corner (design review, J4 and J5).

## 2 Cause

The whole div_prog on d2 costs some 7 s of CPU a simulated ns, so the restart run carried only its flip-flops' clock pins, and the restart was run once to keep the bench short.

## 3 Fix

The model bench runs the restart on each N's band, the search's choice, at 0, 25 and 100 C, and the model's ring takes the latency of the nearest band held at each table temperature, linear in temperature between them. div_prog's latency comes from a short run at the corner: the ring with the whole div_prog at N = 8, two divider periods, first on the N = 8 band and now on the N = 16 band, where the count windows have least margin (53.09 and 53.16 ps at tt on the two bands, the second at N = 16). At ff (`signoff sim signoff/wimtoc.toml model --corner ff`, schematic) the restart was 304.0, 230.3, 188.7 and 143.9 ps on bands 1, 3, 5 and 9 at 0 C, 301.1, 228.2, 187.2 and 142.9 ps at 25 C, and 291.3, 220.9, 181.8 and 147.5 ps on bands 1, 3, 5 and 8 at 100 C; div_prog's latency 41.75 ps at ff and 53.09 ps at tt. The twelve restart runs cost some 660 s of CPU a corner, so the runs that give no div2 latency stop the ring at 2.5 ns instead of 5 ns, which on four of the ff points gave the same restart within 0.5 ps.

## 4 The restart at ss, 0 C found no operating point

The first clean-clone `.ci/run` of these changes (commit 6961020, not landed; stopped by hand after 53 minutes once the failure was seen, so it gave no other figure) failed the model bench at ss: the restart run on band 2 at 0 C found no operating point with source stepping (gminsteps=0) or with ngspice's default search, and its transient operating point stalled on the bias core's node apa1. The restart had been run at 25 C alone before. A shunt of 1e10 ohm on every node converged, and so did 1e9 ohm (restart 289.8 and 289.7 ps, nbias 0.445 V), so the restart runs now try both after the first two aids, as the loop bench's decks do.

## 5 How long the ring stands before the restart

Runs of the restart deck alone at tt, 25 C (scratch decks of model_table.restart_stage on the N = 8 and 16 bands, 2 and 10, schematic) show that the ring's running time before the stop does not matter and its stopped time does. Stopping it at 1.5 ns instead of 2.5 ns moved the restart by 0.05 and 0.01 ps, so the runs that give no div2 latency now stop it at 1.5 ns. Held stopped for 4 and 8 ns instead of 2 ns, the restart grew by 2.3 and 4.2 ps on band 2 (from 270.5 ps) and by 1.1 and 1.9 ps on band 10 (from 144.8 ps), as slow nodes of the stopped ring keep settling. The model keeps the 2 ns stop, so its restart may be a few picoseconds short of a ring that stood stopped for longer.
