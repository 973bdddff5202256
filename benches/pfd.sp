* ----------------------------------------------------------------------------
* pfd.sp: PFD pulse widths, reset overlap, skew and power
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd  vdd  0 {vdd}
vdd0 vdd0 0 {vdd}
vmid mid  0 {vdd/2}

* ---------------------------------------------------------------- one PFD for each offset
* fb lags ref by the offset, so a positive offset widens up.

vref_p100 sref_p100 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vfb_p100  sfb_p100  0 pulse(0 {vdd} {1n+100p} 15p 15p 1.985n 4n)
rref_p100 sref_p100 ref_p100 200
rfb_p100  sfb_p100  fb_p100  200
xpfd_p100 ref_p100 fb_p100 vdd up_p100 upb_p100 dn_p100 dnb_p100 vdd 0 pfd
cup_p100  up_p100  0 1f
cupb_p100 upb_p100 0 1f
cdn_p100  dn_p100  0 1f
cdnb_p100 dnb_p100 0 1f

vref_p10 sref_p10 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vfb_p10  sfb_p10  0 pulse(0 {vdd} {1n+10p} 15p 15p 1.985n 4n)
rref_p10 sref_p10 ref_p10 200
rfb_p10  sfb_p10  fb_p10  200
xpfd_p10 ref_p10 fb_p10 vdd up_p10 upb_p10 dn_p10 dnb_p10 vdd 0 pfd
cup_p10  up_p10  0 1f
cupb_p10 upb_p10 0 1f
cdn_p10  dn_p10  0 1f
cdnb_p10 dnb_p10 0 1f

vref_0 sref_0 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vfb_0  sfb_0  0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
rref_0 sref_0 ref_0 200
rfb_0  sfb_0  fb_0  200
xpfd_0 ref_0 fb_0 vdd up_0 upb_0 dn_0 dnb_0 vdd0 0 pfd
cup_0  up_0  0 1f
cupb_0 upb_0 0 1f
cdn_0  dn_0  0 1f
cdnb_0 dnb_0 0 1f

vref_m10 sref_m10 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vfb_m10  sfb_m10  0 pulse(0 {vdd} {1n+-10p} 15p 15p 1.985n 4n)
rref_m10 sref_m10 ref_m10 200
rfb_m10  sfb_m10  fb_m10  200
xpfd_m10 ref_m10 fb_m10 vdd up_m10 upb_m10 dn_m10 dnb_m10 vdd 0 pfd
cup_m10  up_m10  0 1f
cupb_m10 upb_m10 0 1f
cdn_m10  dn_m10  0 1f
cdnb_m10 dnb_m10 0 1f

vref_m100 sref_m100 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
vfb_m100  sfb_m100  0 pulse(0 {vdd} {1n+-100p} 15p 15p 1.985n 4n)
rref_m100 sref_m100 ref_m100 200
rfb_m100  sfb_m100  fb_m100  200
xpfd_m100 ref_m100 fb_m100 vdd up_m100 upb_m100 dn_m100 dnb_m100 vdd 0 pfd
cup_m100  up_m100  0 1f
cupb_m100 upb_m100 0 1f
cdn_m100  dn_m100  0 1f
cdnb_m100 dnb_m100 0 1f

* ---------------------------------------------------------------- measured vectors
.save v(mid) v(vdd) i(vdd0)
.save v(up_p100) v(dn_p100) v(upb_p100) v(dnb_p100)
.save v(up_p10)  v(dn_p10)
.save v(up_0)    v(dn_0)    v(upb_0)    v(dnb_0)
.save v(up_m10)  v(dn_m10)
.save v(up_m100) v(dn_m100) v(upb_m100) v(dnb_m100)

.control
* ---------------------------------------------------------------- transient
* Start from zero with uic, because the operating point of the latch loops does not converge at tt 0 C.
* The PFDs settle in the first cycle, and every figure is read in the second.
tran 0.5p 9n 0 0.5p uic
let half = v(mid)[0]
let supply = v(vdd)[0]
set h = $&half

* ---------------------------------------------------------------- pulse widths
meas tran upr_p100 when v(up_p100)=$h rise=1 td=4.5n
meas tran upf_p100 when v(up_p100)=$h fall=1 td=4.5n
let up_ps_p100 = (upf_p100 - upr_p100) * 1e12
meas tran dnr_p100 when v(dn_p100)=$h rise=1 td=4.5n
meas tran dnf_p100 when v(dn_p100)=$h fall=1 td=4.5n
let dn_ps_p100 = (dnf_p100 - dnr_p100) * 1e12
meas tran upr_p10 when v(up_p10)=$h rise=1 td=4.5n
meas tran upf_p10 when v(up_p10)=$h fall=1 td=4.5n
let up_ps_p10 = (upf_p10 - upr_p10) * 1e12
meas tran dnr_p10 when v(dn_p10)=$h rise=1 td=4.5n
meas tran dnf_p10 when v(dn_p10)=$h fall=1 td=4.5n
let dn_ps_p10 = (dnf_p10 - dnr_p10) * 1e12
meas tran upr_0 when v(up_0)=$h rise=1 td=4.5n
meas tran upf_0 when v(up_0)=$h fall=1 td=4.5n
let up_ps_0 = (upf_0 - upr_0) * 1e12
meas tran dnr_0 when v(dn_0)=$h rise=1 td=4.5n
meas tran dnf_0 when v(dn_0)=$h fall=1 td=4.5n
let dn_ps_0 = (dnf_0 - dnr_0) * 1e12
meas tran upr_m10 when v(up_m10)=$h rise=1 td=4.5n
meas tran upf_m10 when v(up_m10)=$h fall=1 td=4.5n
let up_ps_m10 = (upf_m10 - upr_m10) * 1e12
meas tran dnr_m10 when v(dn_m10)=$h rise=1 td=4.5n
meas tran dnf_m10 when v(dn_m10)=$h fall=1 td=4.5n
let dn_ps_m10 = (dnf_m10 - dnr_m10) * 1e12
meas tran upr_m100 when v(up_m100)=$h rise=1 td=4.5n
meas tran upf_m100 when v(up_m100)=$h fall=1 td=4.5n
let up_ps_m100 = (upf_m100 - upr_m100) * 1e12
meas tran dnr_m100 when v(dn_m100)=$h rise=1 td=4.5n
meas tran dnf_m100 when v(dn_m100)=$h fall=1 td=4.5n
let dn_ps_m100 = (dnf_m100 - dnr_m100) * 1e12
let diff_ps_p100 = up_ps_p100 - dn_ps_p100
let diff_ps_p10 = up_ps_p10 - dn_ps_p10
let diff_ps_0 = up_ps_0 - dn_ps_0
let diff_ps_m10 = up_ps_m10 - dn_ps_m10
let diff_ps_m100 = up_ps_m100 - dn_ps_m100

* ---------------------------------------------------------------- reset overlap
let overlap_start = upr_0
if dnr_0 > upr_0
  let overlap_start = dnr_0
end
let overlap_end = upf_0
if dnf_0 < upf_0
  let overlap_end = dnf_0
end
let pfd_reset_ps = (overlap_end - overlap_start) * 1e12

* ---------------------------------------------------------------- complementary skew
meas tran upbf_p100 when v(upb_p100)=$h fall=1 td=4.5n
meas tran upbr_p100 when v(upb_p100)=$h rise=1 td=4.5n
let skew_up_lead_p100  = abs(upr_p100 - upbf_p100) * 1e12
let skew_up_trail_p100 = abs(upf_p100 - upbr_p100) * 1e12
meas tran dnbf_p100 when v(dnb_p100)=$h fall=1 td=4.5n
meas tran dnbr_p100 when v(dnb_p100)=$h rise=1 td=4.5n
let skew_dn_lead_p100  = abs(dnr_p100 - dnbf_p100) * 1e12
let skew_dn_trail_p100 = abs(dnf_p100 - dnbr_p100) * 1e12
meas tran upbf_0 when v(upb_0)=$h fall=1 td=4.5n
meas tran upbr_0 when v(upb_0)=$h rise=1 td=4.5n
let skew_up_lead_0  = abs(upr_0 - upbf_0) * 1e12
let skew_up_trail_0 = abs(upf_0 - upbr_0) * 1e12
meas tran dnbf_0 when v(dnb_0)=$h fall=1 td=4.5n
meas tran dnbr_0 when v(dnb_0)=$h rise=1 td=4.5n
let skew_dn_lead_0  = abs(dnr_0 - dnbf_0) * 1e12
let skew_dn_trail_0 = abs(dnf_0 - dnbr_0) * 1e12
meas tran upbf_m100 when v(upb_m100)=$h fall=1 td=4.5n
meas tran upbr_m100 when v(upb_m100)=$h rise=1 td=4.5n
let skew_up_lead_m100  = abs(upr_m100 - upbf_m100) * 1e12
let skew_up_trail_m100 = abs(upf_m100 - upbr_m100) * 1e12
meas tran dnbf_m100 when v(dnb_m100)=$h fall=1 td=4.5n
meas tran dnbr_m100 when v(dnb_m100)=$h rise=1 td=4.5n
let skew_dn_lead_m100  = abs(dnr_m100 - dnbf_m100) * 1e12
let skew_dn_trail_m100 = abs(dnf_m100 - dnbr_m100) * 1e12
let pfd_skew_ps = 0
if skew_up_lead_p100 > pfd_skew_ps
  let pfd_skew_ps = skew_up_lead_p100
end
if skew_up_trail_p100 > pfd_skew_ps
  let pfd_skew_ps = skew_up_trail_p100
end
if skew_dn_lead_p100 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_lead_p100
end
if skew_dn_trail_p100 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_trail_p100
end
if skew_up_lead_0 > pfd_skew_ps
  let pfd_skew_ps = skew_up_lead_0
end
if skew_up_trail_0 > pfd_skew_ps
  let pfd_skew_ps = skew_up_trail_0
end
if skew_dn_lead_0 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_lead_0
end
if skew_dn_trail_0 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_trail_0
end
if skew_up_lead_m100 > pfd_skew_ps
  let pfd_skew_ps = skew_up_lead_m100
end
if skew_up_trail_m100 > pfd_skew_ps
  let pfd_skew_ps = skew_up_trail_m100
end
if skew_dn_lead_m100 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_lead_m100
end
if skew_dn_trail_m100 > pfd_skew_ps
  let pfd_skew_ps = skew_dn_trail_m100
end

* ---------------------------------------------------------------- power at zero offset
meas tran iavg_0 avg i(vdd0) from=4.5n to=8.5n
let pfd_power_uw = -iavg_0 * supply * 1e6

print up_ps_p100 dn_ps_p100 up_ps_p10 dn_ps_p10 up_ps_0 dn_ps_0 up_ps_m10 dn_ps_m10 up_ps_m100 dn_ps_m100
print diff_ps_p100 diff_ps_p10 diff_ps_0 diff_ps_m10 diff_ps_m100
print pfd_reset_ps pfd_skew_ps pfd_power_uw
.endc

.end
