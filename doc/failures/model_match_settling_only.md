# Model: model_match compared the model only with the settling run

## 1 Failure

model_match compared the model with the two-run form's settling run, whose ring is a fit through the same calibration points that the model's ring interpolates, with the same restart and divider latencies and the first pair forced equal, so only ref_buf, the PFD, the pump, the filter and the preset's release could differ (design review, J2).

## 2 Cause

The transistor run, the only part of CI's loop bench with the ring and dividers on transistors, had no model beside it.

## 3 Fix

The phase-step testbench has a held form: the model starts on the transistor run's settled plates with the preset off, its ring on 6.5 ns before release and scaled to the transistor ring's frequency there, its dividers from release, and its first reference edge moved until its first phase error is the run's. The loop bench compares it edge by edge over the run's eleven reference edges, and loop.model_error_pct is the larger of this and the settling-run comparison; both are printed. On the transistor runs of the clean-clone CI run of commit 4d26e6c (their recorded edges, the model from that run's own tables) it gave 5.45, 3.93 and 7.54 % at tt, ss and ff, against 11.68, 2.59 and 5.50 % on the settling runs, so the row's figure would be 11.68, 3.93 and 7.54 %.
