# cp: both amplifiers run short of tail headroom at vctrl 0.20 V

## Failure

Near vctrl 0.20 V the dummy follower and the replica amplifier lose most of their tail current. With vctrl at 0.22 V, a 2 ns UP pulse at code 53 pulled the dummy node up to 178 mV below vctrl (ff, 0 C), and at ss, 0 C 102 mV was still left 1 ns after the pulse. After a 20 mV step of vctrl from 0.20 V, the replica node was still 12.5 mV behind 17 ns later (ss, 0 C), and a 0.5 mV/ns ramp from 0.20 V left it up to 13 mV behind. From 0.48 V the same step settles within 10 ns. These were one-off transient runs outside the benches.

## Cause

Both amplifiers have NMOS input pairs. At a common mode of 0.20 V their tail node sits 7 to 25 mV above vss, so the tail stacks from nbias are deep in triode and carry a small part of their current.

## Fix

None yet. The DC match holds at 0.20 V (under 0.05 % at ss, 0 C) and the 40 ps pulse pair at 0.20 V leaves about 0.01 fC at most, so operation in lock is not affected. Long pulses during acquisition near 0.20 V see the dummy sag and a slower replica. A complementary input stage for the lower part of the range would remove both.
