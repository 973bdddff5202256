* ----------------------------------------------------------------------------
* settling_twins.spice: oscillator and divider twins of the settling run
* ----------------------------------------------------------------------------
* The loop bench fits these to the transistor cells at the corner and puts them
* in the two-run form's settling run, whose lock figures name them. Every other
* block of that run is on transistors, at the simulator's default tolerances.
* XSPICE delays are all set, since they default to 1 ns.

.model st_adc  adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model st_dac  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10e-12 t_fall=10e-12)
.model st_inv  d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* oscillator
* f = fc + kv (vctrl - vc) + kq (vctrl - vc)^2 on the phase integrator, bias core on
* transistors. Stopped, the phase is held at 0.75, where vco_out sits low as the
* ring's does; the integrator starts restart - 0.25 / fc after vco_en rises, so the
* first rising vco_out crossing comes restart after it, as the transistor ring's.
.subckt vco_twin vctrl band3 band2 band1 band0 bias_en tune_en vco_en vco_out nbias pbias vdd vss
+ fc=2e9 kv=5e9 kq=0 vc=0.38 restart=300e-12
.model st_start adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay={max(restart - 0.25 / fc, 1e-12)}
+                          fall_delay=1e-12)
.model st_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12)
xbias bias_en nbias pbias vdd vss bias_tc
aen   [vco_en] [run] st_start
arun  [run] [running] st_level
bint  vss phase i = 1e-12 * max({fc} + {kv} * (v(vctrl) - {vc}) + {kq} * (v(vctrl) - {vc}) * (v(vctrl) - {vc}), 1e8)
+     * (v(running) > 0.5 ? 1 : 0)
bhold phase vss i = (v(running) > 0.5 ? 0 : 1e-2 * (v(phase) - 0.75))
cint  phase vss 1e-12
bout  vco_out vss v = v(vdd) * 0.5 * (1 + tanh(8 * sin(6.283185307 * v(phase))))
.ends vco_twin

* divide-by-2
* latency from the rising vco_out crossing to the d2 crossing, both at vdd/2; the
* bridges take about 6 ps of it, so the flop carries the rest. Held with d2 high while
* div_en is low, as div2_tspc's clear holds it.
.subckt div2_twin vco_out div_en d2 vdd vss latency=30e-12
.model st_dff2 d_dff(clk_delay={max(latency - 6e-12, 1e-12)} set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
ain   [vco_out div_en] [clk en] st_adc
aen   en clear st_inv
aff   d2nb clk clear NULL d2d d2nb st_dff2
aout  [d2d] [d2] st_dac
.ends div2_twin

* divide by modulus on rising d2 edges
* latency from the rising d2 crossing to the fb_clk crossing, as for div2_twin. It has
* no clear: the run holds d2 still until release, and the initial count of 1 puts the
* first rising fb_clk on the modulus-th rising d2 edge, as div_prog's clear state does.
.subckt div_prog_twin d2 mod2 mod1 mod0 div_en fb_clk vdd vss modulus=4 latency=60e-12
.model st_fdiv d_fdiv(div_factor={modulus} high_cycles={floor(modulus/2)} i_count=1
+                     rise_delay={max(latency - 6e-12, 1e-12)} fall_delay={max(latency - 6e-12, 1e-12)})
ain   [d2] [clk] st_adc
adiv  clk fbd st_fdiv
aout  [fbd] [fb_clk] st_dac
.ends div_prog_twin
