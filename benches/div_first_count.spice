* ----------------------------------------------------------------------------
* div_first_count.spice: first divider counts after phase-aligned releases
* ----------------------------------------------------------------------------
* Set the lists moduli and phases in a control section ahead of the .include line,
* because the release loop below reads them when it starts.

.csparam vhalf = {vdd/2}

* Gear, because trapezoidal integration rings on the kit cells' input nets at time steps
* above 1 ps. Each release's operating point goes straight to source stepping (noopiter,
* gminsteps=0): the direct solve and both gmin stepping forms fail on div_prog's kit
* cells, and at ff an operating point took 14.3 s of CPU with them and 0.6 s without,
* with node voltages within 51 uV of each other. With gmin stepping, KLU lost the
* operating point at ff for N = 16; from source stepping it gives Sparse's figures to the
* last digit at ff for N = 8 and 16, in 0.8 of the CPU.
.options method=gear rshunt=1e10 noopiter gminsteps=0 klu

vdd    vdd       0  {vdd}

* ---------------------------------------------------------------- release control
* Each release is its own short transient from the operating point of the clear state,
* with vco_out low as the stopped ring holds it. div_en rises at 0.2 ns, as the
* controller's flip-flop drives it on E0, through 200 ohm and a kit buffer.
ven    en_unit   0  pwl(0 0 0.2n 0 0.22n 1)
een    en_src    0  en_unit 0 {vdd}
ren    en_src    en_in  200
cin    en_in     0  {cwire}
xenbuf 0 vdd en_in div_en BUFx2_ASAP7_75t_L
cen    div_en    0  {cwire}

* ---------------------------------------------------------------- ring output
* A burst that starts at the release's phase, set for each release below.
vvco   vco_unit  0  pulse(0 1 1n 15p 15p 235p 500p 1)
evco   vco_src   0  vco_unit 0 {vdd}
rvco   vco_src   vco_out  200
cvco   vco_out   0  {cwire}

* ---------------------------------------------------------------- modulus word
vmod2  m2_unit   0  dc 0
vmod1  m1_unit   0  dc 1
vmod0  m0_unit   0  dc 1
emod2  mod2      0  m2_unit 0 {vdd}
emod1  mod1      0  m1_unit 0 {vdd}
emod0  mod0      0  m0_unit 0 {vdd}

* ---------------------------------------------------------------- dividers and loads
xdiv2  vco_out div_en d2 vdd 0 div2_tspc
xprog  d2 mod2 mod1 mod0 div_en fb_clk vdd 0 div_prog
xcount 0 vdd d2 count_in INVx1_ASAP7_75t_L
xpfd   0 vdd fb_clk pfd_in INVx1_ASAP7_75t_L
ccount count_in  0  {cwire}
cpfd   pfd_in    0  {cwire}

.control
save v(vco_out) v(d2) v(fb_clk) v(div_en)

let errors = 0
let releases = 0
let latency_max = 0
let latency_min = 1
let offset_max = 0
let offset_min = 1

* ---------------------------------------------------------------- each phase at each N
* The bursts start 100 ps + i T/8 after div_en's source crossing, with 15 ps added for the
* buffer. The measured offset from div_en's own crossing is printed. A release counts as
* right when F1 comes on the N-th rising vco_out edge and no fb_clk edge comes before it.
foreach n $moduli
  alter vmod2 = 1
  alter vmod1 = 0
  alter vmod0 = 0
  if $n = 8
    alter vmod2 = 0
    alter vmod1 = 1
    alter vmod0 = 1
  end
  if $n = 12
    alter vmod0 = 1
  end
  if $n = 16
    alter vmod1 = 1
    alter vmod0 = 1
  end
  let per = 4e-9/$n
  let pw  = per/2 - 15p
  let bursts = $n + 2
  foreach i $phases
    let delay = 0.21n + 15p + 100p + $i*per/8 - 7.5p
    let stop = delay + ($n + 0.5)*per + 0.3n
    alter @vvco[pulse] = [ 0 1 $&delay 15p 15p $&pw $&per $&bursts ]
    tran 3p $&stop 0 3p

    let enable = -1
    let t1 = -1
    let f1 = -1
    let dk = -1
    meas tran enable when v(div_en)=$&vhalf rise=1
    meas tran t1 when v(vco_out)=$&vhalf rise=1
    meas tran f1 when v(fb_clk)=$&vhalf rise=1
    let bad = 0
    let latency = 0
    let offset = t1 - enable
    if t1 < 0
      let bad = 1
    end
    if enable < 0
      let bad = 1
    end
    if f1 < t1
      let bad = 1
    end
    if bad = 0
      meas tran dk when v(d2)=$&vhalf rise=last from=$&t1 to=$&f1
      let edges = floor((dk - t1)/per + 1e-3) + 1
      if dk < 0
        let bad = 1
      end
      if edges <> $n
        let bad = 1
      end
      let latency = f1 - (t1 + (edges - 1)*per)
      echo "release n $n phase $i fb_clk at vco_out edge $&edges"
    end
    if bad = 1
      echo "release n $n phase $i wrong or missing first count"
    end
    set bad_run = "$&bad"
    set latency_run = "$&latency"
    set offset_run = "$&offset"
    setplot const
    destroy all
    let releases = releases + 1
    let errors = errors + $bad_run
    if $bad_run = 0
      if $latency_run > latency_max
        let latency_max = $latency_run
      end
      if $latency_run < latency_min
        let latency_min = $latency_run
      end
      if $offset_run > offset_max
        let offset_max = $offset_run
      end
      if $offset_run < offset_min
        let offset_min = $offset_run
      end
    end
  end
end

* ---------------------------------------------------------------- figures
* An unset list runs no release: print no figure then, so that the row fails.
if releases = 0
  echo "no release run: moduli or phases unset"
else
  let latency_max_ps = latency_max*1e12
  let latency_min_ps = latency_min*1e12
  let offset_max_ps = offset_max*1e12
  let offset_min_ps = offset_min*1e12
  echo "release_count_errors = $&errors"
  echo "releases = $&releases"
  echo "f1_latency_max_ps = $&latency_max_ps"
  echo "f1_latency_min_ps = $&latency_min_ps"
  echo "first_edge_after_div_en_min_ps = $&offset_min_ps"
  echo "first_edge_after_div_en_max_ps = $&offset_max_ps"
end
.endc
