# Closed loop: the behavioural settling run stalled at a longer step

## 1 Failure

The settling run of the loop bench's two-run form (behavioural oscillator and dividers, the rest on transistors, gear integration) stopped on "Timestep too small" at every maximum step above 3 ps at tt. At 5 and 10 ps it stopped within the first 3 ns on the node pad, between the reference source's 1 kohm resistor and the first kit inverter, with trap as well as gear at 10 ps. At 4 ps (gear) and 5 ps (trap) it passed the pad but stopped at 25.6 to 27 ns, after the behavioural oscillator and dividers had started, with no node named.

## 2 Cause

The same pad node stalled the transistor loop at ff with trap integration, and the ideal edges of the event-driven blocks stalled the swap study's loop on ideal blocks. Neither cause was isolated further for this run.

## 3 Fix

The settling run uses a 3 ps limit, which ran the 232 ns settling deck at tt to its end with the lock verdict, settle time and final phase error of the 2 ps run (20.95 ns both, -5.3 against -5.9 ps). At ff the 3 ps settling run stopped the same way at 68.3 ns, so a run that stalls is repeated once at the transistor runs' 2 ps, and the step used is printed with the figures (settle_step_ps).

## 4 A 4 ps limit on the core with the filtered band DAC

On the core with band_dac's gate filter and unit legs, whose settling run has held its 3 ps limit at every corner since the twin's analog timer, the loop bench ran once at tt with `--settle-step-ps 4` (`signoff sim signoff/wimtoc.toml loop --corner tt` in a scratch copy, schematic, one thread). The settling run stopped on "Timestep too small" at 33.1 ns, on the branch current of the twin's output source (v.xcore.xvco.vout), after some 13 minutes, and the bench went on to run it again at 2 ps, which was stopped, as it could only cost more than the 3 ps run. The limit stays at 3 ps: its tt settling run entered the +-50 ps window 42.2 ns after release and ended at -3.6 ps in the CI run of commit cd1d32a.
