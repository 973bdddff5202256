# Model: the fref/10 invariant read a single-pole bandwidth

## 1 Failure

The logic and model benches' standing check of the loop bandwidth against fref/10 used Icp Kvco R1 / (2 pi N), 0.56 to 0.67 of the third-order loop's own bandwidth, so a 49 MHz loop at ff and N = 8 would have read 24.9 MHz and passed; no case set a trim override or reached the clamp (design review, J7).

## 2 Cause

The single-pole form was a first estimate kept in the testbench, while the bandwidth row used the third-order loop of model/loop_response.py.

## 3 Fix

model/loop_response.sv holds the same third-order loop with the sampling delay, and the testbench works out its bandwidth at the applied trim whenever the trim, band, ratio, filter or reference moves. tests/test_loop_response_sv.py checks it against loop_response.py on five loops. The model bench runs trim_override_63 at every corner: at ff (`signoff sim signoff/wimtoc.toml model --corner ff`) the calibrated trim was 16 and the override of 63 was applied as the clamp's 24, with no assertion; in the logic bench at tt the clamped loop at N = 8 reads 20.94 MHz against the 12.67 MHz of its calibrated trim.
