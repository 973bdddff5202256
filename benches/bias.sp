* bias.sp: bias_tc unit current and start-up
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en nbias pbias vdd 0 bias_tc
vsense vdd ncopy 0
Ncopy ncopy nbias 0 0 nmos_lvt l=200n nfin=2
.op
.control
op
let iu = -i(vsense)
print iu
print v(nbias) v(pbias)
.endc
