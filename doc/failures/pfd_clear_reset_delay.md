# pfd: the clear gate lengthened the reset pulse

## 1 Failure

The clear input was added by replacing the third inverter of the reset delay chain (UDLY3) with a NAND2xp5_ASAP7_75t_L whose second input is en. The reset pulse measured by the pfd testbench at tt then grew from 44.7 ps to 48.5 ps. Placing the NAND gate first in the chain instead gave 48.5 ps as well.

## 2 Cause

Both places carry the rising edge of the reset request, and the NAND2xp5 pulls up through one pMOS of 2 fins where the INVx1 it replaced has 3. Only the odd places of the chain can take the gate, because the clear must drive rst_dly_n low.

## 3 Fix

The last inverter (UDLY4), which drives the four latch and output gates on rst_dly_n, is now an INVx2_ASAP7_75t_L. The reset pulse is 46.8 ps at tt, skew 2.6 ps and power 3.71 uW against 2.6 ps and 3.61 uW before. An INVx2 in the second place instead gave 49.4 ps, because it loads the first inverter more.
