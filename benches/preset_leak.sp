* ----------------------------------------------------------------------------
* preset_leak.sp: released preset leakage and standby current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
ven  en   0 {vdd}
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- released, pump enabled, k = 0
vpre  pre_en  0 0
vcp   cp_en   0 {vdd}
vb5   preset5 0 0
vb4   preset4 0 {vdd}
vb3   preset3 0 0
vb2   preset2 0 0
vb1   preset1 0 0
vb0   preset0 0 0
xref pre_en preset5 preset4 preset3 preset2 preset1 preset0 cp_en vctrl c1top nbias pbias vddr 0 vc_ref

* ---------------------------------------------------------------- wire loads between blocks
cwnb  nbias  0 {cwire}
cwpb  pbias  0 {cwire}
cwpre pre_en 0 {cwire}
cwcp  cp_en  0 {cwire}

* ---------------------------------------------------------------- plates held by the filter
* vsplit sets vctrl against c1top, as during a pump pulse.
vtop   c1top 0     0.37
vsplit vctrl c1top 0

.control
* ---------------------------------------------------------------- leakage, vctrl = c1top
dc vtop 0.25 0.50 0.025
let into_top  = -i(vtop) - i(vsplit)
let into_ctrl = i(vsplit)
let leak      = abs(into_top) + abs(into_ctrl)
let leak_na   = vecmax(leak)*1e9
let idle_ua   = vecmax(-i(vddr))*1e6
print leak_na idle_ua

* ---------------------------------------------------------------- leakage, vctrl 50 mV either side
alter vsplit dc=0.05
dc vtop 0.25 0.45 0.025
let into_top  = -i(vtop) - i(vsplit)
let into_ctrl = i(vsplit)
let leak      = abs(into_top) + abs(into_ctrl)
let leak_worst = vecmax(leak)
set above = $&leak_worst

alter vsplit dc=-0.05
dc vtop 0.30 0.50 0.025
let into_top  = -i(vtop) - i(vsplit)
let into_ctrl = i(vsplit)
let leak      = abs(into_top) + abs(into_ctrl)
let leak_split_na = max($above, vecmax(leak))*1e9
print leak_split_na

* ---------------------------------------------------------------- standby
alter vsplit dc=0
alter vcp dc=0
op
let standby_na = -i(vddr)*1e9
print standby_na
.endc
.end
