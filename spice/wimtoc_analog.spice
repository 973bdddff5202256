* ----------------------------------------------------------------------------
* wimtoc_analog.spice: analog core of the Wimtoc clock multiplier
* ----------------------------------------------------------------------------
* Digital controls come from the logic in the reference domain. The calibration
* counter clocks on d2; fb_clk clocks the reference watchdog and samples dn for the
* pump hold. At release vco_en and div_en rise together on one ref_clk edge, and
* pfd_en and cp_en on the falling edge after it. pfd_en also puts the band DAC's
* gate filter in, so the filter is in exactly while the loop is closed.

.subckt wimtoc_analog ref_in ref_clk fb_clk d2 dn ck_out vctrl
+ band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+ mod2 mod1 mod0 rsel1 rsel0 pre_en preset5 preset4 preset3 preset2 preset1 preset0
+ bias_en tune_en vco_en div_en pfd_en cp_en oe vdd vss

* reference and phase detector
xref   ref_in ref_clk vdd vss                       ref_buf
xpfd   ref_clk fb_clk pfd_en up upb dn dnb vdd vss  pfd

* pump, filter and preset
xcp    up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd vss cp
xlpf   vctrl c1top rsel1 rsel0 vdd vss              lpf
xvcref pre_en preset5 preset4 preset3 preset2 preset1 preset0 cp_en vctrl c1top nbias pbias vdd vss
+      vc_ref

* oscillator
xvco   vctrl band3 band2 band1 band0 bias_en tune_en vco_en vco_out nbias pbias pfd_en vdd vss vco

* dividers and output
xdiv2  vco_out div_en d2 vdd vss                    div2_tspc
xdivp  d2 mod2 mod1 mod0 div_en fb_clk vdd vss      div_prog
xout   vco_out oe vco_en ck_out vdd vss             out_buf
.ends wimtoc_analog
