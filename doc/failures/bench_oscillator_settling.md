# Oscillator benches: frequency taken before a step had settled

## 1 Failure

With band codes stepped through one transient, 0.4 ns after each step, the bands bench at tt measured bands 1 to 15 with the first and last period of a window up to 0.6 % apart, and the top of band 14 0.13 % low, which moved the band overlap by 0.14 points against the run with one transient per setting. After the rings were rebuilt, the first window of every run still rose by 1 % across it (band 8 went from 3.11 to 3.55 GHz over 1.5 ns).

## 2 Cause

A band step leaves a tail of about 0.5 ns (0.8 ns on the rebuilt cells) on the ring's bias, and a 0.3 V step of vctrl a similar one through the transconductor. Once vco_en also gates the band DAC and the transconductor, the sinks and the ring need about 5 ns from enable to reach their frequency. The divide-by-2 load also makes alternate periods differ by about 0.05 %.

## 3 Fix

The ring runs 6 ns from enable before its first window, 2.5 ns after a band step or a vctrl step over 0.1 V and 0.4 ns after a smaller vctrl step. Frequencies are taken over an even number of periods, and every window must show its first and last period of the same parity within 0.3 %, or the bench fails.

A start with vco_en high in the operating point and a 100 ps low pulse reached the frequency within 1.5 ns on the rebuilt cells (band 2 at tt held 2.0918 GHz to within 20 ppm from 1.5 to 7.3 ns), but on the first cells it made the bands bench dearer (193 s against 151 s of CPU at tt, cause not traced), so it was not kept.
