.. ---------------------------------------------------------------------------
.. datasheet.rst: Wimtoc clock multiplier datasheet
.. ---------------------------------------------------------------------------

======================================
Wimtoc 2.0 to 4.0 GHz clock multiplier
======================================

Every figure below is from the schematic netlists in ngspice on the ASAP7 lvt models,
or is an estimate and says so, and names the run that made it. No layout exists, so no
figure is from an extracted netlist. The limits are the specification's. Every gate is
20 nm long, as in the kit's cells, and a longer channel is a series stack of 20 nm
devices (tests/test_netlist.py reads every leaf netlist).

1 Description
=============

Wimtoc multiplies a 250 MHz reference by N = 8, 10, 12 or 16 to 2.0, 2.5, 3.0 or
4.0 GHz. The oscillator is a five-stage current-starved ring (ring5). Its PMOS diode
sinks the sum of a band current, 4 I_u (2 + code) from the 4-bit NMOS DAC (band_dac),
and a fine current from vctrl through a degenerated NMOS transconductor (vco_gm,
R_deg = four 5 kohm units in parallel), which spans about five ring units of 4 I_u over
vctrl 0.20 to 0.50 V. The ring unit is four bias units so that the ring draws about
1 mW at 4.0 GHz for its jitter, while the pump LSB, the preset string and V_c keep I_u.
band_dac builds each bit from unit legs of 4 I_u (one leg for bit 0, eight for bit 3),
so that no single device sets a carry, and takes its gate line from nbias through a
160 kohm, 20 pF low-pass (50 kHz). The filter keeps the bias core's noise out of the
loop's band, and a PMOS switch bypasses it while the loop is open (section 2).

I_u comes from bias_tc, which sums copies of two beta-multiplier cores. Each core is a
K:1 NMOS pair with a source resistor under a 1:1 PMOS mirror and its own start-up
device. Core A has a pair eight devices long with K = 16 and a current that falls with
temperature, core B a pair four devices long with K = 64 whose current rises. The large
K, set in fins, puts 0.2 to 0.33 V across each source resistor, so a threshold offset
moves the cores less than it did at K = 4. Copies of 24/16 of core A and 29/16 of core B
feed nbias's diode, which carries 4 I_u so that it charges band_dac's gate filter
quickly, and give an I_u that rises about 6 % from 0 to 100 C at tt, ss and ff alike,
which cancels the starved ring's own slope at every corner. A single core gave slopes of
+4.9 %, -0.1 % and +9.1 % at tt, ss and ff, because its balance between mobility and
the resistor's TC moved with the threshold voltage.

The loop is an integer-N charge-pump PLL: a NAND PFD with a reset delay (pfd), a
current-steering pump with a dummy branch and a 6-bit trim (cp), a series R-C filter
whose resistor follows the square root of N (lpf), a TSPC divide-by-2 (div2_tspc) and
a divide-by-4 to 8 (div_prog). vc_ref presets both plates of the filter to
V_c + k I_u R_x/32, k = -16 to +16, from a 32-segment string around V_c, the output of
a replica of vco_gm fed with 2 I_u. k = -16 and +16 are the two trim levels and k = 0
is V_c. Released, its amplifier follows the filter, so its switches see no voltage and
leak under 0.3 nA. The SystemVerilog controller (section 9) searches the band, trims
the pump, computes the preset, releases the loop phase-aligned, detects lock and loss of
reference and keeps the codes through standby.

2 Ports of the analog core
==========================

The analog core (spice/wimtoc_analog.spice) has the ports below. The controller
(section 9) drives every input except ref_in.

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
   * - up, dn
     - out
     - the PFD's UP and DN, sampled on falling d2 by the controller's phase check;
       DN also on fb_clk by the pump hold (the transistor core brings out dn alone so far)
   * - ck_out
     - out
     - output clock, 50 fF load
   * - vctrl
     - out
     - filter voltage, for observation
   * - band[3:0], trim[5:0]
     - in
     - band code (4 I_u (2 + code)) and pump trim (code x I_u/8)
   * - mod[2:0], rsel[1:0]
     - in
     - divide-by-M with M - 1 on mod (N = 2M), filter resistor for N = 8, 10, 12, 16
   * - pre_en
     - in
     - vc_ref drives vctrl and C1 to the preset while high and releases them while low
   * - preset[5:0]
     - in
     - frequency preset k + 16 (0 to 32), level V_c + k I_u R_x/32
   * - bias_en, tune_en, vco_en
     - in
     - bias, band_dac and vco_gm, ring enables; the controller holds bias_en high
       whenever the supply is up; vco_en low holds the ring stopped with vco_out low
       and clears out_buf's enable flops
   * - div_en
     - in
     - dividers run while high; low clears div2_tspc with d2 high and div_prog into
       count M - 1
   * - pfd_en, cp_en
     - in
     - PFD runs while high (low clears both latches, UP and DN low); pump enable;
       pfd_en high also puts band_dac's gate filter in
   * - oe
     - in
     - output enable, retimed by out_buf's two falling-edge flops

The controller releases the loop phase-aligned. In the last preset cycle vco_en is low,
so the ring is stopped while bias_tc, band_dac and vco_gm stay on and its diode keeps the
tuning current, div_en is low and pfd_en and cp_en are low with vc_ref holding the filter.
On one ref_clk edge E0 a flip-flop raises vco_en and div_en together, and the ring
restarts. The dividers' clear states put the first fb_clk edge F1 on the N-th rising ring
edge after the restart. On the falling ref_clk edge after E0 a second flip-flop raises
pfd_en and cp_en and lowers pre_en, so the first pair that the PFD compares is E1, the next
rising ref_clk edge, with F1. F1 - E1 is then the ring's restart latency plus the
dividers' delay less one VCO period, plus N periods' worth of the preset's residual.

Standby is entered in the VCO's own domain, so it works with the reference stopped. The
standby pin lowers out_buf's oe at once, out_buf's flops close its gate on the next two
falling ring edges, and vco_en falls only after a count of d2 edges (three in the out_buf
bench's logic), then tune_en, div_en, pfd_en, cp_en and pre_en. out_buf's flops are
cleared while vco_en is low, so at wake the gate opens only after two falling ring edges
with oe high, and never with oe low. The same order (gate closed before vco_en falls)
applies to the ring's stop in the last preset cycle whenever oe is high.

band_dac's gate filter is in only while pfd_en is high, that is while the loop is
closed. Through reset, calibration, the preset and standby its bypass joins the gate
line to nbias, so the 20 pF capacitor follows the bias as it starts and stays charged
through standby, and every count sees the same DC band current as tracking does (the
filter carries no DC current, and the DAC's gate leakage through 160 kohm moves the band
current by under 0.02 %). At the release the bypass opens with the capacitor already at
nbias, so relock needs no recharge. The bias runs whenever the supply is up, reset
included, because charging 20 pF from nbias takes longer than the controller's 25-cycle
bias step: rst_n must stay low for the power-up settling time given in section 7 after
the supply is within range.

Standby holds tune_en, vco_en, div_en, pfd_en, cp_en, pre_en and oe low with bias_en high
and every code kept. The core then draws 81.8 uA at tt with the reference running (`make standby`,
schematic, the present cells, the bench started from the standby operating point), most
of it in bias_tc (56 uW at tt, bias bench), whose nbias diode now carries 4 I_u to charge
band_dac's gate filter. With nbias's diode at I_u it read 56.5 uA, and before the release
cells 64.5 uA. The bench used to start from zero with
uic: the ring's PMOS diode then kept charging itune through its own subthreshold
current, with no sink to stop it, and the mirrors copied that tail into the supply, so
it read 90.7 uA on the ring before the four-fold change and 180.9 uA after it. A chip
that enters standby from running sees the same tail once, decaying as itune settles.

3 Results
=========

The table below sums up every row of the specification and of the project's own that
has been run. Each figure is the worst over the row's corners and conditions, from the
clean-clone `.ci/run` of commit a4dcd89 (section 8) on the schematic netlists, which gave
the figures of the run of commit 0167491 for every row that both ran, from the model
where the run says so, and from the routed layout for the flow rows. The rows without a
bench yet stand on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - band_low
     - at most 2.0 GHz
     - 1.112 GHz (ss, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - band_high
     - at least 4.0 GHz
     - 4.312 GHz (ff, rscale 1.15, 0 C)
     - bands, tt, ss, ff
   * - band_overlap
     - at least 5 %
     - 6.34 % (ss, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - band0_reach (own row)
     - at most 2.0 GHz
     - 1.514 GHz (ss, rscale 0.85, 100 C)
     - bands, tt, ss, ff
   * - drift
     - at most 4 %
     - 2.70 % (ff); 1.90 % at ss, 1.67 % at tt, with vctrl at V_c (k = 0)
     - drift, tt, ss, ff
   * - drift_stretch (stretch)
     - at most 2 %
     - 2.70 % with vctrl at V_c (k = 0): missed at ff, and at ss from the stored preset; met at tt
     - drift, tt, ss, ff
   * - drift_tc0, drift_tc2000 (stretch)
     - at most 4 %
     - 13.6 %, 7.91 % (missed, ff)
     - drift, tt, ss, ff
   * - pump_match (own row)
     - at most 2 %
     - 0.178 % (ss, 100 C)
     - cp, tt, ss, ff at 0 and 100 C
   * - preset_leakage (own row)
     - at most 1 nA
     - 0.277 nA (ss, 100 C)
     - preset_leak, tt, ss, ff at 0 and 100 C
   * - divider_release (own row)
     - no wrong first count
     - 0 of 32 releases at each corner
     - div_release, tt, ss, ff
   * - divider_release_short (own row)
     - no wrong first count
     - 0 of 2 releases at each corner
     - div_release_short, tt, ss, ff
   * - pfd_release (own row)
     - no failing case
     - 0 of 14 cases at each corner
     - pfd_release, tt, ss, ff
   * - standby_runts, standby_edges_oe_low, standby_open_stops (own rows)
     - none
     - 0, 0, 0 at each corner
     - out_buf, tt, ss, ff
   * - release_step (own row)
     - within +-0.5 mV
     - +0.113 mV (ff)
     - vc_ref, tt, ss, ff
   * - release_order (own row)
     - at least 0 ps
     - 4.4 ps (ff)
     - vc_ref, tt, ss, ff
   * - lock_typical
     - locked
     - locked (two-run form released as the chip releases, settling run inside +-50 ps
       42.2 ns after release, transistor run started 40.5 ps from the settled phase,
       largest error +36.9 ps)
     - loop (two-run form), tt
   * - lock_corners
     - locked
     - locked at tt, ss and ff (two-run form; transistor runs' largest errors +36.9,
       +35.6 and +40.6 ps)
     - loop (two-run form), tt, ss, ff
   * - cold_start, relock
     - at most 2.5 us, 0.6 us
     - 2.164 us, 0.496 us at every corner, N and swing (relock_stretch missed)
     - model, tt, ss, ff (section 10)
   * - bandwidth, peaking
     - 6 to 15 MHz, at most 2 dB
     - 7.14 MHz (tt, N = 16, 100 C), 1.61 dB (ff)
     - model, tt, ss, ff
   * - calibration_failure, invariants
     - flagged, no assertion failure
     - flagged, 0 at every corner
     - model, tt, ss, ff
   * - model_match
     - at most 20 %
     - 11.77 % (tt), 3.80 % (ss), 5.55 % (ff), the larger of the settling and the
       transistor run's comparisons
     - loop (two-run form), tt, ss, ff (section 10)
   * - jitter
     - at most 5 ps rms, 10 kHz to 100 MHz at 4.0 GHz, ss
     - 3.04 ps, an estimate from the ring's ISF and simulated device noise
     - jitter, ss (section 7)
   * - logic_cases
     - at least 8
     - 57 of 61 cases pass, four listed misses (model at tt, section 9)
     - logic
   * - reset_unknowns
     - at most 0
     - 0 unknown output bits
     - logic (Icarus reset test)
   * - setup_slack, hold_slack
     - at least 0 ns at the slow and fast corners, 5 % derate
     - 15.9 ps setup (slow), 13.6 ps hold (fast)
     - flow (section 9.1)
   * - timing_derate, route_violations
     - at least 5 %, none
     - 5.000 %, 0
     - flow

4 Frequency plan
================

The band current is 4 I_u (2 + code) and the fine current spans about five ring units over
vctrl 0.20 to 0.50 V, so adjacent bands share about four units. I_u is 7.45 uA at tt,
6.37 uA at ss and 9.08 uA at ff (bias bench, `signoff sim signoff/wimtoc.toml bias`,
schematic). Because I_u follows 1/(K'n R^2), the slow transistor corner with the low
resistor runs the ring fastest, and ff with the resistor at +15 % is the slowest
crossing.

The bands bench runs the oscillator with bias_tc, band_dac, vco_gm and ring5, loaded by
div2_tspc and out_buf, at all 16 codes and both vctrl ends, at 0 and 100 C and at
rscale 0.85 and 1.15 at each corner, stepping the settings through one transient from
the operating point. The ring has a supply of its own, and the bench prints the ring's
power at 4.0 GHz. A band step kicks nbias through the DAC's drains, so each window
follows 2.5 ns after a band step, and every window must show its first and last period
within 0.3 % (failure note "Oscillator benches: frequency taken before a step had
settled", section 5). Up to commit a29466b nbias was held by a source at bias_tc's
operating point instead. The table below gives the worst figure of each row over the
four points (`.ci/run` on a clean clone, section 8, schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - band 0 at 0.20 V (band_low)
     - at most 2.0 GHz
     - 1.066 GHz
     - 1.112 GHz
     - 0.930 GHz
   * - band 15 at 0.50 V (band_high)
     - at least 4.0 GHz
     - 4.852 GHz
     - 4.658 GHz
     - 4.312 GHz
   * - least overlap of adjacent bands (band_overlap)
     - at least 5 %
     - 7.51 %
     - 6.34 %
     - 9.80 %
   * - band 0 at 0.30 V (band0_reach, own row)
     - at most 2.0 GHz
     - 1.481 GHz
     - 1.514 GHz
     - 1.325 GHz

Against the same runs with nbias held by a source (CI run of commit c9843c5), the band
ends moved by at most 0.03 % and the least overlaps by at most 0.03 points. The bands bench took 279 to 327 s of CPU a point, against 132 to 168 s
with nbias held, 59 CPU-minutes over its twelve points. The figures above come from the
clean-clone run of commit cd1d32a, the first with band_dac's unit legs and gate filter and
the bias cores at K = 16 and 64. Against the run of commit ccf0de4 every band end moved
towards its limit's far side or by under 2 %, and the least overlap at ss rose from 5.85 %
to 6.34 %, because the band current at the slow crossing fell by about 4 %. The bench took
283 to 347 s of CPU a point with the DAC's 64 unit devices.

The overlap is least between bands 14 and 15, where the ring's gain per unit of current
falls. With R_deg at 7 kohm the fine span was about four units and that pair overlapped
by only 4.41 % at ss, rscale 0.85, 100 C (failure note "vco_gm: fine span too narrow for the top bands' overlap").

The vco_gain bench sweeps vctrl from 0.20 to 0.50 V in 50 mV steps on bands 2 and 8,
with bias_tc in place (`make vco-gain`, that is `signoff sim signoff/wimtoc.toml vco_gain
--corner tt,ss,ff`, schematic, 143 to 159 s of CPU a corner). The gains below are those
near V_c and the least over the range.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 2, near V_c / least
     - 5.01 / 2.39 GHz/V
     - 4.24 / 2.58 GHz/V
     - 5.33 / 2.40 GHz/V
   * - 8, near V_c / least
     - 3.73 / 1.72 GHz/V
     - 2.84 / 1.69 GHz/V
     - 4.12 / 1.81 GHz/V

The gain falls toward vctrl = 0.20 V, where the transconductor
leaves strong inversion, and on high bands, where the ring compresses. The pump trim
measures it at the lock region, so the loop gain does not depend on it.

.. figure:: tuning_tt.png

   Band ends at tt over both temperatures and resistor extremes, and the fine tuning of
   bands 2 and 8 (the bands bench at tt from the CI run of section 8 and make vco-gain
   at tt, schematic, bias_tc in place). Generated by doc/plots.py from those runs.

The drift bench picks each N's band at 25 C with vctrl at the V_c that vc_ref holds,
then runs the oscillator at 0, 25, 50, 75 and 100 C at that band with vctrl at V_c of
each temperature, and gives the worst spread over the four ratios as a share of the
25 C frequency. vctrl is held at V_c of each temperature (k = 0). The chip wakes at
V_c + k step with the k that its calibration stored, which is generally not zero, and
from that preset the stretch limit of 2 % is missed at ss (N = 16); the bench does not
run the stored preset. vc_ref's replica of vco_gm sets V_c where the transconductor
carries 2 I_u at that temperature. That tracking carries part of the compensation. The same bench run as
`make drift-frozen` therefore also gives the drift with vctrl frozen at the 25 C V_c at
every temperature, as drift_frozen_vctrl_pct, a figure of the project's own that no row
judges. The table below gives both, from the clean-clone CI run of commit cd1d32a
(schematic, bias_tc in place), when CI still ran the frozen settings. CI has run the
drift rows alone since commit ddecb37, which halves the runs away from 25 C, and
`make drift-frozen` has not been run since.

.. list-table::
   :header-rows: 1

   * - Resistor TC
     - tt
     - ss
     - ff
     - Limit
   * - 1000 ppm/C (drift), vctrl at V_c (k = 0)
     - 1.66 %
     - 1.90 %
     - 2.69 %
     - at most 4 % (stretch 2 %)
   * - 1000 ppm/C, vctrl frozen at the 25 C V_c
     - 4.97 %
     - 4.76 %
     - 5.90 %
     - none (own figure)
   * - 0 ppm/C (drift_tc0, stretch)
     - 11.3 %
     - 9.02 %
     - 13.6 %
     - at most 4 %
   * - 0 ppm/C, vctrl frozen
     - 13.5 %
     - 12.3 %
     - 15.1 %
     - none (own figure)
   * - 2000 ppm/C (drift_tc2000, stretch)
     - 7.63 %
     - 7.88 %
     - 7.91 %
     - at most 4 %
   * - 2000 ppm/C, vctrl frozen
     - 5.61 %
     - 6.43 %
     - 5.09 %
     - none (own figure)

Without the resistor's TC the drift is five to ten times larger, so the compensation of
the bias holds the drift row. At 2000 ppm/C it overcompensates. With vctrl frozen the
drift at the specification's resistor TC is two to three times larger (the replica's
V_c falls by about 3 mV from 0 to 25 C at ff), so a design that let vctrl stay where a
25 C release left it would miss the 4 % row at every corner. The drift bench took 343 to 352 s of CPU a point (CI run of commit 988a428; at ff on the
present cells a stalled 25 C run was repeated at 1.5 ps and the figures were unchanged,
652 to 663 s a point), against 131 to
140 s with nbias held and without the frozen runs.

5 Loop
======

The loop bench first calibrates on the transistor oscillator (bias_tc, band_dac, vco_gm
and ring5 with their loads), with vctrl held at the levels that vc_ref presets: the band
search at k = 0 on 32-cycle counts of VCO/2, then 64-cycle counts at k = 0, -16 and +16
on the chosen band. The trim code is T/(C_high - C_low) with T = 1438 (2157 on the pump
LSB of I_u/12 before the trim range was widened, section 10), and the frequency
preset is k = 32 (32 N - C_c)/(C_high - C_low), rounded and clamped to +-16. Every run
but the two-run form's transistor run then starts from the operating point of the preset state, which the chip holds for as
long as its logic keeps it there: bias, band_dac and vco_gm on, vc_ref holding both plates
of the filter at k, the ring stopped, dividers and PFD in clear and the pump off. The run
is then released as the chip releases it (section 2), by two kit flip-flops on ref_clk:
E0 at 5 ns restarts the ring and runs the dividers, and the falling edge at 7 ns releases
the PFD, the pump and vc_ref. The reference edges up to E0 lie on the nominal 4 ns grid
and every edge from E1 on is delayed by 100 ps, so the PFD sees the step. No node of
these runs is set by an initial condition. (Until commit 603677f every run started at
power-up from zero and was released at 20 ns; the bias and vc_ref took the first 13 ns
of whole-core steps to bring the filter up, failure note "Closed loop: no operating
point for the whole core". Until the phase-aligned release, the ring ran free from
0.5 ns, the dividers were enabled at 1.5 ns and the reference was placed 100 ps ahead
of the first divider edge by a run with the pump off.)

The whole transistor loop costs about 9.3 s of CPU per simulated ns on the 20 nm cells
(13 s with other runs on the machine), over an hour a corner for 300 ns, so CI takes the
specification's two-run form for the lock rows.

The settling run has a behavioural oscillator and behavioural dividers, one twin in
benches/settling_twins.spice, and every other block on transistors at the simulator's
default tolerances. The oscillator part is a phase integrator whose frequency is a
quadratic in vctrl through the three calibration runs nearest the preset, moved to the
frequency that the whole transistor core gives after its restart with vc_ref holding
the preset, and it restarts with the latency that the same run measures (a short run of
the released core with the pump off, release_open). The restart is an analog timer, a
capacitor charged while vco_en is high and emptied while it is low, whose crossing of
the latency starts the integrator through a smooth switch, so the settling deck holds no
XSPICE element and ngspice keeps its default trtol (an XSPICE restart before commit
3e61475 stalled the ff settling run at its 3 ps step). Its vco_out stays low, as a stopped
ring's: out_buf is outside the loop, fed from the ideal supply and loading only the twin,
so it changes no figure of the run, and its switching at 2 GHz cost a fifth of the run's
CPU. The divider part gives d2 and fb_clk as functions of the same phase:
d2 toggles the div2_tspc latency after each rising ring crossing, and fb_clk rises the
sum of the div2_tspc and div_prog latencies after every 2 M-th one, each latency
measured from the rising input crossing to the rising output crossing on the transistor
oscillator at the calibrated band and preset, with div_prog loading d2. Both start from
the transistor dividers' clear states (d2 high, fb_clk low, the first fb_clk edge on
the M-th rising d2 edge). tests/test_settling_twin.py runs the twin alone in ngspice
and checks each edge against these definitions. Before commit d451abf the dividers were
XSPICE flip-flops behind bridges and vco_out drove out_buf; on a 30 ns stretch of the tt
settling deck (three runs at once on this machine) the old twins took 203 s of CPU, the
present twin with vco_out toggling 198 s and the present twin 160 s. The
settling run is released as above and runs 250 ns (300 ns before commit d451abf; the
reason is in benches/loop.py and section 8). It is locked when the reference and
divider counts agree over the last two windows of 16 cycles and every phase error of
the last window lies inside +-50 ps.

The transistor run then starts the whole transistor core in the settling run's settled
state. Both filter plates are set by an initial condition to the settling run's last
values, read 20 ps before its last reference edge, and vc_ref stays off. This is the one
run of the project in which a node is set by an initial condition, because the
specification defines it as started in lock. The pump is on from the operating point, as
it is in a locked loop, the ring starts at 0.5 ns and the dividers at 7 ns, and neither
clock has an edge before the first pair, so the PFD compares nothing until then. A run
of the same deck with the pump off places the first reference edge 40 ps from the
settled phase, towards the other side of zero so that the start stays inside the
window. The run is judged on the displacement that it starts with, which must be at
least 30 ps. It must then show ten divider edges in ten reference cycles, every phase
error of those cycles inside +-50 ps, and a net charge into the filter over the ten
cycles of the sign that removes the displacement. The charge is
C1 dV(c1top) + C2 dV(vctrl), each plate read 20 ps before the first and the eleventh
reference edge, with the pump idle. In the settled state the pump's mean charge
balances what leaks from the filter, so what is left is the correction. The bench
prints the transistor ring's frequency at the start, from d2 in the pump-off run,
against the twin at the settled vctrl. The lock rows read locked only when both runs
pass.

The table below gives the figures at each corner from the clean-clone CI run of commit
5e1fdfd (section 8; schematic, the settling run behavioural in the oscillator and
dividers, its restart on the analog timer), in which the band, trim and k came from the RTL sequencer (section 9) and the
PFD's dn carried the controller's sampling flip-flop. Against the CI run of commit
bea8be2, with the earlier twins and a 300 ns settling run, the calibration and the
release_open figures are the same to the last digit, the settling runs' first errors
moved by -5.0, -6.3 and -6.5 ps at tt, ss and ff (the twin's divider edges now follow
the phase exactly and rise in 22 ps where the bridges' rose in 10 ps; which of the two
accounts for the shift was not separated), their settle times by 0, +4.0 and +4.0 ns,
and the transistor runs' largest errors lay 3.8 and 6.4 ps nearer zero at tt and ss and
0.1 ps farther at ff, where the displacement now has the other sign. Against the CI run
of commit d451abf, with the XSPICE restart, the calibration, release_open and transistor
figures are the same within 0.1 ps and 0.03 fC, the settling runs' first errors moved by
-4.5, -2.0 and -3.0 ps, their settle times are unchanged, and their mean errors at
250 ns lie 1.0, 3.5 and 1.2 ps nearer zero. Every CPU figure of that run was some 1.5
to 1.9 times lower, unchanged decks included (section 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, trim code, k, count difference (trim on the former LSB of I_u/12)
     - 2, 27, -5, 79
     - 2, 32, 0, 68
     - 2, 25, -7, 86
   * - frequency at V_c, at the preset (oscillator deck)
     - 2.106, 2.008 GHz
     - 2.010, 2.010 GHz
     - 2.162, 2.014 GHz
   * - whole core after its restart, against the oscillator deck
     - -0.82 MHz
     - -0.85 MHz
     - -1.25 MHz
   * - ring restart latency (vco_en to the first rising ring edge)
     - 287.2 ps
     - 280.5 ps
     - 283.7 ps
   * - first-pair error F1 - E1 with the 100 ps step; without it
     - -172.9; -72.9 ps
     - -129.4; -29.4 ps
     - -219.9; -119.9 ps
   * - div2_tspc, div_prog latency
     - 24.6, 53.1 ps
     - 32.3, 73.1 ps
     - 20.1, 40.8 ps
   * - settling run: first-pair error, settle time into +-50 ps
     - -194.2 ps, 46.2 ns
     - -157.8 ps, 86.2 ns
     - -237.5 ps, 70.2 ns
   * - settling run: mean error of the last 16 cycles at 250 ns, locked
     - -4.3 ps, yes
     - -14.5 ps, yes
     - -1.5 ps, yes
   * - settling run: step
     - 3 ps
     - 3 ps
     - 3 ps
   * - transistor run: settled phase, first error, displacement
     - -4.4, +35.8, +40.1 ps
     - -15.7, +26.7, +41.2 ps
     - -1.5, +38.5, +40.0 ps
   * - transistor run: ring at the start against the twin
     - +0.05 MHz
     - +0.78 MHz
     - +0.51 MHz
   * - transistor run: edges in ten cycles, largest error
     - 10, +35.8 ps
     - 10, +26.7 ps
     - 10, +38.5 ps
   * - transistor run: net charge into the filter
     - +2.27 fC
     - +1.09 fC
     - +2.24 fC
   * - locked (lock_typical, lock_corners)
     - yes
     - yes
     - yes
   * - CPU: calibration, release_open run, settling runs, transistor runs, the rest
     - 136, 504, 2018, 1605, 228 s
     - 113, 488, 2021, 1502, 202 s
     - 139, 559, 2037, 1598, 215 s
   * - CPU of the bench, peak memory
     - 4491 s, 111 MB
     - 4326 s, 111 MB
     - 4548 s, 111 MB

The table comes from the run of commit 5e1fdfd. The clean-clone run of commit cd1d32a,
the first with band_dac's gate filter in the transistor runs (pfd_en high) and the bias
cores at K = 16 and 64, calibrated to band 2, 2 and 1 with trims 18, 21 and 16 and k = -6,
-1 and +7 at tt, ss and ff. Its settling runs started from first-pair errors of -192.6,
-148.1 and -223.9 ps, entered +-50 ps 42.2, 34.2 and 34.2 ns after release and ended at
-3.6, -6.5 and +0.1 ps. Its transistor runs, displaced +40.5, +42.0 and -39.7 ps, showed
ten edges each, largest errors +36.9, +35.5 and -39.7 ps, and net charges of +2.47,
+2.39 and -2.83 fC, each of the sign that removes the displacement.

In every transistor run the largest error of the ten cycles was the first, and the
charge had the sign that removes the displacement. The settling run starts from a
first-pair error of -158 to -238 ps, the release's own offset plus the 100 ps step, and
enters the window 46 to 86 ns after release. Every settling run went through at its
3 ps step with no stall (in the d451abf run the ff one had stalled at 55.1 ns and run
again at 2 ps). The rest of each bench's CPU is the divider latency run. The
release_open run's first operating point failed without aid at ff only, as in the
d451abf run (at every corner in the bea8be2 run), and its CPU counts that attempt. The
settling runs took 2018 to 2037 s, against 1063 to 1073 s at tt and ss in the d451abf
run and 1759 to 1770 s for the 300 ns run with the earlier twins, with the bench's runs
sharing the machine's eight cores with the rest of CI.

The release itself was run with the pump off at every ratio and corner (`make release`,
that is `signoff sim signoff/wimtoc.toml release_nN --corner tt,ss,ff` for N = 10, 12 and
16 on commit 7e1007a, schematic, each calibrating as the loop bench does), and at N = 8
in the loop bench's release_open run of section 8. The table below gives the band, the
ring's restart latency from the vco_en crossing to its first rising edge, and F1 - E1
without the 100 ps step. The offset moves with the band's period and the preset's
residual (4 ns at up to 10 MHz is up to 20 ps), from -121 to +108 ps, and the loop
corrects it with the step. Each of these benches took 367 to 541 s of CPU.

.. list-table::
   :header-rows: 1

   * - N
     - tt
     - ss
     - ff
   * - 8
     - 2, 287 ps, -74 ps
     - 2, 281 ps, -31 ps
     - 2, 284 ps, -121 ps
   * - 10
     - 3, 232 ps, -25 ps
     - 4, 227 ps, +40 ps
     - 3, 229 ps, -64 ps
   * - 12
     - 5, 195 ps, +18 ps
     - 6, 190 ps, +63 ps
     - 5, 193 ps, -24 ps
   * - 16
     - 10, 147 ps, +57 ps
     - 12, 143 ps, +108 ps
     - 9, 146 ps, +17 ps

.. figure:: lock_tt.png

   Phase error and vctrl of the loop bench's settling run at tt (two-run form, the
   oscillator and dividers behavioural, every other block on transistors), released at
   7 ns, from the CI run of commit 988a428, before the phase-aligned release (the
   reference then led by 100 ps at release). Generated by doc/plots.py from that run;
   it has not been made again from the present release.

In the clean-clone CI run of commit ccf0de4, on the pump LSB of I_u/8, the calibration
gave the same bands, k and count differences with trims of 18, 21 and 17 at tt, ss and
ff, which carry the pump currents of the trims above within a code. The settling runs'
first errors were -194.2, -157.7 and -237.6 ps and their mean errors at 250 ns -5.1,
-18.0 and -2.5 ps, the transistor runs' largest errors +35.9, +26.8 and +38.7 ps with net
charges of +2.26, +1.08 and +2.74 fC, and every corner locked. The bench then ran the
model on the settling run's phase step (section 10).

The preset leaves 8 to 14 MHz at each corner (half a count of the 64-cycle count and
up to half a step of k). The settling run's phase error at 250 ns is still moving by a
few picoseconds over the last window (at ss by some 5 ps more up to 300 ns in the
bea8be2 run), so these end errors are not yet the static phase error.

The whole transistor loop, released from the preset the old way (the ring running
free, the reference placed 100 ps ahead of the first divider edge) and run for 300 ns,
locked at all three corners (`make loop-full`, that is
`signoff sim signoff/wimtoc.toml loop_full --corner tt,ss,ff`, commit c9843c5,
schematic, run alongside the CI run of commit 988a428). Its figures agreed with that
run's settling run to within 12 ns of settle time and 2 ps of end error. `make loop-full`
now releases as the chip does, and no run of it has finished since, at over an hour of CPU
a corner (one run at tt beside a CI run timed out, section 10):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - initial error, settle time into +-50 ps
     - 113.8 ps, 110.5 ns
     - 113.4 ps, 158.5 ns
     - 112.8 ps, 126.4 ns
   * - phase error at 300 ns, locked
     - -8.0 ps, yes
     - -21.7 ps, yes
     - -2.2 ps, yes
   * - CPU of the closed run, of the bench, peak memory
     - 4050 s, 4298 s, 42 MB
     - 3819 s, 4046 s, 42 MB
     - 4235 s, 4515 s, 42 MB

The phase error was still moving at 300 ns at tt and ss (only ff stayed within 2 ps of
its end value from 238 ns), so the static phase error is not read yet. These runs were
calibrated on oscillator decks that held nbias by a source, before bias_tc went back in
them.

The start from V_c (`make loop-from-vc`) and the behavioural-first swap study
(`make swap`) served the first-cut cells and are retired. The frequency preset replaced
the start from V_c, and the settling run's own twins replaced the swap study's.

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
   * - bias_tc, I_u / bias power, nbias's stage at 4 I_u
     - bias
     - 7.45 uA / 56 uW
     - 6.37 uA / 44 uW
     - 9.08 uA / 73 uW
   * - ref_buf, delay rising / hysteresis
     - ref_buf
     - 34.3 ps / 141 mV
     - 41.6 ps / 120 mV
     - 29.4 ps / 148 mV
   * - pfd, reset overlap / up-dn width at +100 ps offset
     - pfd
     - 46.8 ps / 100.8 ps
     - 60.8 ps / 101.0 ps
     - 34.7 ps / 100.7 ps
   * - cp, Icp at code 26 and 0.375 V (up / dn), 0 and 100 C
     - cp
     - 22.66 / 22.65 uA, 24.30 / 24.30 uA
     - 18.37 / 18.37 uA, 19.50 / 19.50 uA
     - 28.52 / 28.51 uA, 30.70 / 30.70 uA
   * - cp, worst up/down mismatch over codes 15 to 53 and 0.20 to 0.50 V, 0 / 100 C
     - cp
     - 0.041 / 0.099 %
     - 0.041 / 0.173 %
     - 0.043 / 0.103 %
   * - lpf, R1 for N = 8, 10, 12, 16
     - lpf
     - 5.23, 5.85, 6.40, 7.39 kohm
     - 6.52, 7.28, 7.96, 9.14 kohm
     - 4.33, 4.84, 5.30, 6.12 kohm
   * - vc_ref, released leakage into both plates, 0 / 100 C
     - preset_leak
     - 0.142 / 0.233 nA
     - 0.106 / 0.276 nA
     - 0.203 / 0.254 nA
   * - vc_ref, tap step k = 0 to -16 / -16 to +16, settled to 1 mV
     - vc_ref
     - 5.5 / 5.9 ns
     - 9.9 / 9.7 ns
     - 3.9 / 4.1 ns
   * - vc_ref, preset from power-up
     - vc_ref
     - 12.2 ns
     - 17.0 ns
     - 8.8 ns

The pump's figures come from the rebuilt cell (0.20 to 0.50 V at codes 15, 26 and 53,
each corner run at 0 and 100 C) on its LSB of I_u/8, in the clean-clone CI run of commit
ccf0de4. On the former LSB of I_u/12 the currents at code 26 were two thirds of these
and the worst mismatch 0.162 % (ss, 100 C). The pulse pairs of 40 ps into a held vctrl leave a net
charge of 0.013 fC or less at 0.20, 0.375 and 0.50 V at every corner. The vc_ref figures
at ss are from the cell with R_deg at 5 kohm (V_c 0.339 V, trim levels 0.273 and
0.402 V), those at tt and ff from the same cell with R_deg at 7 kohm, before the fine
span was widened; only the replica's level moved with that change. The ref_buf and
lpf cells are unchanged from the first cut, and their figures at tt were repeated on the
present decks with the same result. The pfd's reset overlap at tt is from the cell with
its clear gate (failure note "pfd: the clear gate lengthened the reset pulse"); its
width at tt and its figures at ss and ff are from the cell before the clear gate, and
pfd.sp has not been run at ss and ff since.

The dividers were driven by the ring itself at band 15 and vctrl 0.50 V, one
div2_tspc feeding four div_prog copies at M = 4, 5, 6 and 8, so that d2 carries more
load than in the product (`make div-top`, schematic, the four-fold ring, run at
rscale 0.85 and at 0 and 100 C of each corner). Every fb_clk period was exactly 2M ring
periods at each point below. One point costs 10 to 12 minutes of CPU, so the bench is a
make target and not a CI row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring at band 15, 0.50 V, 0 / 100 C
     - Periods judged, errors
     - CPU a point, 0 / 100 C
   * - tt
     - 6.021 / 5.659 GHz
     - 18, 0 at each
     - 655 / 632 s
   * - ss
     - 5.624 / 5.091 GHz
     - 18, 0 at each
     - 611 / 621 s
   * - ff
     - 5.790 / 5.669 GHz
     - 18, 0 at each
     - 724 / 722 s

Those runs started from zero with uic, on the cells before commit cd1d32a. On the
present cells a start from zero left the bias short of its current for the whole run,
so since commit e833f8b the bench starts from its operating point with the ring stopped
(failure note "div_top: the ring ran near band 0's frequency"). At tt, 25 C it then gave
the ring at 5.404 GHz and no wrong period (`signoff sim`, schematic); its runs at
0.30 fF are in section 11.

The divider deck (benches/divider.sp, ideal edges through 200 ohm, `make divider`,
present cells) divided exactly at every modulus at 4.0 and 7.5 GHz, at M = 4 at
2.0 GHz, and with div2_tspc alone at 1.0 GHz, at tt, ss and ff. Its step of the
modulus gave no wrong period at any corner. The top of its frequency sweep, the highest
frequency at which M = 5 still divided, was 14 GHz at tt and ff and 12 GHz at ss. The
deck takes 20 to 21 minutes of CPU a corner. With the release's clear states (d2 held
high, div_prog at count M - 1) it was rerun at tt alone: every ratio exact, no wrong
period at the modulus step, M = 5 up to 14 GHz, 1538 s of CPU with other runs on the
machine. The ss and ff figures above are from the cells before that change. It had run past its time limit at ss
before its sweeps were cut to what they judge (fewer saved vectors, 2.0 GHz at M = 4
alone, the sweep stopped at its first failure).

The output buffer bench toggles oe at 48 phases of a 4.0 GHz and of a 6.5 GHz clock,
above band 15's highest measured frequency (6.02 GHz), each through 200 ohm into
50 fF (`make out-buf`, present cells). No pulse shorter than 0.8 of the half period
left ck_out at either frequency. No row reads this sweep, so CI runs the bench's standby
part alone; `signoff sim` of the sweep at tt on commit 70def34 gave the tt figures below
again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shortest pulse, 4.0 / 6.5 GHz
     - Runt pulses
     - Power, 4.0 / 6.5 GHz
     - CPU
   * - tt
     - 122.2 / 73.3 ps
     - 0
     - 0.100 / 0.181 mW
     - 338 s
   * - ss
     - 118.6 / 65.4 ps
     - 0
     - 0.089 / 0.146 mW
     - 344 s
   * - ff
     - 123.7 / 75.5 ps
     - 0
     - 0.113 / 0.208 mW
     - 359 s

The release and standby benches below are rows of the project's own in CI. Each runs
its blocks alone on transistors, with real sources through their impedance, and was run
through `signoff sim` at tt, ss and ff on the cells of this release (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - div_release: releases with a first count other than N, of 32 (divider_release)
     - 0
     - 0
     - 0
   * - div_release: F1 after its ring edge, shortest and longest
     - 82.1, 82.2 ps
     - 110.2, 110.3 ps
     - 64.8, 64.8 ps
   * - pfd_release: cases failing, of 14 (pfd_release); worst width error
     - 0; 3.05 ps
     - 0; 4.70 ps
     - 0; 2.21 ps
   * - pfd_release: reset pulse; largest UP or DN while cleared
     - 46.5 ps; 1.11 mV
     - 60.9 ps; 0.92 mV
     - 35.8 ps; 1.38 mV
   * - out_buf standby: runts, edges with oe low, stops with the gate open
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - out_buf standby: ring cycles to the stop; restart to the first ring edge
     - 6; 222 ps
     - 5; 227 ps
     - 6; 215 ps
   * - vc_ref: step of c1top (release_step) and vctrl at release
     - +0.091, +0.075 mV
     - +0.081, +0.047 mV
     - +0.113, +0.101 mV
   * - vc_ref: switches open ahead of the driver (release_order)
     - 5.5 ps
     - 7.5 ps
     - 4.4 ps
   * - CPU: div_release (wall time, one run a core), pfd_release, out_buf (its standby case), vc_ref
     - about 700, 515, 706 (283), 74 s
     - about 850, 467, 700 (273), 76 s
     - about 780, 541, 756 (333), 73 s

The divider release bench drives vco_out through 200 ohm with 15 ps edges, low while the
ring is stopped, and starts it at eight phases, 100 ps + i T/8 after div_en rises through
a kit buffer, at N = 8, 10, 12 and 16 (VCO at N x 250 MHz). Each release is its own
transient from the operating point of the clear state, and counts the rising vco_out
edges up to the one that makes F1. With the fault div_prog_terminal_clear planted (div_prog
cleared into its terminal state) all 32 releases at tt gave F1 on the second ring edge.
The short bench div_release_short runs the same circuit and rule, from the same included
file, on two releases alone, N = 8 and 16 at the first phase. The slip clears every count
bit, so F1 comes on the second ring edge at every modulus and phase, and N = 16 sets all
three count bits that the slip rewires. It is the bench of the planted fault, which reruns
its row at every corner: clean it gave 0 of 2 wrong at tt, ss and ff in 76, 75 and 94 s
of wall time (signoff sim, one corner a run, schematic), with the same F1 latencies as
div_release, and with the fault planted 2 of 2 wrong at each corner, the three corners in
157 s.
The first ring edge came 94 to 538 ps after div_en crossed. The PFD release bench takes the reference through
ref_buf and the release request through a kit flip-flop on the falling ref_clk edge,
with the real pump as the load. Its 14 cases place the request from -300 to +300 ps
around E0, set F1 - E1 to -100, 0 and +100 ps and add stale divider edges before E0,
between E0 and the release and across the release. A case passes when no UP or DN pulse
comes while the PFD is cleared and the first pulses start at E1 and F1 with widths
within 10 ps of the lead plus the reset pulse. With the clear disconnected, all 14 cases
failed at tt. The out_buf standby case runs the oscillator on transistors (band 4,
vctrl 0.35 V through 1 kohm, 2.57 to 2.74 GHz), two out_buf copies (oe pin high and low)
into 50 fF each, and the standby entry of kit cells in the VCO's domain: oe low at once,
vco_en low on the third d2 edge, and at wake oe back on the second d2 edge with the oe pin
high. It runs with the reference running (standby sampled on ref_clk) and stopped. In a
trial deck outside the tree whose entry did not lower oe first, the case read one open
stop and one runt of 125 ps at tt. vc_ref's figures come from its bench with the real
pump on vctrl, enabled with the release and idle. A sense source at tt put the old
driver's pulse into c1top at about 7 I_u for 60 ps (1.9 fC), and the old cell's steps were
+0.108 mV on c1top and +0.095 mV on vctrl at tt; what is left is the switches' gate
feedthrough, about 0.4 MHz at 3.9 GHz/V.

With the larger release driver, vc_ref's standby current at 100 C rose from 468 to 617 nA
at tt (330 to 430 nA at ss, 633 to 847 nA at ff). The core's standby current at tt is
56.5 uA with the present cells (`make standby`).

7 Ring power and random jitter
==============================

The ring's unit of current is four bias units: band_dac's mirrors and switches and
vco_gm's stack are four times wider than a copy of I_u would need (I_band = 4 I_u (2 +
code), R_deg four 5 kohm units in parallel), and every device of ring5's diodes, stages,
tap loads and enable is four times wider with them. All capacitance on the tuning nodes
and the diodes' transconductance grow together, so the poles and the frequency plan
stay where they were, while the pump LSB, the preset string and V_c keep I_u. The
stages carry twice the diode current through 512-fin headers and 1.25 times it through
160-fin footers. A first try that raised only the stages' mirror ratio slowed the tuning
node to 264 MHz (failure note "ring5: a ring sized for 0.5 mW slowed its tuning node").

The bands bench gives the ring's own supply its own source and prints the ring's power at
4.0 GHz, interpolated between the two bands that bracket 4.0 GHz at each vctrl end that
reaches it, the less of the two, because the least power bounds the jitter. The table
gives the range over each corner's four points (`.ci/run` on a clean clone, section 8,
schematic, bias_tc in place).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring power at 4.0 GHz
   * - tt
     - 0.924 to 1.007 mW
   * - ss
     - 0.755 to 0.831 mW
   * - ff
     - 1.190 to 1.289 mW

Before the change the ring drew 0.249 mW at 4.05 GHz (tt, scratch deck of the oscillator).

The phase noise below is an estimate by the figure-of-merit formula
L(df) = FoM - 10 log10(P/1 mW) + 20 log10(f0/df), with f0 = 4.0 GHz and P the least ring
power at ss, 0.755 mW, since the jitter row is set at ss. It is integrated from 10 kHz to
100 MHz through a first-order 8 MHz high-pass (the loop at N = 16) as sigma^2 = 2 x
integral of L (model/noise_budget.py, `python3 model/noise_budget.py 0.7554`). It is not a
simulation of noise; the jitter bench below gives the estimate from the ring's own ISF
and device noise, and this first estimate stays beside it for comparison.

.. list-table::
   :header-rows: 1

   * - Figure of merit
     - L(1 MHz), estimate
     - Ring jitter, estimate
   * - -155 dBc/Hz
     - -81.7 dBc/Hz
     - 1.99 ps
   * - -160 dBc/Hz
     - -86.7 dBc/Hz
     - 1.12 ps

The plan gives the ring 2.5 ps of the 5 ps budget, and the estimate is inside it at both
figures of merit. At 0.249 mW the same formula gave 2.0 to 3.5 ps.

The band current carries the bias core's noise into the ring at 4 (2 + code) times I_u.
band_dac's gate filter (160 kohm, 20 pF, a 50 kHz corner) puts that noise far inside the
loop's bandwidth, where the loop removes it, and leaves the DAC's own legs and the
filter's resistor as the band current's noise above the corner. The band_noise bench
(`make band-noise`, schematic) runs bias_tc and band_dac at code 11, the N = 16 band at
ss, into the ring's PMOS diode: .noise with the filter in gives the band current's
noise, a transient from a 1 ns power-up with the filter bypassed gives the time after
which the band current stays within 0.1 % of its final value, and at tt 24 fixed seeds
(1 to 24) give every transistor of the two cells a threshold offset of sigma vtsigma,
10 mV, for the spread of I_u, of the band current's change from 0 to 100 C and of the
relative step at the DAC's carries. The table below gives the cells before this change
(commit df8042f, the bench's deck wired to band_dac's former ports, no gate filter) and
after it, each from one run of the bench at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt / ss / ff
     - After, tt / ss / ff
   * - band current at code 11
     - 368 / 313 / 453 uA
     - 373 / 315 / 455 uA
   * - noise at 1 MHz
     - 160 / 136 / 181 pA/rtHz (435 / 434 / 399 ppb)
     - 10.8 / 8.3 / 14.7 pA/rtHz (29 / 26 / 32 ppb)
   * - noise at 10 MHz
     - 157 / 132 / 177 pA/rtHz (425 / 423 / 392 ppb)
     - 6.3 / 5.8 / 7.0 pA/rtHz (17 / 19 / 15 ppb)
   * - share of bias_tc's devices at 1 MHz
     - 99.8 / 99.8 / 99.8 %
     - 11.5 / 6.6 / 16.2 %
   * - power-up settling to 0.1 %
     - 4.6 / 5.2 / 4.3 ns
     - 828 / 1130 / 599 ns
   * - I_u spread, 1 sigma (tt, 24 seeds)
     - 18.8 %
     - 12.9 %
   * - change of the band current from 0 to 100 C: nominal, spread (1 sigma), worst seed
     - +6.16 %, 6.72 points, 16.1 points
     - +6.17 %, 4.76 points, 11.9 points
   * - worst relative step error at the carries 3 to 4 and 7 to 8 (all carries)
     - 14.9 points at 7 to 8 (14.9)
     - 6.07 points at 7 to 8 (7.19 at 1 to 2)

The estimate below takes the band current's relative noise at ss from 10 kHz to 100 MHz
(a one-off .noise deck of the same two cells and load at nine frequencies, within 4 %
of the bench at 1 and 10 MHz), a sensitivity d ln f / d ln I of 0.55 at 4.0 GHz, and the N = 16
loop at ss through model/loop_response.py (R1 and the capacitors at the ss corner,
Icp Kvco for 6.7 MHz, the low end of the model bench's N = 16 bandwidths), and integrates
the phase noise that the loop leaves from 10 kHz to 100 MHz. It is an estimate from
simulated device noise and an assumed sensitivity, not the jitter bench's figure. Before
the change the band current gave some 23 ps, and after it some 1.2 ps, against the 2.0 ps
that the jitter budget gives the bias, the band DAC and the transconductor together. Above the filter's corner the DAC's own legs and the filter's resistor now
set the noise.

The bias runs from power-up, and rst_n must stay low for at least 2 us after the supply
is within range, which covers the 1.13 us settling at ss with margin. The seeded spread
of the change from 0 to 100 C is still some twice what the drift_mismatch row leaves
(about 2 points at its worst seed), and it comes from the bias core's PMOS mirrors,
output copies and nbias's diode (failure note "bias_tc: the temperature balance does
not survive mismatch"). Core A's negative slope comes from a mirror and a K side
that run with 75 to 110 mV from drain to source, and an offset that frees or squeezes
them moves that slope. Three attempts are recorded in that note (the larger V_R that is
built; five sizings of the PMOS mirrors, best 4.27 points; ideal trims per part, best 2.95
points, in scratch decks at tt with 24 seeds), and the item stays open on signoff/pending
(bias-mismatch).

Random jitter from the ISF and device noise
-------------------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate from simulated sensitivities and device noise. The jitter
bench (benches/jitter.py; the row's run is CI's at ss, the other corners `make jitter`)
calibrates the core for N = 16 as the controller does (band 12, trim 42, preset k = -3 at
ss), then:

- runs the stage (bias_tc, band_dac, vco_gm, ring5, div2_tspc and out_buf, vctrl held by
  vc_ref's preset) near 4.0 GHz and puts 20 charge kicks of 0.1 fC, one at each twentieth
  of the period, on each ring node in one transient a node (trapezoidal, 200 steps a
  period); each kick's edge shift against a run with the same pulses at zero charge gives
  the ISF h = -2 pi dt / (T q);
- pins r1 to r5 at their voltages at 20 equally spaced phases of one settled cycle and runs
  .noise of the short-circuit current into each pinned node, each stage device's density
  fitted as W + F/f from 10 kHz and 100 MHz; the white part adds as mean(h^2 W) / (2 pi f)^2
  and each device's flicker as (mean(h sqrt F))^2 / f / (2 pi f)^2;
- takes the devices that move every stage at once (bias_tc, band_dac with its gate filter
  in, vco_gm, and the ring's diode and replica) from the short-circuit current noise into
  itune and vnr, each pinned at its mean over the cycle with vctrl pinned at its level
  (vctrl's own noise is the pump group's), times the ring's gain in Hz/A from short runs
  with 0.5 % of the diode's current drawn from each net;
- takes vctrl's open-loop noise with the pump idle, vc_ref off and the lpf at rsel 3
  (R1, the pump with its dummy amplifier, vc_ref's switches), the pump's own noise with UP
  and DN on for the PFD's reset pulse times its duty, and the white timing noise of the edge
  stages of ref_buf, the PFD, div2_tspc and div_prog (quasi-static .noise of each stage at
  its mid-point over its edge's slope; the Schmitt stage, the PFD latch, the TSPC core and
  the flip-flops' own noise are not in it);
- shapes each source with the loop's third-order transfer at the corner (model/
  noise_budget.py and model/loop_response.py): the pump at the calibrated trim from the
  pump's own run, R1, C1 and C2 of the lpf cell at rsel 3, and the slope of the ring's
  curve at vctrl through the calibration's three points, as the model takes them; the
  ring and the bias by 1/(1 + G), vctrl's noise through Kvco / f and 1/(1 + G), the pump's
  current through the filter's impedance, the in-band sources by N^2 |H|^2; and integrates
  10 kHz to 100 MHz.

The budget at ss, the row's corner (the jitter bench in the clean-clone CI run of commit
4d26e6c, section 8, schematic; estimate):

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter at 4.0 GHz, estimate
     - Share of the variance
     - Plan (architecture, section 6)
   * - ring devices, thermal / flicker
     - 2.26 / 0.20 ps
     - 55.4 / 0.4 %
     - 2.5 ps
   * - bias: the ring's diode and replica / band_dac / vco_gm / bias_tc
     - 1.63 / 0.90 / 0.34 / 0.14 ps
     - 28.8 / 8.8 / 1.2 / 0.2 %
     - 2.0 ps
   * - pump: R1 / pump's on-time / cp, vc_ref and bias between pulses
     - 0.60 / 0.28 / under 0.001 ps
     - 3.8 / 0.8 / 0 %
     - 1.0 ps
   * - in-band: PFD / div2_tspc / ref_buf / div_prog
     - 0.17 / 0.08 / 0.05 / 0.03 ps
     - 0.3 / 0.1 / 0.0 / 0.0 %
     - 1.0 ps
   * - total (RSS), against the 5 ps row
     - 3.04 ps
     - 100 %
     - 3.5 ps

Each group sits inside the plan's share, so the ring's current was not raised. The loop
at that point has Icp = 31.5 uA, Kvco = 2.01 GHz/V, R1 = 9.14 kohm, C1 = 22.0 pF and
C2 = 0.440 pF: 8.10 MHz of bandwidth and 0.90 dB of peaking. The free-running ring gives
L(1 MHz) = -83.1 dBc/Hz at 3.999 GHz and 0.830 mW, a figure of merit of -156.0 dBc/Hz
(estimate); the first estimate by the formula at -155 dBc/Hz, the same power and a
first-order 8.1 MHz high-pass gives 1.88 ps for the ring against the bench's 2.27 ps,
which carries the loop's peaking and the flicker. The ISF's rms, normalised to the
node's charge swing (28 to 29 fF at 0.665 V), is 0.65 to 0.76; the edge times' numerical
noise is 0.9 fs against shifts up to 0.38 ps, and half the charge halved the shifts within
2.5 % of the largest (a scratch run of the same code). The ring's sensitivities are
+5.85 THz/A at itune and -4.99 THz/A at vnr.

.. image:: phase_noise_ss.png

The plot (doc/plots.py, copied from `make jitter`'s ss run) gives the output phase noise by
group at ss. The bias group dominates below 1 MHz, where the loop suppresses it, and the
ring's thermal noise near and above the loop's bandwidth. At each corner the same bench,
run by `make jitter`, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Jitter, estimate
     - ring / bias / pump / in-band
     - bias: diode and replica / band_dac / vco_gm / bias_tc
     - Loop bandwidth, peaking
     - Ring at 4.0 GHz: power, figure of merit
     - CPU
   * - tt
     - 3.36 ps
     - 2.26 / 2.35 / 0.82 / 0.13 ps
     - 2.02 / 1.12 / 0.42 / 0.22 ps
     - 7.99 MHz, 1.16 dB
     - 0.943 mW, -155.4 dBc/Hz
     - 1337 s
   * - ss
     - 3.04 ps
     - 2.27 / 1.90 / 0.66 / 0.20 ps
     - 1.63 / 0.90 / 0.34 / 0.14 ps
     - 8.10 MHz, 0.90 dB
     - 0.830 mW, -156.0 dBc/Hz
     - 1037 s
   * - ff
     - 3.31 ps
     - 2.16 / 2.37 / 0.84 / 0.09 ps
     - 2.02 / 1.13 / 0.43 / 0.26 ps
     - 7.94 MHz, 1.48 dB
     - 1.192 mW, -154.8 dBc/Hz
     - 1811 s

The figures come from one `make jitter` run (schematic; estimates from simulated
sensitivities and device noise), the three corners side by side with two ngspice
threads each; its ss figures are those of the table above to the last digit. The total
stays inside the plan's 3.5 ps at every corner, but at tt and ff the bias group, at 2.35
and 2.37 ps, is over its 2.0 ps share: the ring's own diode and replica carry most of
it, and the ring's gain from itune is larger there (7.24 and 6.76 THz/A against
5.85 at ss). The ring's group is under its 2.5 ps share at every corner. In the ff run
one device of one pinned phase (a stage device near cut-off, some 1e-6 of the largest
density) fell faster than 1/f between 10 kHz and 100 MHz; such a density is taken as
flicker through its 10 kHz value, an upper bound.

8 Run cost
==========

CI runs `signoff run signoff/wimtoc.toml` whole after the unit tests: the benches that
rows use, at every point of those rows, started in the order of the rows (the loop's
first), and then the planted faults. Sign-off starts eight jobs on this 8-core machine,
and every bench of a row runs one simulation at a time, so the jobs are the machine's
threads (model_pump keeps three, because the pump fault's run of it ends CI, and the
flow runs on two cores). The decks of the loop bench, the divider release and latency
runs and out_buf's standby case use the KLU solver, which the kit cells' extracted nets
favour, and the loop bench runs its divider latency run beside its release run. The
divider release decks and the latency runs go straight to source stepping for their
operating points, since the direct solve and gmin stepping fail on div_prog's kit cells
and cost some 14 s of CPU each time. out_buf's 48-phase sweep, which no row reads, is
left to `make out-buf`, and CI runs the bench's standby part alone.

The table below gives each bench's CPU in two clean-clone `.ci/run` runs with an empty
HOME on this machine with nothing else running: that of commit 0167491 and that of
commit a4dcd89, the present benches. Both passed, with the same figures for every row
that both ran. The command benches give their own cpu_s figures; for the decks and the
flow the wall time of each run is given, one run a core (two for the flow). The two
runs were made on machine states some two times apart: the unchanged benches took 1.8
to 2.4 times as long in the run of 0167491.

.. list-table::
   :header-rows: 1

   * - Bench
     - Points
     - CPU a point, 0167491
     - CPU a point, a4dcd89
   * - loop, two-run form
     - 3
     - 4380 s (tt), 4344 s (ss), 4457 s (ff)
     - 2160 s (tt), 2163 s (ss), 2172 s (ff); settling runs 888 to 951 s, transistor
       runs 657 to 692 s, calibration 121 to 125 s
   * - model
     - 3
     - 2527 s (tt), 2748 s (ss), 2815 s (ff)
     - 1077 s (tt), 1153 s (ss), 1152 s (ff)
   * - jitter (ss)
     - 1
     - 2412 s
     - 994 s
   * - bands
     - 12
     - 655 to 773 s
     - 357 to 428 s
   * - drift
     - 9
     - 671 to 786 s
     - 337 to 358 s
   * - out_buf
     - 3
     - 1090 to 1127 s, the 48-phase sweep and the standby case
     - 143 to 165 s, the standby case alone
   * - div_release (wall time)
     - 3
     - 2085 to 2223 s, Sparse with gmin stepping
     - 397 to 463 s, KLU from source stepping
   * - pfd_release (wall time)
     - 3
     - 982 to 1170 s
     - 411 to 462 s
   * - div_release_short (wall time)
     - 3
     - 161 to 169 s
     - 21 to 28 s
   * - model_pump (tt)
     - 1
     - 977 s, three simulations at a time
     - 325 s, three simulations at a time
   * - vc_ref, cp, preset_leak (wall time)
     - 3, 6, 6
     - 131 to 157 s, 30 to 57 s, 13 to 22 s
     - 62 to 66 s, 14 to 25 s, 4 to 6 s
   * - logic (Icarus, no corners)
     - 1
     - 210 s (61 cases)
     - 105 s (61 cases)
   * - flow (ORFS, no corners)
     - 1
     - not built
     - 946 s on two cores, 647 s of wall time
   * - faults
     - 3, then 4
     - 554 s wall
     - 532 s wall, with the flow fault

The run of commit a4dcd89 took 60.0 minutes of wall time and 411 CPU-minutes (24517 s
user, 159 s system, by `/usr/bin/time`), the rows 3041 s and the faults 532 s, and passed
(SIGNOFF OPEN: the spec items open are the five rows without a bench, on
signoff/pending). Every row met before gave the figures of the run of 0167491 to its
last printed digit, the flow rows were met, and the four planted faults were caught. The
loop bench ended 35 minutes into the run, and the rows' CPU, not the loop's chain, set
the wall time: the last rows (pfd_release, the flow and model_pump) ended at 47 to 51
minutes. The run of commit 0167491 had taken 130.9 minutes and 924 CPU-minutes on the
slow state, and CI's own run of the same benches was stopped at its 7200 s.

Most of the gain is the machine state: the unchanged benches (loop, model, jitter,
bands, drift, vc_ref) took 1.8 to 2.4 times as long in the run of 0167491. The measures
of attempt 8 below saved some 3300 s of CPU, about an eighth of the run of 0167491
scaled to this state, an estimate from the two runs' bench figures: out_buf's standby
part alone is some 0.3 of the whole bench (262 of 908 s at tt in one `signoff sim`), and
the divider release decks took some 0.4 of their former CPU.

CI's own run of commit 5546a21, with the benches of ec24dbf, was stopped at its
7200 s (failure note "Closed loop: CI did not finish within its 120 minutes",
section 5).

The specification's aim is 30 minutes of CI, and CI's limit is 120 minutes. The aim is
missed and stays on signoff/pending (run-cost). The rows' CPU sets the wall time: it
fills the eight cores for most of the run, while the loop bench's chain of calibration,
release, settling and transistor runs took 35 minutes in the run of a4dcd89 and 73
minutes at ff on the slow state of the run of 0167491. On that slow state the run of
a4dcd89 would take some two hours, an estimate, which is CI's limit.
A run's CPU follows its time steps times its devices. On the oscillator decks the
Sparse and KLU solvers, gear or trap and a looser reltol cost the same, so the device
model dominates there. On decks with many kit cells, whose extracted nets give a deck
of the dividers some 4500 equations, KLU took 0.55 to 0.7 of Sparse's CPU with the same
figures, but its operating point needs the aids. Fewer devices in vc_ref's preset tree, div_prog's
kit flip-flops and the stacks would be the next lever. The same unchanged benches have
run up to 2.4 times slower from one machine state to another, so two CI runs compare
only through the benches that both ran unchanged; the earlier clean-clone runs are
listed in the failure note "Closed loop: CI did not finish within its 120 minutes",
section 4. A 2-core machine would need over 3 hours at full use, so CI would not
finish in 120 minutes there.

Outside CI the make targets cost the following on this machine: `make jitter` 1337,
1037 and 1811 s of CPU at tt, ss and ff (the three side by side, two ngspice threads
each) and `make band-noise` 165, 29 and 30 s on the present cells; on the cells before
commit cd1d32a, `make div-top` 611 to 724 s a point, `make divider` 20 to 21 minutes a
corner, `make out-buf` 338 to 359 s a corner (908 s at tt with the standby case, `signoff
sim` on commit 70def34), `make vco-gain` 143 to 159 s a corner and
`make loop-n16` 2596 s at tt.

Eight attempts have been made on the cost, each recorded in the failure notes:

1. Longer steps on the oscillator deck ("Oscillator benches: trap integration lost the
   bias at a longer step", section 4): limits of 6, 8 and 12 ps stalled at the ring's
   first edge on the bias core's nodes; 4 ps saved 13 to 33 % of the bands bench at tt
   but pushed the settle check to 2871 of its 3000 ppm and moved the top bands 0.1 %,
   and stalled at ff. The 2 ps limit stayed.
2. The bias core held by a source on the oscillator decks and shorter waits
   ("Oscillator benches: frequency taken before a step had settled", section 4): the
   bands bench went from 307 to 382 s a point to 132 to 168 s. The source has since been
   removed, because no source may stand in for a block in a deck of a row, which took
   the bands and drift benches back to 279 to 352 s a point.
3. The loop started from the operating point of the preset state ("Closed loop: no
   operating point for the whole core", section 5), released at 7 ns instead of 20 ns:
   the transistor open run at tt went from 266 to 177 s and the ten-cycle run from 756 to
   708 s (same cells, same machine).
4. The settling run's oscillator and dividers as one twin with vco_out held low, and a
   250 ns settling run ("Closed loop: CI did not finish within its 120 minutes",
   section 5): the loop bench went from 3545, 3309 and 5200 s to 2521, 2443 and 3282 s
   at tt, ss and ff, and CI from 110.0 to 77.3 minutes. Longer steps for the settling
   run stalled at 6 ps and over whatever the options.
5. The loop rows first in the locked limits and the project's own rows longest bench
   first, the twin's restart as an analog timer and the divider fault on a two-release
   bench of its own ("Closed loop: CI did not finish within its 120 minutes"): the loop
   bench started 28 s into CI instead of 11 to 13 minutes, no settling run stalled, and
   the faults took 75 s instead of 588 s, but CI took 78.7 minutes on a machine state on
   which the unchanged benches ran 1.45 to 1.8 times slower than in the d451abf run.
6. Longer steps again on the core with the filtered band DAC ("Oscillator benches: trap
   integration lost the bias at a longer step", section 5, and "Closed loop: the
   behavioural settling run stalled at a longer step", section 4): the bands bench at
   tt, rscale 0.85, 0 C at a 3 ps limit ran without a stall and cut its CPU from 343.8
   to 288.8 s, but moved bands 10 to 15 down by up to 0.117 % against the 2 ps run, over
   the 0.05 % allowed; the loop bench's settling run at a 4 ps limit stalled at 33.1 ns
   at tt. Both steps stay: 2 ps on the oscillator decks, 3 ps on the settling run.
7. KLU on the decks with many kit cells, one simulation at a time in every bench of a
   row, the loop's divider latency run beside its release run, and the frozen drift
   settings left to `make drift-frozen` ("Closed loop: CI did not finish within its 120
   minutes", section 5): the loop's settling runs took 1937 to 1989 s of CPU on a
   machine state on which unchanged decks ran 2.0 to 2.5 times slower than in the run of
   4d26e6c, where they had taken 1465 to 1503 s. The divider release decks went back
   to Sparse, and the run of commit 0167491 took 130.9 minutes on the slow state, some
   62 minutes of the usual state (scaled, an estimate). CI's own run of that work was
   stopped at its 7200 s.
8. The divider release decks on KLU from source stepping, the divider latency runs from
   source stepping first, out_buf's 48-phase sweep out of CI and pfd_release started
   before the standby rows ("Closed loop: CI did not finish within its 120 minutes",
   section 5.6): the direct solve and gmin stepping failed on div_prog's kit cells at
   every release, an operating point taking 14.3 s of CPU at ff against 0.6 s by source
   stepping alone. The run of commit a4dcd89 took 60.0 minutes and 411 CPU-minutes.
   Source stepping first on the loop's own decks saved some 9 s an operating point at tt
   (16 s against 7 s on release_open) and was not kept.

9 Controller
============

The controller is synthesisable SystemVerilog under rtl/, one module a file, with
wimtoc_ctrl.sv on top. The sequencer, the register block and the lock flag run on
ref_clk. The reference watchdog and the pump hold run on fb_clk, which leaves reset on
its own clock, so both work with no reference. Two gated ripple counters on d2 take
every count, and a small block clocked by d2 stops the ring and opens the output gate.
A third block on d2 samples the PFD's UP and DN on its falling edge for the phase check.
Yosys (read_slang, `make synth`) maps it to 3312 generic cells, 330 of them flip-flops,
with no latch. tests/test_rtl.py compiles it in Icarus and fails on a latch or an
asynchronous-load flip-flop. Its layout is made by the stock OpenROAD flow on asap7
(section 9.1).

The IP's pins are the controller's pins below, with ref_in and ck_out on the analog
core. Every other controller output drives the analog core input of the same name
(section 2), and ck_oe drives its oe.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rst_n
     - in
     - asynchronous reset, released synchronously on ref_clk and on fb_clk; after
       power-up it must stay low for the bias's settling time (section 7)
   * - nsel[1:0]
     - in
     - N = 8, 10, 12, 16; a change clears lock and starts a cold calibration
   * - standby
     - in
     - stops the ring, dividers and pump and keeps every code; bias and logic stay on
   * - oe
     - in
     - output enable
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - register port, written on rising ref_clk, read combinationally
   * - lock
     - out
     - lock flag (lock_q), cleared at once by lor, standby, the pump hold and the phase
       check
   * - lor
     - out
     - loss of reference
   * - ref_clk, fb_clk, d2, up, dn
     - in
     - from the analog core

The registers are listed below. Band and target changes take effect at the next cold
calibration. A trim override takes effect at once, through the clamp. A write to
CONTROL with bit 0 set is a recalibrate command alone and leaves bits 1 to 3 as they
were, so that a recalibrate can neither clear the hold bit nor move an override. The
overrides and the hold bit are written with bit 0 clear, and a recalibrate that should
use them follows as a second write.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - CONTROL
     - rw
     - bit 0 recalibrate (reads 0), bit 1 band override, bit 2 trim override, bit 3
       ck_oe held low until lock (reset 1)
   * - 1, 2
     - BAND_OVR, TRIM_OVR
     - rw
     - band[3:0] and trim[5:0] overrides
   * - 3, 4
     - TARGET_LO, TARGET_HI
     - rw
     - trim target T[12:0], reset 1438
   * - 8
     - STATUS
     - ro
     - bit 0 lock, bit 1 lor, bit 2 calibration failure, bit 3 codes calibrated
   * - 9, 10, 11
     - BAND, TRIM, PRESET
     - ro
     - applied band, applied trim after the clamp, preset word k + 16
   * - 12, 13
     - COUNT_LO, COUNT_HI
     - ro
     - the last count read, 10 bits, 1023 where the counter overflowed
   * - 14, 15
     - STATE, DIFF
     - ro
     - sequencer state, C_high - C_low saturated at 255

Every count is taken on d2. The sequencer raises a window request on ref_clk, two
flip-flops on the falling d2 edge carry it to the counter's gate, and the count is read
three reference cycles after the window closes, once the ripple has settled. The counter
is cleared while its gate is shut. Each counter has a sticky eleventh stage, set by the
carry out of its last stage and cleared with the counter. An overflowed counter reads as
1023, which is above the target in the band search, and an overflow in any of the three
level counts fails the reach test, so a slow reference cannot wrap a count into range.
The cold-start sequence is given below in reference cycles, as built.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
   * - reset release and the bias step (the bias itself runs through reset), the ring idling at band 0 and k = -16
     - 2 + 25
   * - band search at V_c: four binary steps and, where needed, the neighbour above,
       each 4 settle + 32 count + 3 read
     - 156 or 195
   * - 64-cycle counts at k = 0, -16 and +16, each 4 + 64 + 3
     - 213
   * - reach test, then four divisions on one restoring divider: the default code
       T_0/(C_high - C_low), the target's code, k = 32 (32 N - C_c)/(C_high - C_low)
       and the reciprocal 2^14/(C_high - C_low), each rounded half up
     - 36
   * - release: ring stop requested, restart low, stop lifted, E0
     - 4
   * - lock qualification: two 32-cycle windows from the release, and the read
     - 67

The reach test fails the calibration where the target 32 N lies outside
[C_low, C_high], with no extrapolation past a trim level, where a level count
overflowed, and where C_high - C_low is under 2. Two counts of one frequency differ by
at most 1, so a smaller difference shows no fine gain. The trim clamp is
floor(1.5 times the default code) and applies to every code sent to the pump,
overridden or calibrated. The release follows section 2. The stop request lowers ck_oe
at once, the ring stops on the third d2 edge after it, and E0 raises vco_en and div_en
from the restart flip-flop. The falling ref_clk edge after E0 raises pfd_en and cp_en
and lowers pre_en.

Lock is set on the second of two consecutive 32-cycle windows that each read exactly
16 N, with the phase walk since the release at zero and no clear of lock in either.
The windows alternate between the
two counters, so that one closes on the d2 edge that opens the other, and they start at
the release. Because they lose no d2 edge and count none twice, the signed sum of
(window count - 16 N) since the release is the ring's phase against the reference in d2
periods. The sum is cleared by the release, saturates at +-127 and then stays there
until the next release. A window that is not exact, or that leaves the sum non-zero,
is wrong and clears lock. The count of wrong windows is cleared only by a release and
when lock is set. The sixteenth ends tracking in calibration failure (parked at V_c
with the pump off) after a cold release that never locked, and in a new cold
calibration otherwise. Once lock has been set after a release, a slip (a short
reference gap, a jump of the reference's phase) leaves the sum off zero although the
loop comes back in phase, so two exact windows in a row with no clear of lock then
re-anchor the sum at zero
and may set lock again. A window that is not exact within 16 windows of a re-anchor is a
second slip and starts a new cold calibration at once, so a ring that slips steadily is
still caught. A loop that slips by less than a count a window therefore leaves
tracking within 16 windows of its first whole count of slip. Lock is also cleared at
once by lor, standby, the pump hold and the phase check, and on the cycle where a recalibrate or a change
of nsel is seen.

A count cannot show less than about half a d2 period of phase walk. A ring held 0.1 %
below the target at N = 8 walks 0.13 counts a window, so its first whole count of slip
comes 0.69 us after the release, well after the two windows of qualification (0.27 us).
Such a loop shows lock from its second window until the phase check clears it, 22 and
10 ns before the first whole count of slip at 0.1 and 0.2 % (ring_slip_0p1_n8 and
ring_slip_0p2_n8 below). Qualifying until 0.69 us would put cold start at about
2.59 us against 2.5 us and relock at about 0.92 us against 0.6 us, so the two windows
are kept. At every window read that leaves lock high, the VCO/2 count since the release
is within a count of the windows times 16 N, as the standing check below confirms in
every case.

The pump hold is sampled on the falling fb_clk edge, one d2 period (0.5 ns at 4.0 GHz)
after the rising edge that raises DN, when a locked DN pulse has long ended. While
locked, DN still high there means that no reference edge came, and the hold turns the
pump off and clears lock at once. It stays while DN stays high and no reference edge has been seen
in the last fb_clk cycle, so it spans a missing reference edge until lor takes over, and
it lifts on the first falling edge after a returning reference edge. After a short gap
the PFD pairs each returning reference edge with the divider edge before it, and the
pump, slipping the PFD by a cycle, brings the loop back. Lock high with lor low therefore
always has cp_en high.

The phase check samples the PFD's UP and DN, through two flip-flops each, on the
falling d2 edges. The falling d2 edges next to the divider edge lie half a d2 period
before and after it, shifted by div_prog's latency, and the window counters take the
reference on those same edges. A pulse that covers one has moved the reference edge out
of its d2 cell, so a window ending on that edge counts 16 N +-1. One such pulse clears
lock at once, and every clear of lock marks the window in which it falls. A window read
with the mark set neither qualifies, re-anchors nor opens a pair, so lock returns only
after two whole windows that follow the last wide pulse. The pulse widths that cover a
falling d2 edge are listed below at tt (div_prog latency 53.1 ps, PFD reset 46.8 ps),
against the widest pulses in steady lock through a -0.2 % step of the reference period
(logic bench on commit a814763, model at tt).

.. list-table::
   :header-rows: 1

   * - N
     - DN wider than
     - UP wider than
     - widest DN, UP in lock
   * - 8
     - 446.9 ps
     - 599.9 ps
     - 52.8, 79.1 ps
   * - 10
     - 346.9 ps
     - 499.9 ps
     - 53.3, 80.1 ps
   * - 12
     - 280.2 ps
     - 433.2 ps
     - 48.1, 82.9 ps
   * - 16
     - 196.9 ps
     - 349.9 ps
     - 54.0, 90.9 ps

Through such a relock lock falls 3.5 to 5.6 ns after the hit, and 1.3 ns after an early
reference edge that carries it. It returns from the stored codes 0.390 to 0.392 us
after phase jumps of 0.3 to 1 ns at N = 8 and +0.3 to +0.7 ns at N = 16, 0.522 us after
a -1 ns jump at N = 16, and 0.403 and 0.531 us after gaps of three periods. ck_out
follows ck_oe. With CONTROL bit 3 set (its reset value) ck_out stops low while lock is
low, 0.386 to 0.528 us in these cases, and restarts with lock. Its shortest high pulse
in the N = 8 jump cases is 47 % of the ring period. With bit 3 clear it runs on through
the relock at the ring's frequency.

The watchdog compares a Gray count of reference edges, carried to fb_clk by two flip-
flops. The Gray count leaves reset on rst_n itself, so the first reference edge after
reset already counts. While locked, fb_clk equals the reference, the stale limit is 5
unchanged compares, and lor rises on the eighth fb_clk edge after the last reference
edge. Unlocked, fb_clk can run many times faster than a slow reference (15 times at 30
MHz and N = 8 on the first search band), so the watchdog keeps the longest reference
period seen since lock, P fb_clk edges (at most 31), and the stale limit becomes 4 P
where that is more than 5. The factor of four covers the largest step of the ring's rate
in the sequence, from its idle setting to the first search band (3.2 times at tt). With
no reference P stays 0, so lor still rises on the eighth fb_clk edge after the ring
starts. While the bias settles the ring idles at band 0 and k = -16, its slowest setting
(1.13 GHz at tt), because the watchdog has learnt no period yet and the dividers run at
N = 8 until the cold start takes nsel. The first reference edge must then come within
about 42 ns of rst_n rising, and this sets the lowest reference at which lor stays low
at any phase, about 24 MHz at N = 8 and 16. Below it lor can rise once at start-up,
during bias settling, which does not act on it. Unlocked, lor rises at most 4 P + 4
fb_clk edges after the last reference edge. lor holds the pump and opens the loop.

The lowest reference is an estimate from the model's timing at tt. Runs of the
slow-reference case outside the bench, with the reference frequency and its phase
against rst_n as arguments, agree with it: lor stayed low at 4 phases each at 25 and
27 MHz and at 12 phases each at 23 and 24 MHz (N = 8) and at 9 phases at 24 MHz
(N = 16), and it rose once at 1 of 4 phases at 22 MHz (N = 8) and at 1 to 3 of 3 to 8
phases at 11 to 14 MHz (N = 16).

Standby lowers ck_oe at once, the ring stops three d2 edges later, and a flag set by the
pin carries a standby that came with the reference stopped. Relock from standby, or
after the reference returns, keeps band, trim and k and takes 10 cycles of wake, a
32-cycle count at the stored preset and its read, a 2-cycle secant step on k from the
stored reciprocal, the 4-cycle release and two windows. A step past k = +-16 moves to
the neighbour band once and counts again.

Reset sets a second stop in the ring's own domain, which holds the ring while go is low
and is lifted on the first d2 edge with go high. A power-up straight into standby
therefore leaves the ring, the dividers, pre_en and tune_en defined and off until
standby falls, and the reset test runs that power-up beside the plain one.

A recalibrate or a change of nsel clears lock on the reference cycle where it is seen,
and the cold calibration starts on the next cycle. ck_oe has then fallen 4 ns before the
band moves, and out_buf closes on the next two falling ring edges, so with the hold bit
set ck_out stays closed until lock returns. A recalibrate written during standby or
bias settling is kept and taken when that ends. After standby it replaces the relock by
a cold calibration. During bias settling it is merged with the cold start that ends it.

Reset asserted while the ring runs stops the ring and clears out_buf's enable at once,
so the ck_out pulse in flight is cut short and a runt can leave ck_out. The controller
does not avoid this, because reset must define the stop and every other flip-flop with
no clock running, and a stop that let the ring run on for out_buf's two falling edges
would have to wait for ring edges. To stop ck_out cleanly, lower oe (or raise standby)
at least two ring periods before rst_n falls.

The real-number core under model/ closes the loop for the logic bench and the model
bench (section 10): the ring from a band table and its tuning through the measured points
of each band (vco.sv), the dividers with their clear states and latencies, the PFD with its
reset pulse, the pump as trim times its step with each side cut off where it runs out of
headroom, vc_ref's levels, and the filter with R1 by rsel, C1 and C2, solved exactly
between events, every value taken at the core's temperature input. The logic bench runs it
at 25 C on tests/cases/logic_table_tt.txt, typed from an earlier `make model-table` at tt
(schematic, 1026 s of CPU) and the recorded runs that its header names, with the pump's
headroom at the ends of the cp bench's sweep (0.20 and 0.50 V) and the plan's R1, C1 and
C2. The simulator is Icarus Verilog,
because the same four-state simulator runs the reset test, where an unknown must stay
unknown, and its event timing takes the core's real-valued delays directly.

The logic bench (python3 benches/logic.py, run as `signoff sim signoff/wimtoc.toml
logic` on commit a814763, two Icarus workers, 90.6 s of CPU) simulates the RTL
around the real-number core on the typed tt table, so its figures are model figures at
tt. Every case also runs standing checks: lock never standing at a window read while the
ring's VCO/2 count accumulated since the release differs by a whole count or more from
the windows since the release times 16 N, nor while its count over the last 32
reference cycles differs from 16 N by a whole count, lock only after two whole windows
from the last release, cp_en high whenever lock is high and lor low, the codes
unchanged across standby, the applied trim never above the clamp, and a single-pole
bandwidth of at most fref/10 for the applied trim. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Figures (model, tt)
   * - cold start at N = 8, 10, 12, 16
     - pass
     - lock 2.164 us after rst_n; bands 2, 3, 5, 10; trims 18, 19, 21, 27; k -5, 6, 4,
       -5; bandwidth 8.6, 7.7, 7.0, 6.2 MHz (single-pole estimate)
   * - reference outside every band, target just below band 0 and just above band 15
     - pass
     - calibration failure flagged, lock never set, vctrl inside 0.15 to 0.55 V
   * - reference lost while locked and returning
     - pass
     - lor on the eighth fb_clk edge, lock low, relock 0.496 us after return
   * - reset released with no reference
     - pass
     - lor 49 ns after the first fb_clk edge (eight edges), d2 and fb_clk running
   * - standby with the reference stopped on the same edge
     - pass
     - lor never rises (the ring stops), codes kept, relock 0.496 us after wake
   * - standby and wake while locked at N = 8 and 16, and with a lock window open
     - pass
     - relock 0.496 us after wake
   * - band override 1 % and 3 % short of the target at N = 16
     - pass
     - calibration failure, lock never set
   * - ring 1.0 % and 1.5 % low at N = 8, from the start and from the release
     - pass
     - lock never set
   * - ring 0.1, 0.2 and 0.4 % low from the release at N = 16 (ring_slip_0p1_n16,
       ring_slip_0p2_n16, ring_slip_0p4_n16)
     - pass
     - lock never set; first whole count of slip 0.216, 0.108 and 0.056 us after the
       release, tracking left 492, 487 and 500 cycles later, calibration failure
       2.188, 2.060 and 2.060 us after the release
   * - ring 0.4 % low from the release at N = 8 (ring_slip_0p4_n8)
     - pass
     - lock never set; slip 0.184 us, tracking left 500 cycles later, calibration
       failure 2.188 us after the release
   * - ring 0.1 % and 0.2 % low from the release at N = 8 (ring_slip_0p1_n8,
       ring_slip_0p2_n8)
     - miss
     - lock rose once, on the two windows after the release; the phase check clears it
       22 and 10 ns before the first whole count of slip and it never rises again;
       tracking left 501 and 488 cycles after the slip, calibration failure 4.180 and
       3.796 us after the release
   * - reference stopped for three periods while locked at N = 8 and 16 (ref_gap_3_n8,
       ref_gap_3_n16)
     - pass
     - lock falls 4.1 and 3.5 ns after the gap starts, relock from the stored codes
       0.403 and 0.531 us after it, no new calibration
   * - reference phase jumps of +1 ns at N = 8 and -1 ns at N = 16 while locked
       (ref_jump_late_n8, ref_jump_early_n16)
     - pass
     - lock falls 4.1 and 3.5 ns after the jump, relock 0.392 and 0.522 us after it,
       no new calibration
   * - reference phase jump of -0.4 ns at N = 8, and reference frequency steps of
       +0.2 % at N = 8 and -0.2 % at N = 16 from a source that keeps its phase
       (ref_jump_small_n8, ref_step_up_n8, ref_step_down_n16)
     - pass
     - lock kept throughout, no count wrong
   * - reference phase jumps of +0.3 and +0.7 ns at N = 16 and of +0.8 and -0.8 ns at
       N = 8 (ref_jump_small_n16, ref_jump_mid_late_n16, ref_jump_mid_late_n8,
       ref_jump_mid_early_n8)
     - pass
     - lock falls 4.2, 3.5, 5.6 and 4.4 ns after the jump and returns from the stored
       codes 0.391, 0.392, 0.392 and 0.390 us after it, with no new calibration; ck_out
       is stopped for 0.386 to 0.389 us with no runt
   * - reference phase jump of -0.6 ns at N = 16 (ref_jump_mid_early_n16)
     - miss
     - the 32-cycle count reads 254.80 at the early reference edge itself, which
       carries the jump, so lock is high there; the phase check clears it 1.3 ns later,
       every later count is within a count of 256, and the loop relocks from the
       stored codes 0.390 us after the hit
   * - reference phase jump of -0.15 ns at N = 16, inside the d2 cell
       (ref_jump_inside_n16)
     - pass
     - lock kept
   * - steady lock at N = 8, 10, 12 and 16 for 2 us, through a -0.2 % step of the
       reference period and 2 us more (steady_lock_n8 to steady_lock_n16)
     - pass
     - lock kept, phase check never raised
   * - watchdog clock 10 ps late at N = 8 and 16 (watchdog_skew_n8, watchdog_skew_n16)
     - pass
     - lock 2.164 us after rst_n, pump hold never raised
   * - reference at 30, 60 and 125 MHz at N = 8, and at 30 and 60 MHz at N = 16
       (ref_30mhz_n8, ref_60mhz_n8, ref_125mhz_n8, ref_30mhz_n16, ref_60mhz_n16)
     - pass
     - calibration failure 14.547, 7.280 and 3.492 us after rst_n at N = 8, 14.547
       and 7.280 us at N = 16; lock and lor never rise; at most 16, 8 and 4 fb_clk
       edges in a reference period at N = 8, and 8 and 4 at N = 16
   * - reference at 125 MHz at N = 16 (ref_125mhz_n16)
     - miss
     - calibration succeeds on band 2 (trim 9, k -5) and the loop locks at 2.0 GHz,
       which is right: the target lies inside band 2, and the reference is the
       controller's only time base, so no design can tell it from 250 MHz at N = 8;
       lor never rises
   * - reference at 30 MHz, N = 8, stopped after the calibration failure
       (ref_30mhz_lost)
     - pass
     - lor 62 fb_clk edges (334 ns) after the edge due, against 4 P + 4 = 68 (P = 16)
   * - doubled trim target, trim override of 63
     - pass
     - applied trim 27 against a clamp of 27.0, bandwidth 12.9 MHz
   * - nsel changed while locked
     - pass
     - lock low within 3 cycles, relock at N = 16 2.074 us later
   * - recalibrate written while locked with the hold bit set (recalibrate_locked)
     - pass
     - hold bit kept, ck_oe low 4.0 ns before the band moves, no ck_out edge until
       lock returns 2.068 us after the write
   * - recalibrate written during standby (recalibrate_in_standby)
     - pass
     - cold calibration at wake (band search run), lock 2.088 us after wake
   * - reset while locked (reset_while_locked)
     - pass
     - bare reset cuts a 125 ps runt of a 500 ps period; with oe lowered two ring
       periods first the shortest ck_out pulse is 250 ps
   * - reset and standby during calibration
     - pass
     - lock 2.164 and 2.084 us after the restart
   * - ripple counter read across the 127 to 128 and 255 to 256 carries
     - pass
     - 48 reads at each, at many reference phases, no mismatch
   * - Icarus reset test, powered up with standby low and with standby held high (row
       reset_unknowns)
     - pass
     - 0 unknown output bits on each power-up

The cold start at N = 16 reads C_high - C_low = 53. The case figures above are from
`signoff sim signoff/wimtoc.toml logic` on the pump LSB of I_u/8 and the default target
of 1438, with the typed table's pump step raised to I_u/8 to match; the trims are
two thirds of those on the former LSB and the pump currents the same within a code.

Of the 61 cases 57 pass (the logic bench on the controller with the re-anchor, the pump
hold's lift and the phase check, RTL around the real-number core at tt, in the
clean-clone CI run A of commit ec24dbf, section 8, as on commit a814763), against the row logic_cases
(at least 8). The four misses are listed above with their reasons and stay in the bench. The planted fault
logic_hold_bit_reset leaves the CONTROL register's hold bit without its reset. With it
the reset test counts 4527 unknown bits (3019 and 1508 on the two power-ups) and no case
passes, so it fails the row reset_unknowns. On the earlier bench of 26 cases, a variant
that qualifies lock on one window instead of two was also applied by hand: 15 of the
26 cases failed on the standing check of two windows, and the 11 that never lock passed,
which the row logic_cases (at least 8) does not catch, so it is not the planted fault.

The loop bench takes its band, trim and k from this RTL. After the Python search on the
transistor counts, it runs the sequencer alone in Icarus (benches/logic/arith_tb.sv) on
the same counts and stops if the two disagree. `signoff sim signoff/wimtoc.toml
release_n8 --corner tt` gave band 2, trim 27 and k = -5 from it on the former pump LSB
of I_u/12 (trim 18 on the present one, loop bench at tt).
tests/test_controller.py compares the two on 300 random band tables and on known
answers, and checks the RTL alone on overflowed counts and on a fine gain of one count.
The Python search fails a band only where C_high <= C_low, so the two would differ on a
difference of exactly 1, which no case reaches with a real tuning curve (53 to 80 counts
in the cold cases at tt).


9.1 Layout
----------

flow/run.sh takes the controller from rtl/ to GDS with the kit's ORFS flow
(flow/config.mk, constraints in flow/wimtoc_ctrl.sdc), in a work folder outside the
flow's own tree. Synthesis maps to the slow library. Placement, clock-tree synthesis,
routing and every repair then see the slow and fast corners of the kit's Liberty, with
hold repaired to 10 ps and setup to 10 ps of margin. Synthesis and the repair choose
from the kit's lvt and slvt cells: in the routed netlist of the clean-clone CI run of
commit a4dcd89, 414 cells are slvt and 3257 lvt, apart from tap and filler cells. The
slvt cells leak more, and their share is in the flow's power figure below. The seed is fixed (OR_SEED = 7), and the
flow runs on two cores unless NUM_CORES says otherwise. The flow bench (`make flow`)
runs the script and reads its final reports. Its figures are given below, from
`signoff sim signoff/wimtoc.toml flow` and, the same to the last printed digit, from the
clean-clone CI run of commit a4dcd89 (647 s of wall time and 946 s of CPU on two cores).

The constraints are in ps. The clocks are given below.

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Basis
   * - ref_clk
     - 4000 ps
     - 250 MHz reference
   * - fb_clk
     - 1328 ps
     - band search, 6.02 GHz ring over N = 8
   * - d2
     - 332 ps
     - the same ring over 2 (3.01 GHz)

fb_clk is asynchronous to ref_clk and d2. Every signal between them passes a
two-flip-flop synchroniser, a Gray count or a reset synchroniser. Paths from d2 to
ref_clk are false, because counts are read only after their window has shut and a phase
hit clears lock through a reset synchroniser. From ref_clk to d2 the counter clears and
the ring's go are false, because a clear is raised only while the gate is shut and go
stops the ring asynchronously. The asynchronous pins (rst_n, standby, oe, nsel, up, dn)
are false paths. The register port has 800 ps of input and output delay on ref_clk.

The window request is the one timed crossing. At lock the divider edge meets the
reference edge, and the falling d2 edge that samples a window boundary comes half a d2
period after the rising d2 edge behind the divider edge. At N = 16 (ring 4.0 GHz) with
div_prog's slow latency of 73 ps that falling edge is 177 ps after ref_clk, which is the
window path's maximum delay, and the falling edge before it, 323 ps ahead of ref_clk,
sets its minimum. Both are measured from the clock pins, so the two clock trees count.
A 5 % derate (set_timing_derate, early and late) applies to every cell and net. The
bench reads it back from the timing: the arrival of the slow corner's worst setup path
from ref_clk, and that of the fast corner's worst hold path, rise by 5.000 % and fall by
5.000 % against the same paths without derating.

The routed block's figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack
     - 15.9 ps
     - 88.2 ps
   * - worst hold slack
     - 27.7 ps
     - 13.6 ps
   * - window path setup slack
     - 24.4 ps
     - 95.3 ps
   * - power (ORFS's activity defaults)
     - 0.767 mW
     - 1.061 mW
   * - cell area, utilisation
     - 446 um^2, 43.0 %
     -
   * - standard cells (ORFS count)
     - 3969
     -
   * - violations after detailed routing
     - 0
     -

The worst setup path at both corners is the d2 counter's gate, from
counters.window[1] on the falling d2 edge to the first stage of counter A on the rising
one, half a d2 period. With rvt cells it missed by 75 ps at the slow corner and with
lvt alone by 14 ps, before routing. The worst hold path is the standby flag's
synchroniser (flag_sync). The window path's slack at the slow corner, 24 ps, is well
under the some 100 ps estimated from div_prog's latency and the logic's clock-to-out
and setup alone, because the ref_clk tree takes some 104 ps to the launching
flip-flop against some 62 ps of the d2 tree to the window flip-flops. Two runs of
the flow took 594 and 680 s of wall time and 957 and 1103 s of CPU on two cores, with
the same figures.
The routed block is shown below (M2 and above, `make flow-picture` after `make flow`).

.. image:: flow_routed.png
   :width: 320

The planted fault flow_lvt_only leaves the flow's cell list at lvt alone. With no slvt
cell to swap onto the d2 counters' gate path, that path misses setup by 11.3 ps at the
slow corner (setup_slack -0.0112 ns, `signoff sim` on a patched copy and the fault's run
in the clean-clone CI run of commit a4dcd89), so the fault fails
the row setup_slack. Hold, the derate and the routing were met in that run.

10 Real-number model
====================

The model is the controller's RTL closed around the real-number blocks under model/,
simulated in Icarus Verilog. Every block value is taken from a table of block runs at
the corner and interpolated linearly in temperature between 0, 25 and 100 C, so a
testbench can calibrate at one end and wake at the other by changing the core's
temperature input during standby. The model bench (benches/model.py) makes the block runs
itself, through the corner's models and the leaf netlists, then runs the model's cases
on the table it has written. Every figure of this section is a model figure from the
block runs of the schematic netlists.

The blocks follow the equations below. T is the temperature, k the preset step and s a
factor on the ring that only the band-move case sets.

.. list-table::
   :header-rows: 1

   * - Block
     - Equation
     - Block run at the corner
   * - ring
     - f = s f_B(vctrl, T), piecewise linear through the band's measured points and held
       beyond the outermost one; a band with f at V_c alone runs flat, and released there
       it raises a model assertion
     - ring with bias_tc, band_dac, vco_gm, div2_tspc and out_buf, vctrl from a source:
       every band at V_c, and v_low and v_high on the bands that search and relock use
   * - pump
     - I = trim I_step(T) ((1 + m/2) UP [vctrl < V_max] - (1 - m/2) DN [vctrl > V_min])
     - cp with bias_tc at codes 15 and 53 (I_step the slope, m the mean of UP less DN
       with both on, over their mean), and a vctrl sweep at code 26 for the headroom
       ends, where UP or DN falls to 90 %
   * - filter
     - exact step of R1(rsel, T) in series with C1, C2 across, between events
     - lpf admittance at 1 kHz, 10 MHz and 100 GHz at V_c, switches and wire loads in
   * - preset
     - V_c(T) + k step(T), step = (v_high - v_low)/32, settling with tau_p
     - vc_ref operating points at k = -16, 0, +16; tau_p from a k = 0 to -16 step
   * - release
     - ring restart latency, div2 and div_prog latencies, PFD reset pulse, ref_buf delay
     - ring restart with the DAC and transconductor on, on each N's band at 0, 25 and
       100 C (the model takes the nearest band's, linear in temperature); the ring with
       the whole div_prog at N = 8 for div_prog's latency; ref_buf and pfd driven from
       one pad
   * - loop
     - G(s) = I_cp K_vco Z(s) exp(-s T_ref/2) / (N s), Z(s) = (1 + s R1 C1) / (s (C1 + C2)
       (1 + s R1 C1 C2 / (C1 + C2))); bandwidth where |G/(1+G)| falls to 1/sqrt(2),
       peaking its largest gain
     - K_vco the slope of the model ring at the locked vctrl, I_cp the applied trim times
       I_step, both at the temperature of the lock (model/loop_response.py)

The main parameters at each corner and temperature are listed below, from the model
bench's tables in the clean-clone CI run of commit ccf0de4 (section 8, schematic), on the
pump LSB of I_u/8. The pump's mismatch m lies within 0.002 to 0.006 % everywhere.

.. list-table::
   :header-rows: 1

   * - Corner, T
     - V_c
     - Preset step
     - Pump step
     - Headroom
     - R1 at rsel 0 and 3
     - C1, C2
   * - tt, 0 / 25 / 100 C
     - 0.3549 / 0.3514 / 0.3394 V
     - 3.721 / 3.868 / 4.285 mV
     - 865.3 / 880.7 / 924.3 nA
     - 0.095 to 0.661 V at 0 C, 0.117 to 0.651 V at 100 C
     - 5.12 and 7.20 kohm at 0 C, 5.63 and 7.94 kohm at 100 C
     - 20.01 pF, 0.400 pF
   * - ss, 0 / 25 / 100 C
     - 0.3578 / 0.3538 / 0.3395 V
     - 3.506 / 3.635 / 3.992 mV
     - 701.4 / 712.3 / 741.9 nA
     - 0.094 to 0.625 V at 0 C, 0.116 to 0.615 V at 100 C
     - 5.93 and 8.29 kohm at 0 C, 6.51 and 9.14 kohm at 100 C
     - 22.01 pF, 0.440 pF
   * - ff, 0 / 25 / 100 C
     - 0.3550 / 0.3521 / 0.3423 V
     - 3.945 / 4.107 / 4.563 mV
     - 1089.3 / 1110.2 / 1167.9 nA
     - 0.096 to 0.695 V at 0 C, 0.118 to 0.686 V at 100 C
     - 4.33 and 6.12 kohm at 0 C, 4.77 and 6.75 kohm at 100 C
     - 18.01 pF, 0.360 pF

The restart latency at 25 C on the N = 8 band was 273, 291 and 303 ps at tt, ss and ff
in that run, which took it on that band alone; the PFD reset pulse
46.5, 60.2 and 37.0 ps, and the preset's time constant 1.44, 2.02 and 1.00 ns. The pump
step rises 6.8 %, 5.8 % and 7.2 % from 0 to 100 C at tt, ss and ff, as bias_tc's I_u
does by design, so a trim stored at one end gives another pump current at the other.

The bench runs 18 cases at each corner: cold start at each N at 25 C, a temperature swing
at each N calibrated at 0 C and woken at 100 C (swing_up) and the reverse (swing_down),
the same swings at N = 8 and 16 with standby entered while a lock window is open so that
the first window straddles the release, a band move at wake at N = 8 with the ring held
slow enough that no preset on the stored band reaches the target, and a reference outside
every band. The logic bench's standing checks run in every case and count as model
assertions. A nineteenth case, trim_override_63,
overrides the trim with 63 while locked at N = 8, where the clamp binds, and the
standing check holds the clamped loop's third-order bandwidth (model/loop_response.sv)
to fref/10.

The model bench's table holds the ring's restart latency from a run on each N's band,
the search's choice, at 0, 25 and 100 C (the model takes the nearest band's at each
table temperature, linear in temperature between them), div_prog's latency from a run
of the ring on the N = 16 band with the whole div_prog at N = 8, and the window bits'
clock-to-out with the d2 flip-flop's setup and hold from the kit's Liberty at the corner
(the SEQ LVT libraries at 0.70 V and 25 C, 0.63 V and 100 C, and 0.77 V and 0 C for tt,
ss and ff, so the ss figures err long). The testbench takes the counters' first sample
with that timing and measures every boundary of a lock window against the setup before
the falling d2 edge that takes it and the hold after the one before. The least of these
over the cases is the row window_margin of the project's own (at least 0 ps). The table
below gives these figures from the clean-clone CI runs A and B of commit ec24dbf (section
8; neither finished, and the model bench gave the same figures in both; schematic, model
from the bench's own block runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - restart at 25 C on the N = 8, 10, 12, 16 bands
     - 270.9, 239.6, 197.8, 144.8 ps (bands 2, 3, 5, 10)
     - 288.8, 232.1, 197.8, 151.7 ps (bands 2, 4, 6, 11)
     - 301.1, 228.2, 187.4, 142.8 ps (bands 1, 3, 5, 9)
   * - div_prog latency (N = 16 band)
     - 53.14 ps
     - 70.04 ps
     - 41.77 ps
   * - window bits' clock-to-out, setup, hold (Liberty)
     - 47.6, 6.3, 17.2 ps
     - 66.1, 9.7, 22.2 ps
     - 35.7, 4.5, 15.3 ps
   * - least window margin
     - 106.0 ps
     - 93.6 ps
     - 123.3 ps

Every least margin falls at N = 16, where half a d2 period is 250 ps, so the window
enable stays on the falling d2 edge. Against the release benches, whose transistor core
restarts on its own calibrated band (section 5), the model's restart at 25 C is listed
below by N, each as band and latency. The release benches carry the whole div_prog and
out_buf on the ring and release from their own preset, while the model's runs hold vctrl
at V_c, stop the ring for 2 ns and load d2 with div_prog's clock pins alone; the restart
grows by a few picoseconds with a longer stop (failure note "Model: restart latency from
one band, div_prog's latency typed from tt", section 5).

.. list-table::
   :header-rows: 1

   * - N
     - release bench, tt / ss / ff
     - model at 25 C, tt / ss / ff
   * - 8
     - 2, 287 ps / 2, 281 ps / 2, 284 ps
     - 2, 270.9 ps / 2, 288.8 ps / 1, 301.1 ps
   * - 10
     - 3, 232 ps / 4, 227 ps / 3, 229 ps
     - 3, 239.6 ps / 4, 232.1 ps / 3, 228.2 ps
   * - 12
     - 5, 195 ps / 6, 190 ps / 5, 193 ps
     - 5, 197.8 ps / 6, 197.8 ps / 5, 187.4 ps
   * - 16
     - 10, 147 ps / 12, 143 ps / 9, 146 ps
     - 10, 144.8 ps / 11, 151.7 ps / 9, 142.8 ps

The rows of the 19 cases are listed below, from the clean-clone CI runs A and B of commit
ec24dbf (section 8), which gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - cold_start
     - at most 2.5 us
     - 2.164 us
     - 2.164 us
     - 2.164 us
   * - relock
     - at most 0.6 us
     - 0.496 us
     - 0.496 us
     - 0.496 us
   * - relock_stretch (stretch)
     - at most 0.3 us
     - 0.496 us, missed
     - 0.496 us, missed
     - 0.496 us, missed
   * - bandwidth (value nearest a limit)
     - 6 to 15 MHz
     - 7.14 MHz (N = 16, 100 C)
     - 7.32 MHz (N = 16, 100 C)
     - 7.56 MHz (N = 16, 100 C)
   * - peaking
     - at most 2 dB
     - 1.40 dB
     - 1.09 dB
     - 1.61 dB
   * - calibration_failure
     - flagged
     - flagged
     - flagged
     - flagged
   * - invariants
     - no assertion failure
     - 0
     - 0
     - 0
   * - window_margin (own row)
     - at least 0 ps
     - 106.0 ps (swing_up_n16)
     - 93.6 ps (swing_up_n16)
     - 123.3 ps (cold_n16)

Every relock across the swing stays on the stored band. The preset step after the wake
count lies within -14 to +11 (ss), -10 to +10 (ff) and -8 to +6 (tt), inside the preset's
range of -16 to +16, so no band move is needed, although the search still takes the
band nearest the target at V_c and keeps no margin from the band's ends. The band move,
the fallback, relocks in 0.660 us at every corner, over the 0.6 us limit. After the move
the trim stored for the old band stays, and the bandwidth falls from 11.63 to 9.10 MHz
at tt. That case also gives the largest peaking at every corner (1.40, 1.09 and
1.61 dB); without it the largest is 1.22, 1.02 and 1.49 dB. The largest bandwidth is
11.95, 12.03 and 13.39 MHz at tt, ss and ff (N = 8).

The trim code is printed beside each bandwidth. On the former pump LSB of I_u/12 and
T = 2157, at ss, N = 16, calibrated at 100 C, the search picked band 12, whose 64-cycle
count difference is 35, so the trim code was 62 of 63 (the design review's C9), and
band 15 gives 28 there, which would have saturated the trim. The least difference on a
band that the search picks was 49 (tt), 35 (ss) and 63 (ff), and band 15 gives 36, 28
and 44. The LSB is now I_u/8 (cp's diode stack of 16 fins) and T = 1438, the same loop
gain on every difference, so a difference of 28 takes code 51 and the trim saturates
only below 23. On the new LSB the cases use codes 18 to 29 at tt, 20 to 42 at ss and 16
to 22 at ff, and the ss case above takes code 42 (clean-clone CI runs A and B of commit ec24dbf). On the former LSB the bandwidth nearest
a limit was 7.18, 7.13 and 13.40 MHz and the peaking 1.40, 1.10 and 1.61 dB, with the
same lock times.

The planted fault pump_trim_mirror_ratio (tests/faults/pump_trim_mirror_ratio.patch)
gives cp's diode stack 8 fins in place of 16, so every trim leg mirrors I_u/4 and the
pump current doubles at every code while the calibration, which reads counts alone,
keeps its codes. With it planted, the model bench at tt (`signoff sim`, schematic) gave
a bandwidth of 28.0 MHz as the value beyond a limit (cold start at N = 8 26.8 MHz
against 11.5 MHz without the fault, at N = 16 17.6 MHz against 7.9 MHz) and a peaking of
0.87 dB, with the lock times unchanged, so it fails the row bandwidth. The fault now
reruns only the model bench's short form (model_pump, `benches/model.py --short`): cold
start at N = 8 and 16 at 25 C from the block runs of 25 C alone, judged by the row
pump_bandwidth of the project's own (6 to 15 MHz at tt). At tt (`signoff sim
signoff/wimtoc.toml model_pump --corner tt`, schematic, model from the block runs) it
gave 7.96 MHz, and 27.21 MHz with the fault planted in a copy, for 594 s of CPU each,
against the whole model bench at three corners before; the full model bench and its rows
are unchanged. In the clean-clone CI run of commit 0167491 model_pump gave 7.98 MHz at tt
and the fault's run 27.21 MHz.

The loop bench runs the model on its own phase step (row model_match). It writes a
table of one temperature, the corner's, from its own runs: the calibration's preset
levels and the calibrated band at them, the restart latency of the release with the pump
off, the divider latencies, and short runs of the pump at the calibrated trim with vctrl
at the preset level (its step, its headroom, and UP and DN both on for the mismatch m),
the filter's admittance, ref_buf and the PFD from one pad, and the preset's step. The
phase-step testbench (benches/logic/phase_step_tb.sv) holds the model core at the
calibrated codes and releases it as the bench releases the transistors: E0 restarts the
ring and runs the dividers, and the falling reference edge after it lifts the preset and
turns on the PFD and the pump. The model's ring is scaled to the transistor ring's
frequency at release, and its reference step is set so that its first pair F1 - E1
equals that of the run it is compared with, from an open model run at the bench's
100 ps step. loop.model_error_pct is the largest difference between the two phase errors
at the same reference edges after release, in % of the run's largest phase error. In CI
the run compared is the two-run form's settling run, whose oscillator and dividers are
behavioural and every other block is on transistors; `make model-match` compares the
model with the whole transistor loop at tt (below).

The loop bench also runs the model on the two-run form's transistor run (the held form
of the phase-step testbench): the model starts on the same settled plates with the preset
off, its ring on 6.5 ns before release and scaled to the transistor ring's frequency
there, its dividers from release, and its first reference edge moved until its first
phase error is the run's; the two are compared edge by edge over the run's eleven
reference edges. loop.model_error_pct is the larger of the two comparisons, and both are
printed (model_settle_error_pct, model_held_error_pct). On the recorded transistor runs
of the CI run of commit 4d26e6c, with the model from that run's own tables, the held
comparison gave 5.45, 3.93 and 7.54 % at tt, ss and ff (largest difference at the
seventh, sixth and seventh edge, 2.0, 1.4 and 3.0 ps), so the row's figure would be
11.68, 3.93 and 7.54 %. The bench itself has run both comparisons end to end in
`make wire-load` at twice the wire load on commit 0167491: 10.61, 10.87 and 3.33 % on
the transistor runs and 13.17, 6.13 and 6.08 % on the settling runs at tt, ss and ff,
locked at each (section 11). In the clean-clone CI run of commit
dbc4eb5 (section 8), the first to reach them at every corner, the settling run gave
15.95, 4.57 and 7.52 % and the transistor run 4.91, 5.34 and 7.38 % at tt, ss and ff,
so the row stood at 15.95, 5.34 and 7.52 %, against 20 %. The settling run's comparison
at tt grew from 11.68 %; between the two runs the model took the restart on each N's
band, div_prog's latency at the corner and the window timing (commit ec24dbf), and the
loop's decks moved to KLU with the 10 Gohm shunt that its operating point needed, which
moved the settling run's first three errors by 1.0 to 3.2 ps and its entry into
+-50 ps from 38.2 to 30.2 ns at tt. Since commit bb14b21 the loop's decks on KLU start
from a 1 Tohm shunt. On it the tt settling deck of that CI run gave the figures of
Sparse without a shunt within 0.05 ps (first three errors) and 0.02 ps (end error), and
the loop bench at tt (`signoff sim`, commit bb14b21, schematic) locked with the row at
11.77 % (settling run 11.77 %, transistor run 5.40 %), its settling run inside +-50 ps
42.2 ns after release and its transistor run's largest error +36.9 ps with a net charge
of +2.47 fC, the figures of the CI run of commit cd1d32a. So the shunt, and not the
model's changes, had grown the tt figure. In the clean-clone CI run of commit 0167491,
on the 1 Tohm shunt, the loop bench locked at every corner and the settling runs gave
11.77, 2.61 and 5.55 % and the transistor runs 5.40, 3.80 and 2.83 % at tt, ss and ff,
so the row stands at 11.77, 3.80 and 5.55 %, against 20 % (schematic runs against the
model from the bench's own block runs).

`make model-match` has no figure yet. Its first run, started beside the CI run of commit
ccf0de4 and starved by it for an hour, stopped at the bench's time-out of 180 minutes
after 2 h 16 min of CPU in the 300 ns transistor run. Its second run, on commit 44eb426
beside at most four other simulations on the eight cores, was stopped by hand after 2 h
49 min, 11 minutes before the time-out, so that CI could run alone after it. The
calibration and divider latency runs had finished, and the 300 ns transistor run had
taken 2 h 40 min of CPU without ending. At the 9.3 s of CPU per simulated ns of the ten
locked cycles it would have needed some 47 minutes, so the released loop costs over
three times more per ns while it acquires, and the target needs a time-out of some five
hours or a shorter run.

The figures below are from the clean-clone CI run of commit ccf0de4 (schematic, model
from the bench's own block runs). Before the pump LSB change, the same comparison on the
settling runs of the CI run of commit 6bc6547 gave 11.75, 1.92 and 7.40 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - loop.model_error_pct (at most 20 %)
     - 11.74 %
     - 2.07 %
     - 9.34 %
   * - first pair of the run, model's reference step
     - -194.2 ps, 47.0 ps
     - -157.7 ps, 27.4 ps
     - -237.6 ps, 58.3 ps
   * - edge of the largest difference after E1
     - 4
     - 2
     - 4
   * - mean error of the last 16 cycles, run / model
     - -5.14 / -2.84 ps
     - -17.97 / -16.71 ps
     - -2.55 / -1.73 ps
   * - pump mismatch m, its static offset
     - 0.011 %, -0.005 ps
     - 0.012 %, -0.008 ps
     - 0.011 %, -0.004 ps

The model settles as slowly as the run at ss, so the error that the settling run still
carries at 250 ns is the loop's and not a fault of either. The largest difference falls
in the first cycles. On the first DN pulse at tt vctrl falls 9.2 mV in the run and
7.4 mV in the model. A trial deck of cp with bias_tc at trim 27, vctrl held at the
preset level (signoff sim at tt, schematic), gave 4.61 fC for a lone DN pulse of 194 ps,
against 3.10 fC of its current times its width, the same 4.62 fC with the PFD's 47 ps
UP overlap at its end, and 0.012 fC for a matched pair of 47 ps pulses. The excess comes
with a pulse that starts alone, so the transistor loop corrects harder than the model
while the pulses are unequal. The model's pump carries no such charge. The comparison
costs 42 s of CPU of block runs at tt and under a second of Icarus.

In run A of the clean-clone CI of commit ec24dbf (section 8) the bench took 1759, 1941
and 1843 s of CPU at tt, ss and ff, three simulations at a time beside the rest of CI:
618 to 630 s in the first sweep, 321 to 374 s in the curves and 766 to 981 s in the
timing runs, against 1005 to 1066 s a corner in that of commit 4d26e6c. In run B, on a
machine state 1.6 to 1.8 times slower, it took 2964, 3195 and 3180 s (first sweep 1153
to 1215 s, curves 555 to 606 s, timing runs 1113 to 1414 s), the same shares. That is over the aim of 15 minutes a
corner, and it stays on signoff/pending (model-cpu). The twelve restart runs, one on
each N's band at each temperature, take most of the timing runs, and an operating point that source stepping
misses costs a second attempt on eight of them at ss (0 and 25 C) and four at ff (0 C).
The table's sweeps wait 1.0 ns after each band step instead of the 2.5 ns that the other
oscillator benches keep: one temperature's first sweep at tt took 163 s of CPU against
229 s (the two run side by side), and every frequency of the table moved by at most
0.012 % at tt and 0.010 % at ss. The restart runs that give no div2 latency stop the
ring after 1.5 ns instead of 2.5 ns, for a restart within 0.06 ps. The pump fault no
longer reruns the whole bench at three corners (some 65 CPU-minutes in the CI run of
commit ccf0de4) but the short form at tt.

11 Margins at twice the wire load
=================================

Nothing analog is drawn on ASAP7, and an extracted ring can run well below its bare
schematic, so twice the estimated wire load of every net (0.30 fF against the corners'
0.15 fF) stands in for layout. `make -j 4 wire-load` runs every bench of a row at
`--at cwire=0.30e-15`, at each row's corners and points, from signoff/wire_load.toml
(the sign-off configuration with its time-outs tripled, since the runs share the
machine): the loop bench on three cores at normal priority and the other benches beside
it at nice 10, the bands, model, release and drift groups one after another and the
jitter and div_top benches beside them. The model bench takes every block run at the
same load, so the model's oscillator, pump and latencies are those of the loaded cells,
and the loop's band and trim come from the calibration counts at that load, as the
chip's would. The logic bench simulates the RTL around a real-number core with a typed
table, which no wire load bears on, and is not run again.

The table below is generated by doc/margins.py from two runs of commit 0167491
(schematic; model figures are the model's from block runs at the stated load): the
clean-clone CI run (section 8) at the corners' 0.15 fF, and `make -j 4 wire-load` at
0.30 fF. In that run the drift group came first in the chain and the model and bands
groups ran beside it rather than after it, with the same commands, so that the run
could end in the time at hand; the benches shared the eight cores at nice 10 beside the
loop bench. Where a row has several points at a corner, its least margin at 0.30 fF
stands, the 0.15 fF figure is taken at the same point, and the points are named. Only
the logic rows read "not run" at 0.30 fF, for the reason above.

Every row run at 0.30 fF is met. The loop bench locked at tt, ss and ff on the same bands
and trims as at 0.15 fF (bands 2, 2 and 1, trims 18, 21 and 16), its settling runs inside
+-50 ps 34.2, 22.2 and 34.2 ns after release, its transistor runs' largest errors +36.1,
+37.8 and +39.2 ps with net charges +2.60, +3.10 and +2.58 fC, of the sign that removes
the displacement. model_match rose to 13.17, 10.87 and 6.08 % (11.77, 3.80 and 5.55 % at
0.15 fF), still inside 20 %. The largest move is at ss on the transistor run: there the
model's phase error falls more slowly than the transistor loop's from the second edge
on, at most 4.1 ps behind (eighth edge after the start) of a 37.8 ps displacement, where
at 0.15 fF it was at most 1.4 ps behind; why the model's loop is slower at that load has not been analysed. The
drift rows gave 1.58, 1.95 and 2.61 % at tt, ss and ff (1.67, 1.90 and 2.70 %), and the
stretch rows at resistor TCs of 0 and 2000 ppm/C 13.5 and 8.01 % at their worst, as
missed as at 0.15 fF. The model bench, on block runs at 0.30 fF, met every row at every
corner: bandwidth 7.108 to 7.551 MHz (7.143 to 7.565 MHz), peaking at most 1.614 dB,
cold start 2.164 us and relock 0.496 us as before, window_margin 121.3, 92.8 and 126.7 ps
(106.0, 93.6 and 123.3 ps), div_prog's latency 1.2 to 2.5 ps longer and the restart at
25 C 1.3 to 2.5 ps longer; pump_bandwidth gave 7.92 MHz at tt (7.98 MHz). The jitter
bench at ss gave 3.03 ps (3.04 ps; an estimate from the ring's simulated ISF and device
noise through the loop's transfer, as in section 7). pump_match (at most 0.178 %),
preset_leakage (at most 0.277 nA), release_step (at most 0.112 mV) and release_order
(at least 4.7 ps) gave their 0.15 fF figures within 0.5 ps and 0.001 mV; out_buf's
standby rows, div_release_short's first counts at N = 8 and 16, div_release's full sweep
(no wrong first count in its 32 releases at any corner) and pfd_release (no failing
case, on the tanh-edged sources of commit de4ee53, which mended the stop at ss on a PWL
breakpoint, failure note "pfd_release: transient stopped at ss with twice the wire
load") were met at every corner. The top band's divider run (div_top at
rscale 0.85, 0 C, from its operating point since commit e833f8b) gave the ring at
5.974, 5.544 and 5.795 GHz at tt, ss and ff, every one of its 18 divider periods exactly
2M ring periods.

The ring hardly moves with the wire load: its nodes are loaded by the stacked fins far
more than by 0.15 fF. The least top frequency is 4.306 GHz at ff, rscale 1.15, 0 C
(4.312 GHz at 0.15 fF), band 15's least falls by 6 to 19 MHz at the corners, and the
least overlap is 6.305 % at ss, rscale 0.85, 100 C (6.337 %); band_low and band0_reach
move by 2 MHz at most.

The runs took 4474, 4440 and 4674 s of CPU for the loop bench at tt, ss and ff, 727 to
861 s a drift point, 2555 to 2870 s a corner for the model bench, 2366 s for jitter,
1228 to 1262 s a corner for out_buf, 870 to 944 s a point for div_top and 857 to 1031 s
a band point, and the decks 4441 to 4597 s of wall time a corner for div_release and
1993 to 2364 s for pfd_release, sharing the cores at nice 10, on a machine state some 2.1
times slower than the usual one.

.. include:: margins_table.rst

12 Crossings
============

The specification's ranges allow corners that the three model corners do not hold:
slow transistors cold, fast transistors hot at the low supply, and the resistors and
capacitors at the end opposite each corner's own. `make crossings` runs each block's
shortest bench once at each of these four points, side by side on the machine's cores,
outside CI (signoff/crossings.toml gives them as corners, since `signoff sim --at`
does not accept rscale or cscale on a deck whose own text never names them). The table
below is generated from those runs by doc/crossings.py (schematic). In the first run
two decks with bias_tc stopped at ss_cold, vc_ref without an operating point and the
bias deck on a time step at bias_en's falling edge; with a nodeset on vc_ref's bias
nodes and a 50 ps step on the bias deck both ran at every crossing, and the table gives
those runs (failure note "Crossings: the bias core's operating point and disable edge at
ss, 0 C"). Every block works at every crossing, and every row that these benches carry
is met there: the nearest to its limit is preset_leakage, 0.606 nA at ff_hot_low and
100 C against 1 nA (0.277 nA at ss, 100 C in CI). The band rows run both resistor
extremes at 0 and 100 C of every corner in CI already (section 4). The first run took 42
minutes of wall time on the eight cores beside the loop bench's wire-load run, out_buf
the longest point at 1478 to 1731 s of CPU and vco_gain 308 to 354 s, on the machine
state of run B (section 8); the rerun of bias and vc_ref took 4 minutes.

.. include:: crossings_table.rst

13 Open items
=============

Everything not yet built or met is on signoff/pending, which CI prints: the band move at
wake over 0.6 us, the model bench's CPU over its aim, the pump, power and mismatch
benches, the run cost and the static phase error.
The drift_mismatch row is missed by the bias chain alone, before any mismatch bench: the
band_noise bench at tt over 24 seeds spreads the band current's change from 0 to 100 C by
4.76 points at 1 sigma (worst seed 11.9), against some 2 points that the row leaves
(section 7 and signoff/pending, bias-mismatch). The transistor benches drive the release and the standby entry from kit cells in
the order that the controller gives them; no bench runs the RTL beside the transistors.
The logic bench's cold-start and relock figures are model figures at tt from a typed
table. The model rows come from the model bench at every corner (section 10).
