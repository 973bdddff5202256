# Controller: lock stood high for up to a window after a phase hit

## 1 Failure

A reference phase jump of +0.7 or -0.6 ns while locked at N = 16 left lock high while the ring's VCO/2 count over the last 32 reference cycles was 1.05 to 1.42 counts off 256 (logic bench cases ref_jump_mid_late_n16 and ref_jump_mid_early_n16, RTL around the real-number core on the typed tt table, `python3 benches/logic.py` on commit 44eb426). The standing check caught it at four edges in the late case, from 254.58 at 2.8291 us, and at five in the early case (254.80 and 254.93 at the first two edges after the jump, 257.34 to 257.05 a window later). The bench passed 49 of 54 cases.

## 2 Cause

Lock was cleared at once only by lor, standby and the pump hold, and otherwise at the next window read. In the late case the pump hold did clear lock 3.5 ns after the hit, but the sequencer was not told. Its next read found two exact windows with the phase sum back at zero and set lock again 0.136 us after the hit, while the loop was still pulling the ring back. An early reference gives UP pulses, which no block watched, so in the early case lock stayed high throughout.

## 3 Fix

The controller has a new input, up, from the PFD. phase_hit.sv samples UP and DN on the falling d2 edges, through two flip-flops each because both end or start on the reference edge. The falling d2 edges next to the divider edge lie half a d2 period before and after it, shifted by div_prog's latency. They are the edges on which the window counters take the reference. A pulse that covers one has moved the reference out of its d2 cell, so a window ending on that edge counts 16 N +-1. Its registered hit clears lock at once through lock_rst_n. The sequencer also keeps a flag that lock_rst_n sets whenever it clears lock and that each window read clears. A window read with the flag set neither qualifies, re-anchors nor opens a pair, so lock returns only after two whole windows that follow the last wide pulse.

One pulse is enough to clear lock. A rule of two pulses would act only after the next reference edge, and in the early case the count there was still 1.07 counts off (254.93 at 2.6958 us in the run of 44eb426).

The pulse widths that cover a falling d2 edge are listed below against the widest pulses while locked, as model figures at tt (div_prog latency 53.1 ps, PFD reset 46.8 ps). They come from steady_lock_n8 to steady_lock_n16, which hold lock for 2 us, step the reference period by -0.2 % and hold for 2 us more.

| N  | d2 period | DN wider than | UP wider than | Widest DN, UP locked | Widest DN, UP through the step |
|----|-----------|---------------|---------------|----------------------|--------------------------------|
| 8  | 1000 ps   | 446.9 ps      | 599.9 ps      | 52.8, 46.8 ps        | 46.8, 79.1 ps                  |
| 10 | 800 ps    | 346.9 ps      | 499.9 ps      | 53.3, 46.8 ps        | 46.8, 80.1 ps                  |
| 12 | 666.7 ps  | 280.2 ps      | 433.2 ps      | 48.1, 46.8 ps        | 46.8, 82.9 ps                  |
| 16 | 500 ps    | 196.9 ps      | 349.9 ps      | 54.0, 46.8 ps        | 46.8, 90.9 ps                  |

## 4 Results

The logic bench passes 57 of 61 cases (`signoff sim signoff/wimtoc.toml logic` on commit a814763, two Icarus workers, 90.6 s of CPU). The cases that the fix moves or adds are listed below. Every hit comes 1 ns after a reference edge, 0.5 us into lock, and the relocks keep band and trim with no new calibration. The hold bit is at its reset value, so ck_out stops low while lock is low and restarts with it. Its shortest high pulse through these relocks is 47 % of the ring period (235.9 of 500 ps in ref_jump_mid_early_n8), against the 40 % below which the bench counts a runt.

| Case | Result | Lock falls after the hit | Relock after the hit | ck_out stopped |
|------|--------|--------------------------|----------------------|----------------|
| ref_jump_mid_late_n16 (+0.7 ns) | pass, was a miss | 3.5 ns | 0.3917 us | 0.3885 us |
| ref_jump_mid_early_n16 (-0.6 ns) | miss, one edge | 3.7 ns | 0.3904 us | 0.3869 us |
| ref_jump_mid_late_n8 (+0.8 ns), new | pass | 5.6 ns | 0.3918 us | 0.3867 us |
| ref_jump_mid_early_n8 (-0.8 ns), new | pass | 4.4 ns | 0.3902 us | 0.3863 us |
| ref_jump_inside_n16 (-0.15 ns), new | pass | kept | | |
| ref_jump_small_n16 (+0.3 ns) | pass | 4.2 ns, kept before | 0.3913 us | 0.3873 us |
| ref_jump_late_n8 (+1 ns) | pass | 4.1 ns | 0.3920 us, 0.1360 us before | 0.3884 us |
| steady_lock_n8 to steady_lock_n16, new | pass | kept | | |

ref_jump_mid_early_n16 still fails, now on a single edge. It is the early reference edge itself, which carries the jump and at which the 32-cycle count already reads 254.80, so no detector can act before it. Lock falls 1.3 ns after that edge, and every count from the next edge on is within a count of 256. The case stays in as a listed miss.

ref_jump_small_n16 (+0.3 ns) now drops lock, since its first DN pulse of 346.9 ps covers the falling d2 edge. The ring_slip cases are judged as before. The 0.1 and 0.2 % cases at N = 8 still lock once, two windows after the release, and so stay listed misses. The phase check clears that lock 22 and 10 ns before the first whole count of slip, and lock never rises again. With no re-anchor they leave tracking 501 and 488 cycles after the slip (277 and 136 before), inside the 548 allowed, and end in a calibration failure. The other ring_slip cases, cold start (2.164 us), relock after wake or a lost reference (0.496 us) and the gaps of three periods (0.403 and 0.531 us) are unchanged.

The pulse width and the times of lock against the slip come from runs of the same testbench outside the bench, with the PFD pulses and lock's edges printed, on the same RTL. Two altered copies of phase_hit.sv were run there as well. With hit tied low, ref_jump_mid_late_n16 still passes, because the pump hold's clear now marks the window, and both N = 8 jump cases fail. With UP and DN sampled on the rising d2 edge, ref_jump_inside_n16 fails. The model bench's 19 cases on the test table tests/cases/model_table_three_temperatures.txt (`python3 benches/model.py --table`) give the same report on commit 44eb426 and on this RTL, and so do the three corner tables of the model bench's earlier runs (`python3 benches/model.py --table`, with the window timing of the failure note "Model: count windows looser than the chip's"): every case passed, relock 0.496 us. CI has not run it yet.
