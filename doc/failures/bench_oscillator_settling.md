# Oscillator benches: frequency taken before a step had settled

## 1 Failure

With band codes stepped through one transient, 0.4 ns after each step, the bands bench at tt measured bands 1 to 15 with the first and last period of a window up to 0.6 % apart, and the top of band 14 0.13 % low, which moved the band overlap by 0.14 points against the run with one transient per setting. After the rings were rebuilt, the first window of every run still rose by 1 % across it (band 8 went from 3.11 to 3.55 GHz over 1.5 ns).

## 2 Cause

A band step leaves a tail of about 0.5 ns (0.8 ns on the rebuilt cells) on the ring's bias, and a 0.3 V step of vctrl a similar one through the transconductor. Once vco_en also gates the band DAC and the transconductor, the sinks and the ring need about 5 ns from enable to reach their frequency. The divide-by-2 load also makes alternate periods differ by about 0.05 %.

## 3 Fix

The ring runs 6 ns from enable before its first window, 2.5 ns after a band step or a vctrl step over 0.1 V and 0.4 ns after a smaller vctrl step. Frequencies are taken over an even number of periods, and every window must show its first and last period of the same parity within 0.3 %, or the bench fails.

A start with vco_en high in the operating point and a 100 ps low pulse reached the frequency within 1.5 ns on the rebuilt cells (band 2 at tt held 2.0918 GHz to within 20 ppm from 1.5 to 7.3 ns), but on the first cells it made the bands bench dearer (193 s against 151 s of CPU at tt, cause not traced), so it was not kept.

## 4 Later change: bias held, shorter waits

With the ring's current raised four-fold (band_dac and vco_gm four times wider, ring5's stages with them), the whole-bias deck at tt, rscale 0.85, 100 C failed its own check: band 0 at 0.20 V, 0.4 ns after the 0.30 to 0.20 V step, moved 3300 ppm across its window (1.0836 then 1.0800 GHz). The four-fold DAC loads nbias, the bias core's 4 x 20 nm diode at I_u, with four times the gate capacitance, so the kick that the DAC's drains couple onto nbias at each step decays more slowly. nbias feeds only gates, so the oscillator benches now hold it with a source at the bias core's own operating point at the run's temperature (a separate operating-point deck of bias_tc, failing on its zero-current state). At tt the held deck gave every band within 155 ppm (0.016 %) of the whole-bias deck on the seven tables that the whole-bias deck gave (both vctrl ends at the four points of the bands rows, less bands_high at rscale 0.85, 100 C, which the whole-bias deck did not reach after its failed check), with `signoff sim signoff/wimtoc.toml bands --corner tt`, schematic, both forms on the same cells.

Without nbias to recover, the ring settled faster: the wait after enable came down from 6 to 2.5 ns and after a band step from 2.5 to 1.0 ns. At tt every band of both tables lay within 206 ppm of the held deck with the 6 and 2.5 ns waits, and the largest first-to-last change in a window was 1518 ppm (band 0 at 0.20 V, rscale 1.15, 100 C, after the 0.4 ns wait of a small vctrl step). At ss, rscale 0.85, 100 C that same window still moved 3700 ppm (1.1613 then 1.1570 GHz) with nbias held, so the step from vctrl 0.30 to 0.20 V on band 0, where the ring's current is least, settles slowly through the transconductor and the tuning node themselves; the wait after a small vctrl step is now 1.0 ns too. The bands bench's CPU at tt went from 314 to 335 s a point (whole bias, 6 and 2.5 ns) to 205 to 222 s (held) and 145 to 171 s (held, shorter waits), on this 8-core machine with four points at once.

The loop bench keeps the whole bias core in every run; only the oscillator benches (bands, vco_gain, drift and the loop's calibration runs) hold nbias.

## 5 Later change: bias core back in the decks

No source may stand in for a block in a deck whose figure is a row, so bias_tc is in every oscillator deck again, with a check that nbias stays in the working state through each run. With the 1.0 ns wait after a band step, the drift bench at ff then failed its own check at 0 C: band 3 moved 3366 ppm across its window (2.4785 then 2.4702 GHz) and band 9 5507 ppm, after steps of two and four codes, which kick nbias through the four-fold DAC's drains (`signoff sim signoff/wimtoc.toml drift --corner ff`, schematic). The bands bench at ss, whose steps are one code, passed with up to 1819 ppm. The wait after a band step is 2.5 ns again, as it was with the whole bias core before the change, and the drift bench steps each band through its two vctrl levels before moving to the next band. The drift bench at ff then passed at 2.517 %, against 2.52 % with nbias held, at 446 to 490 s of CPU a point against 131 to 140 s, which also carries the runs at the frozen 25 C V_c.
