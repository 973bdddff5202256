.. ---------------------------------------------------------------------------
.. datasheet.rst: Wimtoc clock multiplier datasheet
.. ---------------------------------------------------------------------------

======================================
Wimtoc 2.0 to 4.0 GHz clock multiplier
======================================

Every figure below is from the schematic netlists in ngspice on the ASAP7 lvt models,
and names the run that made it. No layout exists, so no figure is from an extracted
netlist. The limits are the specification's.

1 Description
=============

Wimtoc multiplies a 250 MHz reference by N = 8, 10, 12 or 16 to 2.0, 2.5, 3.0 or
4.0 GHz. The oscillator is a five-stage current-starved ring (ring5). Its PMOS diode
sinks the sum of a band current, I_u (2 + code) from the 4-bit NMOS DAC (band_dac),
and a fine current from vctrl through a degenerated NMOS transconductor (vco_gm).
I_u comes from a beta-multiplier (bias_tc), a K:1 NMOS pair with a source resistor
under a 1:1 PMOS mirror, sized so that the +1000 ppm/C of the resistor in R^2 offsets
the fall of K'n with temperature.

The loop is an integer-N charge-pump PLL: a NAND PFD with a reset delay (pfd), a
current-steering pump with a dummy branch and a 6-bit trim (cp), a series R-C filter
whose resistor follows the square root of N (lpf), a TSPC divide-by-2 (div2_tspc) and
a divide-by-4 to 8 (div_prog). vc_ref presets the filter to V_c, the centre of the fine
range, from a replica of the transconductor, or to V_c -+ I_u R_x/2 for the pump trim.
The SystemVerilog controller is not built yet. Its band search and trim arithmetic
exist as the Python code of the benches (benches/wimtoc/calibration.py).

2 Ports of the analog core
==========================

The analog core (spice/wimtoc_analog.spice) has the ports below. The controller will
drive every input except ref_in.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 250 MHz reference through its source impedance
   * - ref_clk, fb_clk, d2
     - out
     - buffered reference, divider output, VCO/2 for the calibration counter
   * - ck_out
     - out
     - output clock, 50 fF load
   * - vctrl
     - out
     - filter voltage, for observation
   * - band[3:0], trim[5:0]
     - in
     - band code (I_u (2 + code)) and pump trim (code x I_u/12)
   * - mod[2:0], rsel[1:0]
     - in
     - divide-by-M with M - 1 on mod (N = 2M), filter resistor for N = 8, 10, 12, 16
   * - preset[1:0]
     - in
     - 00 released, 01 V_c, 10 V_c - I_u R_x/2, 11 V_c + I_u R_x/2
   * - bias_en, vco_en, div_en, cp_en, oe
     - in
     - bias, ring, dividers, pump and output enables
   * - vdd, vss
     - supply
     - 0.70 V +-5 %

3 Results
=========

The table below sums up every row of the specification that has been run. Each
figure is the worst over the row's corners and conditions, from the schematic
netlists, and the run is named. The rows that have no bench yet (relock, cold start,
bandwidth, peaking, calibration failure, invariants, jitter, spur, power, the mismatch
rows, model match and the logic and flow rows) stand on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - band_low
     - at most 2.0 GHz
     - 1.134 GHz (tt, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - band_high
     - at least 4.0 GHz
     - 4.752 GHz (ff, rscale 1.15, 0 C)
     - bands, tt, ss, ff
   * - band_overlap
     - at least 5 %
     - 6.13 % (tt, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - band0_reach (own row)
     - at most 2.0 GHz
     - 1.574 GHz (tt, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - drift
     - at most 4 %
     - 7.39 % at ff (missed), 3.16 % at ss, 2.54 % at tt
     - drift, tt, ss, ff
   * - drift_stretch (stretch)
     - at most 2 %
     - 7.39 % (missed)
     - drift, tt, ss, ff
   * - drift_tc0, drift_tc2000 (stretch)
     - at most 4 %
     - 19.6 %, 8.60 % (missed)
     - drift, tt, ss, ff
   * - lock_typical
     - locked
     - locked, settled in 17.6 ns
     - loop, tt
   * - lock_corners
     - locked
     - locked at tt, ss and ff
     - loop, tt, ss, ff

4 Frequency plan
================

The band current is I_u (2 + code) and the fine current spans about four units over
vctrl 0.20 to 0.50 V, so a band at V_c runs at about (4 + code) units and adjacent
bands share about three units. I_u is about 7.5 uA at tt (bias bench). Because I_u
follows 1/(K'n R^2), the slow transistor corner raises I_u and runs the ring fastest,
and ff with the resistor at +15 % is the slowest crossing.

The bands bench runs the oscillator with bias_tc, band_dac, vco_gm and ring5, loaded by
div2_tspc and out_buf, at all 16 codes and both vctrl ends, at 0 and 100 C and at
rscale 0.85 and 1.15 at each corner. The table below gives the worst figure of each
row over those four points (`signoff sim signoff/wimtoc.toml bands --corner tt` and
`--corner ss,ff`, schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - band 0 at 0.20 V (band_low)
     - at most 2.0 GHz
     - 1.134 GHz
     - 1.130 GHz
     - 0.996 GHz
   * - band 15 at 0.50 V (band_high)
     - at least 4.0 GHz
     - 5.310 GHz
     - 4.918 GHz
     - 4.752 GHz
   * - least overlap of adjacent bands (band_overlap)
     - at least 5 %
     - 6.13 %
     - 6.50 %
     - 7.35 %
   * - band 0 at 0.30 V (band0_reach, own row)
     - at most 2.0 GHz
     - 1.574 GHz
     - 1.546 GHz
     - 1.388 GHz

The overlap is least between the top bands, where the ring's gain per unit of current
falls and the fine span shrinks (band 15 spans 5.23 to 5.85 GHz at tt, rscale 1).

The vco_gain bench sweeps vctrl from 0.20 to 0.50 V in 50 mV steps on bands 2 and 8
(`signoff sim signoff/wimtoc.toml vco_gain --corner tt,ss,ff`, schematic). The gain
near V_c and its least value over the range are given below, in GHz/V.

.. list-table::
   :header-rows: 1

   * - Corner
     - band 2, mid
     - band 2, least
     - band 8, mid
     - band 8, least
   * - tt
     - 4.90
     - 2.64
     - 3.39
     - 1.79
   * - ss
     - 4.21
     - 2.86
     - 2.60
     - 1.75
   * - ff
     - 5.23
     - 2.62
     - 3.93
     - 1.96

The gain falls toward vctrl = 0.20 V, where the transconductor leaves strong inversion,
and on high bands, where the ring compresses. The pump trim measures it at the lock
region, so the loop gain does not depend on it (section 5).

.. figure:: tuning_tt.png

   Band ends at tt over both temperatures and resistor extremes, and the fine tuning of
   bands 2 and 8 (bands and vco_gain benches at tt, schematic). Generated by
   doc/plots.py from those runs.

The drift bench picks each N's band at 25 C with vctrl preset to V_c by vc_ref, then
runs the oscillator at 0, 25, 50, 75 and 100 C at that band with vctrl at V_c, and gives
the worst spread over the four ratios as a share of the 25 C frequency
(`signoff sim signoff/wimtoc.toml drift --corner tt`, schematic).

.. list-table::
   :header-rows: 1

   * - Resistor TC
     - Drift at tt
     - Limit
   * - 1000 ppm/C (drift)
     - 2.54 %
     - at most 4 % (stretch 2 %)
   * - 0 ppm/C (drift_tc0, stretch)
     - 12.2 %
     - at most 4 %
   * - 2000 ppm/C (drift_tc2000, stretch)
     - 7.03 %
     - at most 4 %

Without the resistor's TC the drift is five times larger, so the compensation of the bias
is what holds the drift row. At 2000 ppm/C it overcompensates.

5 Loop
======

The loop bench runs the whole core on transistors. It first sweeps the band table with
vctrl preset to V_c by vc_ref and picks the band by four binary steps and a neighbour
check on the VCO/2 count of 32 reference cycles. It then counts 64 cycles with vctrl
preset to V_c - I_u R_x/2 and V_c + I_u R_x/2 and sets the trim code to T over the count
difference, with T = 2157 for Icp Kvco = 78 uA GHz/V. The filter then starts at the
lock voltage of that band, found from the trim counts and one secant step, and the
reference is placed 100 ps ahead of the divider output at release (24 ns). The run
lasts 300 ns after release at N = 8 (2.0 GHz), with a 2 ps step and gear integration.

The loop counts as locked when the reference and divider counts agree over the last two
windows of 16 cycles and every phase error of the last window is inside +-50 ps, a tenth
of the 2.0 GHz period. The settle time is counted from release to the entry into that
window, and the fine settle time to the last entry within 2 ps of the final error. The
table below gives the three corners (`signoff sim signoff/wimtoc.toml loop --corner
tt,ss,ff`, schematic) and N = 16 at tt (`make loop-n16`, schematic, trapezoidal
integration).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - tt, N = 16
   * - band, trim code, count difference
     - 1, 25, 86
     - 1, 30, 73
     - 1, 25, 87
     - 7, 37, 59
   * - frequency at V_c
     - 2.149 GHz
     - 2.045 GHz
     - 2.019 GHz
     - 3.965 GHz
   * - V_c, start voltage
     - 0.384, 0.356 V
     - 0.379, 0.369 V
     - 0.376, 0.372 V
     - 0.384, 0.394 V
   * - phase error at release
     - 93.4 ps
     - 96.3 ps
     - 92.3 ps
     - 93.7 ps
   * - locked
     - yes
     - yes
     - yes
     - yes
   * - settle time into +-50 ps
     - 17.6 ns
     - 13.6 ns
     - 17.4 ns
     - 17.4 ns
   * - fine settle time (2 ps)
     - 61.6 ns
     - 157.6 ns
     - 121.4 ns
     - 185.4 ns
   * - final phase error
     - -5.0 ps
     - -18.1 ps
     - -2.9 ps
     - -7.6 ps
   * - CPU, closed-loop run
     - 649 s
     - 633 s
     - 662 s
     - 805 s
   * - CPU, whole bench
     - 802 s
     - 778 s
     - 802 s
     - not recorded

.. figure:: lock_tt.png

   Phase error and vctrl of the loop bench at tt (schematic), released at 24 ns.
   Generated by doc/plots.py from that run.

Each corner's bench takes under 14 minutes of CPU on one core, well inside the 30 minutes
beyond which the specification's two-run form would apply. In a whole `signoff run` on an
idle machine the same benches took 625 to 657 s (closed runs 514 to 541 s), with the same
lock figures. The final phase error is the
static offset of the pump and detector, largest at ss.

Started at V_c instead, the loop at tt inherits the band residual of 149 MHz (band 1 at
V_c runs at 2.149 GHz). Its phase error peaks at -1.08 ns and decays with R1 C1 = 105 ns
to -74 ps after 300 ns, with no cycle slip (`make loop-from-vc`, schematic). That pull-in
belongs to the cold-start and relock rows of the model.

The loop was first closed on ideal blocks and then with one block after another on
transistors (`make swap`, tt, schematic, trapezoidal integration). Every step locked, as the table below shows,
and the final step is the transistor loop of the loop bench.

.. list-table::
   :header-rows: 1

   * - Step
     - Last block on transistors
     - Final phase error
     - Settle time into +-50 ps
   * - 0
     - none
     - -2.3 ps
     - 13.0 ns
   * - 1
     - ref_buf
     - -3.3 ps
     - 13.0 ns
   * - 2
     - pfd
     - -1.8 ps
     - 13.0 ns
   * - 3
     - cp
     - -5.3 ps
     - 17.1 ns
   * - 4
     - lpf
     - -5.2 ps
     - 17.1 ns
   * - 5
     - vc_ref
     - -5.4 ps
     - 17.1 ns
   * - 6
     - band_dac, vco_gm, ring5 and bias_tc
     - -5.4 ps
     - 13.5 ns
   * - 7
     - div2_tspc
     - -5.3 ps
     - 20.5 ns
   * - 8
     - div_prog
     - -5.4 ps
     - 13.6 ns
   * - 9
     - out_buf
     - -5.4 ps
     - 17.6 ns

The swap steps that stalled the simulator, not the loop, are in doc/failures/.

6 Blocks
========

Each block has a short bench, run through `signoff sim signoff/wimtoc.toml BENCH
--corner CORNER` on the schematic. The main figures are below.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - tt
     - ss
     - ff
   * - bias_tc, I_u
     - bias
     - 7.5 uA
     - 6.0 uA (0 and 100 C)
     - 8.8 uA (0 C), 9.8 uA (100 C)
   * - ref_buf, delay rising / hysteresis
     - ref_buf
     - 34.3 ps / 141 mV
     - 41.6 ps / 120 mV
     - 29.4 ps / 148 mV
   * - pfd, reset overlap / up-dn width at +100 ps offset
     - pfd
     - 44.7 ps / 100.8 ps
     - 60.8 ps / 101.0 ps
     - 34.7 ps / 100.7 ps
   * - cp, Icp at code 26 (up / dn) / worst mismatch
     - cp
     - 16.56 / 16.56 uA / 0.12 %
     - 14.19 / 14.18 uA / 1.14 %
     - 18.79 / 18.79 uA / 0.05 %
   * - lpf, R1 for N = 8, 10, 12, 16
     - lpf
     - 5.25, 5.86, 6.42, 7.39 kohm
     - 6.52, 7.28, 7.96, 9.14 kohm
     - 4.33, 4.84, 5.30, 6.12 kohm
   * - vc_ref, V_c / vl / vh
     - vc_ref
     - 0.384 / 0.322 / 0.449 V
     - 0.379 / 0.317 / 0.446 V
     - 0.376 / 0.316 / 0.438 V
   * - vc_ref, settling of 20 pF from 0.30 V to V_c
     - vc_ref
     - 9.6 ns
     - 15.9 ns
     - 6.6 ns
   * - div2_tspc and div_prog, ratio at 2, 4, 7.5 GHz
     - divider
     - 8, 10, 12, 16
     - 8, 10, 12, 16
     - 8, 10, 12, 16
   * - out_buf at 4 GHz, narrowest pulse / runt pulses of 48 oe phases
     - out_buf (make out-buf)
     - 122.2 ps / 0
     - 118.6 ps / 0
     - 123.7 ps / 0

The divider figures at ss and ff come from an earlier version of benches/divider.sp (the
same cells, before uic and a later measurement window were added). The out_buf bench
toggles oe at 48 phases of a 4 GHz clock into 50 fF, and every ck_out pulse is either
absent or within 6.4 ps of the 125 ps half period.

7 Open items
============

Everything not yet built or met is on signoff/pending, which CI prints: the
controller and its logic bench, the real-number model and every model row (relock,
cold start, bandwidth, peaking, calibration failure, invariants, model match), the
OpenROAD flow, the jitter, pump, power and mismatch benches, the doubled wire-load
study and the four planted faults.
