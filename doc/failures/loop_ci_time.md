# Closed loop: CI did not finish within its 120 minutes

## 1 Failure

CI on commit fb78d71 was stopped at its limit of 7200 s, while the planted faults ran after the rows. A clean-clone `.ci/run` of commit bca0611 on this 8-core machine had taken 124.6 minutes of wall time, the loop bench alone 4348, 3868 and 5909 s of CPU at tt, ss and ff, against 110.0 minutes and 3545, 3309 and 5200 s for commit bea8be2 with the same benches.

## 2 Cause

The loop bench sets the wall time: it starts about 750 s into the sign-off run, after the oscillator benches, and the faults start only when it ends. Of its CPU the settling run took 1759 to 2578 s a corner, and at ff its first attempt stalled at the 3 ps step after 686 s and ran again at 2 ps. On a 30 ns stretch of the tt settling deck, three runs at once, the settling twins cost 203 s of CPU, and with vco_out held low 160 s: out_buf, outside the loop, switching at 2 GHz into its 50 fF load, took a fifth of the run. Longer steps were tried and stalled on the first reference edges at 6, 10, 20 and 40 ps, with gear and trap, with itl4 = 100, with gmin, rshunt, abstol, chgtol and trtol changed, and without any XSPICE element; breakpoints every 3 ps around each reference edge with a 50 ps limit elsewhere doubled the time points.

## 3 Fix

The settling run's oscillator and dividers are one twin: the dividers' edges are functions of the oscillator's phase, and its vco_out stays low, as a stopped ring's, so out_buf idles. The twin's fb_clk edge is 22 ps (10 to 90 %): at 11 ps the ff settling deck stalled at 3 ps on a falling fb_clk edge at 11 ns. The two-run form's settling run lasts 250 ns instead of 300 ns: in the bea8be2 run the settling runs had entered the lock window 46 to 82 ns after release, and their mean error of the last 16 cycles at 250 ns was -3.2, -16.0 and -0.9 ps at tt, ss and ff against -2.0, -10.9 and +0.1 ps at 300 ns.

A clean-clone `.ci/run` of commit d451abf passed in 77.3 minutes of wall time and 376 CPU-minutes on this machine, the loop bench taking 2521, 2443 and 3282 s at tt, ss and ff, locked at all three. At ff the settling run still stalled at its 3 ps step, at 55.1 ns, and ran again at 2 ps. One scratch run of that ff deck with the twin's XSPICE restart replaced by an analog timer ran the whole 250 ns at 3 ps without a stall.

From commit 3e61475 the twin's restart is that analog timer, and the settling deck holds no XSPICE element (failure note "Closed loop: the settling twin's analog timer lost the operating point" for its first form). The ff loop bench on it (`signoff sim signoff/wimtoc.toml loop --corner ff`, schematic, other runs sharing the machine) ran the whole settling run at 3 ps without a stall and locked, with a settling end error of -1.50 ps, a transistor run's largest error of +38.49 ps and a net charge of +2.24 fC, against -2.7 ps, +38.4 ps and +2.22 fC in the CI run of d451abf. Its settling run took 1715 s of CPU against 1514 s for the stalled and repeated runs of that CI, but the unchanged release_open and transistor decks of the same bench also took 46 to 51 % more than in that CI, so the machine was slower during it.

## 4 Clean-clone runs, one line each

Each run is a `.ci/run` on a clean clone with an empty HOME on this 8-core machine; the loop bench's CPU is at tt, ss and ff. The machine's speed moved by up to 1.8 times between these runs for unchanged benches, so two runs compare only through the benches that both ran unchanged.

| Commit | Change that the run carried | Wall time | CPU | Loop bench CPU | Verdict |
|---|---|---|---|---|---|
| 988a428 to 99a54e2 | first closed loop in CI | 53 to 65 min | not taken | | passed |
| 7e1007a | whole loop at three corners | 111.1 min | not taken | | passed |
| bea8be2 | controller's release | 110.0 min | 456 CPU-min | 3545, 3309, 5200 s | passed |
| bca0611 | as bea8be2 | 124.6 min | 512 CPU-min | 4348, 3868, 5909 s | passed locally; fb78d71 stopped at CI's 120 min |
| d451abf | one twin, 250 ns settling run | 77.3 min | 376 CPU-min | 2521, 2443, 3282 s | passed |
| 5e1fdfd | loop rows first, timer twin, divider fault on its own bench | 78.7 min | about 563 CPU-min, summed from the benches | 4491, 4326, 4548 s | passed; CI's own run of d7513fb failed at the spec check (failure note "CI: the sign-off's spec check failed on commit d7513fb") |
| a63ddd7 | longer time-outs | 82.9 min | 611 CPU-min | 4775, 4480, 4867 s | passed |
| 820e763 | model bench at every corner | 72.3 min | 543 CPU-min | 3800, 3648, 3763 s | passed |
| 6bc6547 | one function moved | 52.9 min | 396 CPU-min | | passed, a faster machine state |
| ccf0de4 | model on the phase step, pump LSB I_u/8, pump fault | 87.6 min | 596 CPU-min | 3987, 3840, 3984 s | passed, a `make model-match` run beside it |
| cd1d32a | filtered band DAC, bias cores' K raised | 71.5 min | 473 CPU-min | 3320, 3181, 3370 s | passed |
| 4d26e6c | jitter bench at ss | 87.6 min | 564 CPU-min | 3957, 3783, 4100 s | passed; the jitter bench took 1045 s of CPU on two threads in the first 17 minutes, and the unchanged out_buf bench 18 % more CPU than in the run of cd1d32a |
| ec24dbf, run A | model on the transistor run, restart on each N's band, div_prog latency at the corner, Liberty window timing, phase check in the controller | not known | not taken | not taken | cut off by a machine shutdown some 76 minutes in, with the loop's transistor runs under way; the model bench took 1759 to 1941 s a corner, 1.7 to 1.8 times that of 4d26e6c, and unchanged benches 1.25 to 1.4 times more |
| ec24dbf, run B | as run A | stopped by hand at 84 minutes | not taken | settling runs over 40 minutes each | the same benches 1.6 to 1.8 times slower than in run A (vc_ref alone 104 s against 56 to 60 s), so the loop's transistor runs at tt and ff could not end inside the bench's 120-minute time-out |
| dbc4eb5 | KLU on the kit-cell decks, one thread a bench, latency run beside release, drift without the frozen settings | 123.2 min | 867 CPU-min | 4454, 4229, 5769 s | failed: divider release decks lost their operating point at ff on KLU; unchanged benches 2.0 to 2.5 times slower than in the run of 4d26e6c |
| 0167491 | divider release decks back on Sparse, the loop's KLU decks from a 1 Tohm shunt, pfd_release on tanh-edged sources | 130.9 min | 924 CPU-min | 4380, 4344, 4457 s | passed; the same slow state (vc_ref 131 to 157 s, bands 655 to 773 s a point), some 62 minutes of the usual state (scaled, an estimate) |
| a4dcd89 | divider release decks on KLU from source stepping, latency runs from source stepping, out_buf's sweep out of CI, the flow bench and its fault | 60.0 min | 411 CPU-min | 2160, 2163, 2172 s | passed; unchanged benches 1.8 to 2.4 times faster than in the run of 0167491 |

## 5 CI's own run of commit 5546a21

### 5.1 Failure

CI's own run of commit 5546a21, whose benches were those of ec24dbf, printed the lock item and nothing more before it was stopped at its 7200 s. Its unit tests took 46.2 s, against 46 to 65 s for the same tests on this machine on the same day, so the test time does not tell how fast that machine ran the benches.

### 5.2 Cause

Three things added up. The model bench of ec24dbf took 1.7 to 1.8 times the CPU of 4d26e6c's (restart runs on each N's band at each temperature, div_prog's latency run). Sign-off starts eight jobs, but the model bench ran three simulations at a time at each of its three corners and the jitter bench two, so in the first half hour fifteen ngspice runs shared the eight cores with the three loop corners among them, and the loop's chain of runs, which sets the wall time, ran at about half speed while they lasted. And on every deck with kit cells ngspice's default Sparse solver spent much of the run on the matrix: the kit cells' extracted nets make a deck of the dividers some 4500 equations for about 100 transistors, and on one release of div_release_short at tt the matrix factor took 11.1 s and the load 23.0 s of a 41.9 s run.

### 5.3 Fix

Commit ddecb37:

- KLU (`.option klu`) on the decks with many kit cells. One release of div_release_short at tt took 23.6 s against 41.9 s with the same figures, the bench at tt 63 s against 111 s, the loop's release_open run at tt 398 s against 684 s (with KLU its first operating point failed without aid and converged with the next one, counted in its 398 s; restart 287.38 against 287.32 ps, first-pair error -170.28 against -171.26 ps), and out_buf's standby case at tt 355 s against 508 s with the same figures. The oscillator decks ran no faster (bands at tt, four points at once, 807 to 986 s against 778 to 877 s, and the figures moved by up to 0.05 points of overlap through another path of time steps), nor did out_buf's sweep (814 against 832 s), so they stay on Sparse. pfd_release on KLU stopped on a time step at 26.07 ns at tt (failure note "pfd_release: transient stopped at ss with twice the wire load") and stays on Sparse.
- One thread a bench: the model bench runs one simulation at a time, and the jitter bench one (JITTER_JOBS=2 for `make jitter`), so sign-off's eight jobs are the machine's eight threads. model_pump keeps three, since the pump fault's run of it ends CI.
- The loop bench's divider latency run, some 230 s of CPU a corner, runs in a process of its own beside the release_open run instead of before it.
- The drift bench no longer holds vctrl frozen at 25 C's V_c in CI, which halved its runs away from 25 C; `make drift-frozen` gives that figure.

These runs were made one bench at one corner on a machine state on which vc_ref alone took 114 to 132 s, against 56 to 60 s in the CI run of 4d26e6c.

### 5.4 The clean-clone run of dbc4eb5

It took 123.2 minutes of wall time and 867 CPU-minutes on a machine state on which the unchanged vc_ref, pfd_release and bands benches took 2.0 to 2.5 times as long as in the run of 4d26e6c, and failed on one change of ddecb37: the divider release decks lost their operating point at ff on KLU (failure note "Divider release: KLU lost the operating point at ff"). They went back to Sparse in commit b98d759. Every loop corner locked, the loop bench's settling runs took 1937 to 1989 s of CPU, and at ff the bench took 5769 s, four of its operating points failing once without aid on KLU. With the rshunt aid that KLU's operating point needs, a copy of the tt settling deck cut at 20 ns gave first errors of -190.653, -159.602 and -126.018 ps on KLU and -190.655, -159.602 and -126.016 ps on Sparse, and -191.626, -161.489 and -129.174 ps on Sparse without the shunt, so the shunt and not the solver moves the settling run's first cycles, by 1 to 3 ps. Over the whole 250 ns the same tt deck on Sparse without the shunt entered +-50 ps 38.2 ns after release and ended at -3.06 ps, against 30.2 ns and -2.18 ps in the CI run. Since commit bb14b21 the loop's decks start from a 1 Tohm shunt instead (circuit.LOOP_AIDS), on which KLU's operating point converged and the cut tt deck's first errors were -191.617, -161.469 and -129.125 ps, within 0.05 ps of Sparse without a shunt. Over the whole 250 ns that deck entered +-50 ps 38.2 ns after release and ended at -3.04 ps, as on Sparse without a shunt (-3.06 ps), and its mean error of the last 16 cycles was -3.79 ps against -3.80 ps. The whole loop bench at tt on bb14b21 (`signoff sim`, beside up to seven other runs) locked with model_match 11.77 % against 15.95 % in the CI run, its settling run inside +-50 ps 42.2 ns after release, in 3872 s of CPU (settling run 1731 s, transistor run 1053 s), with no operating point failing.

### 5.5 The clean-clone run of 0167491

It passed in 130.9 minutes of wall time and 924 CPU-minutes on the same slow state (vc_ref 131 to 157 s against 56 to 60 s in the run of 4d26e6c), the rows 7229 s and the faults 554 s. The loop bench locked at every corner with no operating point failing, its settling runs took 1945 to 2010 s of CPU and the bench 4344 to 4457 s a corner, and it ended 73 minutes into the run; the rows' CPU kept the eight cores full for some 100 minutes. div_release on Sparse took 2085 to 2223 s a corner and was with pfd_release at ff (1170 s) the last of the rows. On this state the run is over CI's 120 minutes; CI's own machine ran the commits of its last five passing runs in 69 to 94 minutes, and the run scaled to the usual state by 2.1 is some 62 minutes, an estimate.

### 5.6 CI's own run of the work of 0167491

CI's own run of the commits after 9a80d43, whose benches were those of 0167491, printed the lock item and nothing more before it was stopped at its 7200 s, so those commits did not land. The clean-clone run of 0167491 here had taken 130.9 minutes on a machine state on which unchanged benches ran 2.0 to 2.7 times slower than in the run of 4d26e6c, so CI's machine ran at least as slowly.

The rows' CPU, 924 CPU-minutes on that state, sets the wall time on eight cores. Two benches spent much of theirs on work that no row needs. On div_prog's kit cells the direct solve and both gmin stepping forms of every operating point fail before source stepping converges: at ff one operating point of a release took 14.3 s of CPU with them and 0.6 s without, with node voltages within 51 uV of each other, and div_release makes 32 of them a corner. out_buf ran its 48-phase sweep in CI, which no row reads, beside the standby case that the standby rows read.

Commit bc74041 puts the divider release decks on KLU from source stepping (noopiter, gminsteps=0), the divider latency runs on source stepping first, out_buf's standby part alone in CI (the sweep is `make out-buf`), and pfd_release ahead of the standby rows. div_release_short at ff took 46.1 s against 87.5 s with the same figures, and div_release gave no wrong release of 32 at tt, ss and ff. Source stepping first on the loop's own decks saved some 9 s an operating point (release_open at tt, 16 s against 7 s) and was not kept. The clean-clone run of commit a4dcd89 passed in 60.0 minutes and 411 CPU-minutes, the rows 3041 s and the faults 532 s, with every row's figure as in the run of 0167491; most of the gain was the machine state, since unchanged benches ran 1.8 to 2.4 times faster, and the measures above saved some 3300 s of CPU (an estimate from the two runs' bench figures). On a state as slow as that of the run of 0167491 the run would take some two hours, which stays open on signoff/pending (run-cost).
