* ----------------------------------------------------------------------------
* cp.sp: charge pump currents, matching and pulse charge
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- conditions
.param code   = 26
.param enable = 1
.param upon   = 0
.param dnon   = 0
.param mvhold = 375

* ---------------------------------------------------------------- supply and bias
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- trim code and enable
vt5   trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4   trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3   trim3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vt2   trim2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vt1   trim1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vt0   trim0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vcpen cp_en 0 {vdd*enable}

* ---------------------------------------------------------------- steering inputs
* Held levels for the DC sweeps, a 40 ps up and down pair for the transients.
vup   up_s  0 pulse({vdd*upon}     {vdd} 1n 15p 15p 40p 10n)
vupb  upb_s 0 pulse({vdd*(1-upon)} 0     1n 15p 15p 40p 10n)
vdn   dn_s  0 pulse({vdd*dnon}     {vdd} 1n 15p 15p 40p 10n)
vdnb  dnb_s 0 pulse({vdd*(1-dnon)} 0     1n 15p 15p 40p 10n)
rup   up_s  up  200
rupb  upb_s upb 200
rdn   dn_s  dn  200
rdnb  dnb_s dnb 200
cwup  up  0 {cwire}
cwupb upb 0 {cwire}
cwdn  dn  0 {cwire}
cwdnb dnb 0 {cwire}

* ---------------------------------------------------------------- pump into a held vctrl
vhold vctrl 0 {mvhold/1000}
vddcp vddcp 0 {vdd}
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vddcp 0 cp

.control
set worst = -1
set worstcode = 0
set worstmv = 0

* ---------------------------------------------------------------- currents by code and vctrl
* vctrl runs from 0.20 to 0.50 V in 25 mV steps. Each sweep must open a new
* plot of 13 points, so a failed sweep can never hand on the previous one's
* currents.
foreach c 15 26 53
  alterparam code = $c
  foreach state idle up dn
    alterparam upon = 0
    alterparam dnon = 0
    strcmp isup $state up
    strcmp isdn $state dn
    if $isup = 0
      alterparam upon = 1
    end
    if $isdn = 0
      alterparam dnon = 1
    end
    reset
    set before = $curplot
    dc vhold 0.2 0.5 0.025
    strcmp same $curplot $before
    if $same = 0
      echo cp: DC sweep failed at code $c, $state
      quit 1
    end
    let points = length(vhold#branch)
    if points <> 13
      echo cp: DC sweep at code $c, $state, ended after $&points points
      quit 1
    end
    set plot_{$state} = $curplot
  end

  let iup = ({$plot_up}.vhold#branch - {$plot_idle}.vhold#branch)*1e6
  let idn = ({$plot_idle}.vhold#branch - {$plot_dn}.vhold#branch)*1e6
  let low = vecmin(iup)
  let high = vecmax(iup)
  if vecmin(idn) < low
    let low = vecmin(idn)
  end
  if vecmax(idn) > high
    let high = vecmax(idn)
  end
  * A pump that did not run, or a current of the wrong sign, stops the run
  * rather than dropping a point from the worst.
  if low < 1 | high > 1000
    echo cp: pump currents at code $c run from $&low to $&high uA
    quit 1
  end
  let mis = 200*(iup - idn)/(iup + idn)
  let mag = abs(mis)
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
    let point = mag[$index]
    if point > $worst
      set worst = $&point
      set worstcode = $c
      let mv = 200 + 25*$index
      set worstmv = $&mv
    end
  end

  if $c = 26
    foreach mv 200 250 300 375 450 500
      let index = ($mv - 200)/25
      let iup_v{$mv} = iup[index]
      let idn_v{$mv} = idn[index]
      print iup_v{$mv} idn_v{$mv}
    end
  end
end

let mismatch_max_pct = $worst
let mismatch_max_code = $worstcode
let mismatch_max_mv = $worstmv
print mismatch_max_pct mismatch_max_code mismatch_max_mv

* ---------------------------------------------------------------- idle power and disabled leakage
alterparam code = 26
alterparam upon = 0
alterparam dnon = 0
reset
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
  echo cp: operating point failed
  quit 1
end
let power_uw = -i(vddcp)*v(vddcp)*1e6
print power_uw
alterparam enable = 0
reset
set before = $curplot
dc vhold 0.2 0.5 0.025
strcmp same $curplot $before
if $same = 0
  echo cp: DC sweep failed with the pump disabled
  quit 1
end
let leak_off_na = vecmax(abs(vhold#branch))*1e9
print leak_off_na

* ---------------------------------------------------------------- pulse pair charge
* One transient at each end of the range and at its middle, each from its own
* operating point. The window holds the pair and its settling, and the 0.4 ns
* before it gives the static current, scaled by 8 to the window's length.
* The 5 ps step limit keeps each figure within 5 aC of a 0.2 ps run (tt,
* 100 C) at a tenth of its time.
alterparam enable = 1
foreach mv 200 375 500
  alterparam mvhold = $mv
  reset
  save vhold#branch
  tran 1p 4.5n 0 5p
  let tend = time[length(time) - 1]
  if tend < 4.499n
    echo cp: transient at $mv mV stopped at $&tend s
    quit 1
  end
  meas tran qraw_v{$mv}  integ i(vhold) from=0.6n to=3.8n
  meas tran qbase_v{$mv} integ i(vhold) from=0.2n to=0.6n
  let charge = (qraw_v{$mv} - 8*qbase_v{$mv})*1e15
  set qnet_v{$mv} = $&charge
end
let qnet_low_fc  = $qnet_v200
let qnet_mid_fc  = $qnet_v375
let qnet_high_fc = $qnet_v500
print qnet_low_fc qnet_mid_fc qnet_high_fc
.endc
.end
