# div_prog: kit gates without an operating point

## Failure

The first cut of div_prog decoded the terminal count with NAND4xp25_ASAP7_75t_L and AND3x1_ASAP7_75t_L. The divider testbench gave nan on every node. An operating point of each kit cell alone, with the extracted netlists that signoff writes for the divider bench, failed for NAND4xp25, AND3x1 and NAND2x1, and converged for INVx1, INVx2, NAND2xp5, NAND3xp33, NOR2xp33, NOR3xp33, AND2x2, XNOR2xp5, XOR2xp5, AOI21xp5, DFFHQNx1 and DFFASRHQNx1.

## Fix

The count is decoded once with NAND3xp33 and INVx1 (net zero), and each load bit is a NAND2xp5 of zero and its clear term. The load path from a count flip-flop to its D input is now four cells instead of two, and it still divides right with d2 at 3.75 GHz at ss (ratio_m4_7p5g to ratio_m8_7p5g of benches/divider.sp, `signoff sim signoff/wimtoc.toml divider --corner ss`).
