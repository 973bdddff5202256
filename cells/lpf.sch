v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch - series R-C loop filter, R1 set by rsel} -400 -500 0 0 0.4 0.4 {}
T {Ports} -400 -440 0 0 0.3 0.3 {}
C {iopin.sym} -380 -380 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -380 -340 0 0 {name=p2 lab=c1top}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=rsel1}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=rsel0}
C {iopin.sym} -380 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p6 lab=vss}
T {Filter} 0 0 0 0 0.3 0.3 {}
C {res.sym} 0 100 0 0 {name=RA value="\{5.1255k*rscale\}" tc1="\{rtc1\}"}
T {N = 8 value less the nominal 100 ohm switch} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=tap1}
C {res.sym} 400 100 0 0 {name=RB value="\{0.6169k*rscale\}" tc1="\{rtc1\}"}
T {N = 10 step} 440 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 70 0 0 {name=l3 lab=tap1}
C {lab_pin.sym} 400 130 0 0 {name=l4 lab=tap2}
C {res.sym} 800 100 0 0 {name=RC value="\{0.5576k*rscale\}" tc1="\{rtc1\}"}
T {N = 12 step} 840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 70 0 0 {name=l5 lab=tap2}
C {lab_pin.sym} 800 130 0 0 {name=l6 lab=tap3}
C {res.sym} 1200 100 0 0 {name=RD value="\{1.0901k*rscale\}" tc1="\{rtc1\}"}
T {N = 16 step plus the switch left out of RA} 1240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 70 0 0 {name=l7 lab=tap3}
C {lab_pin.sym} 1200 130 0 0 {name=l8 lab=c1top}
C {cap.sym} 1600 100 0 0 {name=C1 value="\{20p*cscale\}"}
T {integrating capacitor} 1640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 70 0 0 {name=l9 lab=c1top}
C {lab_pin.sym} 1600 130 0 0 {name=l10 lab=vss}
C {cap.sym} 2000 100 0 0 {name=C2 value="\{0.4p*cscale\}"}
T {ripple pole} 2040 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 70 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 2000 130 0 0 {name=l12 lab=vss}
T {Tap switches} 0 380 0 0 0.3 0.3 {}
C {nfet.sym} 0 480 0 0 {name=MSN0 model=nmos_lvt l=20n nfin=64}
T {about 100 ohm with MSP at 0.35 V} 60 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=tap1}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=short0}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=c1top}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 480 0 0 {name=MSP0 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 420 450 0 0 {name=l17 lab=c1top}
C {lab_pin.sym} 380 480 0 0 {name=l18 lab=shortb0}
C {lab_pin.sym} 420 510 0 0 {name=l19 lab=tap1}
C {lab_pin.sym} 420 480 0 0 {name=l20 lab=vdd}
C {nfet.sym} 800 480 0 0 {name=MSN1 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 820 450 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} 780 480 0 0 {name=l22 lab=short1}
C {lab_pin.sym} 820 510 0 0 {name=l23 lab=c1top}
C {lab_pin.sym} 820 480 0 0 {name=l24 lab=vss}
C {pfet.sym} 1200 480 0 0 {name=MSP1 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1220 450 0 0 {name=l25 lab=c1top}
C {lab_pin.sym} 1180 480 0 0 {name=l26 lab=shortb1}
C {lab_pin.sym} 1220 510 0 0 {name=l27 lab=tap2}
C {lab_pin.sym} 1220 480 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1600 480 0 0 {name=MSN2 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 450 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} 1580 480 0 0 {name=l30 lab=short2}
C {lab_pin.sym} 1620 510 0 0 {name=l31 lab=c1top}
C {lab_pin.sym} 1620 480 0 0 {name=l32 lab=vss}
C {pfet.sym} 2000 480 0 0 {name=MSP2 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2020 450 0 0 {name=l33 lab=c1top}
C {lab_pin.sym} 1980 480 0 0 {name=l34 lab=shortb2}
C {lab_pin.sym} 2020 510 0 0 {name=l35 lab=tap3}
C {lab_pin.sym} 2020 480 0 0 {name=l36 lab=vdd}
T {Decoder} 0 760 0 0 0.3 0.3 {}
C {pfet.sym} 0 860 0 0 {name=MI1P model=pmos_lvt l=20n nfin=1}
T {input inverters} 60 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 830 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l38 lab=rsel1}
C {lab_pin.sym} 20 890 0 0 {name=l39 lab=rsel1b}
C {lab_pin.sym} 20 860 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 860 0 0 {name=MI1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 830 0 0 {name=l41 lab=rsel1b}
C {lab_pin.sym} 380 860 0 0 {name=l42 lab=rsel1}
C {lab_pin.sym} 420 890 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 860 0 0 {name=l44 lab=vss}
C {pfet.sym} 800 860 0 0 {name=MI0P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 830 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 780 860 0 0 {name=l46 lab=rsel0}
C {lab_pin.sym} 820 890 0 0 {name=l47 lab=rsel0b}
C {lab_pin.sym} 820 860 0 0 {name=l48 lab=vdd}
C {nfet.sym} 1200 860 0 0 {name=MI0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 830 0 0 {name=l49 lab=rsel0b}
C {lab_pin.sym} 1180 860 0 0 {name=l50 lab=rsel0}
C {lab_pin.sym} 1220 890 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 860 0 0 {name=l52 lab=vss}
C {pfet.sym} 1600 860 0 0 {name=MD0PA model=pmos_lvt l=20n nfin=1}
T {rsel 0 shorts from tap1} 1660 800 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 830 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 860 0 0 {name=l54 lab=rsel1}
C {lab_pin.sym} 1620 890 0 0 {name=l55 lab=md0_mid}
C {lab_pin.sym} 1620 860 0 0 {name=l56 lab=vdd}
C {pfet.sym} 2000 860 0 0 {name=MD0PB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 830 0 0 {name=l57 lab=md0_mid}
C {lab_pin.sym} 1980 860 0 0 {name=l58 lab=rsel0}
C {lab_pin.sym} 2020 890 0 0 {name=l59 lab=short0}
C {lab_pin.sym} 2020 860 0 0 {name=l60 lab=vdd}
C {nfet.sym} 0 1080 0 0 {name=MD0NA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1050 0 0 {name=l61 lab=short0}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=rsel1}
C {lab_pin.sym} 20 1110 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l64 lab=vss}
C {nfet.sym} 400 1080 0 0 {name=MD0NB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1050 0 0 {name=l65 lab=short0}
C {lab_pin.sym} 380 1080 0 0 {name=l66 lab=rsel0}
C {lab_pin.sym} 420 1110 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l68 lab=vss}
C {pfet.sym} 800 1080 0 0 {name=MD1PA model=pmos_lvt l=20n nfin=1}
T {rsel 1 shorts from tap2} 860 1020 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1050 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 1080 0 0 {name=l70 lab=rsel1}
C {lab_pin.sym} 820 1110 0 0 {name=l71 lab=md1_mid}
C {lab_pin.sym} 820 1080 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1200 1080 0 0 {name=MD1PB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1050 0 0 {name=l73 lab=md1_mid}
C {lab_pin.sym} 1180 1080 0 0 {name=l74 lab=rsel0b}
C {lab_pin.sym} 1220 1110 0 0 {name=l75 lab=short1}
C {lab_pin.sym} 1220 1080 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1600 1080 0 0 {name=MD1NA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1050 0 0 {name=l77 lab=short1}
C {lab_pin.sym} 1580 1080 0 0 {name=l78 lab=rsel1}
C {lab_pin.sym} 1620 1110 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1080 0 0 {name=l80 lab=vss}
C {nfet.sym} 2000 1080 0 0 {name=MD1NB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1050 0 0 {name=l81 lab=short1}
C {lab_pin.sym} 1980 1080 0 0 {name=l82 lab=rsel0b}
C {lab_pin.sym} 2020 1110 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 1080 0 0 {name=l84 lab=vss}
C {pfet.sym} 0 1300 0 0 {name=MD2PA model=pmos_lvt l=20n nfin=1}
T {rsel 2 shorts from tap3} 60 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=rsel1b}
C {lab_pin.sym} 20 1330 0 0 {name=l87 lab=md2_mid}
C {lab_pin.sym} 20 1300 0 0 {name=l88 lab=vdd}
C {pfet.sym} 400 1300 0 0 {name=MD2PB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1270 0 0 {name=l89 lab=md2_mid}
C {lab_pin.sym} 380 1300 0 0 {name=l90 lab=rsel0}
C {lab_pin.sym} 420 1330 0 0 {name=l91 lab=short2}
C {lab_pin.sym} 420 1300 0 0 {name=l92 lab=vdd}
C {nfet.sym} 800 1300 0 0 {name=MD2NA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1270 0 0 {name=l93 lab=short2}
C {lab_pin.sym} 780 1300 0 0 {name=l94 lab=rsel1b}
C {lab_pin.sym} 820 1330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 820 1300 0 0 {name=l96 lab=vss}
C {nfet.sym} 1200 1300 0 0 {name=MD2NB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1270 0 0 {name=l97 lab=short2}
C {lab_pin.sym} 1180 1300 0 0 {name=l98 lab=rsel0}
C {lab_pin.sym} 1220 1330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l100 lab=vss}
C {pfet.sym} 1600 1300 0 0 {name=MB0P model=pmos_lvt l=20n nfin=1}
T {PMOS gate drive} 1660 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l102 lab=short0}
C {lab_pin.sym} 1620 1330 0 0 {name=l103 lab=shortb0}
C {lab_pin.sym} 1620 1300 0 0 {name=l104 lab=vdd}
C {nfet.sym} 2000 1300 0 0 {name=MB0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1270 0 0 {name=l105 lab=shortb0}
C {lab_pin.sym} 1980 1300 0 0 {name=l106 lab=short0}
C {lab_pin.sym} 2020 1330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2020 1300 0 0 {name=l108 lab=vss}
C {pfet.sym} 0 1520 0 0 {name=MB1P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1490 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1520 0 0 {name=l110 lab=short1}
C {lab_pin.sym} 20 1550 0 0 {name=l111 lab=shortb1}
C {lab_pin.sym} 20 1520 0 0 {name=l112 lab=vdd}
C {nfet.sym} 400 1520 0 0 {name=MB1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1490 0 0 {name=l113 lab=shortb1}
C {lab_pin.sym} 380 1520 0 0 {name=l114 lab=short1}
C {lab_pin.sym} 420 1550 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1520 0 0 {name=l116 lab=vss}
C {pfet.sym} 800 1520 0 0 {name=MB2P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1490 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1520 0 0 {name=l118 lab=short2}
C {lab_pin.sym} 820 1550 0 0 {name=l119 lab=shortb2}
C {lab_pin.sym} 820 1520 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 1520 0 0 {name=MB2N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1490 0 0 {name=l121 lab=shortb2}
C {lab_pin.sym} 1180 1520 0 0 {name=l122 lab=short2}
C {lab_pin.sym} 1220 1550 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1520 0 0 {name=l124 lab=vss}
T {Wire loads} 0 1800 0 0 0.3 0.3 {}
C {cap.sym} 0 1900 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 1870 0 0 {name=l125 lab=md0_mid}
C {lab_pin.sym} 0 1930 0 0 {name=l126 lab=vss}
C {cap.sym} 100 1900 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 1870 0 0 {name=l127 lab=md1_mid}
C {lab_pin.sym} 100 1930 0 0 {name=l128 lab=vss}
C {cap.sym} 200 1900 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 1870 0 0 {name=l129 lab=md2_mid}
C {lab_pin.sym} 200 1930 0 0 {name=l130 lab=vss}
C {cap.sym} 300 1900 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 1870 0 0 {name=l131 lab=rsel0b}
C {lab_pin.sym} 300 1930 0 0 {name=l132 lab=vss}
C {cap.sym} 400 1900 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 1870 0 0 {name=l133 lab=rsel1b}
C {lab_pin.sym} 400 1930 0 0 {name=l134 lab=vss}
C {cap.sym} 500 1900 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 1870 0 0 {name=l135 lab=short0}
C {lab_pin.sym} 500 1930 0 0 {name=l136 lab=vss}
C {cap.sym} 600 1900 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 1870 0 0 {name=l137 lab=short1}
C {lab_pin.sym} 600 1930 0 0 {name=l138 lab=vss}
C {cap.sym} 700 1900 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 1870 0 0 {name=l139 lab=short2}
C {lab_pin.sym} 700 1930 0 0 {name=l140 lab=vss}
C {cap.sym} 800 1900 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 1870 0 0 {name=l141 lab=shortb0}
C {lab_pin.sym} 800 1930 0 0 {name=l142 lab=vss}
C {cap.sym} 900 1900 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 1870 0 0 {name=l143 lab=shortb1}
C {lab_pin.sym} 900 1930 0 0 {name=l144 lab=vss}
C {cap.sym} 1000 1900 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 1870 0 0 {name=l145 lab=shortb2}
C {lab_pin.sym} 1000 1930 0 0 {name=l146 lab=vss}
C {cap.sym} 1100 1900 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 1870 0 0 {name=l147 lab=tap1}
C {lab_pin.sym} 1100 1930 0 0 {name=l148 lab=vss}
C {cap.sym} 1200 1900 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 1870 0 0 {name=l149 lab=tap2}
C {lab_pin.sym} 1200 1930 0 0 {name=l150 lab=vss}
C {cap.sym} 1300 1900 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 1870 0 0 {name=l151 lab=tap3}
C {lab_pin.sym} 1300 1930 0 0 {name=l152 lab=vss}
C {cap.sym} 1400 1900 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 1870 0 0 {name=l153 lab=c1top}
C {lab_pin.sym} 1400 1930 0 0 {name=l154 lab=vss}
C {cap.sym} 1500 1900 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 1870 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 1500 1930 0 0 {name=l156 lab=vss}
