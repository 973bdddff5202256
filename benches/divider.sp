* ----------------------------------------------------------------------------
* divider.sp: division ratio of div2_tspc and div_prog
* ----------------------------------------------------------------------------

.csparam vhalf = {vdd/2}

* ---------------------------------------------------------------- supplies
vdd   vdd     0  {vdd}

* ---------------------------------------------------------------- stimulus
* Sources run from 0 to 1 and are scaled by vdd, so the control loop can retune them.
vclk  ck_unit 0  pulse(0 1 0 15p 15p 235p 500p)
eclk  ck_src  0  ck_unit 0 {vdd}
rclk  ck_src  vco_out  200
ven   en_unit 0  pwl(0 0 300p 0 315p 1)
een   div_en  0  en_unit 0 {vdd}
vmod2 m2_unit 0  dc 0
vmod1 m1_unit 0  dc 1
vmod0 m0_unit 0  dc 1
vstep step_on 0  dc 0
vramp m2_step 0  pwl(0 0 5.13n 0 5.145n 1)
bmod2 mod2    0  v = {vdd} * (v(m2_unit) + v(step_on) * v(m2_step))
emod1 mod1    0  m1_unit 0 {vdd}
emod0 mod0    0  m0_unit 0 {vdd}

* ---------------------------------------------------------------- dividers and loads
xdiv2 vco_out div_en d2 vdd 0 div2_tspc
xprog d2 mod2 mod1 mod0 div_en fb_clk vdd 0 div_prog
xcal  0 vdd d2 0 cal_qn DFFHQNx1_ASAP7_75t_L
xpfd  0 vdd fb_clk 0 pfd_qn DFFHQNx1_ASAP7_75t_L
cfb   fb_clk  0  {1f*cscale + cwire}

* Every transient starts from zero (uic), because at ss and 0 C the operating point of the kit
* flip-flops has no solution. div_en is low at the start, so both dividers begin in their clear
* states, and the first fb_clk edge comes on the 2 M-th vco_out edge. The period from the first
* to the second fb_clk edge is therefore a whole count.
.control
save v(fb_clk) v(d2)

* ---------------------------------------------------------------- vco_out at 2.0 GHz, M = 4
* M = 4 alone, the product's lowest setting. Every modulus runs at 4.0 and 7.5 GHz, and the one
* dynamic stage, div2_tspc, sees the same input at every modulus, so 1.0 GHz covers its leakage.
let per = 1e-9/2.0
let pw  = per/2 - 15p
alter @vclk[pulse] = [ 0 1 0 15p 15p $&pw $&per ]
alter vmod2 = 0
alter vmod1 = 1
alter vmod0 = 1
let tstop = 500p + 18*per
tran 1p $&tstop uic
let fb_rise1 = -1
let fb_rise2 = -1
meas tran fb_rise1 when v(fb_clk)=$&vhalf rise=1
meas tran fb_rise2 when v(fb_clk)=$&vhalf rise=2
let period_ns = (fb_rise2 - fb_rise1)*1e9
let ratio = (fb_rise2 - fb_rise1)/per
echo "fb_period_m4_2g_ns = $&period_ns"
echo "ratio_m4_2g = $&ratio"
destroy all

* ---------------------------------------------------------------- vco_out at 4.0 GHz
let per = 1e-9/4.0
let pw  = per/2 - 15p
alter @vclk[pulse] = [ 0 1 0 15p 15p $&pw $&per ]
foreach m 4 5 6 8
  alter vmod2 = 1
  if $m = 4
    alter vmod2 = 0
  end
  alter vmod1 = 0
  alter vmod0 = 0
  if $m = 4
    alter vmod1 = 1
    alter vmod0 = 1
  end
  if $m = 6
    alter vmod0 = 1
  end
  if $m = 8
    alter vmod1 = 1
    alter vmod0 = 1
  end
  let tstop = 500p + (4*$m + 2)*per
  tran 1p $&tstop uic
  let fb_rise1 = -1
  let fb_rise2 = -1
  meas tran fb_rise1 when v(fb_clk)=$&vhalf rise=1
  meas tran fb_rise2 when v(fb_clk)=$&vhalf rise=2
  let period_ns = (fb_rise2 - fb_rise1)*1e9
  let ratio = (fb_rise2 - fb_rise1)/per
  echo "fb_period_m{$m}_4g_ns = $&period_ns"
  echo "ratio_m{$m}_4g = $&ratio"
  destroy all
end

* ---------------------------------------------------------------- vco_out at 7.5 GHz
let per = 1e-9/7.5
let pw  = per/2 - 15p
alter @vclk[pulse] = [ 0 1 0 15p 15p $&pw $&per ]
foreach m 4 5 6 8
  alter vmod2 = 1
  if $m = 4
    alter vmod2 = 0
  end
  alter vmod1 = 0
  alter vmod0 = 0
  if $m = 4
    alter vmod1 = 1
    alter vmod0 = 1
  end
  if $m = 6
    alter vmod0 = 1
  end
  if $m = 8
    alter vmod1 = 1
    alter vmod0 = 1
  end
  let tstop = 500p + (4*$m + 2)*per
  tran 1p $&tstop uic
  let fb_rise1 = -1
  let fb_rise2 = -1
  meas tran fb_rise1 when v(fb_clk)=$&vhalf rise=1
  meas tran fb_rise2 when v(fb_clk)=$&vhalf rise=2
  let period_ns = (fb_rise2 - fb_rise1)*1e9
  let ratio = (fb_rise2 - fb_rise1)/per
  echo "fb_period_m{$m}_7p5g_ns = $&period_ns"
  echo "ratio_m{$m}_7p5g = $&ratio"
  destroy all
end

* ---------------------------------------------------------------- vco_out at 1.0 GHz, M = 4
let per = 1e-9/1.0
let pw  = per/2 - 15p
alter @vclk[pulse] = [ 0 1 0 15p 15p $&pw $&per ]
alter vmod2 = 0
alter vmod1 = 1
alter vmod0 = 1
let tstop = 500p + 18*per
tran 1p $&tstop uic
let fb_rise1 = -1
let fb_rise2 = -1
meas tran fb_rise1 when v(fb_clk)=$&vhalf rise=1
meas tran fb_rise2 when v(fb_clk)=$&vhalf rise=2
let ratio = (fb_rise2 - fb_rise1)/per
echo "ratio_m4_1g = $&ratio"
destroy all

* ---------------------------------------------------------------- hold and start at 4 GHz
* div_en rises once in the high phase of vco_out and once 30 ps before a rising edge. d2 rises
* once as the deck starts from zero, so the first low pulse is looked for after 250 ps.
let per = 1e-9/4.0
let pw  = per/2 - 15p
alter @vclk[pulse] = [ 0 1 0 15p 15p $&pw $&per ]
tran 1p 1.2n uic
let d2_held_min = -1
let fb_held_max = -1
meas tran d2_held_min min v(d2) from=100p to=300p
meas tran fb_held_max max v(fb_clk) from=100p to=300p
let d2_held_min_mv = d2_held_min*1e3
let fb_held_max_mv = fb_held_max*1e3
echo "d2_held_min_mv = $&d2_held_min_mv"
echo "fb_clk_held_max_mv = $&fb_held_max_mv"
let d2_first_low = -1
meas tran d2_first_low trig v(d2) val=$&vhalf td=250p fall=1 targ v(d2) val=$&vhalf td=250p rise=1
let d2_first_low_ps = d2_first_low*1e12
echo "d2_first_low_in_phase_ps = $&d2_first_low_ps"
destroy all
alter @ven[pwl] = [ 0 0 455p 0 470p 1 ]
tran 1p 1.2n uic
let d2_first_low = -1
meas tran d2_first_low trig v(d2) val=$&vhalf td=400p fall=1 targ v(d2) val=$&vhalf td=400p rise=1
let d2_first_low_ps = d2_first_low*1e12
echo "d2_first_low_late_ps = $&d2_first_low_ps"
alter @ven[pwl] = [ 0 0 300p 0 315p 1 ]
destroy all

* ---------------------------------------------------------------- modulus step 4 to 8 at 4 GHz
* The step lands at 5.13 ns, in the middle of the third count, and every period must stay 2 ns or 4 ns.
alter vmod2 = 0
alter vmod1 = 1
alter vmod0 = 1
alter vstep = 1
tran 1p 17.5n uic
let bad_periods = 0
let long_periods = 0
let last = -1
foreach k 1 2 3 4 5
  let edge = -1
  meas tran edge when v(fb_clk)=$&vhalf rise=$k
  if last > 0
    let gap = (edge - last)*1e9
    if abs(gap - 2) > 0.01
      if abs(gap - 4) > 0.01
        let bad_periods = bad_periods + 1
      else
        let long_periods = long_periods + 1
      end
    end
  end
  let last = edge
end
echo "mod_step_bad_periods = $&bad_periods"
echo "mod_step_n16_periods = $&long_periods"
destroy all

* ---------------------------------------------------------------- highest input frequency, M = 5
alter vstep = 0
alter vmod2 = 1
alter vmod1 = 0
alter vmod0 = 0
let fmax = 0
foreach f 7.5 8.5 10 12 14
  let per = 1e-9/$f
  let pw  = 0.4*per
  let edge_time = 0.1*per
  alter @vclk[pulse] = [ 0 1 0 $&edge_time $&edge_time $&pw $&per ]
  let tstop = 500p + 24*per
  tran 0.5p $&tstop uic
  let fb_rise1 = -1
  let fb_rise2 = -1
  meas tran fb_rise1 when v(fb_clk)=$&vhalf rise=1
  meas tran fb_rise2 when v(fb_clk)=$&vhalf rise=2
  let ratio = (fb_rise2 - fb_rise1)/per
  if abs(ratio - 10) > 0.01
    destroy all
    break
  end
  let fmax = $f
  destroy all
end
echo "fmax_ghz = $&fmax"
.endc
.end
