# vc_ref: driver reconfigured before the preset switches opened

## Failure

In the first cell a 2-fin inverter made preb from pre_en and a 4-fin inverter made pre from preb. They drove 194 and 146 gate fins. At release preb rose first, turned off the x16 sink and moved the amplifier inputs while the NMOS halves of the output switches, on pre, still conducted. pre crossed half the supply about 35 ps after preb at tt, and in that interval drive rose from 0.35 to 0.63 V. With a 0 V source in series with the switches (a scratch copy of the netlist at tt, pump left out) the current into c1top peaked at 7 I_u, lasted about 60 ps and carried 1.9 fC in all, most of it the gate feedthrough of the switches themselves. The estimate in the design review (section 2, C6) of 72 I_u for 0.1 to 0.2 ns, a few mV on c1top, is too high by a factor of about 40. The vc_ref bench gave the steps below (plates 10 ns after release less their level 0.1 ns before, pump enabled and idle).

## Cause

pre was made from preb, so every device on preb switched before every device on pre, and each switch had one half on either net. The drivers were 10 to 50 times smaller than their loads, which stretched the interval.

## Fix

The switch gates now have their own nets, close_b for the PMOS halves (152 fins) and close for the NMOS halves (56 fins), and a tapered chain from pre_en drives them first with fan-outs of 3.4 to 4.1. preb is made from close and pre from preb. The amplifier inputs, the output stage and the replica and string switches therefore move only after both switch halves are off, and at entry the switches close while the follower still holds drive at c1top. The bench prints release_gap_ps, the time from the later switch gate edge to the earlier edge of pre and preb, each at half the supply.

The steps before and after the change are listed below (`signoff sim`, vc_ref bench, the same deck on both cells).

| Corner | vctrl, first cell | c1top, first cell | vctrl | c1top | release_gap_ps |
|---|---|---|---|---|---|
| tt | +0.095 mV | +0.108 mV | +0.075 mV | +0.091 mV | 5.5 |
| ss | +0.073 mV | +0.100 mV | +0.047 mV | +0.081 mV | 7.5 |
| ff | +0.130 mV | +0.140 mV | +0.101 mV | +0.113 mV | 4.4 |

What remains is the gate feedthrough of the 144-fin PMOS half, about +1.6 fC at tt. It moves the ring by about 0.4 MHz at 3.9 GHz/V, so no dummy switch was added. The switch gates rest at the same levels as before when released, so preset_leak is unchanged at 0.28 nA at most. The longer chain adds 100 to 210 nA of standby leakage at 100 C.
