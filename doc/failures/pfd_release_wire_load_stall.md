# pfd_release: transient stopped at ss with twice the wire load

## 1 Failure

In `make wire-load` (signoff/wire_load.toml, `--at cwire=0.30e-15`, schematic) the PFD release bench at ss stopped at 26.07 ns with "Timestep too small; time = 2.60705e-08, timestep = 2.5e-24: trouble with node vhold#branch". At tt and ff the same run ended and gave no release error; at 0.15 fF it ends at every corner in CI.

## 2 Cause

The stop sits on a breakpoint of the request source, not on a circuit event. 26.0705 ns is the first corner of case 1's falling request edge (E0 + 5 ns less half the 15 ps edge), and the time step that failed is 2.5e-24 s, less than one unit in the last place of a time of 26 ns (3.3e-24 s). Copies of the deck, cut at 30 or 40 ns and run outside the sign-off, all stopped at that same time:

| Deck | Solver and integration | Stop |
|---|---|---|
| tt, 0.15 fF | KLU, trap | 26.0705 ns, node xreqi.n_m0_d |
| tt, 0.15 fF | KLU, gear | 26.0705 ns, node xreqi.n_m0_d |
| tt, 0.15 fF | Sparse, gear | 26.0705 ns, node vhold#branch |
| ss, 0.30 fF | Sparse, gear | 26.0705 ns, node vhold#branch |
| ss, 0.30 fF | Sparse, trap, lpf with its plates set to 0.375 V in place of vhold | 26.0705 ns, node vrsel0#branch |
| tt, 0.15 fF | KLU, gear, 1 ps step limit | 8.7705 ns, the first corner of case 0's rising request edge |
| tt, 0.15 fF | KLU, gear, case 1's request falling 1 ps later | ran to its 30 ns end |

The node that ngspice names changes with the deck, and the filter in place of vhold stops at the same time, so neither vhold nor the wire load is the cause. Moving the request edge by 1 ps clears it. Only Sparse with trap, at 0.15 fF, has run the whole deck (CI, every corner).

## 3 Fix

Commit de4ee53 drives the request, the divider output and the flop's set from B-sources whose edges are tanh steps centred on the same times, with the 10 to 90 % time of the 15 ps ramps (12.2 ps), so the deck holds no PWL breakpoint. The bench (`signoff sim`, schematic) then ran to its end with no failing case at tt, ss and ff at 0.15 fF and at ss at 0.30 fF:

| Run | Failing cases | Worst width error | Reset pulse | Largest UP or DN while cleared |
|---|---|---|---|---|
| tt, 0.15 fF | 0 of 14 | 3.1 ps (3.2 ps on the PWL deck in CI) | 46.5 ps (46.6) | 1.109 mV (1.110) |
| ss, 0.15 fF | 0 of 14 | 4.6 ps (4.5) | 61 ps (61.0) | 0.882 mV (0.919) |
| ff, 0.15 fF | 0 of 14 | 2.23 ps (2.23) | 35.8 ps (35.8) | 1.420 mV (1.377) |
| ss, 0.30 fF | 0 of 14 | 5.5 ps | 65.7 ps | 0.600 mV |

The figures in parentheses are those of the PWL deck in the clean-clone CI run of commit dbc4eb5. The deck stays on Sparse with trap, and no whole CI run has been made on it.
