# div_top: the ring ran near band 0's frequency

## 1 Failure

In `make wire-load` the top band's divider run (div_top, band 15 at vctrl 0.50 V, rscale 0.85, 0 C, `--at cwire=0.30e-15`, schematic) measured its ring at 1.9307, 1.9965 and 1.7527 GHz at tt, ss and ff, with 11, 11 and 13 of its judged divider periods wrong. In section 6 of the datasheet the same bench gave 6.021, 5.624 and 5.790 GHz with no wrong period, on the cells before commit cd1d32a. The bands bench at 0.30 fF gave band 15 at 5.97 GHz at tt, rscale 0.85, 0 C. At tt the ring's period stood at 0.518 ns from its second period to the end of the 18 ns run.

## 2 Cause

The bench started from zero with uic, while bias_tc takes 0.6 to 1.1 us to settle from power-up (band_noise bench, datasheet section 7), so over the 18 ns run the band current never reached its value. The chip holds the bias on long before vco_en rises, and the bands bench starts from the operating point.

## 3 Fix

Commit e833f8b starts the deck from its operating point with the ring stopped (vco_en low, the bias core's nodeset, the operating point aids for div_prog's kit flip-flops, KLU) and fails the run where nbias leaves the bias core's working range. Runs of the bench (`signoff sim`, schematic), every divider period judged exactly 2M ring periods:

| Run | Ring at band 15, 0.50 V | Periods judged, errors |
|---|---|---|
| tt, 25 C, rscale 1.0, 0.15 fF | 5.404 GHz | 18, 0 |
| tt, 0 C, rscale 0.85, 0.30 fF | 5.974 GHz | 18, 0 |
| ss, 0 C, rscale 0.85, 0.30 fF | 5.544 GHz | 18, 0 |
| ff, 0 C, rscale 0.85, 0.30 fF | 5.795 GHz | 18, 0 |

The points at 0.15 fF with rscale 0.85 and at 100 C have not been run on the present cells.
