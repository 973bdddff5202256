# Two-run form: held run started away from its plates

## 1 Failure

The CI run of commit cbc5765 missed lock_typical and lock_corners at tt, where the clean-clone run of 988a428 on this machine, with the same decks, had locked. The log of that CI run was not kept. The same bench was run here at tt with glibc's FMA and AVX2 paths turned off (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA signoff sim signoff/wimtoc.toml loop --corner tt`), which changes the last bits of exp, log and pow as another processor would. It also failed. Its held open run measured the transistor ring at 1.920 GHz against 2.000 GHz from the twin, so the first reference edge was placed 245 ps from the divider edge and the run started 238 ps from the settled phase.

## 2 Cause

In that open run gmin stepping and source stepping both failed, and ngspice's last fallback, the transient operating point, converged. That fallback does not keep the .ic on the filter plates: vctrl and c1top started at 0.3139 V against 0.3307 V set. The run ended without an error, so nothing read it as a failed operating point. On the default math paths the same deck had failed outright and was rerun with a shunt aid, which kept the plates. Which path an operating point takes turns on the last bits of the device equations.

## 3 Fix

Every held run saves both plates and reads their first sample. A run whose plates start more than 1 mV from the levels set counts as a failed operating point and is run again with the next aid (run.ngspice_with_aids, start_held). Unit tests cover a plate that left its level on either node, a missing plate, and the retry.

With the fix the same run at tt, with the same glibc setting, locked: its held open run failed the check on the no-aid attempt (plates at 0.3139 V), was run again with the 10 Gohm shunt, and measured the ring at 2.001 GHz, 0.55 MHz from the twin. The transistor run started 37.5 ps from the settled phase and its largest phase error was +31.2 ps.
