# Controller: the pump hold stayed on after a short reference gap

## 1 Failure

With the reference stopped for three periods while locked at N = 8 (logic bench case ref_gap_3_n8, real-number core on the typed tt table), the pump hold rose at the first falling fb_clk edge without a reference edge, as it should, and then stayed on for 0.8 us after the reference came back on its old grid. The pump was off all that time, the ring's phase walked, a window count slipped and the controller started a new calibration 0.78 us after the gap.

## 2 Cause

The hold is sampled on the falling fb_clk edge and held while DN stays high. During the gap the PFD's DN had risen on a divider edge with no reference edge to end it. When the reference returned, the PFD paired each returning reference edge with the divider edge before it, almost a whole period earlier, so DN was high at every falling fb_clk edge. Only the pump, slipping the PFD by one cycle, could end that state, and the hold kept the pump off.

## 3 Fix

The hold now holds only while DN is high and no reference edge has been seen in the last fb_clk cycle (the watchdog's synchronised Gray count of reference edges, already on fb_clk): `pump_hold <= (fb_locked | (pump_hold & seen_gray == last_gray)) & dn`. A lost reference still holds the pump until lor, since no edge comes. With the fix the gap cases relock from the stored codes in 0.403 us at N = 8 and 0.531 us at N = 16, with no new calibration (logic bench, RTL around the real-number core at tt); ref_lost_return, ref_30mhz_lost and the watchdog skew cases pass as before.
