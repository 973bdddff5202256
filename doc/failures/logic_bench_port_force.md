# logic bench: a force on the watchdog's clock port stopped every clock on the net

## 1 Failure

A first skew case forced the watchdog instance's fb_clk input to a delayed copy of fb_clk. In a small Icarus test of the same form, every flip-flop on that clock stopped, not only those of the forced instance.

## 2 Cause

Icarus collapses a port into the net that drives it, so the force acted on the whole net, which then followed a delayed copy of itself.

## 3 Fix

Inside the controller fb_clk reaches only the watchdog, so the testbench delays the controller's fb_clk input instead and the PFD in the core keeps its own edge. Cases without skew take fb_clk through the same selection with no delay.
