* ----------------------------------------------------------------------------
* bias.sp: bias_tc unit current, start-up and standby
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and enable
* The supply ramps from zero, so both cores must start on their own. bias_en
* drops at 300 ns and returns at 400 ns for a second start. Its edges take 30 ns
* because a 10 ns edge stopped the transient on a time step in core A's mirror
* stack at ff (1 ns did at every corner); the controller holds bias_en high anyway.
vdd  vdd 0 dc {vdd} pwl(0 0 1n {vdd})
ven  en  0 dc {vdd} pwl(0 0 1n {vdd} 300n {vdd} 330n 0 400n 0 430n {vdd})
xbias en nbias pbias vdd 0 bias_tc

* ---------------------------------------------------------------- unit copies
* One NMOS and one PMOS unit of the bias contract, each into a 0 V probe.
vnp  vdd nprobe 0
nn1  nprobe nbias n1 0 nmos_lvt l=20n nfin=2
nn2  n1 nbias n2 0 nmos_lvt l=20n nfin=2
nn3  n2 nbias n3 0 nmos_lvt l=20n nfin=2
nn4  n3 nbias 0 0 nmos_lvt l=20n nfin=2
vpp  pprobe 0 0
np1  p1 pbias vdd vdd pmos_lvt l=20n nfin=4
np2  p2 pbias p1 vdd pmos_lvt l=20n nfin=4
np3  p3 pbias p2 vdd pmos_lvt l=20n nfin=4
np4  pprobe pbias p3 vdd pmos_lvt l=20n nfin=4

.control
* ---------------------------------------------------------------- operating point
op
let iu_ua = i(vnp)*1e6
let ip_ua = i(vpp)*1e6
let vnbias = v(nbias)
let vpbias = v(pbias)
let bias_power_uw = -i(vdd)*v(vdd)*1e6 - (iu_ua + ip_ua)*v(vdd)
print iu_ua ip_ua vnbias vpbias bias_power_uw

* ---------------------------------------------------------------- start-up and standby
* The step is held to 50 ps: at ss, 0.665 V, 0 C the free step stopped at 315.6 ns on
* the falling bias_en edge (time step too small at core A's xbias.apa1).
tran 0.1n 700n 0 0.05n uic
meas tran start_a find i(vnp) at=290n
meas tran off_a find i(vnp) at=390n
meas tran restart_a find i(vnp) at=690n
let iu_start_ua = start_a*1e6
let iu_off_na = off_a*1e9
let iu_restart_ua = restart_a*1e6
print iu_start_ua iu_off_na iu_restart_ua
.endc
.end
