# Crossings: the bias core's operating point and disable edge at ss, 0 C

## 1 Failure

In the first run of `make crossings` (signoff/crossings.toml, schematic), at ss_cold (ss, 0.665 V, 0 C, rscale 1.15, cscale 1.10) two decks with bias_tc stopped:

- vc_ref: no operating point. Gmin stepping, true gmin stepping and source stepping all failed, then "Transient op failed, timestep too small" with "trouble with node xbias.apa1".
- bias: the start-up from the supply ramp worked (I_u 6.02 uA at 290 ns), but the transient stopped at 315.6 ns on the falling bias_en edge (300 to 330 ns), time step 1.25e-22 s at xbias.apa1.

The same decks ran at tt, ss and ff and at the other three crossings.

## 2 Cause

Both stops are in core A of bias_tc, the beta multiplier whose PMOS diode stack has the inner node apa1. The beta multiplier has a second operating point at zero current (failure note "bias_tc: operating point lost with vc_ref attached"), and at ss and 0 C its working state lies further from where stepping starts; the vc_ref deck, a plain deck, had no nodeset. On the disable edge core A's stack is switched off from both ends at once and its inner nodes keep only their wire load (failure note "bias_tc: transient stopped on a fast bias_en edge"); at ss, 0 C the free time step jumped past that edge's fastest part. Neither stop shows the cell misbehaving: with the aids below the cell starts, turns off to 0.033 nA and restarts to 6.02 uA at the same crossing.

## 3 Fix

- vc_ref.sp starts the operating point at the bias core's working state, `.nodeset v(nbias)=0.47 v(pbias)=0.38`, as the command benches do (circuit.bias_nodeset). At ss_cold it then ran: release_step 0.066 mV, release_order 6.6 ps, both rows met. At tt the rows gave 0.091 mV and 5.5 ps with the nodeset and the deck's new wire loads.
- bias.sp holds the transient's step to 50 ps. At ss_cold the bench then gave I_u 6.02 uA, 0.033 nA off and 6.02 uA after the restart.

Both benches ran again at the four crossings with the mended decks, and the crossings table in the datasheet gives those runs.
