* ----------------------------------------------------------------------------
* pfd_release.sp: PFD first compare after the aligned release
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
* E0 of case k is the reference edge on which the ring would restart, placed at
* the PFD's ref pin. tb is the reference path's delay from source to pin, less
* that of the fb source, at tt.
.param tedge = 15p
.param tb    = 53p
.func restart(k) {9n + 25p + tb + 12n*k}

* The request, divider and set sources are B-sources of tanh edges centred on
* their times, with the 10 to 90 % time of a 15 ps ramp. They set no breakpoints:
* on PWL sources the run stopped at a corner of a request edge (26.07 ns, on a
* time step below one unit in the last place) at ss with twice the wire load.
.param tau = {0.8*tedge/2.197}
.func rise(t0) {0.5*(1 + tanh((time - t0)/tau))}
.func high(t0, t1) {rise(t0) - rise(t1)}

* ---------------------------------------------------------------- supplies and bias
vdd  vdd  0 {vdd}
vben bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- reference through ref_buf
vsrc sref 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rsrc sref ref_in 1k
cpin ref_in 0 20f
xbuf ref_in ref_clk vdd 0 ref_buf
cwref ref_clk 0 {cwire}

* ---------------------------------------------------------------- release request
* Cases 0 to 6 place the request from -300 to +300 ps about E0 with F1 - E1 of
* +100 ps, cases 7 and 8 take -100 and 0 ps, and cases 9 to 13 add stale edges.
* The request is dropped 1 ns after E1, so the PFD is cleared again before the
* next case. It stays high after case 13.
breq sreq 0 v = {vdd} * (
+   high(restart(0)-300p, restart(0)+5n)  + high(restart(1)-200p, restart(1)+5n)
+ + high(restart(2)-100p, restart(2)+5n)  + high(restart(3), restart(3)+5n)
+ + high(restart(4)+100p, restart(4)+5n)  + high(restart(5)+200p, restart(5)+5n)
+ + high(restart(6)+300p, restart(6)+5n)  + high(restart(7)+50p, restart(7)+5n)
+ + high(restart(8)+50p, restart(8)+5n)   + high(restart(9)+50p, restart(9)+5n)
+ + high(restart(10)+50p, restart(10)+5n) + high(restart(11)+50p, restart(11)+5n)
+ + high(restart(12)+50p, restart(12)+5n) + rise(restart(13)+50p))
rreq sreq req 200
cwreq req 0 {cwire}

* ---------------------------------------------------------------- divider output
* F1 sits at E1 plus the case's offset. The stale edges F0 of cases 9 to 13 lie
* between E0 and the release, across the release, or just before E0. The last
* two edges follow E1 of case 13 in phase and give the steady reset pulse.
bfb sfb 0 v = {vdd} * (
+   high(restart(0)+4.1n, restart(0)+5.1n)   + high(restart(1)+4.1n, restart(1)+5.1n)
+ + high(restart(2)+4.1n, restart(2)+5.1n)   + high(restart(3)+4.1n, restart(3)+5.1n)
+ + high(restart(4)+4.1n, restart(4)+5.1n)   + high(restart(5)+4.1n, restart(5)+5.1n)
+ + high(restart(6)+4.1n, restart(6)+5.1n)   + high(restart(7)+3.9n, restart(7)+4.9n)
+ + high(restart(8)+4n, restart(8)+5n)
+ + high(restart(9)+1n, restart(9)+1.5n)    + high(restart(9)+4.1n, restart(9)+5.1n)
+ + high(restart(10)+1n, restart(10)+1.5n)  + high(restart(10)+3.9n, restart(10)+4.9n)
+ + high(restart(11)+1.8n, restart(11)+2.4n) + high(restart(11)+4.1n, restart(11)+5.1n)
+ + high(restart(12)-100p, restart(12)+400p) + high(restart(12)+4.1n, restart(12)+5.1n)
+ + high(restart(13)-100p, restart(13)+400p) + high(restart(13)+3.9n, restart(13)+4.9n)
+ + high(restart(13)+8n, restart(13)+9n)    + high(restart(13)+12n, restart(13)+13n))
rfb sfb fb 200
cwfb fb 0 {cwire}

* ---------------------------------------------------------------- release flop on the falling edge
* D takes the inverted request, so QN is the released enable. SETN holds the
* flop at pfd_en low until the first reference cycle.
bset sset 0 v = {vdd} * rise(0.5n)
rset sset set_n 200
xrefi  0 vdd ref_clk ref_clk_b INVx1_ASAP7_75t_L
xreqi  0 vdd req req_b INVx1_ASAP7_75t_L
xen    0 vdd ref_clk_b req_b vdd set_n pfd_en DFFASRHQNx1_ASAP7_75t_L
cwrefb ref_clk_b 0 {cwire}
cwreqb req_b     0 {cwire}
cwset  set_n     0 {cwire}
cwen   pfd_en    0 {cwire}

* ---------------------------------------------------------------- PFD and pump at mid trim
xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vdd 0 0 0 0 0 pfd_en vctrl nbias pbias vdd 0 cp
vhold vctrl 0 0.375
cwup  up  0 {cwire}
cwupb upb 0 {cwire}
cwdn  dn  0 {cwire}
cwdnb dnb 0 {cwire}

* ---------------------------------------------------------------- measured vectors
.save v(vdd) v(ref_clk) v(fb) v(pfd_en) v(up) v(dn)

.control
* ---------------------------------------------------------------- transient
* The release flop starts set and the PFD starts cleared, so the operating
* point is defined.
tran 1p 179n 0 2p
let tend = time[length(time) - 1]
if tend < 178.99n
  echo pfd_release: transient stopped at $&tend s
  quit 1
end
let supply = v(vdd)[0]
let half = supply/2
let quiet = supply/4
set h = $&half

* ---------------------------------------------------------------- steady reset pulse
* Two cycles after case 13 with fb in phase, read as the overlap of UP and DN.
let up_rise_steady = -1
let up_fall_steady = -1
let dn_rise_steady = -1
let dn_fall_steady = -1
meas tran up_rise_steady when v(up)=$h rise=1 td=176.5n
meas tran up_fall_steady when v(up)=$h fall=1 td=176.5n
meas tran dn_rise_steady when v(dn)=$h rise=1 td=176.5n
meas tran dn_fall_steady when v(dn)=$h fall=1 td=176.5n
if up_rise_steady < 0 | up_fall_steady < 0 | dn_rise_steady < 0 | dn_fall_steady < 0
  echo pfd_release: no steady reset pulse after the last case
  quit 1
end
let overlap_start = up_rise_steady
if dn_rise_steady > overlap_start
  let overlap_start = dn_rise_steady
end
let overlap_end = up_fall_steady
if dn_fall_steady < overlap_end
  let overlap_end = dn_fall_steady
end
let reset = overlap_end - overlap_start

* ---------------------------------------------------------------- cases
* A case passes when the enable rises after the falling edge that follows E0
* and before E1, UP and DN stay under a quarter of the supply while it is low,
* and the first UP and DN pulses start within 150 ps of E1 and F1 with widths
* of their lead plus the reset pulse, each within 10 ps.
let tolerance = 10p
let latest = 150p
let release_cases = 0
let release_errors = 0
let release_worst_ps = 0
let release_quiet_mv = 0
let k = 0
while k < 14
  let base = 9n + 12n*k
  let start = base - 1n
  set at = $&start
  let e0 = -1
  meas tran e0 when v(ref_clk)=$h rise=1 td=$at
  let start = base - 3n
  set at = $&start
  let en_rise = -1
  meas tran en_rise when v(pfd_en)=$h rise=1 td=$at
  let en_fall = 1n
  if k > 0
    let start = base - 9n
    set at = $&start
    let en_fall = -1
    meas tran en_fall when v(pfd_en)=$h fall=1 td=$at
  end
  let failed = 0
  if e0 < 0 | en_rise < 0 | en_fall < 0
    let failed = 1
    let en_rise = base + 2n
  end
  set at = $&en_rise
  let e1 = -1
  let f1 = -1
  let up_rise = -1
  let dn_rise = -1
  meas tran e1 when v(ref_clk)=$h rise=1 td=$at
  meas tran f1 when v(fb)=$h rise=1 td=$at
  meas tran up_rise when v(up)=$h rise=1 td=$at
  meas tran dn_rise when v(dn)=$h rise=1 td=$at
  let up_fall = -1
  let dn_fall = -1
  if up_rise > 0
    set at = $&up_rise
    meas tran up_fall when v(up)=$h fall=1 td=$at
  end
  if dn_rise > 0
    set at = $&dn_rise
    meas tran dn_fall when v(dn)=$h fall=1 td=$at
  end
  let found = 1
  if e1 < 0 | f1 < 0 | up_fall < 0 | dn_fall < 0
    let found = 0
    let failed = 1
  end

  * while cleared
  if failed = 0
    set at = $&en_fall
    set upto = $&en_rise
    meas tran up_peak max v(up) from=$at to=$upto
    meas tran dn_peak max v(dn) from=$at to=$upto
    if up_peak > release_quiet_mv/1000
      let release_quiet_mv = up_peak*1000
    end
    if dn_peak > release_quiet_mv/1000
      let release_quiet_mv = dn_peak*1000
    end
    if up_peak > quiet | dn_peak > quiet
      let failed = 1
    end
    if en_fall > e0 - 3n | en_rise < e0 + 1.5n | en_rise > e1 - 1n | e1 > e0 + 4.5n
      let failed = 1
    end
  end

  * first pulse pair
  if found = 1
    let lead = f1 - e1
    let up_width = up_fall - up_rise
    let dn_width = dn_fall - dn_rise
    let up_error = up_width - reset
    let dn_error = dn_width - reset
    if lead > 0
      let up_error = up_error - lead
    else
      let dn_error = dn_error + lead
    end
    let error = abs(up_error)
    if abs(dn_error) > error
      let error = abs(dn_error)
    end
    if error > release_worst_ps/1e12
      let release_worst_ps = error*1e12
    end
    if error > tolerance
      let failed = 1
    end
    if up_rise < e1 | up_rise > e1 + latest | dn_rise < f1 | dn_rise > f1 + latest
      let failed = 1
    end
  end

  let release_cases = release_cases + 1
  let release_errors = release_errors + failed
  let release_ps = (en_rise - e0)*1e12
  if found = 1
    let lead_ps = lead*1e12
    let error_ps = error*1e12
    echo pfd_release case $&k, release $&release_ps ps after E0, F1-E1 $&lead_ps ps, width error $&error_ps ps, failed $&failed
  else
    echo pfd_release case $&k, release $&release_ps ps after E0, no first UP and DN pulse pair, failed
  end
  let k = k + 1
end

let release_reset_ps = reset*1e12
print release_errors release_cases release_worst_ps release_reset_ps release_quiet_mv
.endc

.end
