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
