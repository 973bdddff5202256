* ref_buf testbench
* ============================================================================
* ref_buf.sp - reference buffer delay, duty, hysteresis and power
* ============================================================================

vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vmid mid  0 {vdd/2}

* ---------------------------------------------------------------- 50 ps edges
vsrca srca 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rsrca srca ina 1k
cpina ina  0   20f
xbufa ina clka vdda 0 ref_buf
cpfda clka 0 2f
xffa  0 vdd clka 0 qa DFFHQNx1_ASAP7_75t_L

* ---------------------------------------------------------------- 200 ps edges
vsrcb srcb 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rsrcb srcb inb 1k
cpinb inb  0   20f
xbufb inb clkb vdd 0 ref_buf
cpfdb clkb 0 2f
xffb  0 vdd clkb 0 qb DFFHQNx1_ASAP7_75t_L

* ---------------------------------------------------------------- threshold sweep
vramp inh 0 0
xbufh inh clkh vdd 0 ref_buf
cpfdh clkh 0 2f

.control
tran 1p 13n 0 1p
let half = v(mid)[0]
let supply = v(vdd)[0]
set halfv = $&half
set topv = $&supply
meas tran tr_a  trig v(ina) val=$&half rise=2 targ v(clka) val=$&half rise=2
meas tran tf_a  trig v(ina) val=$&half fall=2 targ v(clka) val=$&half fall=2
meas tran hi_a  trig v(clka) val=$&half rise=2 targ v(clka) val=$&half fall=2
meas tran tr_b  trig v(inb) val=$&half rise=2 targ v(clkb) val=$&half rise=2
meas tran hi_b  trig v(clkb) val=$&half rise=2 targ v(clkb) val=$&half fall=2
meas tran slew_a trig v(clka) val=0.14 rise=2 targ v(clka) val=0.56 rise=2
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

* Sweep up and then down, each from its own end, so the latch keeps its state along the sweep.
dc vramp 0 $topv 0.5m
meas dc vth_rise when v(clkh)=$halfv rise=1
set vthr = $&vth_rise
dc vramp $topv 0 -0.5m
meas dc vth_fall when v(clkh)=$halfv fall=1
let ref_buf_vth_rise_mv = $vthr * 1e3
let ref_buf_vth_fall_mv = vth_fall * 1e3
let ref_buf_hyst_mv     = ($vthr - vth_fall) * 1e3
print ref_buf_vth_rise_mv ref_buf_vth_fall_mv ref_buf_hyst_mv
.endc

.end
