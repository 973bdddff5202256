v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco_gm.sch - degenerated NMOS transconductor, vctrl to I_fine} -400 -420 0 0 0.4 0.4 {}
T {Ports} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=en}
C {opin.sym} -300 -300 0 0 {name=p3 lab=ifine}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=vss}
T {Enable} 0 -360 0 0 0.3 0.3 {}
C {nfet.sym} 0 -260 0 0 {name=MEN model=nmos_lvt l=20n nfin=64}
T {series switch, wide so its drop stays small; vc_ref copies it} 60 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=ifine}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=dt}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vss}
T {Transconductor} 0 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 -60 0 0 {name=MGA model=nmos_lvt l=20n nfin=64}
T {upper half of the 2 x 20 nm stack, 2x min length for flicker, four times vc_ref's replica} 60 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=dt}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=vss}
C {nfet.sym} 0 40 0 0 {name=MGB model=nmos_lvt l=20n nfin=64}
T {lower half of the stack} 60 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=l9 lab=mid}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=vctrl}
C {lab_pin.sym} 20 70 0 0 {name=l11 lab=sg}
C {lab_pin.sym} 20 40 0 0 {name=l12 lab=vss}
C {res.sym} 300 40 0 0 {name=RDEG value="\{5k*rscale/4\}" tc1="\{rtc1\}"}
T {R_deg, the filter's resistor kind, four 5k units in parallel: 5k a unit widens the fine span so the top bands overlap, and four units carry the ring's four-fold current} 340 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 10 0 0 {name=l13 lab=sg}
C {lab_pin.sym} 300 70 0 0 {name=l14 lab=vss}
T {Wire loads} 0 160 0 0 0.3 0.3 {}
C {cap.sym} 0 240 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 210 0 0 {name=l15 lab=dt}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=vss}
C {cap.sym} 100 240 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 210 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 100 270 0 0 {name=l18 lab=vss}
C {cap.sym} 200 240 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 210 0 0 {name=l19 lab=sg}
C {lab_pin.sym} 200 270 0 0 {name=l20 lab=vss}
