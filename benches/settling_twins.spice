* ----------------------------------------------------------------------------
* settling_twins.spice: oscillator and divider twin of the settling run
* ----------------------------------------------------------------------------
* The loop bench fits this to the transistor cells at the corner and puts it in
* the two-run form's settling run, whose lock figures name it. Every other block
* of that run is on transistors, at the simulator's default tolerances. The twin
* holds no XSPICE element: an A device sets ngspice's trtol to 1 for the whole deck,
* and with an XSPICE restart the ff settling run stalled at its 3 ps step.
*
* One phase integrator gives both dividers' outputs, so the dividers' edges are
* exact functions of the phase and no digital event stands between the ring's
* crossing and fb_clk. Every brace below holds one parameter or sits inside
* parentheses: ngspice pastes a brace's text into a B-source expression as it
* stands, so {a + b} * c computes a + b * c.
*
* f = fc + kv (vctrl - vc) + kq (vctrl - vc)^2 on the phase integrator, whose volts
* are ring cycles; the bias core is on transistors. Ring edge n, the ring's n-th
* rising crossing after its restart, is the phase's crossing of n. Stopped, the phase
* is held at 0.75, a quarter cycle before a rising crossing. The integrator starts
* delay = restart - 0.25 / fc after vco_en's rising crossing of vdd/2, so edge 1
* comes restart after it at f = fc, as the transistor ring's first edge does (fc is
* the frequency at the preset), and it stops while vco_en is low.
* The restart timer is a capacitor whose volts are nanoseconds of vco_en high: it
* charges at 1 V/ns while vco_en is high, up to about 1 V past the delay, and
* discharges with 10 ps while vco_en is low. running rises where the timer crosses
* the delay and falls with vco_en. Every switch is a tanh, odd about its threshold,
* so the timer and the integrator each gain exactly what a sharp switch would give.
* The hold lets go of the phase where the timer crosses half the delay, so it does
* not pull on the phase while the integrator starts.
* divide-by-2: d2 is high while the ring is stopped, as div2_tspc's clear holds it,
* and toggles lat2 after each rising ring crossing (falls at edge 1, rises at 2).
* divide by modulus M on rising d2 edges: fb_clk is low while the ring is stopped,
* as div_prog's clear state holds it, and rises lat2 + latp after ring edge 2 M j
* (j = 1, 2, ...: the M-th rising d2 edge, as div_prog's clear state puts it), high
* for 2 floor(M/2) of the 2 M ring cycles. Each latency is taken as phase, latency
* times the present frequency, which is exact while f moves little within it.
* The dividers count from the ring's restart: the chip raises div_en with vco_en on
* E0, so div_en is a port of the core that this twin does not need to read. track,
* the band DAC's gate filter switch, is not read either: the filter carries no DC
* current, and the fit holds the frequency the filter leaves.
.subckt vco_div_twin vctrl band3 band2 band1 band0 bias_en tune_en vco_en div_en vco_out d2 fb_clk nbias pbias
+ track vdd vss fc=2e9 kv=5e9 kq=0 vc=0.38 restart=300e-12 modulus=4 lat2=30e-12 latp=60e-12
.param high={2 * floor(modulus / 2) / (2 * modulus)} start={1 - 0.5 / (2 * modulus)} cycle={2 * modulus}
+      lat={lat2 + latp} delay={max(restart - 0.25 / fc, 1e-12)}
xbias bias_en nbias pbias vdd vss bias_tc

* restart timer
* vco_en is compared with half the vdd parameter, since source stepping lowers the
* vdd node with every other source, and ltime shorts the timer in the operating
* point, so that the integrator, which has no DC solution while it runs, is stopped
* there. With either left out the ff settling deck's operating point failed where
* the XSPICE restart's had converged by source stepping. ltime takes some 0.3 nA of
* the timer's 1 mA after 250 ns.
ben   enable vss v = 0.5 * (1 + tanh(20 * (v(vco_en) - 0.5 * ({vdd}))))
btime vss timer i = 1e-3 * v(enable) * 0.5 * (1 - tanh(10 * (v(timer) - 1e9 * ({delay}) - 1)))
+                   - 1e-1 * (1 - v(enable)) * v(timer)
ctime timer vss 1e-12
ltime timer vss 1e3
brun  running vss v = v(enable) * 0.5 * (1 + tanh(200 * (v(timer) - 1e9 * ({delay}))))
bfree free vss v = 0.5 * (1 + tanh(200 * (v(timer) - 0.5e9 * ({delay}))))

* phase integrator, frequency in GHz
bfreq freq vss v = 1e-9 * max({fc} + {kv} * (v(vctrl) - {vc}) + {kq} * (v(vctrl) - {vc}) * (v(vctrl) - {vc}), 1e8)
bint  vss phase i = 1e-3 * v(freq) * v(running)
bhold phase vss i = 1e-2 * (1 - v(free)) * (v(phase) - 0.75)
cint  phase vss 1e-12

* vco_out stays low, as a stopped ring's: out_buf, outside the loop, fed from the
* ideal supply and loading only this twin, changes no figure of the run, and its
* switching at 2 GHz cost a fifth of the run's CPU (30 ns of the tt deck, 198 s
* with vco_out toggling against 160 s). The transistor run has the ring drive it.
vout  vco_out vss 0

* dividers
bd2   d2 vss v = v(vdd) * (1 - v(running) * 0.5 * (1 - tanh(8 * sin(3.141592654 * (v(phase) - 1e9 * ({lat2}) * v(freq))))))
* x counts fb_clk cycles and is an integer at each rising fb_clk crossing; the gain
* of 64 gives edges of about 22 ps from 10 to 90 % at 250 MHz. With 128 (11 ps) and
* vco_out still toggling, the ff settling deck stalled at its 3 ps step on a falling
* fb_clk edge at 11 ns. With 64 and the XSPICE restart it stalled at 55 ns in the CI
* run of commit d451abf, and on the analog timer the ff loop bench of commit 3e61475
* ran the whole 250 ns at 3 ps.
bx    x vss v = (v(phase) - 1e9 * ({lat}) * v(freq)) / ({cycle})
bfb   fb_clk vss v = v(running) * v(vdd) * 0.5 * (1 + tanh(64 * min(
+                    cos(6.283185307 * (v(x) - 0.5 * ({high}))) - cos(3.141592654 * ({high})),
+                    10 * (v(x) - ({start})))))
.ends vco_div_twin
