.. ---------------------------------------------------------------------------
.. design_review.rst: review of the Wimtoc plan and the fixes taken
.. ---------------------------------------------------------------------------

=====================
Wimtoc design review
=====================

1 Scope
=======

The plan was reviewed before design work on the requirements and the plan alone,
working concrete cases through headroom, range, stability, start-up, the logic's
sequences and the CPU time of the longest run. A second reading of the plan added
five cases (R1 to R5), and the first closed loop on transistors one more (R6). Each fault below was shown with a failing case, and no limit
was eased to remove it.

2 Faults and fixes
==================

The table below gives each fault, its severity, the fix and the run or test that
covers it. "Not built yet" marks a part that comes with the logic, the model or a
later bench, and that part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bandwidth budget left out C2 and the sampling delay. N = 8 reached
       16.5 to 20 MHz over the gain spread, and peaking reached 2.15 dB at ff, 0 C.
     - serious
     - C1 = 20 pF, C2 = 0.4 pF, R1 = 6.4 kohm sqrt(N/12), Icp Kvco = 78 uA GHz/V,
       budgeted in the third-order loop with a half-period delay.
     - Rows bandwidth and peaking of the model bench (not built yet).
   * - 2
     - A trim that stepped the band code to c - 4 and c + 4 left the 4-bit range
       (c = 0 at ff), giving a negative step or twice the trim.
     - serious
     - The trim no longer steps the band code (fault 3).
     - Logic case at the fast and slow VCO tables (not built yet).
   * - 3
     - A band-step trim cannot see the transconductor, whose gain moves with lock
       point and temperature, so the loop-gain spread grew to 0.7 to 1.4.
     - serious
     - vctrl is preset to V_c - I_u R_x/2 and V_c + I_u R_x/2 by vc_ref, VCO/2 is
       counted 64 cycles at each, and the pump LSB is a mirror of I_u
       (I_u/12), so the loop gain is T m_cp R1/R_x.
     - Loop bench (trim from the counts on transistors), vco_gain bench,
       tests/test_calibration.py.
   * - 4
     - A trim counted on fb_clk carried 1/N, so Icp doubled from N = 8 to 16.
     - serious
     - Every calibration count is taken on d2 (VCO/2).
     - tests/test_calibration.py (same difference, same code at every N).
   * - 5
     - Relock could not capture after a 0 to 100 C swing, because counts of fb_clk
       were coarse and the vdd/2 preset sat off centre.
     - serious
     - Counts on d2, V_c from a replica of the transconductor in vc_ref, a
       fine span of 4 units and a 16-cycle check on wake.
     - Model relock case (not built yet).
   * - 6
     - A PMOS band DAC sourced current into the ring's PMOS diode, which needs a
       sink, so the node rose to vdd at code 8 and the ring stopped.
     - serious
     - band_dac is an NMOS binary mirror sinking from the diode, beside the NMOS
       transconductor.
     - Bands bench at all 16 codes.
   * - 7
     - The frequency spread hid the resistor corner, which crosses the transistor
       corner in the unit current.
     - serious
     - Band rows run rscale 0.85 and 1.15 at every corner, on a plan of 2 to 21
       units (R2).
     - Rows band_low, band_high and band_overlap.
   * - 8
     - When the reference stopped, lock stayed high and DN pulled vctrl down for
       about 40 ns.
     - serious
     - Lock pin is lock_q and not lor with an asynchronous clear, the pump is held
       on a late DN while locked, and lor holds the pump.
     - Logic case of reference loss (not built yet).
   * - 9
     - lor was blind with no reference at power-up or after standby, since the
       ring was enabled from the reference domain.
     - serious
     - Ring and dividers are enabled from the pins, and the fb_clk domain leaves
       reset on its own clock.
     - Logic case (not built yet).
   * - 10
     - A trim override of 31 at N = 8 gave 26 MHz of bandwidth.
     - moderate
     - The applied trim is clamped to 1.5 times the code of the default target
       (R5).
     - tests/test_calibration.py; logic register case (not built yet).
   * - 11
     - oe retimed through one stage had a metastability MTBF of minutes to days,
       each failure a runt pulse.
     - moderate
     - Two falling-edge TSPC flops ahead of the gate in out_buf.
     - out_buf bench (make out-buf): 48 oe phases at 4 GHz, no runt pulse at tt,
       ss or ff (schematic).
   * - 12
     - A 300 ns transistor loop at N = 16 had not settled at ss and had no CPU
       margin.
     - moderate
     - The loop bench runs N = 8, N = 16 at typical is a make target, and the CPU
       time of each corner is recorded.
     - Loop bench (loop.cpu_s, 633 to 662 s a corner, schematic); make loop-n16
       locked at tt in 805 s.
   * - R1
     - A Gray code on a ripple counter does not make it safe to sample. Near the
       127 to 128 carry a reference edge can read a false word such as 0, and the
       search then leaves a correct band.
     - serious
     - d2 is gated into the counter by a window enable synchronised to d2, and the
       stopped count is read after the ripple has settled and cleared before the
       next window.
     - Logic (not built yet).
   * - R2
     - With I_band = I_u (4 + code), band 0 at the fast extreme sits far above
       2.0 GHz at V_c, so vctrl locks near the bottom of the transconductor, where
       its gain is a fraction of the trimmed value. Band 2 of the DAC as built
       carries that band 0's current, and at ss, rscale 0.85, 0 C it spans 2.05 to
       3.44 GHz over vctrl 0.20 to 0.50 V, so 2.0 GHz would be out of reach.
     - serious
     - I_band = I_u (2 + code). Band 0 then spans 1.13 to 2.81 GHz at that point,
       and the own row band0_reach holds band 0 at vctrl = 0.30 V at or below
       2.0 GHz (worst 1.57 GHz, tt, rscale 0.85, 100 C).
     - Bands bench, rows band_low and band0_reach at every corner and resistor
       extreme.
   * - R3
     - Lock can be flagged while the loop slips once in 100 cycles with the
       frequency 1 % to 3 % low, because only slips are checked.
     - serious
     - Lock also needs the VCO/2 count over each 32-cycle window to be within one
       of 16 N, to set and to keep it, and the model asserts on its true
       frequency.
     - Logic and model (not built yet).
   * - R4
     - Lock stays high through standby when the reference stops at the same
       time, because fb_clk stops before the watchdog counts 8 cycles.
     - serious
     - standby clears lock_q asynchronously, released synchronously, and a logic
       case stops the reference on the standby edge.
     - Logic (not built yet).
   * - R5
     - Doubling the trim target register doubled the loop gain past the clamp,
       because the clamp followed the calibrated code.
     - moderate
     - The clamp is 1.5 times the code that the fixed default target gives, and
       it applies to every code sent to the pump.
     - tests/test_calibration.py; logic register case (not built yet).

   * - R6
     - The frequency budget took one count of VCO/2 (16 MHz) as the residual at V_c, but the
       band step leaves up to half a unit, 149 MHz on band 1 at tt. From V_c the
       transistor loop then holds a phase error of up to 1.1 ns that decays with
       R1 C1 = 105 ns, and it was still 74 ps off after 300 ns (make
       loop-from-vc). Acquisition from V_c takes about 350 ns at tt against the
       cold-start budget of 0.40 us, and the relock budget of 60 acquisition cycles is short.
     - moderate
     - The loop bench starts from the lock voltage found from the trim counts, so
       the lock rows judge the phase-step response. The model must carry the
       pull-in from V_c in the cold-start and relock rows, and a short
       high-current pump gear is the lever if relock misses.
     - Loop bench and make loop-from-vc (schematic); model relock and cold-start
       rows (not built yet).

3 Not adopted
=============

A fifth band bit or a coarse-range bit was not adopted, because the specification
fixes a 4-bit band DAC. A pump current proportional to N with a fixed R1 was not
adopted, because the specification switches R1 with the square root of N.
