v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=vctrl}
C {opin.sym} -100 -200 0 0 {name=p2 lab=ifine}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ifine}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {res.sym} 100 0 0 0 {name=R1 value="\{7k*rscale\}" tc1="\{rtc1\}"}
C {lab_pin.sym} 100 -30 0 0 {name=l5 lab=sg}
C {lab_pin.sym} 100 30 0 0 {name=l6 lab=vss}
C {cap.sym} 200 0 0 0 {name=C1 value="\{cwire\}"}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=sg}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
