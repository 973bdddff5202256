* ----------------------------------------------------------------------------
* ref_buf.sp: reference buffer delay, duty, hysteresis and power
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vmid mid  0 {vdd/2}

* ---------------------------------------------------------------- 50 ps edges
vsrca srca 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rsrca srca ina 1k
cpina ina  0   20f
xbufa ina clka vdda 0 ref_buf
xpfda clka 0 vdd up_a upb_a dn_a dnb_a vdd 0 pfd
xffa  0 vdd clka 0 qa DFFHQNx1_ASAP7_75t_L

* ---------------------------------------------------------------- 200 ps edges
vsrcb srcb 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rsrcb srcb inb 1k
cpinb inb  0   20f
xbufb inb clkb vdd 0 ref_buf
xpfdb clkb 0 vdd up_b upb_b dn_b dnb_b vdd 0 pfd
xffb  0 vdd clkb 0 qb DFFHQNx1_ASAP7_75t_L

* ---------------------------------------------------------------- threshold ramp
* Thresholds are read at the Schmitt node to leave out the buffer delay. Regeneration starts slowly near
* each threshold, so the ramp reads about 10 mV more hysteresis than a converged DC sweep (tt).
vramp inh 0 pwl(0 0 20n {vdd} 40n 0)
xbufh inh clkh vdd 0 ref_buf
xpfdh clkh 0 vdd up_h upb_h dn_h dnb_h vdd 0 pfd

* ---------------------------------------------------------------- measured vectors
.save v(mid) v(vdd) i(vdda)
.save v(ina) v(clka) v(inb) v(clkb)
.save v(inh) v(xbufh.trig_b)

.control
* ---------------------------------------------------------------- delay, duty and power
* Start from zero with uic, because the operating point of the PFD loads does not converge at tt 0 C.
tran 1p 13n 0 1p uic
let half = v(mid)[0]
let supply = v(vdd)[0]
let low20 = 0.2 * supply
let high80 = 0.8 * supply
set h = $&half
set l20 = $&low20
set h80 = $&high80
meas tran tr_a  trig v(ina) val=$h td=4.5n rise=1 targ v(clka) val=$h td=4.5n rise=1
meas tran tf_a  trig v(ina) val=$h td=4.5n fall=1 targ v(clka) val=$h td=4.5n fall=1
meas tran hi_a  trig v(clka) val=$h td=4.5n rise=1 targ v(clka) val=$h td=4.5n fall=1
meas tran tr_b  trig v(inb) val=$h td=4.5n rise=1 targ v(clkb) val=$h td=4.5n rise=1
meas tran hi_b  trig v(clkb) val=$h td=4.5n rise=1 targ v(clkb) val=$h td=4.5n fall=1
meas tran slew_a trig v(clka) val=$l20 td=4.5n rise=1 targ v(clka) val=$h80 td=4.5n rise=1
meas tran iavg_a avg i(vdda) from=5n to=13n
let ref_buf_delay_ps      = tr_a * 1e12
let ref_buf_delay_fall_ps = tf_a * 1e12
let ref_buf_duty_pct      = hi_a / 4n * 100
let ref_buf_delay_slow_ps = tr_b * 1e12
let ref_buf_duty_slow_pct = hi_b / 4n * 100
let ref_buf_rise_ps       = slew_a * 1e12
let ref_buf_power_uw      = -iavg_a * supply * 1e6
print ref_buf_delay_ps ref_buf_delay_fall_ps ref_buf_duty_pct
print ref_buf_delay_slow_ps ref_buf_duty_slow_pct ref_buf_rise_ps ref_buf_power_uw

* ---------------------------------------------------------------- thresholds on the ramp
tran 1p 40n 0 1p uic
meas tran vth_rise find v(inh) when v(xbufh.trig_b)=$h td=1n fall=1
meas tran vth_fall find v(inh) when v(xbufh.trig_b)=$h td=21n rise=1
let ref_buf_vth_rise_mv = vth_rise * 1e3
let ref_buf_vth_fall_mv = vth_fall * 1e3
let ref_buf_hyst_mv     = (vth_rise - vth_fall) * 1e3
print ref_buf_vth_rise_mv ref_buf_vth_fall_mv ref_buf_hyst_mv
.endc

.end
