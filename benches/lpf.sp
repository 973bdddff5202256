* ----------------------------------------------------------------------------
* lpf.sp: loop filter resistor at each rsel setting
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- conditions
.param sel  = 0
.param vmv  = 375

* ---------------------------------------------------------------- supply and bias
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- select inputs
vs1  rsel1_s 0 {vdd*floor(sel/2)}
vs0  rsel0_s 0 {vdd*(sel - 2*floor(sel/2))}
rs1  rsel1_s rsel1 200
rs0  rsel0_s rsel0 200

* ---------------------------------------------------------------- filter between held plates
* A 10 mV difference across R1 gives its value, and a lone 6.4 kohm
* resistor of the same kind gives the target at this corner.
vctl vctrl 0 {vmv/1000 + 0.005}
vtop c1top 0 {vmv/1000 - 0.005}
xlpf vctrl c1top rsel1 rsel0 vdd 0 lpf
vref rtop 0 0.01
rref rtop 0 {6.4k*rscale} tc1={rtc1}

* ---------------------------------------------------------------- measured vectors
.save i(vctl) i(vref)

.control
* ---------------------------------------------------------------- R1 by setting and vctrl
foreach v 300 375 450
  alterparam vmv = $v
  foreach s 0 1 2 3
    alterparam sel = $s
    reset
    op
    let r1_sel{$s}_v{$v}_kohm = -0.01/i(vctl)/1000
    print r1_sel{$s}_v{$v}_kohm
    if $s = 0
      let target = -0.01/i(vref)*sqrt(8/12)
    end
    if $s = 1
      let target = -0.01/i(vref)*sqrt(10/12)
    end
    if $s = 2
      let target = -0.01/i(vref)
    end
    if $s = 3
      let target = -0.01/i(vref)*sqrt(16/12)
    end
    let r1_sel{$s}_v{$v}_err_pct = 100*(r1_sel{$s}_v{$v}_kohm*1000/target - 1)
    print r1_sel{$s}_v{$v}_err_pct
  end
end
.endc
.end
