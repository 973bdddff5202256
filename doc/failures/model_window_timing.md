# Model: count windows looser than the chip's

## 1 Failure

The model's lock windows misread only when the reference moved some 197 ps from its lock position at N = 16, while on the chip a boundary is lost some 100 ps sooner at ss (design review, J6). A relock with one misread window takes 0.624 us against the 0.6 us row, so the model could pass a relock that the chip misses.

## 2 Cause

The RTL has no delays. In the model the window bits change on the reference edge itself and the falling d2 edge takes them at once, so a boundary had half a d2 period less div_prog's latency. On the chip the bits leave their flip-flop a clock-to-out after ref_clk and must stand a setup before the falling d2 edge, which at ss takes 66 and 10 ps from that half period.

## 3 Fix

The model bench's table carries the window bits' clock-to-out (DFFHQNx1 CLK to QN) and the capture flip-flop's setup and hold (DFFLQNx1 against its falling clock) from the kit's Liberty at the corner, at 40 ps edges and 1.44 fF (benches/wimtoc/liberty.py). The testbench takes the counters' first sample itself from the bits delayed by the clock-to-out and setup and holds it on the RTL's flip-flop, and it measures each boundary of a lock window against the setup before the falling d2 edge that takes it and the hold after the one before. The model bench prints the least of these over its cases as model.window_margin_ps, a row of the project's own (window_margin, at least 0 ps). tests/test_window_timing.py checks the margin at N = 16 against half a d2 period less the path, its fall by a longer clock-to-out and setup, and a negative margin for bits inside the setup window.

The SS library is characterised at 0.63 V and 100 C, below the corner's 0.665 V, so the ss margin errs short. The window enable stays on the falling d2 edge, because the least margin stays positive at every corner. On the tables of the model bench's earlier runs with the Liberty figures added (`python3 benches/model.py --table`, model) it was 106.4, 93.8 and 123.3 ps at tt, ss and ff, each at N = 16, with every case passing and relock unchanged at 0.496 us. The whole model bench at ss with these changes (`signoff sim signoff/wimtoc.toml model --corner ss`, one run, schematic and model) met every row with a least margin of 93.6 ps.
