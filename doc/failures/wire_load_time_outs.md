# Wire loads: the lower-priority benches ran into their time-outs

## 1 Failure

The first `make wire-load` ran the loop bench at normal priority on three cores and the other groups at nice 10 beside it, from the sign-off configuration itself. Eight of the bands bench's twelve points (tt and ss) and all three div_top points stopped at their 30-minute time-out ("the command of bench bands had not finished after 30 minutes"); the four ff points of bands ended, in 780 to 917 s of CPU over some 55 minutes of wall time.

## 2 Cause

signoff's time-outs are wall time. At nice 10, beside the loop's three runs and the crossings' runs at normal priority, each of some fifteen lower-priority simulations had under half a core, so a point of 900 s of CPU took over 30 minutes.

## 3 Fix

make wire-load runs from signoff/wire_load.toml, which includes the sign-off configuration and sets patience = 3, tripling every time-out, since its runs share the machine by design. The killed points ran again from it (bands at tt and ss; div_top at tt, ss and ff). CI's configuration keeps its time-outs.

## 4 Check

`make -j 4 wire-load` on commit 0167491 ran every group under the tripled time-outs to its end: the loop bench at tt, ss and ff (4440 to 4674 s of CPU a corner), div_release's full sweep (4441 to 4597 s of wall time a corner at nice 10) and every other bench of a row, with no time-out, on a machine state some 2.1 times slower than the usual one (datasheet, section 11).
