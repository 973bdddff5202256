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
five cases (R1 to R5), and the first closed loop on transistors one more (R6). The
netlists, benches and waveforms of that loop were then read as a design review,
which added L1 to L10, and a reading of the revised plan against the specification
added P1 to P5. The rebuild on 20 nm stacks added B1 and B2. The core on 20 nm stacks,
its preset, the two-run lock form, its records and a clean-clone CI run were then read
as a design review, which added C1 to C10. A reading of the revised release and
standby plan against the specification, with cases worked through on the measured
loop figures, added A1 to A5. The controller RTL, the real-number model, the logic
bench, the release path and a clean-clone CI run's cost were then read as a design
review, with extra Icarus cases run on copies, which added D1 to D6. Each fault below
was shown with a failing case, and no limit was eased to remove it. The crossings of
the specification's ranges and twice the wire load were then run on the schematic
(datasheet, sections 11 and 12): every block worked at the crossings once two benches
were mended (failure note "Crossings: the bias core's operating point and disable edge
at ss, 0 C"), and no row that ran at 0.30 fF lost its margin by more than the
datasheet states; they added no fault to the list below. The controller's routed
layout added J9, and a reading of the drift bench against the chip's wake sequence
added J10.

2 Faults and fixes
==================

The table below gives each fault, its severity, the fix and the run or test that
covers it. "Not built yet" marks a part that comes with a later step of the build
(the logic, the model or a later bench).
The logic, the model and the later benches stand on signoff/pending.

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
       (I_u/8 since C9, I_u/12 before), so the loop gain is T m_cp R1/R_x.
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
     - Logic bench cases ref_lost_return and reset_without_ref (lor within 8
       fb_clk cycles, lock low at once, relock after the reference returns). The
       model case printing the vctrl pull is not built yet.
   * - 9
     - lor was blind with no reference at power-up or after standby, since the
       ring was enabled from the reference domain.
     - serious
     - Ring and dividers are enabled from the pins, and the fb_clk domain leaves
       reset on its own clock.
     - Logic bench case reset_without_ref (lor on the eighth fb_clk edge, d2 and
       fb_clk running) and standby_ref_stopped.
   * - 10
     - A trim override of 31 at N = 8 gave 26 MHz of bandwidth.
     - moderate
     - The applied trim is clamped to 1.5 times the code of the default target
       (R5).
     - tests/test_calibration.py and tests/test_controller.py; logic bench case
       trim_override_63 (applied code 40 against a clamp of 40.5, single-pole
       bandwidth 12.7 MHz).
   * - 11
     - oe retimed through one stage had a metastability MTBF of minutes to days,
       each failure a runt pulse.
     - moderate
     - Two falling-edge TSPC flops ahead of the gate in out_buf.
     - out_buf bench (make out-buf): 48 oe phases at 4.0 and 6.5 GHz, no runt
       pulse at tt, ss or ff (present cells, schematic).
   * - 12
     - A 300 ns transistor loop at N = 16 had not settled at ss and had no CPU
       margin.
     - moderate
     - The loop bench runs N = 8, N = 16 at typical is a make target, and the CPU
       time of each corner is recorded.
     - Loop bench (loop.cpu_s, 633 to 662 s a corner, first-cut cells,
       schematic). make loop-n16 locked at tt in 805 s (first-cut cells).
   * - R1
     - A Gray code on a ripple counter does not make it safe to sample. Near the
       127 to 128 carry a reference edge can read a false word such as 0, and the
       search then leaves a correct band.
     - serious
     - d2 is gated into the counter by a window enable synchronised to d2, and the
       stopped count is read after the ripple has settled and cleared before the
       next window.
     - rtl/window_counter.sv; logic bench cases count_carry_128 and
       count_carry_256 (16 reads across each carry at many reference phases, no
       mismatch).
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
       frequency. P2 tightens the count to exactly 16 N.
     - Logic bench cases ring_low_1p0, ring_low_1p5 (and both with the ring
       held low only from the release), band_short_1pct and band_short_3pct, lock
       never set, and the bench's standing check of lock against the ring's true
       count. The model's assertion is not built yet.
   * - R4
     - Lock stays high through standby when the reference stops at the same
       time, because fb_clk stops before the watchdog counts 8 cycles.
     - serious
     - standby clears lock_q asynchronously, released synchronously, and a logic
       case stops the reference on the standby edge.
     - Logic bench case standby_ref_stopped (lock low throughout, codes kept,
       relock on wake).
   * - R5
     - Doubling the trim target register doubled the loop gain past the clamp,
       because the clamp followed the calibrated code.
     - moderate
     - The clamp is 1.5 times the code that the fixed default target gives, and
       it applies to every code sent to the pump.
     - tests/test_calibration.py and tests/test_controller.py; logic bench case
       trim_target_double (trim held at the clamp).
   * - R6
     - The frequency budget took one count of VCO/2 (16 MHz) as the residual at
       V_c, but the band step leaves up to half a unit, 149 MHz on band 1 at tt.
       From V_c the transistor loop then holds a phase error of up to 1.1 ns that
       decays with R1 C1 = 105 ns, and it was still 74 ps off after 300 ns (make
       loop-from-vc). Acquisition from V_c takes about 350 ns at tt against the
       cold-start budget of 0.40 us, and the relock budget of 60 acquisition
       cycles is short.
     - moderate
     - The loop bench starts from the lock voltage found from the trim counts, so
       the lock rows judge the phase-step response. The model must carry the
       pull-in from V_c in the cold-start and relock rows, and a short
       high-current pump gear is the lever if relock misses. The frequency
       preset of L4 replaces the bench's start at the lock voltage.
     - Loop bench and make loop-from-vc (first-cut cells, schematic). Model
       relock and cold-start rows (not built yet).
   * - L1
     - 71 transistors were drawn at 40, 100, 200 or 400 nm, but the kit fixes the
       gate at 20 nm (each of the 3,813 transistors of its cell netlist is 20 nm).
       Mirror ratios, the temperature balance of the bias, K_f and the band
       overlap rested on single long gates that cannot be drawn, with the model
       far from where it was fitted.
     - serious
     - Every gate is 20 nm, and a longer channel is a series stack of 20 nm
       devices. The bias units are stacks of four (NMOS nfin 2, PMOS nfin 4) at
       I_u, and every block copies I_u by fins or by repeated stacks.
     - tests/test_netlist.py reads every leaf netlist for 20 nm gates. Bands,
       drift, cp and vc_ref ran at tt, ss and ff on the rebuilt cells (rows
       band_low, band_high, band_overlap, band0_reach, drift, pump_match and
       preset_leakage met, schematic).
   * - L2
     - Drift reached 7.39 % at ff against 4 % (2.54 % at tt, 3.16 % at ss). The
       resistor TC removes about 7, 9.6 and 12 points at ss, tt and ff, but
       without it the drift is 5.86 %, 12.2 % and 19.6 %, 13.7 points apart, so
       retuning Rs and K leaves a window of about +-2.6 % before curvature. I_u
       is flat at ss but rises 11 % at ff.
     - serious
     - The uncompensated slope is made to follow process less, through the
       inversion level of the bias pair and how hard the ring is starved. The
       beta multiplier is kept.
     - Drift bench at tt, ss and ff: 1.41 %, 2.35 % and 2.28 % on the 20 nm
       cells before the four-fold ring, and 1.65 %, 2.22 % and 2.52 % with it
       (CI run of commit c9843c5, schematic). The fix taken is a bias of two
       beta-multiplier cores whose slopes bracket the ring's, weighted so that
       I_u rises about 6 % over 0 to 100 C at every corner. The stretch row
       (2 %) is met at tt only.
   * - L3
     - The band ends are taken at vctrl 0.20 and 0.50 V, but the pump was shown
       matched only at 0.30, 0.375 and 0.45 V, and at 0.50 V and ss only 0.165 V
       is left for the UP source and its switch. Over 0.30 to 0.45 V the tightest
       pair (bands 14 and 15, tt, rscale 0.85, 100 C) keeps about 2.3 % overlap
       against 5 %.
     - moderate
     - The cp bench runs vctrl 0.20 to 0.50 V at codes 15, 26 and 53 with the
       pulse-pair charge at both ends and the middle. The row pump_match holds
       the worst up/down mismatch to 2 % at every corner (ss at 0.665 V) at 0 and
       100 C. A DC run of the first-cut pump over 0.20 to 0.50 V (ss, code 26)
       gave up and down within 0.35 % at 100 C and 0.1 % at 0 C, so the gap was
       in the evidence.
     - cp bench at tt, ss and ff, 0 and 100 C: worst mismatch 0.162 % (ss,
       100 C, code 15, 0.50 V), row pump_match met (schematic). band_overlap is
       then taken over 0.20 to 0.50 V and met.
   * - L4
     - The loop bench set vctrl and C1 by .ic to a lock voltage that the bench
       found and the chip cannot preset. From the real preset V_c the band
       residual (149 MHz at tt) left -74 ps after 300 ns (make loop-from-vc). Run
       on to 700 ns, the same loop entered +-50 ps at 324 ns and 2 ps at 548 ns,
       so relock from V_c would take most of its 0.6 us.
     - serious
     - vc_ref presets the filter to V_c + k I_u R_x/32, k = -16 to +16, with k
       computed from the calibration counts (P1). The loop bench starts from
       the operating point of the preset state (bias on, vc_ref holding both
       plates at k, ring, dividers and pump off), which the chip holds as long
       as its logic keeps it, and the loop is released from the preset with no
       node set by an initial condition. In the two-run form this holds for the
       settling run, and the transistor run starts in its settled state (C1).
     - Loop bench released from the preset at tt, ss and ff in the two-run form
       (rows lock_typical and lock_corners locked at tt, ss and ff in the form
       before C1, datasheet section 5). Model relock row (not built yet).
   * - L5
     - The search's failure test assumed 2 units of fine reach at every band, but
       band 15 spans 0.47 GHz against 1.57 GHz on band 0 (tt, rscale 0.85,
       100 C). A target between 6.00 and 6.43 GHz passed, and the loop railed
       with no calibration failure.
     - serious
     - Reach is judged from the counts at the two trim levels, widened only by
       what the band table shows at that corner. A loop whose count is still
       wrong a fixed number of windows after release ends in calibration
       failure.
     - Reach cases on a top-band table in tests/test_calibration.py (pass).
       Logic case with the top-band table and row calibration_failure (not
       built yet).
   * - L6
     - The locked loop sat at -18.1 ps at ss, 100 C against -5.0 ps at tt, about
       68 nA net into the filter, of which pump mismatch explains under 1 ps. A
       DC run of the released vc_ref with vctrl and c1top held at 0.37 V gave
       7.8 nA into vctrl and 46.9 nA into c1top at ss, 100 C (1.7 nA at tt), so
       the released driver and its 48-fin switches were the leak.
     - moderate
     - The leak is removed at its cause in vc_ref, and the row preset_leakage
       holds the released leakage into both plates to at most 1 nA at every
       corner at 0 and 100 C.
     - preset_leak bench at tt, ss and ff, 0 and 100 C: worst 0.276 nA (ss,
       100 C), row preset_leakage met (schematic). The loop bench prints the
       phase error at the end of its settling run (-8.6 ps at tt, -20.0 ps at
       ss, -2.9 ps at ff at 300 ns, still pulling in, CI run of commit
       c9843c5). Pump bench spur (not built yet).
   * - L7
     - The divider's top-frequency test drove M = 5 alone with ideal edges
       through 200 ohm, not the ring's own output at its top band, which reaches
       6.45 GHz (tt, rscale 0.85, 0 C). Both dividers driven by the ring at
       band 15 on a copy of the design divided correctly at ff, 0 C (6.19 GHz)
       and ss, 100 C (4.92 GHz), so the gap was in the evidence.
     - moderate
     - The dividers are driven by the ring at band 15 and vctrl 0.50 V at every
       modulus, and no fb_clk period may differ from 2M ring periods.
     - div_top bench at tt, ss and ff, 0 and 100 C, rscale 0.85: no wrong
       period (make div-top, schematic, on the 20 nm cells before the four-fold
       ring). On the four-fold ring only tt, 0 C has run again (no wrong period,
       ring at 6.02 GHz). One point costs over 10 CPU-minutes, so it is a
       recorded make target and not a CI row.
   * - L8
     - band_dac had no enable, so in standby the ring's diode and mirror carried
       up to about 0.3 mA.
     - minor
     - band_dac and vco_gm are off in standby with the codes kept, and the
       standby current is printed.
     - Standby current of the analog core at tt: 64.5 uA with the reference
       running, from the standby operating point (make standby, present cells,
       schematic).
   * - L9
     - The lock verdict counted divider edges between reference edges, so a
       phase error that changes sign inside a window adds one edge without a
       slip. A loop released with a negative step settled to -7.5 ps, every
       error of its last window inside +-50 ps, and read as not locked because
       one window held 17 divider edges. The same flaw can hide a real slip at a
       window edge.
     - serious (measurement)
     - The verdict counts over windows whose ends sit half a reference period
       from the reference edges, so a locked loop reads exactly the cycle count
       and a slip shows.
     - Known-answer tests in tests/test_measure.py (an error crossing zero
       inside a window, a slip inside a window and at its edge, both step signs,
       a divider one cycle in 17 fast, a short record), which pass.
   * - L10
     - The oscillator with its bias, DAC, transconductor, dividers and out_buf
       into 50 fF drew 0.28 mW at 3.95 GHz (tt), so the ring ran near 0.1 mW
       against the plan's 2 mW. At a ring figure of merit of -155 to -160 dBc/Hz
       that leaves 2.3 to 4.1 ps at 4.0 GHz and N = 16 from the ring alone,
       before flicker, bias and in-band sources, against 5 ps.
     - serious
     - The diode current is raised four-fold with I_u kept: band_dac's mirrors
       and switches and vco_gm's stack are four times wider (I_band =
       4 I_u (2 + code), R_deg four 5 kohm units in parallel, vc_ref's replica
       a quarter of vco_gm), and ring5's diodes, stages, tap loads and enable
       four times wider with them, so the tuning node's poles and the
       frequency plan stay where they were. The pump LSB, the preset string
       and V_c keep their values. A first try that raised only the stages'
       mirror ratio slowed the tuning node to 264 MHz (failure note "ring5: a
       ring sized for 0.5 mW slowed its tuning node"). The first jitter
       estimate comes from the figure-of-merit formula (model/noise_budget.py).
     - Bands bench at tt, ss and ff (`signoff sim signoff/wimtoc.toml bands`,
       schematic, bias_tc in place): the ring draws 0.755 to 0.831 mW at
       4.0 GHz at ss, 0.924 to 1.007 mW at tt and 1.190 to 1.289 mW at ff,
       each the less of the two vctrl ends at its point (C7). The estimate by
       the figure-of-merit formula at the least of these, 0.755 mW at ss, is
       1.1 to 2.0 ps (FoM -160 to -155 dBc/Hz), inside the ring's 2.5 ps
       share. The jitter bench (ISF and .noise at the cycle's bias points,
       schematic; an estimate) gives the ring 2.27 ps at ss, 2.26 at tt and
       2.16 at ff, and the jitter row 3.04 ps at ss (3.36 and 3.31 ps at tt
       and ff, `make jitter`). The power row is not built yet.
   * - P1
     - k = 16 (C_target - C_c)/(C_high - C_low) mixed 32-cycle and 64-cycle
       counts. At ss, N = 8, band 1 (2.045 GHz at V_c, difference 73, C_c = 130)
       k rounded to 0 and the loop was released 45 MHz fast, about -56 ps left
       at 300 ns plus -18 ps of offset, outside +-50 ps. With 16 steps and a
       32-cycle C_c the residual still reaches 33 MHz.
     - serious
     - Every count is taken over 64 reference cycles, and k = 32 (32 N - C_c)/
       (C_high - C_low) over 32 preset steps, rounded and clamped to +-16,
       leaves under 17 MHz. The case above (C_c = 261) gives k = -2.
     - The same case in tests/test_calibration.py (pass), and lock_corners at
       ss from the preset (locked). There band 2 runs at 2.010 GHz at V_c, k is
       0 and the loop is released 10 MHz above the target. The preset leaves 8
       to 14 MHz at tt, ss and ff (datasheet section 5).
   * - P2
     - "Within one of 16 N over 32 cycles" passes a true error under 2 counts,
       1.56 % at N = 8. A ring 1.2 % low with vctrl railed reads 127 in about
       half the windows, is free of slips over two 16-cycle windows 61 % of the
       time, and lock sets and clears repeatedly.
     - serious
     - Lock needs exactly 16 N counts in each of two consecutive 32-cycle
       windows, opened and closed on d2 so that a locked loop reads exactly. The
       relock budget is 140 cycles.
     - Logic bench cases ring_low_1p0, ring_low_1p5 and their released forms
       (pass at tt), and the invariants row of the model bench, met with no
       assertion failure at tt, ss and ff: no lock in any case while a 32-cycle
       count is a whole count off or the phase walked since the release is a
       whole count.
   * - P3
     - model_error_pct compared runs that each start with their own frequency
       residual at the preset. At 7.25 ps of peak phase error per MHz (tt), 20 %
       of a 100 to 150 ps error asks the model's ring to land within 2.5 to
       4 MHz (0.2 %), which two vctrl points per band cannot give.
     - serious
     - The model starts at the transistor ring's frequency at release, measured
       over the last nanosecond of the preset, and carries the pump's static
       offset.
     - Row model_match: the loop bench runs the model on its own phase step,
       the model's ring scaled to the transistor ring's frequency at release
       (the release with the pump off), its pump carrying the mismatch measured
       with UP and DN both on, and prints loop.model_error_pct: 11.74, 2.07 and
       9.34 % at tt, ss and ff in the CI run of commit ccf0de4. `make
       model-match` runs the same comparison on the whole transistor loop at
       tt.
   * - P4
     - Under the rule that band ends lie where the pump is shown to match, the
       tightest overlap falls to about 2.3 % if the pump stays proven only from
       0.30 to 0.45 V.
     - moderate (the DC run in L3 suggests that the pump holds)
     - The pump is proven over 0.20 to 0.50 V at ss (L3), so the band ends stay
       at 0.20 and 0.50 V.
     - Row pump_match met (0.162 % worst), then band_overlap met at tt, ss and
       ff (5.80 % worst on the 20 nm cells before the four-fold ring, 5.85 %
       with it, schematic).
   * - P5
     - A straight line through the trim levels overstates reach below 0.30 V.
       Band 2 at tt extrapolates to 1.60 GHz at 0.20 V but reaches only
       1.77 GHz, and in the same way a 137 MHz reference at N = 8 passes the
       reach check below band 0 and the loop rails.
     - moderate
     - No line is extrapolated past a trim level. A target outside the span
       between the trim levels, widened only by the reach that the band table
       shows at that corner, is a calibration failure (L5).
     - Reach cases in tests/test_calibration.py (a target below band 0 and one
       above band 15), which pass. Logic case below band 0 and row
       calibration_failure (not built yet).
   * - B1
     - Found in the 20 nm rebuild. With R_deg at 7 kohm the fine span was about
       four units, and the compressed top bands overlapped by 4.41 % at ss,
       rscale 0.85, 100 C, while band 15 reached only 4.02 GHz at ff, rscale
       1.15, 0 C.
     - serious
     - R_deg is 5 kohm in vco_gm and in vc_ref's replica, so the fine span is
       about five units and adjacent bands share four. The fine gain at V_c
       rises about 25 %, and the trim code falls with it (37 on band 8 at tt),
       inside 15 to 53.
     - Bands bench at tt, ss and ff on the 20 nm cells before the four-fold
       ring: least overlap 5.80 %, band 15 at least 4.22 GHz (schematic). Drift
       stays met (2.35 % worst). With the four-fold
       ring (L10): 5.85 %, 4.236 GHz, drift 2.52 % worst (CI run of commit
       c9843c5).
   * - B2
     - Found in the 20 nm rebuild. The core has 923 transistors with the kit
       cells, and the whole transistor loop costs about 9.3 s of CPU per
       simulated ns, so a 300 ns loop takes over an hour a corner, and an
       oscillator point about 6 minutes.
     - serious (run cost)
     - CI takes the specification's two-run form for the lock rows, and the
       full loop is a make target. Every loop run starts from the preset
       state's operating point. The oscillator decks held nbias at the bias
       core's operating point until C3 put bias_tc back in them. The whole
       signoff run still exceeds the specification's aim of 30 minutes of CI
       (datasheet section 8).
     - Run cost recorded in the datasheet (173 CPU-minutes in the CI run of
       commit c9843c5; 376 CPU-minutes and 77.3 minutes in that of commit
       d451abf with the controller's codes and the phase-aligned release, four
       attempts); open on signoff/pending. make loop-full locked at tt, ss
       and ff (datasheet section 5).
   * - C1
     - The transistor run of the two-run form was not started in lock. It
       started from the preset step nearest the settled vctrl, one k below the
       calibrated code at every corner, so the ring began several MHz off
       (11.6 MHz at tt, 7.3 MHz at ss) and the mean phase error of its ten
       cycles was +88.1, +39.1 and +62.9 ps at tt, ss and ff, two of them
       outside +-50 ps. Its count check cannot fail below about 5 % of
       frequency error, so the lock rows rested on the sign check alone.
     - serious
     - The transistor run starts in the settling run's settled state, both
       filter plates set by an initial condition from the settling run's final
       values, with the reference edge displaced 40 ps from the settled phase.
       It must show ten divider edges in ten reference cycles, every phase error
       inside +-50 ps and a net filter charge of the sign that removes the
       displacement. It prints the transistor ring's frequency error at its
       start against the behavioural fit. The pump is on from the operating
       point and neither clock has an edge before the first pair, and the run
       is judged on the displacement that it starts with, at least 30 ps
       (failure note "Two-run form: transistor run left the lock window from
       the settled state").
     - Loop bench in the two-run form at tt, ss and ff (schematic): started
       37.6, 40.7 and 37.1 ps from the settled phase, largest errors +33.2,
       +26.5 and +35.5 ps, net charge +1.22, +0.69 and +1.81 fC, locked.
       Known-answer tests of the combined verdict in tests/test_loop_bench.py.
   * - C2
     - The settling run used the swap study's behavioural twins, whose header
       said that they never enter a sign-off row. They set a global abstol of
       1 nA, which loosened the transistor pump and preset in the same deck
       (preset_leakage allows 1 nA). The divider twins had fixed 5 ps delays,
       and the divider twin took its modulus as m=, which ngspice can read as a
       multiplier.
     - moderate
     - The settling run has a twins file of its own with a true header and runs
       at the simulator's default tolerances. The divider twins' latencies are
       fitted from the transistor calibration run at the corner, and the
       divider twin's modulus parameter is renamed. The oscillator twin passes
       through the three calibration runs nearest the preset and is moved to
       the whole core's own frequency there. Since commit d451abf the
       oscillator and dividers are one twin whose divider edges follow its
       phase, its vco_out held low so that out_buf idles, and the settling run
       lasts 250 ns, to keep the loop bench inside CI's time.
     - Loop bench (settling runs locked at tt, ss and ff at default
       tolerances, no stall but the known one at 3 ps at ff, CI run of commit
       d451abf); tests/test_loop_bench.py for the fit and the twins file,
       tests/test_settling_twin.py for the twin's edges in ngspice.
   * - C3
     - The bands, drift and calibration decks held nbias with an ideal source at
       bias_tc's operating point, so an ideal source stood in for a block in
       the decks of binding rows. It was compared with the whole deck at tt
       alone, while the tightest margins are band_overlap at ss (5.85 %) and
       drift at ff (2.52 %). With bias_tc in place at ss, rscale 0.85, 100 C the
       overlap was 5.846 % against 5.849 % held, for 239 s of CPU.
     - serious (rule)
     - bias_tc is in place in every oscillator deck (bands, drift, vco_gain and
       the loop's calibration), and no source holds nbias.
     - Bands and drift benches at tt, ss and ff.
   * - C4
     - Nothing on the chip sets the phase at release. The PFD runs while cp_en
       is low and can hold a stale UP or DN, and div_prog is released
       asynchronously, so with up to 17 MHz of residual the phase at release
       lies anywhere in the reference period, while the benches impose a 100 ps
       lead. The relock budget assumed the small error.
     - serious
     - The release is phase-aligned. div_en and the pump are released on one
       ref_clk edge with the PFD held in reset until then, and benches add
       their step by delaying the reference. A1 to A3 refine it.
     - Loop bench released through the product's release (two-run form's
       settling run and release_open run, tt, ss, ff) and the PFD release bench
       (row pfd_release). The controller's release (rtl/sequencer.sv) in every
       locking case of the logic bench. Model relock and cold-start rows over
       release phases (not built yet).
   * - C5
     - out_buf's enable flops have no clear. At standby entry the ring stops
       while the enable is still high, so a short or slow last pulse can leave.
       At wake with oe low the stale enable passes start-up cycles, and in
       standby the dynamic flop nodes float.
     - serious
     - Both flops are cleared while vco_en is low by a static clear, defined at
       the operating point. Standby is entered in the VCO's domain: oe low at
       once, vco_en low three d2 edges later.
     - out_buf bench's standby case, entry and wake with the oe pin high and low
       and the reference running and stopped, at tt, ss and ff: rows
       standby_runts, standby_edges_oe_low and standby_open_stops. The
       controller's standby entry (rtl/vco_domain.sv) in the logic bench's
       standby cases.
   * - C6
     - vc_ref's pre and preb inverters (4 and 2 fins) drive 146 and 194 gate
       fins, and pre is made from preb, so at release the output stage
       reconfigures before the switches open. The estimated one-sided pulse is
       about 72 I_u for 0.1 to 0.2 ns into the filter, a few mV on c1top (of
       the order of 10 MHz). The schematic's comment gave 56 switch fins.
     - moderate
     - Drivers sized for their load (a tapered chain of fan-out 3.4 to 4.1) and
       the switch gates driven first, with preb made from the switches' own
       gate and pre from preb, so that the switches open first. A sense source
       at tt showed the pulse to be about 7 I_u for 60 ps (1.9 fC, mostly gate
       feedthrough), not 72 I_u, so the step was about 0.1 mV before the fix.
     - vc_ref bench at tt, ss and ff: rows release_step (c1top) and
       release_order (switches open before the driver reconfigures), with the
       step of vctrl printed.
   * - C7
     - Records were out of date. The stretch figures on signoff/pending
       predated the four-fold ring, this table cited first-cut runs, P1's
       residual was quoted as 1.4 MHz where the run shows 10 MHz at ss, the CI
       aim was quoted as 50 CPU-minutes, the first jitter estimate took the
       larger of two ring powers, and out_buf's waveform reader skipped garbled
       lines instead of failing.
     - moderate
     - Every figure is brought to its latest run or labelled with the cells it
       ran on. The bands bench takes the least ring power of the two vctrl
       ends, and the out_buf reader fails on a garbled line.
     - The datasheet and the out_buf reader test (tests/test_pulse.py).
       tests/test_bands.py for the least power (unequal ends in both orders, an
       end short of 4.0 GHz, no end reaching).
   * - C8
     - vctrl carried no wire load, while c1top has one in lpf.
     - minor
     - cwire on vctrl in lpf.
     - lpf netlist.
   * - C9
     - The pump trim has little range left at the top bands. At N = 16 on ss
       the search picks band 12, whose 64-cycle count difference is 35, so the
       trim code is 2157/35 = 62 of 63. A difference under 34 (a higher band,
       the hot or cold end after a swing, the resistor's far end) saturates the
       trim, and the loop gain then falls as 34 over the difference.
     - moderate
     - The pump LSB is raised from I_u/12 to I_u/8 (cp's diode stack of 16
       fins in place of 24) and the default target from 2157 to 1438, which
       keeps the loop gain of every difference. The least difference that the
       band table gives, 28 on band 15 at ss, then takes code 51, and the trim
       saturates only below a difference of 23. The clamp's rule (1.5 times the
       default target's code) is unchanged.
     - Model rows bandwidth and peaking, met at tt, ss and ff in the CI run of
       commit ccf0de4 with the trim code printed beside each bandwidth: codes
       16 to 41, the ss case of 35 counts at code 41, bandwidth 7.06 to
       13.3 MHz. Row pump_match over codes 15 to 53 on the new LSB: 0.173 %.
   * - C10
     - The drift row holds vctrl at the V_c that vc_ref gives at each
       temperature, whose replica of vco_gm keeps the fine current at 2 I_u, so
       that tracking carries part of the compensation, and the datasheet did
       not say so. With vctrl frozen at the 25 C V_c the drift at ff is 5.83 %
       against 2.52 % (15.7 % with a resistor TC of 0, 5.76 % at 2000 ppm/C).
       The chip always presets vctrl before a release, so the row stands.
     - moderate (records)
     - The drift bench also prints the drift with vctrl frozen at the 25 C V_c
       as a figure of the project's own (drift_frozen_vctrl_pct), and the
       datasheet states what holds vctrl.
     - Drift bench at tt, ss and ff.
   * - A1
     - Releasing the divider clear on a reference edge does not align the
       phase, because the ring runs free. The first VCO edge after the clear
       lifts falls anywhere within one VCO period, so F1 - E1 spans +0.1 to
       +0.65 ns at N = 8 and +0.1 to +0.4 ns at N = 16, and up to a whole d2
       period if only div_prog is cleared. A counter cleared into its terminal
       state gives its first edge 3.4 to 3.9 ns early, and a clear that lifts
       within the flops' recovery time of a d2 edge garbles the first count in
       some 3 to 6 % of releases at N = 8.
     - serious
     - The ring itself restarts on E0 (vco_en low in the last preset cycle, with
       bias, DAC and transconductor on), and both dividers are cleared into
       states whose first fb_clk edge comes exactly N VCO cycles after the
       first ring edge.
     - Divider release bench at eight phases across one VCO period, every N, at
       tt, ss and ff (row divider_release), the fault div_prog_terminal_clear
       on it, and the restart latency and F1 - E1 printed by the loop bench and,
       at every N, by make release.
   * - A2
     - The PFD's hold lifts a clock-to-q after E0, while the reference is high.
       With gated inputs a new rising edge appears and UP runs about 3.9 ns, a
       kick of some 1.6 VCO cycles and a lasting 15 MHz step through C1. With a
       clear on the latch the outcome turns on tens of picoseconds of clock
       skew.
     - serious
     - The PFD has a clear port, released with the pump on the falling ref_clk
       edge after E0, so the first pair compared is E1 and F1.
     - PFD release bench, requests across +-300 ps around E0, F1 - E1 of -100,
       0 and +100 ps and stale divider edges, at tt, ss and ff (row
       pfd_release).
   * - A3
     - A phase step made by delaying the whole reference also delays E0, so the
       restart follows it and the PFD sees no step. A model started at +100 ps
       would then differ from the run by about 100 ps, over 100 % against the
       20 % of model_match.
     - serious
     - Reference edges up to E0 stay on the nominal grid and every edge from E1
       on is displaced by the step. The model starts from the measured
       first-pair error, as it starts from the measured frequency.
     - Loop bench printing the first-pair error at tt, ss and ff. The model
       bench takes the restart latency and the divider and PFD delays from block
       runs at each corner, and its releases give first-pair errors of -172 to
       +137 ps over N, corners and temperatures. Row model_match: the loop
       bench sets the model's reference step so that its first pair F1 - E1
       equals that of the run it is compared with.
   * - A4
     - Relock did not close. The 140-cycle budget left out the read of the wake
       count (3 cycles) and the secant division (about 6), which left 31 cycles
       for acquisition against the 31 to 38 that the transistor loop took from
       100 ps and 8 to 14 MHz (0.60 to 0.63 us). Count windows synchronised on
       the rising d2 edge, just ahead of the reference, had only 80 to 200 ps
       of margin, so they could not overlap acquisition, and a band move at
       wake had no cycles.
     - serious
     - Every step is counted, a stored reciprocal replaces the division, and the
       windows are synchronised on the falling d2 edge (half a d2 period of
       margin) with qualification from the release, which gives 115 cycles
       (0.46 us). The band search keeps the stored band clear of its ends.
     - Logic bench case standby_open_window (standby while a lock window is
       open, relock 0.496 us after wake with the real-number core at tt) and the
       wake cases. Model relock row met at tt, ss and ff: 0.496 us after wake at
       every N over both swings, and with the first window straddling the
       release at N = 8 and 16.
   * - A5
     - Started in exact lock, the transistor run of the two-run form has nothing
       to correct. The pump's net charge over ten cycles moves C1 by about
       60 uV, below the simulator's tolerance, so the sign that it reads is
       noise. Neither run releases the transistor dividers or PFD, so a divider
       cleared into the wrong state passes both lock rows.
     - serious
     - As in C1, the run starts in the settled state with the reference edge
       displaced 40 ps and must show a net filter charge of the sign that
       removes the displacement. The release benches of A1 and A2 run beside
       the loop bench in CI.
     - Loop bench in the two-run form at tt, ss and ff, and the known-answer
       tests of the combined verdict in tests/test_loop_bench.py. Divider and
       PFD release benches in CI (rows divider_release and pfd_release).
   * - D1
     - Lock was set on a loop that slips. It needed two consecutive windows of
       exactly 16 N, and any exact window cleared the count of wrong windows,
       so a ring 0.31 % low at N = 8 held at a rail read 128, 127, 128, 128,
       127 and lock rose and fell again and again while the 16-window failure
       never came. With the RTL before the fix the logic bench's rings 0.1 and
       0.2 % low at N = 8 showed lock 5 and 10 times, and at N = 16 the 0.1 %
       ring held lock with its phase 1.59 counts off after 4 windows and the
       0.2 % ring was still tracking at the end.
     - serious
     - A signed sum of (window count - 16 N) since the release, cleared by the
       release and held once it saturates at +-127. Lock needs two exact
       windows and the sum at zero, a window that leaves the sum non-zero is
       wrong, and the count of wrong windows is cleared only by lock and the
       release. A ring 0.1 or 0.2 % low at N = 8 still shows lock once, because
       its first whole count of slip comes after the two windows, and longer
       qualification would break the cold-start and relock limits. The reach
       test also fails a fine gain under 2 counts, which let the new
       calibration of such a ring pass on quantisation.
     - Logic bench cases ring_slip_0p1_n8 to ring_slip_0p4_n16 (the rings 0.1,
       0.2 and 0.4 % low from the release at N = 8 and 16; ring_slip_0p1_n8 and
       ring_slip_0p2_n8 are listed misses), the standing check on the phase
       accumulated since the release, and tests/test_controller.py.
   * - D2
     - Relock across the temperature swing is not testable and the band move
       misses the budget (the model's temperature and the search's band
       margin).
     - serious
     - The model takes its block parameters at 0, 25 and 100 C from runs at the
       corner, and the model bench changes the temperature during standby. The
       search rule is unchanged (the band nearest the target at V_c).
     - Model relock row, met at tt, ss and ff: every swing case at every N
       relocks on its stored band with the preset at wake inside -10 to +13, so
       no band move is needed. The band move, run in case band_move_n8 with the
       ring held slow, relocks in 0.660 us, over 0.6 us, and stays on
       signoff/pending.
   * - D3
     - The pump hold sampled DN on the rising fb_clk edge that raises DN, with
       no margin. With 5 ps more delay on the watchdog's clock the hold rose
       8 ns after lock and stayed, the pump off while lock was flagged. With the
       RTL before the fix every logic case that locks fails the new standing
       check, because the testbench's path to the watchdog's clock puts its
       edge one simulation step after the PFD's.
     - serious
     - The hold is sampled on the falling fb_clk edge, one d2 period later,
       holds while DN stays high and clears lock at once, so lock high with lor
       low always has the pump on.
     - Logic bench cases watchdog_skew_n8 and watchdog_skew_n16 (10 ps on the
       watchdog's clock alone) and the standing check that cp_en is high
       whenever lock is high and lor low, in every case.
   * - D4
     - A slow reference wrapped the 10-bit counters. At 30 MHz and N = 16 a
       count of about 1943 read as 918 and the loop was released into a rail.
       At 60 MHz and N = 8 fb_clk reached 7.6 times the reference and lor rose
       40 times with the reference present. With the RTL before the fix the
       logic bench's 30 MHz cases flagged no failure or drove vctrl to a rail,
       and its 60 MHz cases raised lor.
     - serious (bad input)
     - A sticky overflow on each counter, read as 1023, so above the target in
       the search and a reach failure in the level counts. Unlocked, the
       watchdog's stale limit is four times the longest reference period seen
       since lock, and the ring idles at its slowest setting during bias
       settling, so lor stays low down to about 24 MHz. Locked, lor still comes
       on the eighth fb_clk edge.
     - Logic bench cases ref_30mhz_n8, ref_60mhz_n8, ref_125mhz_n8,
       ref_30mhz_n16, ref_60mhz_n16 and ref_125mhz_n16 (a listed miss, since
       125 MHz at N = 16 asks for 2.0 GHz, which band 2 reaches, and locks),
       ref_30mhz_lost for the lor latency, and the lor cases ref_lost_return
       and reset_without_ref.
   * - D5
     - Power-up straight into standby left pre_en, tune_en, vco_en and div_en
       unknown, because the ring's stop register was cleared only by a rising
       go. With the RTL before the fix the new reset test counted 2000 unknown
       bits on the power-up with standby high.
     - moderate
     - Reset sets a second stop in the ring's domain, which holds the ring
       while go is low and lifts on the first d2 edge with go high. The reset
       test freezes d2 and fb_clk while their enables are low and powers up
       with standby low and with standby high.
     - Reset test (row reset_unknowns) on both power-ups, 0 unknown bits.
   * - D6
     - CI started its longest bench last. signoff starts the rows' runs in the
       order written, and the loop rows stood after the bands and drift rows,
       so the loop bench started 11 to 13 minutes into the sign-off run and its
       ff corner set CI's wall time. The twin's XSPICE restart stalled the ff
       settling run at 3 ps, which ran again at 2 ps, and the planted divider
       fault reran div_release at three corners, the last 10 minutes of CI.
     - moderate (run cost)
     - The locked rows were reordered with the loop rows first, no limit
       changed, and the project's own rows follow longest bench first. The
       twin's restart is an analog timer, so the settling deck holds no XSPICE
       element. The divider fault reruns a two-release bench of its own
       (divider_release_short), and div_release and its row are unchanged.
     - CI wall time and the loop bench's CPU a corner in the datasheet,
       section 8; tests/test_loop_bench.py checks that the settling deck has
       no XSPICE element.
   * - J1
     - The band current was mirrored straight from nbias, so the bias core's
       noise reached the ring at 4 (2 + code) times I_u: 136 and 132 pA/rtHz
       at 1 and 10 MHz at ss, code 11 (band_noise bench on the cells of
       commit df8042f), some 23 ps through the N = 16 ss loop by estimate,
       against the 5 ps jitter row.
     - serious
     - band_dac's gate line behind 160 kohm and 20 pF (50 kHz), bypassed by a
       64-fin PMOS while pfd_en is low, so that the capacitor follows nbias
       through reset, calibration and standby and relock needs no recharge;
       the bias runs from power-up, with nbias's diode at 4 I_u to charge
       the line. The DAC's legs keep the bias unit's stack.
     - band_noise bench (`make band-noise`): 8.3 and 5.8 pA/rtHz at ss,
       some 1.2 ps by the same estimate; power-up settling 1.13 us at ss,
       covered by the rst_n hold time (datasheet, sections 2 and 7). The
       jitter bench (CI run of commit 4d26e6c, ss; an estimate from the ring's ISF and device
       noise through the loop's third-order transfer): 3.04 ps in all,
       the bias group 1.90 ps (band_dac 0.90, bias_tc 0.14, vco_gm 0.34,
       the ring's own diode and replica 1.63), the ring 2.27 ps; at tt and ff
       (`make jitter`) 3.36 and 3.31 ps, the bias group 2.35 and 2.37 ps,
       over its 2.0 ps share, the total inside the plan's 3.5 ps.
   * - J2
     - model_match compared the model only with the settling run, whose ring
       is a fit through the calibration points that the model's ring
       interpolates, with the same latencies and the first pair forced
       equal.
     - serious
     - The phase-step testbench's held form starts the model on the
       transistor run's settled plates, its ring scaled to the transistor
       ring's frequency and its first phase error the run's; the loop bench
       compares it edge by edge, and loop.model_error_pct is the larger of
       the two comparisons (failure note "Model: model_match compared the
       model only with the settling run").
     - The model on the recorded transistor runs of the CI run of commit
       4d26e6c: 5.45, 3.93 and 7.54 % at tt, ss and ff (11.68, 2.59 and
       5.50 % on the settling runs). In the clean-clone CI run of commit
       dbc4eb5 the loop bench locked at every corner and gave 4.91, 5.34
       and 7.38 % on the transistor runs and 15.95, 4.57 and 7.52 % on the
       settling runs, so the row stood at 15.95, 5.34 and 7.52 % (that CI
       run failed on the divider release decks, datasheet section 8). Its
       loop decks carried a 10 Gohm shunt; on the 1 Tohm shunt of commit
       bb14b21 the bench at tt gave 11.77 % (5.40 % on the transistor run,
       signoff sim), and the clean-clone CI run of commit 0167491 gave
       5.40, 3.80 and 2.83 % on the transistor runs and 11.77, 2.61 and
       5.55 % on the settling runs, the row at 11.77, 3.80 and 5.55 %. In
       make wire-load on commit 0167491 (0.30 fF) it gave 10.61, 10.87
       and 3.33 % on the transistor runs and 13.17, 6.13 and 6.08 % on the
       settling runs at tt, ss and ff (datasheet, section 11). make
       model-match has no figure after two runs (datasheet, section 10).
   * - J3
     - Any slip in tracking ended in a new calibration, and a short gap
       kept the pump held with the loop open.
     - serious (mode change)
     - Two exact windows re-anchor the phase sum once lock has been set; a
       second slip within 16 windows, or 16 wrong windows, still
       recalibrates. The pump hold lifts once a reference edge returns.
       A phase check samples the PFD's UP and DN on the falling d2 edges
       and clears lock at once when a pulse covers one; a window with any
       clear of lock neither qualifies nor re-anchors (failure notes
       "Controller: any slip in tracking ended in a new calibration",
       "Controller: the pump hold stayed on after a short reference gap"
       and "Controller: lock stood high for up to a window after a phase
       hit").
     - Logic bench 57 of 61 (commit a814763): ref_gap_3_n8 and
       ref_gap_3_n16 relock in 0.403 and 0.531 us, ref_jump_late_n8 and
       ref_jump_early_n16 (1 ns) in 0.392 and 0.522 us,
       ref_jump_mid_late_n16 (+0.7 ns) now passes and relocks in 0.392
       us, +-0.8 ns jumps at N = 8 clear lock within 6 ns and relock in
       0.390 and 0.392 us, all from the stored codes; steady lock at
       every N and -0.2 % period steps keep lock; ref_jump_mid_early_n16
       fails only at the jumped edge itself (listed miss); the ring_slip
       cases still end in a calibration failure.
   * - J4, J5
     - The model's restart latency came from the N = 8 band at 25 C alone,
       and div_prog's latency was typed from tt at every corner.
     - moderate
     - Restart runs on each N's band at 0, 25 and 100 C, the nearest band's
       latency in the model; div_prog's latency from a short run at the
       corner (failure note "Model: restart latency from one band,
       div_prog's latency typed from tt").
     - Model bench in the clean-clone CI run of commit 0167491 (passed),
       the same figures as in runs A and B of commit ec24dbf, which did
       not finish (datasheet, section 8): restart at 25 C from 270.9, 288.8 and 301.1 ps on the N = 8 band to 144.8,
       151.7 and 142.8 ps on the N = 16 band at tt, ss and ff, div_prog
       53.14, 70.04 and 41.77 ps, every model row met at every corner;
       the release benches' restarts beside the model's in the datasheet,
       section 10.
   * - J6
     - The model's count windows are looser than the chip's at N = 16.
     - moderate
     - The model bench's table carries the window bits' clock-to-out and
       the d2 flip-flop's setup and hold from the kit's Liberty at the
       corner, and the testbench takes the counters' first sample with
       them; the bench prints the least margin over its cases as row
       window_margin (failure note "Model: count windows looser than the
       chip's"). The window enable stays on the falling d2 edge.
     - Row window_margin in the clean-clone CI run of commit 0167491
       (passed; the same figures in runs A and B of commit ec24dbf, which
       did not finish; datasheet, section 8): 106.0, 93.6 and 123.3 ps at tt, ss and ff, each at N = 16, with
       relock at N = 16 with both swings 0.496 us at every corner.
   * - J7
     - The invariants row's fref/10 check used a single-pole estimate, and
       no case reached the trim clamp.
     - moderate
     - The check uses the third-order bandwidth of the applied trim
       (model/loop_response.sv), and trim_override_63 runs in the model
       bench at every corner (failure note "Model: the fref/10 invariant
       read a single-pole bandwidth").
     - tests/test_loop_response_sv.py against model/loop_response.py;
       trim_override_63 passed with no assertion at tt, ss and ff in the
       clean-clone CI run of commit 0167491, as in runs A and B of commit
       ec24dbf, which did not finish (datasheet, section 8); at ff the override clamped to 24 from a
       calibrated 16.
   * - J8
     - With 10 mV on every transistor of bias_tc and band_dac (24 seeds, tt,
       band_noise bench on the cells of commit df8042f), I_u spread 18.8 %,
       the band current's change from 0 to 100 C 6.72 points (worst 16.1)
       about +6.2 %, and the carry 7 to 8 took 14.9 points more relative step.
     - serious
     - band_dac builds bit k from 2^k unit legs; the cores' K is 16 and 64
       (fins), which puts 0.2 to 0.33 V across the source resistors, with
       the resistors and output copies set again for the same I_u and slope
       at tt, ss and ff. Not enough for the slope: five sizings of the PMOS
       mirrors (best 4.27 points) and ideal trims per part (best 2.95 points,
       worst 12.0) were tried in scratch decks and are recorded in the failure
       note; core A's slope comes from a squeezed operating point, and a new
       temperature compensation is not built.
     - band_noise bench at tt: 12.9 %, 4.76 points (worst 11.9), 6.07
       points at 7 to 8; bands and drift rows in CI; bias-mismatch stays on
       signoff/pending.

   * - J9
     - After layout the window path keeps 24 ps at the slow corner, not the
       some 100 ps estimated from div_prog's latency and the logic's
       clock-to-out and setup, because the ref_clk tree reaches the launching
       flip-flop some 42 ps later than the d2 tree reaches the window
       flip-flops.
     - moderate
     - The flow constrains the path from the clock pins (177 ps maximum,
       -323 ps minimum at N = 16) and prints its slack; no change to the
       clock trees yet.
     - Flow bench (`signoff sim`, datasheet section 9.1): window path setup
       slack 24.4 ps at the slow corner and 95.3 ps at the fast one.
   * - J10
     - The drift bench holds vctrl at V_c (k = 0), while the chip wakes at
       V_c + k step with its stored k, so the stretch figure at ss does not
       hold from the stored preset.
     - minor (records)
     - The datasheet and signoff/pending say the figures are at k = 0 and
       that drift_stretch is missed at ss from the stored preset.
     - Drift bench in CI, unchanged.

3 Not adopted
=============

A fifth band bit or a coarse-range bit was not adopted, because the specification
fixes a 4-bit band DAC. A pump current proportional to N with a fixed R1 was not
adopted, because the specification switches R1 with the square root of N.
