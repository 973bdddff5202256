* vc_ref.sp: preset levels and filter settling

* ---------------------------------------------------------------- supply and bias
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
ven  en   0 {vdd}
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- preset sequence
* 00 with the filter at 0.30 V, 01 (vc) at 1 ns, 11 (vh) at 41 ns.
vp1  p1_s 0 pwl(0 0 41n 0 41.015n {vdd})
vp0  p0_s 0 pwl(0 0  1n 0  1.015n {vdd})
rp1  p1_s preset1 200
rp0  p0_s preset0 200

* ---------------------------------------------------------------- reference and filter, N = 16
xref preset1 preset0 vctrl c1top nbias pbias vddr 0 vc_ref
xlpf vctrl c1top rsel1 rsel0 vdd 0 lpf
vr1  rsel1 0 {vdd}
vr0  rsel0 0 {vdd}
.ic v(vctrl)=0.30 v(c1top)=0.30

.control
* ---------------------------------------------------------------- levels and idle power
op
let vc = v(xref.vc)
let vl = v(xref.vl)
let vh = v(xref.vh)
let idle_power_uw = -i(vddr)*v(vddr)*1e6
print vc vl vh idle_power_uw
set vcdc = $&vc
set vhdc = $&vh

* ---------------------------------------------------------------- settling
tran 1p 81n
meas tran top_vc find v(c1top) at=40.5n
meas tran top_vh find v(c1top) at=80.5n
let err_top1 = abs(v(c1top) - top_vc)
let err_ctl1 = abs(v(vctrl) - top_vc)
let err_top2 = abs(v(c1top) - top_vh)
let err_ctl2 = abs(v(vctrl) - top_vh)
meas tran last_top1 when err_top1=1m cross=LAST from=1n to=40.5n
meas tran last_ctl1 when err_ctl1=1m cross=LAST from=1n to=40.5n
meas tran last_top2 when err_top2=1m cross=LAST from=41n to=80.5n
meas tran last_ctl2 when err_ctl2=1m cross=LAST from=41n to=80.5n
meas tran idrive avg i(vddr) from=60n to=80n
let settle_vc_ns = (max(last_top1, last_ctl1) - 1n)*1e9
let settle_vh_ns = (max(last_top2, last_ctl2) - 41n)*1e9
let error_vc_mv = (top_vc - $vcdc)*1e3
let error_vh_mv = (top_vh - $vhdc)*1e3
let drive_power_uw = -idrive*v(vddr)[0]*1e6
print settle_vc_ns settle_vh_ns error_vc_mv error_vh_mv drive_power_uw
.endc
.end
