* ----------------------------------------------------------------------------
* standby.sp: supply current of the analog core in standby
* ----------------------------------------------------------------------------

.include spice/vco.spice
.include spice/wimtoc_analog.spice

* ---------------------------------------------------------------- conditions
.param band   = 9
.param trim   = 28

* ---------------------------------------------------------------- supplies
* The pad inverters have their own supply, so idd is the core's alone.
vdd    vdd   0 {vdd}
vddio  vddio 0 {vdd}

* ---------------------------------------------------------------- reference through its source impedance
vsrc   src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rsrc   src pad 1k
cpad   pad 0 {20f*cscale}
xpad1  0 vddio pad pad_b INVx1_ASAP7_75t_L
xpad2  0 vddio pad_b ref_in INVx1_ASAP7_75t_L

* ---------------------------------------------------------------- standby controls
vbias  bias_en 0 {vdd}
vtune  tune_en 0 0
vvco   vco_en  0 0
vdiv   div_en  0 0
vpfd   pfd_en  0 0
vcp    cp_en   0 0
vpre   pre_en  0 0
voe    oe      0 0

* ---------------------------------------------------------------- held codes
vb3    band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2    band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1    band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0    band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vt5    trim5 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
vt4    trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vt3    trim3 0 {vdd*(floor(trim/8)  - 2*floor(trim/16))}
vt2    trim2 0 {vdd*(floor(trim/4)  - 2*floor(trim/8))}
vt1    trim1 0 {vdd*(floor(trim/2)  - 2*floor(trim/4))}
vt0    trim0 0 {vdd*(floor(trim/1)  - 2*floor(trim/2))}
vm2    mod2  0 0
vm1    mod1  0 {vdd}
vm0    mod0  0 {vdd}
vr1    rsel1 0 0
vr0    rsel0 0 0
vp5    preset5 0 0
vp4    preset4 0 {vdd}
vp3    preset3 0 0
vp2    preset2 0 0
vp1    preset1 0 0
vp0    preset0 0 0

* ---------------------------------------------------------------- core
xcore  ref_in ref_clk fb_clk d2 dn ck_out vctrl band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+      mod2 mod1 mod0 rsel1 rsel0 pre_en preset5 preset4 preset3 preset2 preset1 preset0
+      bias_en tune_en vco_en div_en pfd_en cp_en oe vdd 0 wimtoc_analog
cload  ck_out 0 {50f*cscale}
xdnload 0 vdd fb_clk dn vdd vdd dn_held DFFASRHQNx1_ASAP7_75t_L

* ---------------------------------------------------------------- run
* The run starts from the operating point of standby, the state that the chip holds,
* with the reference running from the pad. Started from zero with uic, the ring's PMOS
* diode kept charging itune through its own subthreshold current with no sink to stop
* it, and its mirrors copied that tail into the supply: on the four-fold ring 181 uA
* was read at 24 to 40 ns from zero, against 64.5 uA from the operating point. Gear at
* 2 ps, as in the loop bench, because at 5 ps the pad node stalled the run at 3 ns.
* Its operating point failed at tt without aid, as the loop's does at ff, so every node
* has a 10 Gohm shunt (circuit.OPERATING_POINT_AIDS), at most 70 pA a node.
.option method=gear rshunt=1e10
.save i(vdd)
* the average over the last four reference cycles
.tran 2p 40n 0 2p

.control
run
meas tran idd_avg avg i(vdd) from=24n to=40n
let idd_ua = -1e6 * idd_avg
print idd_ua
.endc
.end
