# CI: the sign-off's spec check failed on commit d7513fb

## 1 Failure

CI on commit d7513fb ended after 5303 s with SIGNOFF FAIL, the spec check failed ('2 passed; failed: spec'), and `make test` exited with 2. The part of CI's output that is kept ends with the pending list and the verdict; it does not name the row that failed. A clean-clone `.ci/run` of commit 5e1fdfd on this machine, with the same benches, circuits and rows, had passed in 4721 s with every row met before met again.

## 2 Cause

Not seen directly, since the failing row is not in the kept output. The benches decide by counts, not by time, so a row met here and missed there may be a run that did not finish: signoff fails a row whose run passes its time-out. A difference of floating-point results between the two machines' processors is the other possible cause, and was not examined. In the clean-clone run of 5e1fdfd, div_release's corners took 1297 to 1399 s of wall time against its time-out of 30 minutes (1800 s), 78 % of it; the same deck had taken 747 to 762 s in the run of d451abf, so one machine state to another has moved it by a factor of 1.8. CI's run took 1.12 times the wall time of the local one. out_buf (853 to 908 s against the default 30 minutes) and pfd_release (572 to 609 s against 20 minutes) stood at about half of theirs. The loop bench (4394 to 4617 s against 120 minutes) is bounded by CI's own 120 minutes in any case.

## 3 Fix

Each deck's time-out in signoff/wimtoc.toml is now 2.5 to 3 times its longest corner in the clean-clone run of 5e1fdfd: div_release 60 minutes, out_buf 45, pfd_release 30. No row, limit or deck changed. A clean-clone `.ci/run` of commit a63ddd7, with these time-outs, passed in 82.9 minutes. On its machine state div_release's corners took 1776, 1853 and 1839 s of wall time at tt, ss and ff, so under the former 30 minutes two of them would have failed their row, as a time-out, with the same deck and circuits. CI's own run of the fix decides whether this was the cause there; the row that failed in CI's run of d7513fb was not seen.
