v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_tc.sch - beta-multiplier bias, I_u flat in temperature} -400 -420 0 0 0.4 0.4 {}
T {Ports} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=bias_en}
C {opin.sym} -300 -300 0 0 {name=p2 lab=nbias}
C {opin.sym} -300 -260 0 0 {name=p3 lab=pbias}
C {iopin.sym} -380 -220 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p5 lab=vss}
T {Mirror} 0 -360 0 0 0.3 0.3 {}
C {pfet.sym} 0 -260 0 0 {name=MP1 model=pmos_lvt l=100n nfin=4}
T {1:1 mirror, 5x min length against CLM} 60 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vdd}
C {pfet.sym} 300 -260 0 0 {name=MP2 model=pmos_lvt l=100n nfin=4}
T {matches MP1} 360 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -290 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=vdd}
T {K:1 pair, K = 4} 0 -180 0 0 0.3 0.3 {}
C {nfet.sym} 0 -100 0 0 {name=MN2 model=nmos_lvt l=200n nfin=8}
T {K = 4 copies of MN1; long for strong inversion, TC set with Rs} 60 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=src}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vss}
C {nfet.sym} 300 -100 0 0 {name=MN1 model=nmos_lvt l=200n nfin=2}
T {unit device, the I_u reference copied by every mirror} 360 -130 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vss}
C {res.sym} 0 40 0 0 {name=RS value="\{14k*rscale\}" tc1="\{rtc1\}"}
T {Rs: its +TC in Rs^2 offsets the fall of K'n with temperature, about 7 uA} 40 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 10 0 0 {name=l17 lab=src}
C {lab_pin.sym} 0 70 0 0 {name=l18 lab=vss}
T {Start-up} 0 140 0 0 0.3 0.3 {}
C {nfet.sym} 0 220 0 0 {name=MS1 model=nmos_lvt l=20n nfin=1}
T {pulls su low once nbias is up} 60 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=su}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l22 lab=vss}
C {pfet.sym} 300 220 0 0 {name=MS2 model=pmos_lvt l=400n nfin=1}
T {weak long pull-up, loses to MS1 in operation} 360 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 190 0 0 {name=l23 lab=supu}
C {lab_pin.sym} 280 220 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l25 lab=su}
C {lab_pin.sym} 320 220 0 0 {name=l26 lab=vdd}
C {pfet.sym} 600 220 0 0 {name=MS4 model=pmos_lvt l=20n nfin=1}
T {no start-up pull while disabled} 660 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 580 220 0 0 {name=l28 lab=en_b}
C {lab_pin.sym} 620 250 0 0 {name=l29 lab=supu}
C {lab_pin.sym} 620 220 0 0 {name=l30 lab=vdd}
C {nfet.sym} 900 220 0 0 {name=MS3 model=nmos_lvt l=20n nfin=1}
T {injects from pbias into nbias when off} 960 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 190 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 880 220 0 0 {name=l32 lab=su}
C {lab_pin.sym} 920 250 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 920 220 0 0 {name=l34 lab=vss}
T {Enable} 0 320 0 0 0.3 0.3 {}
C {pfet.sym} 0 400 0 0 {name=ME1 model=pmos_lvt l=20n nfin=1}
T {bias_en inverter} 60 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=bias_en}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=en_b}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vdd}
C {nfet.sym} 300 400 0 0 {name=ME2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=bias_en}
C {lab_pin.sym} 320 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l42 lab=vss}
C {pfet.sym} 600 400 0 0 {name=ME3 model=pmos_lvt l=20n nfin=1}
T {holds the mirror off} 660 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l44 lab=bias_en}
C {lab_pin.sym} 620 430 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 620 400 0 0 {name=l46 lab=vdd}
C {nfet.sym} 900 400 0 0 {name=ME4 model=nmos_lvt l=20n nfin=1}
T {holds the pair off} 960 370 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 880 400 0 0 {name=l48 lab=en_b}
C {lab_pin.sym} 920 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l50 lab=vss}
T {Wire loads} 0 500 0 0 0.3 0.3 {}
C {cap.sym} 0 580 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 550 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 0 610 0 0 {name=l52 lab=vss}
C {cap.sym} 100 580 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 550 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 100 610 0 0 {name=l54 lab=vss}
C {cap.sym} 200 580 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 550 0 0 {name=l55 lab=src}
C {lab_pin.sym} 200 610 0 0 {name=l56 lab=vss}
C {cap.sym} 300 580 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 550 0 0 {name=l57 lab=su}
C {lab_pin.sym} 300 610 0 0 {name=l58 lab=vss}
C {cap.sym} 400 580 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 550 0 0 {name=l59 lab=supu}
C {lab_pin.sym} 400 610 0 0 {name=l60 lab=vss}
C {cap.sym} 500 580 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 550 0 0 {name=l61 lab=en_b}
C {lab_pin.sym} 500 610 0 0 {name=l62 lab=vss}
