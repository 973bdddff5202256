* cp.sp: charge pump currents, matching and pulse charge

* ---------------------------------------------------------------- conditions
.param code  = 26
.param vmv   = 375
.param upon  = 0
.param dnon  = 0
.param enable = 1

* ---------------------------------------------------------------- supply and bias
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- trim code and enable
vt5  trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4  trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3  trim3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vt2  trim2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vt1  trim1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vt0  trim0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vcpen cp_en 0 {vdd*enable}

* ---------------------------------------------------------------- steering inputs
* Held levels for the DC points, a 40 ps pulse pair for the transient.
vup   up_s  0 pulse({vdd*upon}     {vdd} 1n 15p 15p 40p 4n)
vupb  upb_s 0 pulse({vdd*(1-upon)} 0     1n 15p 15p 40p 4n)
vdn   dn_s  0 pulse({vdd*dnon}     {vdd} 1n 15p 15p 40p 4n)
vdnb  dnb_s 0 pulse({vdd*(1-dnon)} 0     1n 15p 15p 40p 4n)
rup   up_s  up  200
rupb  upb_s upb 200
rdn   dn_s  dn  200
rdnb  dnb_s dnb 200

* ---------------------------------------------------------------- pump into a held vctrl
vhold vctrl 0 {vmv/1000}
xcp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd 0 cp

.control
set units = degrees

* ---------------------------------------------------------------- currents by code and vctrl
foreach c 15 26 53
  foreach v 300 375 450
    alterparam code = $c
    alterparam vmv = $v
    alterparam upon = 0
    alterparam dnon = 0
    reset
    op
    let idle = i(vhold)
    set idle = $&idle
    alterparam upon = 1
    reset
    op
    let iupval = (i(vhold) - $idle)*1e6
    set iup = $&iupval
    let iup_c{$c}_v{$v} = iupval
    print iup_c{$c}_v{$v}
    alterparam upon = 0
    alterparam dnon = 1
    reset
    op
    let idn_c{$c}_v{$v} = ($idle - i(vhold))*1e6
    let mismatch_c{$c}_v{$v}_pct = 200*($iup - idn_c{$c}_v{$v})/($iup + idn_c{$c}_v{$v})
    print idn_c{$c}_v{$v} mismatch_c{$c}_v{$v}_pct
  end
end

* ---------------------------------------------------------------- idle power and disabled leakage
alterparam code = 26
alterparam vmv = 375
alterparam upon = 0
alterparam dnon = 0
reset
op
let power_uw = -i(vdd)*v(vdd)*1e6
print power_uw
alterparam enable = 0
reset
op
let leak_off_na = i(vhold)*1e9
print leak_off_na

* ---------------------------------------------------------------- pulse pair charge
alterparam enable = 1
reset
tran 0.5p 5n
meas tran qraw integ i(vhold) from=0.5n to=4.5n
meas tran qbase integ i(vhold) from=0.1n to=0.5n
let qnet_fc = (qraw - 10*qbase)*1e15
print qnet_fc
.endc
.end
