# Controller layout: the d2 counters' gate missed setup at the slow corner

## 1 Failure

The first runs of the controller through the ORFS flow on asap7 (flow bench, `signoff sim`) missed setup at the slow corner on one path, from counters.window[1] on the falling d2 edge to the first stage of counter A on the rising d2 edge: by 75 ps with the platform's default rvt cells and by 14 ps with lvt cells alone, both before routing.

## 2 Cause

The path has half a d2 period, 166 ps at the 3.01 GHz that d2 reaches with the ring at its fastest (6.02 GHz at the fast corner), and at the slow corner the flip-flop's clock to output, the gate and the counter's setup take more than that in rvt or lvt cells.

## 3 Fix

flow/config.mk gives synthesis and the repair the kit's lvt and slvt cells (ASAP7_USE_VT = LVT SLVT). In the clean-clone CI run of commit a4dcd89 the routed block met setup with 15.9 ps at the slow corner on the same path, with 414 of its cells slvt and 3257 lvt. The planted fault flow_lvt_only takes the slvt cells away again and fails setup_slack at -0.0112 ns.

A core too small for its cells (85 % utilisation) was tried first as the planted fault and dropped: the flow stopped in placement (FLW-0024, density over 1.0) before any routing figure. Leaving out the hold repair would not be caught either, since no hold violation appears before repair.
