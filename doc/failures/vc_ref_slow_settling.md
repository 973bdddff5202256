# vc_ref: preset settled too slowly at ss

## Failure

The first driver (6 I_u tail, output mirrors at l = 200 nm with a ratio of 12) settled the filter in 30 ns from 0.30 V to V_c and 35 ns from V_c to vh at ss, against 16 ns. The level reached at vh was 7 mV low. The run was `signoff sim signoff/wimtoc.toml vc_ref --corner ss`.

## Cause

At vh (0.45 V) with vdd at 0.665 V the output PMOS had about 0.22 V across it and left saturation, which cut both the loop gain and the charging current. The small tail current at 100 C set a low transconductance.

## Fix

The mirrors were moved to l = 100 nm with 24-fin units, the output ratio raised to 16 and the tail to 8 I_u. At ss the filter now settles in 15.9 ns and 15.2 ns, and vh is 2.3 mV low. The driver draws 0.24 to 0.38 mW while a preset is applied and nothing while preset is 00.
