# out_buf: no operating point for the standby case

## 1 Failure

The first standby deck of the out_buf bench (reference running, ring stopped and every flip-flop in reset) converged at tt and ss only by source stepping, and at ff (`signoff sim` of the standby case at ff) gmin stepping, source stepping and the transient operating point all failed on a node inside the rst_n buffer. Every vector read nan.

## 2 Cause

The deck holds seven DFFASRHQNx1 flip-flops whose set and reset inputs rst_n drives, and the ring, divider and out_buf copies beside them. Each flip-flop alone converges, and the deck without them converged at once, but together the stepping lost its way between the latches' solutions. The out_buf clear was not involved, since the deck without the flip-flops converged with vco_en low.

## 3 Fix

A deck whose operating point fails is repeated with a shunt of 10 Gohm, then 1 Gohm, on every node, as the other oscillator benches do. The shunt leaks at most 0.7 nA from any node, against microamperes of drive. The bench then checks that no saved signal (vco_en, go, the gate enables, both ck_out copies) starts high, so that the run starts in the stopped, cleared state.
