* ----------------------------------------------------------------------------
* vc_ref.sp: preset levels, settling, power and release step
* ----------------------------------------------------------------------------

* With the default charge tolerance the time step collapses at the fast input
* edges (1 ns at ff, 61 ns at tt), so it is tightened here.
.option chgtol=1e-16

* ---------------------------------------------------------------- supply and bias
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
ven  en   0 {vdd}
xbias en nbias pbias vdd 0 bias_tc
* The operating point starts near the bias core's working state, away from its
* zero-current one: at ss, 0.665 V, 0 C neither gmin nor source stepping found it.
.nodeset v(nbias)=0.47 v(pbias)=0.38

* ---------------------------------------------------------------- I_u and I_u R_x/32
* fiu copies the current of a unit NMOS into R_x/32.
xunit iu_drain nbias 0 unit_nmos
viu   iu_drain 0 0.3
fiu   step_ref 0 viu 1
rstep step_ref 0 {562.5*rscale} tc1={rtc1}

.subckt unit_nmos d g s
n1 d  g m1 s nmos_lvt l=20n nfin=2
n2 m1 g m2 s nmos_lvt l=20n nfin=2
n3 m2 g m3 s nmos_lvt l=20n nfin=2
n4 m3 g s  s nmos_lvt l=20n nfin=2
.ends unit_nmos

* ---------------------------------------------------------------- preset sequence
* Plates discharged as after power-up. pre_en at 1 ns with k = 0, then
* k = -16 at 61 ns, k = +16 at 81 ns, k = 0 at 101 ns, release at 121 ns.
vpre  pre_s 0 pwl(0 0 1n 0 1.015n {vdd} 121n {vdd} 121.015n 0)
vcp   cp_s  0 pwl(0 0 121n 0 121.015n {vdd})
vb5   b5_s  0 pwl(0 0 81n 0 81.015n {vdd} 101n {vdd} 101.015n 0)
vb4   b4_s  0 pwl(0 {vdd} 61n {vdd} 61.015n 0 101n 0 101.015n {vdd})
rpre  pre_s pre_en  200
rcp   cp_s  cp_en   200
rb5   b5_s  preset5 200
rb4   b4_s  preset4 200
rb3   preset3 0 200
rb2   preset2 0 200
rb1   preset1 0 200
rb0   preset0 0 200

* ---------------------------------------------------------------- preset and filter, N = 16
xref pre_en preset5 preset4 preset3 preset2 preset1 preset0 cp_en vctrl c1top nbias pbias vddr 0 vc_ref
xlpf vctrl c1top rsel1 rsel0 vdd 0 lpf
vr1  rsel1 0 {vdd}
vr0  rsel0 0 {vdd}
.ic v(vctrl)=0 v(c1top)=0

* ---------------------------------------------------------------- idle pump on vctrl, trim 28
* The pump is enabled with the release, as in the loop, and its steering inputs
* stay low as the cleared PFD holds them.
xcp   up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 cp_en vctrl nbias pbias vdd 0 cp
rup   up   0   200
rupb  upb  vdd 200
rdn   dn   0   200
rdnb  dnb  vdd 200
rt5   trim5 0   200
rt4   trim4 vdd 200
rt3   trim3 vdd 200
rt2   trim2 vdd 200
rt1   trim1 0   200
rt0   trim0 0   200

* ---------------------------------------------------------------- wire loads between blocks
* Each net that runs from one block to another carries one estimated wire load.
cwnb  nbias  0 {cwire}
cwpb  pbias  0 {cwire}
cwvc  vctrl  0 {cwire}
cwc1  c1top  0 {cwire}
cwpre pre_en 0 {cwire}
cwcp  cp_en  0 {cwire}

.save v(vctrl) v(c1top) v(vddr) v(xref.vc) v(xref.tap0) v(xref.tap32) v(step_ref) i(viu) i(vddr)
.save v(xref.close) v(xref.close_b) v(xref.pre) v(xref.preb)

.control
tran 10p 131n

* ---------------------------------------------------------------- levels
meas tran vc     find v(xref.vc)    at=60n
meas tran v_low  find v(xref.tap0)  at=60n
meas tran v_high find v(xref.tap32) at=60n
meas tran iu     find i(viu)        at=60n
meas tran step_iu_rx find v(step_ref) at=60n
let step_mv       = (v_high - v_low)/32*1e3
let step_iu_rx_mv = step_iu_rx*1e3
let step_ratio    = step_mv/step_iu_rx_mv
let iu_ua         = -iu*1e6
print step_mv step_iu_rx_mv step_ratio iu_ua

* ---------------------------------------------------------------- plate levels at the end of each window
meas tran top_c    find v(c1top) at=60.5n
meas tran top_low  find v(c1top) at=80.5n
meas tran top_high find v(c1top) at=100.5n
meas tran top_back find v(c1top) at=120.5n
let error_vc_mv   = (top_c - vc)*1e3
let error_low_mv  = (top_low - v_low)*1e3
let error_high_mv = (top_high - v_high)*1e3
print error_vc_mv error_low_mv error_high_mv

* ---------------------------------------------------------------- settling to 1 mV
let err_top0 = abs(v(c1top) - top_c)
let err_ctl0 = abs(v(vctrl) - top_c)
let err_top1 = abs(v(c1top) - top_low)
let err_ctl1 = abs(v(vctrl) - top_low)
let err_top2 = abs(v(c1top) - top_high)
let err_ctl2 = abs(v(vctrl) - top_high)
let err_top3 = abs(v(c1top) - top_back)
let err_ctl3 = abs(v(vctrl) - top_back)
meas tran last_top0 when err_top0=1m cross=LAST from=1n   to=60.5n
meas tran last_ctl0 when err_ctl0=1m cross=LAST from=1n   to=60.5n
meas tran last_top1 when err_top1=1m cross=LAST from=61n  to=80.5n
meas tran last_ctl1 when err_ctl1=1m cross=LAST from=61n  to=80.5n
meas tran last_top2 when err_top2=1m cross=LAST from=81n  to=100.5n
meas tran last_ctl2 when err_ctl2=1m cross=LAST from=81n  to=100.5n
meas tran last_top3 when err_top3=1m cross=LAST from=101n to=120.5n
meas tran last_ctl3 when err_ctl3=1m cross=LAST from=101n to=120.5n
let settle_power_up_ns = (max(last_top0, last_ctl0) - 1n)*1e9
let settle_down_ns     = (max(last_top1, last_ctl1) - 61n)*1e9
let settle_up_ns       = (max(last_top2, last_ctl2) - 81n)*1e9
let settle_back_ns     = (max(last_top3, last_ctl3) - 101n)*1e9
print settle_power_up_ns settle_down_ns settle_up_ns settle_back_ns

* ---------------------------------------------------------------- power and release
meas tran idrive avg i(vddr) from=115n to=120n
meas tran iidle  avg i(vddr) from=126n to=131n
meas tran top_released  find v(c1top) at=131n
meas tran ctrl_released find v(vctrl) at=131n
let drive_power_uw  = -idrive*v(vddr)[0]*1e6
let idle_power_uw   = -iidle*v(vddr)[0]*1e6
let release_step_mv = max(abs(top_released - top_back), abs(ctrl_released - top_back))*1e3
print drive_power_uw idle_power_uw release_step_mv

* ---------------------------------------------------------------- signed step of each plate at release
meas tran top_held  find v(c1top) at=120.9n
meas tran ctrl_held find v(vctrl) at=120.9n
let release_step_vctrl_mv = (ctrl_released - ctrl_held)*1e3
let release_step_c1top_mv = (top_released - top_held)*1e3
print release_step_vctrl_mv release_step_c1top_mv

* ---------------------------------------------------------------- release order
* The gap runs from the later switch gate edge to the earlier edge of pre and
* preb, each at half the supply; it is positive when the switches open first.
let half = v(vddr)[0]/2
meas tran close_off   when v(xref.close)=$&half   fall=1 from=120n
meas tran close_b_off when v(xref.close_b)=$&half rise=1 from=120n
meas tran pre_off     when v(xref.pre)=$&half     fall=1 from=120n
meas tran preb_off    when v(xref.preb)=$&half    rise=1 from=120n
let release_gap_ps = (min(pre_off, preb_off) - max(close_off, close_b_off))*1e12
print release_gap_ps
.endc
.end
