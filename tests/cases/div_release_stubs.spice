* ----------------------------------------------------------------------------
* div_release_stubs.spice: ideal cells for the first-count tests
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- kit cells
.subckt BUFx2_ASAP7_75t_L vss vdd a y
ebuf   y      vss  a vss 1
.ends

.subckt INVx1_ASAP7_75t_L vss vdd a y
binv   y      vss  v = v(vdd) - v(a)
.ends

* ---------------------------------------------------------------- dividers
* Each divider counts its input's rising edges on a 1 pF node, one volt an edge,
* from the current of 1 fF on the input, and div_en low clears the count. XSPICE
* flip-flops and ddt() gave wrong edges from the second transient of a deck on, and
* the release loop runs several transients in one deck.

* d2 toggles 20 ps after every vco_out edge, from high in clear (low for d2_start = 0)
.subckt div2_tspc vco_out div_en d2 vdd vss
csense vco_out sense  1f
vsense sense  vss    0
bedge  vss    count  i = i(vsense) > 5u ? i(vsense)/0.7e-3 : 0
bclear count  vss    i = v(count)*1e-3*max(1 - v(div_en)/0.35, 0)
ccount count  vss    1p
bhalf  half   vss    v = 0.7*(1 + (d2_start ? 1 : -1)*cos(pi*v(count)))
rsend  half   line   50
tline  line   vss    late  vss  z0=50 td=20p
rend   late   vss    50
ed2    d2     vss    late vss 1
.ends

* fb_clk rises 40 ps after d2 rise prog_rise, and glitch adds a 20 ps pulse at glitch_at
.subckt div_prog d2 mod2 mod1 mod0 div_en fb_clk vdd vss
csense d2     sense  1f
vsense sense  vss    0
bedge  vss    count  i = i(vsense) > 5u ? i(vsense)/0.7e-3 : 0
bclear count  vss    i = v(count)*1e-3*max(1 - v(div_en)/0.35, 0)
ccount count  vss    1p
bfirst first  vss    v = 1.4*min(max(v(count) - prog_rise + 1, 0), 1)
rsend  first  line   50
tline  line   vss    late  vss  z0=50 td=40p
rend   late   vss    50
vpulse glitch vss    pulse(0 {0.7*glitch} {glitch_at} 5p 5p 20p 1)
bfb    fb_clk vss    v = max(v(late), v(glitch))
.ends
