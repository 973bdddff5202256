* ----------------------------------------------------------------------------
* behavioural.spice: ideal twins of the analog blocks for the swap study
* ----------------------------------------------------------------------------
* Design-only models, each with the ports of its leaf cell. They never enter
* the IP or a sign-off row. XSPICE delays are all set, since they default to 1 ns.

* The ideal edges stall the solver on a source's branch current at 1 pA; 1 nA is
* under 0.2 % of the pump LSB and far below every bias current of the cells.
.option abstol=1e-9

.model wt_adc   adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model wt_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10e-12 t_fall=10e-12)
.model wt_dff   d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model wt_and   d_and(rise_delay=5e-12 fall_delay=5e-12)
.model wt_inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model wt_delay d_buffer(rise_delay=35e-12 fall_delay=35e-12)
.model wt_one   d_pullup(load=1e-15)

* reference receiver
.subckt ref_buf_model ref_in ref_clk vdd vss
bbuf  ref_clk vss v = v(vdd,vss) * 0.5 * (1 + tanh(60 * (v(ref_in,vss) - 0.5 * v(vdd,vss))))
.ends ref_buf_model

* tri-state PFD with a 40 ps reset path
.subckt pfd_model ref fb up upb dn dnb vdd vss
ain   [ref fb] [refd fbd] wt_adc
aone  one wt_one
aup   one refd NULL rst upd upbd wt_dff
adn   one fbd NULL rst dnd dnbd wt_dff
aboth [upd dnd] both wt_and
adel  both rst wt_delay
aout  [upd upbd dnd dnbd] [up upb dn dnb] wt_dac
.ends pfd_model

* pump: code x I_u/12 on up and dn, off with cp_en
.subckt cp_model up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd vss iu=7.5u
bpump vss vctrl i = {iu/12} * (32*(0.5+0.5*tanh(40*(v(trim5)-0.5*v(vdd)))) + 16*(0.5+0.5*tanh(40*(v(trim4)-0.5*v(vdd)))) + 8*(0.5+0.5*tanh(40*(v(trim3)-0.5*v(vdd)))) + 4*(0.5+0.5*tanh(40*(v(trim2)-0.5*v(vdd)))) + 2*(0.5+0.5*tanh(40*(v(trim1)-0.5*v(vdd)))) + (0.5+0.5*tanh(40*(v(trim0)-0.5*v(vdd)))))
+     * (0.5+0.5*tanh(40*(v(cp_en)-0.5*v(vdd)))) * ((0.5+0.5*tanh(40*(v(up)-0.5*v(vdd)))) - (0.5+0.5*tanh(40*(v(dn)-0.5*v(vdd)))))
.ends cp_model

* loop filter, R1 by rsel
.subckt lpf_model vctrl c1top rsel1 rsel0 vdd vss
br1   vctrl c1top i = (v(vctrl) - v(c1top)) / ({5.23k*rscale} + {0.61k*rscale} * (1 - (1 - (0.5+0.5*tanh(40*(v(rsel1)-0.5*v(vdd))))) * (1 - (0.5+0.5*tanh(40*(v(rsel0)-0.5*v(vdd))))))
+     + {0.56k*rscale} * (0.5+0.5*tanh(40*(v(rsel1)-0.5*v(vdd)))) + {0.99k*rscale} * (0.5+0.5*tanh(40*(v(rsel1)-0.5*v(vdd)))) * (0.5+0.5*tanh(40*(v(rsel0)-0.5*v(vdd)))))
c1    c1top vss {20p*cscale}
c2    vctrl vss {0.4p*cscale}
.ends lpf_model

* preset driver onto both plates, vc + dv k/16 with k the preset word less 16
.subckt vc_ref_model pre_en preset5 preset4 preset3 preset2 preset1 preset0 cp_en vctrl c1top nbias pbias vdd vss vc=0.38 dv=0.064
.param g=0.01
bword  word vss v = 32*(0.5+0.5*tanh(40*(v(preset5)-0.5*v(vdd)))) + 16*(0.5+0.5*tanh(40*(v(preset4)-0.5*v(vdd)))) + 8*(0.5+0.5*tanh(40*(v(preset3)-0.5*v(vdd)))) + 4*(0.5+0.5*tanh(40*(v(preset2)-0.5*v(vdd)))) + 2*(0.5+0.5*tanh(40*(v(preset1)-0.5*v(vdd)))) + 1*(0.5+0.5*tanh(40*(v(preset0)-0.5*v(vdd)))) - 16
bdrv1  vss vctrl i = {g} * (0.5+0.5*tanh(40*(v(pre_en)-0.5*v(vdd)))) * ({vc} + {dv} * v(word) / 16 - v(vctrl))
bdrv2  vss c1top i = {g} * (0.5+0.5*tanh(40*(v(pre_en)-0.5*v(vdd)))) * ({vc} + {dv} * v(word) / 16 - v(c1top))
.ends vc_ref_model

* oscillator: phase integrator, f = f_c + kv (vctrl - vc) + kq (vctrl - vc)^2, with the transistor bias
.subckt vco_model vctrl band3 band2 band1 band0 bias_en vco_en vco_out nbias pbias vdd vss fc=2e9 kv=5e9 kq=0 vc=0.38
xbias bias_en nbias pbias vdd vss bias_tc
bint  vss phase i = 1e-9 * max({fc} + {kv} * (v(vctrl) - {vc}) + {kq} * (v(vctrl) - {vc}) * (v(vctrl) - {vc}), 1e8)
+     * (v(vco_en) > 0.5 * v(vdd) ? 1 : 0)
cint  phase vss 1e-9
rint  phase vss 1e15
bout  vco_out vss v = v(vdd) * 0.5 * (1 + tanh(8 * sin(6.283185307 * v(phase))))
.ends vco_model

* divide-by-2 on VCO rising edges
.subckt div2_tspc_model vco_out div_en d2 vdd vss
ain   [vco_out div_en] [clk en] wt_adc
aen   en clear wt_inv
aff   d2nb clk NULL clear d2d d2nb wt_dff
aout  [d2d] [d2] wt_dac
.ends div2_tspc_model

* divide by M on d2 rising edges
.subckt div_prog_model d2 mod2 mod1 mod0 div_en fb_clk vdd vss m=4
ain   [d2] [clk] wt_adc
adiv  clk fbd wt_fdiv
.model wt_fdiv d_fdiv(div_factor={m} high_cycles={floor(m/2)} i_count=0 rise_delay=5e-12 fall_delay=5e-12)
aout  [fbd] [fb_clk] wt_dac
.ends div_prog_model

* output gate
.subckt out_buf_model vco_out oe ck_out vdd vss
bout  ck_out vss v = v(vco_out) * (v(oe) > 0.5 * v(vdd) ? 1 : 0)
.ends out_buf_model
