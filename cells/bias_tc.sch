v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_tc.sch - two beta-multiplier cores summed into I_u} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=bias_en}
C {opin.sym} -380 -360 0 0 {name=p2 lab=nbias}
C {opin.sym} -380 -320 0 0 {name=p3 lab=pbias}
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vss}
T {Core A} 0 -360 0 0 0.3 0.3 {}
C {pfet.sym} 0 -260 0 0 {name=MPA11 model=pmos_lvt l=20n nfin=16}
T {1:1 mirror, wide for headroom at 0.665 V} 60 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=pa}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=apa1}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -160 0 0 {name=MPA12 model=pmos_lvt l=20n nfin=16}
T {same stack} 60 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=apa1}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=apa2}
C {lab_pin.sym} 20 -160 0 0 {name=l8 lab=vdd}
C {pfet.sym} 0 -60 0 0 {name=MPA13 model=pmos_lvt l=20n nfin=16}
T {same stack} 60 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l9 lab=apa2}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=pa}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=apa3}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vdd}
C {pfet.sym} 0 40 0 0 {name=MPA14 model=pmos_lvt l=20n nfin=16}
T {same stack} 60 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=l13 lab=apa3}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=pa}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=pa}
C {lab_pin.sym} 20 40 0 0 {name=l16 lab=vdd}
C {pfet.sym} 300 -260 0 0 {name=MPA21 model=pmos_lvt l=20n nfin=16}
T {matches the mirror diode} 360 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -290 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -260 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 320 -230 0 0 {name=l19 lab=apb1}
C {lab_pin.sym} 320 -260 0 0 {name=l20 lab=vdd}
C {pfet.sym} 300 -160 0 0 {name=MPA22 model=pmos_lvt l=20n nfin=16}
T {same stack} 360 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -190 0 0 {name=l21 lab=apb1}
C {lab_pin.sym} 280 -160 0 0 {name=l22 lab=pa}
C {lab_pin.sym} 320 -130 0 0 {name=l23 lab=apb2}
C {lab_pin.sym} 320 -160 0 0 {name=l24 lab=vdd}
C {pfet.sym} 300 -60 0 0 {name=MPA23 model=pmos_lvt l=20n nfin=16}
T {same stack} 360 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -90 0 0 {name=l25 lab=apb2}
C {lab_pin.sym} 280 -60 0 0 {name=l26 lab=pa}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=apb3}
C {lab_pin.sym} 320 -60 0 0 {name=l28 lab=vdd}
C {pfet.sym} 300 40 0 0 {name=MPA24 model=pmos_lvt l=20n nfin=16}
T {same stack} 360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 10 0 0 {name=l29 lab=apb3}
C {lab_pin.sym} 280 40 0 0 {name=l30 lab=pa}
C {lab_pin.sym} 320 70 0 0 {name=l31 lab=na}
C {lab_pin.sym} 320 40 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 240 0 0 {name=MNA21 model=nmos_lvt l=20n nfin=32}
T {K = 16 in fins: V_R near 0.3 V, well above the pair's offsets} 60 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=pa}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=na}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=ana1}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
C {nfet.sym} 0 340 0 0 {name=MNA22 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 310 0 0 {name=l37 lab=ana1}
C {lab_pin.sym} -20 340 0 0 {name=l38 lab=na}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=ana2}
C {lab_pin.sym} 20 340 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 440 0 0 {name=MNA23 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=ana2}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=na}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=ana3}
C {lab_pin.sym} 20 440 0 0 {name=l44 lab=vss}
C {nfet.sym} 0 540 0 0 {name=MNA24 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l45 lab=ana3}
C {lab_pin.sym} -20 540 0 0 {name=l46 lab=na}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=ana4}
C {lab_pin.sym} 20 540 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 640 0 0 {name=MNA25 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 610 0 0 {name=l49 lab=ana4}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=na}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=ana5}
C {lab_pin.sym} 20 640 0 0 {name=l52 lab=vss}
C {nfet.sym} 0 740 0 0 {name=MNA26 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 710 0 0 {name=l53 lab=ana5}
C {lab_pin.sym} -20 740 0 0 {name=l54 lab=na}
C {lab_pin.sym} 20 770 0 0 {name=l55 lab=ana6}
C {lab_pin.sym} 20 740 0 0 {name=l56 lab=vss}
C {nfet.sym} 0 840 0 0 {name=MNA27 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 795 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 810 0 0 {name=l57 lab=ana6}
C {lab_pin.sym} -20 840 0 0 {name=l58 lab=na}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=ana7}
C {lab_pin.sym} 20 840 0 0 {name=l60 lab=vss}
C {nfet.sym} 0 940 0 0 {name=MNA28 model=nmos_lvt l=20n nfin=32}
T {same stack} 60 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 910 0 0 {name=l61 lab=ana7}
C {lab_pin.sym} -20 940 0 0 {name=l62 lab=na}
C {lab_pin.sym} 20 970 0 0 {name=l63 lab=sa}
C {lab_pin.sym} 20 940 0 0 {name=l64 lab=vss}
C {nfet.sym} 300 240 0 0 {name=MNA11 model=nmos_lvt l=20n nfin=2}
T {8 x 20 nm sets the inversion level} 360 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l65 lab=na}
C {lab_pin.sym} 280 240 0 0 {name=l66 lab=na}
C {lab_pin.sym} 320 270 0 0 {name=l67 lab=anb1}
C {lab_pin.sym} 320 240 0 0 {name=l68 lab=vss}
C {nfet.sym} 300 340 0 0 {name=MNA12 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 310 0 0 {name=l69 lab=anb1}
C {lab_pin.sym} 280 340 0 0 {name=l70 lab=na}
C {lab_pin.sym} 320 370 0 0 {name=l71 lab=anb2}
C {lab_pin.sym} 320 340 0 0 {name=l72 lab=vss}
C {nfet.sym} 300 440 0 0 {name=MNA13 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 410 0 0 {name=l73 lab=anb2}
C {lab_pin.sym} 280 440 0 0 {name=l74 lab=na}
C {lab_pin.sym} 320 470 0 0 {name=l75 lab=anb3}
C {lab_pin.sym} 320 440 0 0 {name=l76 lab=vss}
C {nfet.sym} 300 540 0 0 {name=MNA14 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l77 lab=anb3}
C {lab_pin.sym} 280 540 0 0 {name=l78 lab=na}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=anb4}
C {lab_pin.sym} 320 540 0 0 {name=l80 lab=vss}
C {nfet.sym} 300 640 0 0 {name=MNA15 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 610 0 0 {name=l81 lab=anb4}
C {lab_pin.sym} 280 640 0 0 {name=l82 lab=na}
C {lab_pin.sym} 320 670 0 0 {name=l83 lab=anb5}
C {lab_pin.sym} 320 640 0 0 {name=l84 lab=vss}
C {nfet.sym} 300 740 0 0 {name=MNA16 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 710 0 0 {name=l85 lab=anb5}
C {lab_pin.sym} 280 740 0 0 {name=l86 lab=na}
C {lab_pin.sym} 320 770 0 0 {name=l87 lab=anb6}
C {lab_pin.sym} 320 740 0 0 {name=l88 lab=vss}
C {nfet.sym} 300 840 0 0 {name=MNA17 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 795 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 810 0 0 {name=l89 lab=anb6}
C {lab_pin.sym} 280 840 0 0 {name=l90 lab=na}
C {lab_pin.sym} 320 870 0 0 {name=l91 lab=anb7}
C {lab_pin.sym} 320 840 0 0 {name=l92 lab=vss}
C {nfet.sym} 300 940 0 0 {name=MNA18 model=nmos_lvt l=20n nfin=2}
T {same stack} 360 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 910 0 0 {name=l93 lab=anb7}
C {lab_pin.sym} 280 940 0 0 {name=l94 lab=na}
C {lab_pin.sym} 320 970 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 320 940 0 0 {name=l96 lab=vss}
C {res.sym} 600 240 0 0 {name=RSA value="\{25.3k*rscale\}" tc1="\{rtc1\}"}
T {sets the core current} 640 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 210 0 0 {name=l97 lab=sa}
C {lab_pin.sym} 600 270 0 0 {name=l98 lab=vss}
C {nfet.sym} 0 1240 0 0 {name=MSA1 model=nmos_lvt l=20n nfin=1}
T {pulls the start-up node low once the core conducts} 60 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1210 0 0 {name=l99 lab=ua}
C {lab_pin.sym} -20 1240 0 0 {name=l100 lab=na}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 20 1240 0 0 {name=l102 lab=vss}
C {pfet.sym} 300 1240 0 0 {name=MSA21 model=pmos_lvt l=20n nfin=1}
T {weak pull-up, loses in operation} 360 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1210 0 0 {name=l103 lab=wa}
C {lab_pin.sym} 280 1240 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 320 1270 0 0 {name=l105 lab=asp1}
C {lab_pin.sym} 320 1240 0 0 {name=l106 lab=vdd}
C {pfet.sym} 300 1340 0 0 {name=MSA22 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1295 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1310 0 0 {name=l107 lab=asp1}
C {lab_pin.sym} 280 1340 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 320 1370 0 0 {name=l109 lab=asp2}
C {lab_pin.sym} 320 1340 0 0 {name=l110 lab=vdd}
C {pfet.sym} 300 1440 0 0 {name=MSA23 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1410 0 0 {name=l111 lab=asp2}
C {lab_pin.sym} 280 1440 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 320 1470 0 0 {name=l113 lab=asp3}
C {lab_pin.sym} 320 1440 0 0 {name=l114 lab=vdd}
C {pfet.sym} 300 1540 0 0 {name=MSA24 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1510 0 0 {name=l115 lab=asp3}
C {lab_pin.sym} 280 1540 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 320 1570 0 0 {name=l117 lab=asp4}
C {lab_pin.sym} 320 1540 0 0 {name=l118 lab=vdd}
C {pfet.sym} 300 1640 0 0 {name=MSA25 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1595 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1610 0 0 {name=l119 lab=asp4}
C {lab_pin.sym} 280 1640 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 320 1670 0 0 {name=l121 lab=asp5}
C {lab_pin.sym} 320 1640 0 0 {name=l122 lab=vdd}
C {pfet.sym} 300 1740 0 0 {name=MSA26 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1695 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1710 0 0 {name=l123 lab=asp5}
C {lab_pin.sym} 280 1740 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 320 1770 0 0 {name=l125 lab=asp6}
C {lab_pin.sym} 320 1740 0 0 {name=l126 lab=vdd}
C {pfet.sym} 300 1840 0 0 {name=MSA27 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1795 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1810 0 0 {name=l127 lab=asp6}
C {lab_pin.sym} 280 1840 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 320 1870 0 0 {name=l129 lab=asp7}
C {lab_pin.sym} 320 1840 0 0 {name=l130 lab=vdd}
C {pfet.sym} 300 1940 0 0 {name=MSA28 model=pmos_lvt l=20n nfin=1}
T {same stack} 360 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1910 0 0 {name=l131 lab=asp7}
C {lab_pin.sym} 280 1940 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 320 1970 0 0 {name=l133 lab=ua}
C {lab_pin.sym} 320 1940 0 0 {name=l134 lab=vdd}
C {pfet.sym} 600 1240 0 0 {name=MSA4 model=pmos_lvt l=20n nfin=1}
T {no start-up pull while disabled} 660 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1210 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 580 1240 0 0 {name=l136 lab=en_b}
C {lab_pin.sym} 620 1270 0 0 {name=l137 lab=wa}
C {lab_pin.sym} 620 1240 0 0 {name=l138 lab=vdd}
C {nfet.sym} 900 1240 0 0 {name=MSA3 model=nmos_lvt l=20n nfin=1}
T {injects from the mirror into the pair} 960 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1210 0 0 {name=l139 lab=pa}
C {lab_pin.sym} 880 1240 0 0 {name=l140 lab=ua}
C {lab_pin.sym} 920 1270 0 0 {name=l141 lab=na}
C {lab_pin.sym} 920 1240 0 0 {name=l142 lab=vss}
C {pfet.sym} 0 2240 0 0 {name=MEA3 model=pmos_lvt l=20n nfin=1}
T {holds the mirror off} 60 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2210 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l144 lab=bias_en}
C {lab_pin.sym} 20 2270 0 0 {name=l145 lab=pa}
C {lab_pin.sym} 20 2240 0 0 {name=l146 lab=vdd}
C {nfet.sym} 300 2240 0 0 {name=MEA4 model=nmos_lvt l=20n nfin=1}
T {holds the pair off} 360 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2210 0 0 {name=l147 lab=na}
C {lab_pin.sym} 280 2240 0 0 {name=l148 lab=en_b}
C {lab_pin.sym} 320 2270 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 320 2240 0 0 {name=l150 lab=vss}
T {Core B} 1500 -360 0 0 0.3 0.3 {}
C {pfet.sym} 1500 -260 0 0 {name=MPB11 model=pmos_lvt l=20n nfin=16}
T {1:1 mirror, wide for headroom at 0.665 V} 1560 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -290 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1480 -260 0 0 {name=l152 lab=pb}
C {lab_pin.sym} 1520 -230 0 0 {name=l153 lab=bpa1}
C {lab_pin.sym} 1520 -260 0 0 {name=l154 lab=vdd}
C {pfet.sym} 1500 -160 0 0 {name=MPB12 model=pmos_lvt l=20n nfin=16}
T {same stack} 1560 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -190 0 0 {name=l155 lab=bpa1}
C {lab_pin.sym} 1480 -160 0 0 {name=l156 lab=pb}
C {lab_pin.sym} 1520 -130 0 0 {name=l157 lab=bpa2}
C {lab_pin.sym} 1520 -160 0 0 {name=l158 lab=vdd}
C {pfet.sym} 1500 -60 0 0 {name=MPB13 model=pmos_lvt l=20n nfin=16}
T {same stack} 1560 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -90 0 0 {name=l159 lab=bpa2}
C {lab_pin.sym} 1480 -60 0 0 {name=l160 lab=pb}
C {lab_pin.sym} 1520 -30 0 0 {name=l161 lab=bpa3}
C {lab_pin.sym} 1520 -60 0 0 {name=l162 lab=vdd}
C {pfet.sym} 1500 40 0 0 {name=MPB14 model=pmos_lvt l=20n nfin=16}
T {same stack} 1560 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 10 0 0 {name=l163 lab=bpa3}
C {lab_pin.sym} 1480 40 0 0 {name=l164 lab=pb}
C {lab_pin.sym} 1520 70 0 0 {name=l165 lab=pb}
C {lab_pin.sym} 1520 40 0 0 {name=l166 lab=vdd}
C {pfet.sym} 1800 -260 0 0 {name=MPB21 model=pmos_lvt l=20n nfin=16}
T {matches the mirror diode} 1860 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -290 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1780 -260 0 0 {name=l168 lab=pb}
C {lab_pin.sym} 1820 -230 0 0 {name=l169 lab=bpb1}
C {lab_pin.sym} 1820 -260 0 0 {name=l170 lab=vdd}
C {pfet.sym} 1800 -160 0 0 {name=MPB22 model=pmos_lvt l=20n nfin=16}
T {same stack} 1860 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -190 0 0 {name=l171 lab=bpb1}
C {lab_pin.sym} 1780 -160 0 0 {name=l172 lab=pb}
C {lab_pin.sym} 1820 -130 0 0 {name=l173 lab=bpb2}
C {lab_pin.sym} 1820 -160 0 0 {name=l174 lab=vdd}
C {pfet.sym} 1800 -60 0 0 {name=MPB23 model=pmos_lvt l=20n nfin=16}
T {same stack} 1860 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -90 0 0 {name=l175 lab=bpb2}
C {lab_pin.sym} 1780 -60 0 0 {name=l176 lab=pb}
C {lab_pin.sym} 1820 -30 0 0 {name=l177 lab=bpb3}
C {lab_pin.sym} 1820 -60 0 0 {name=l178 lab=vdd}
C {pfet.sym} 1800 40 0 0 {name=MPB24 model=pmos_lvt l=20n nfin=16}
T {same stack} 1860 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 10 0 0 {name=l179 lab=bpb3}
C {lab_pin.sym} 1780 40 0 0 {name=l180 lab=pb}
C {lab_pin.sym} 1820 70 0 0 {name=l181 lab=nb}
C {lab_pin.sym} 1820 40 0 0 {name=l182 lab=vdd}
C {nfet.sym} 1500 240 0 0 {name=MNB21 model=nmos_lvt l=20n nfin=128}
T {K = 64 in fins: V_R doubled against the mirror's offsets} 1560 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l183 lab=pb}
C {lab_pin.sym} 1480 240 0 0 {name=l184 lab=nb}
C {lab_pin.sym} 1520 270 0 0 {name=l185 lab=bna1}
C {lab_pin.sym} 1520 240 0 0 {name=l186 lab=vss}
C {nfet.sym} 1500 340 0 0 {name=MNB22 model=nmos_lvt l=20n nfin=128}
T {same stack} 1560 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 310 0 0 {name=l187 lab=bna1}
C {lab_pin.sym} 1480 340 0 0 {name=l188 lab=nb}
C {lab_pin.sym} 1520 370 0 0 {name=l189 lab=bna2}
C {lab_pin.sym} 1520 340 0 0 {name=l190 lab=vss}
C {nfet.sym} 1500 440 0 0 {name=MNB23 model=nmos_lvt l=20n nfin=128}
T {same stack} 1560 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 410 0 0 {name=l191 lab=bna2}
C {lab_pin.sym} 1480 440 0 0 {name=l192 lab=nb}
C {lab_pin.sym} 1520 470 0 0 {name=l193 lab=bna3}
C {lab_pin.sym} 1520 440 0 0 {name=l194 lab=vss}
C {nfet.sym} 1500 540 0 0 {name=MNB24 model=nmos_lvt l=20n nfin=128}
T {same stack} 1560 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l195 lab=bna3}
C {lab_pin.sym} 1480 540 0 0 {name=l196 lab=nb}
C {lab_pin.sym} 1520 570 0 0 {name=l197 lab=sb}
C {lab_pin.sym} 1520 540 0 0 {name=l198 lab=vss}
C {nfet.sym} 1800 240 0 0 {name=MNB11 model=nmos_lvt l=20n nfin=2}
T {4 x 20 nm sets the inversion level} 1860 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 210 0 0 {name=l199 lab=nb}
C {lab_pin.sym} 1780 240 0 0 {name=l200 lab=nb}
C {lab_pin.sym} 1820 270 0 0 {name=l201 lab=bnb1}
C {lab_pin.sym} 1820 240 0 0 {name=l202 lab=vss}
C {nfet.sym} 1800 340 0 0 {name=MNB12 model=nmos_lvt l=20n nfin=2}
T {same stack} 1860 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 310 0 0 {name=l203 lab=bnb1}
C {lab_pin.sym} 1780 340 0 0 {name=l204 lab=nb}
C {lab_pin.sym} 1820 370 0 0 {name=l205 lab=bnb2}
C {lab_pin.sym} 1820 340 0 0 {name=l206 lab=vss}
C {nfet.sym} 1800 440 0 0 {name=MNB13 model=nmos_lvt l=20n nfin=2}
T {same stack} 1860 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 410 0 0 {name=l207 lab=bnb2}
C {lab_pin.sym} 1780 440 0 0 {name=l208 lab=nb}
C {lab_pin.sym} 1820 470 0 0 {name=l209 lab=bnb3}
C {lab_pin.sym} 1820 440 0 0 {name=l210 lab=vss}
C {nfet.sym} 1800 540 0 0 {name=MNB14 model=nmos_lvt l=20n nfin=2}
T {same stack} 1860 495 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 510 0 0 {name=l211 lab=bnb3}
C {lab_pin.sym} 1780 540 0 0 {name=l212 lab=nb}
C {lab_pin.sym} 1820 570 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1820 540 0 0 {name=l214 lab=vss}
C {res.sym} 2100 240 0 0 {name=RSB value="\{31.3k*rscale\}" tc1="\{rtc1\}"}
T {sets the core current} 2140 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 210 0 0 {name=l215 lab=sb}
C {lab_pin.sym} 2100 270 0 0 {name=l216 lab=vss}
C {nfet.sym} 1500 1240 0 0 {name=MSB1 model=nmos_lvt l=20n nfin=1}
T {pulls the start-up node low once the core conducts} 1560 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1210 0 0 {name=l217 lab=ub}
C {lab_pin.sym} 1480 1240 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 1520 1270 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1520 1240 0 0 {name=l220 lab=vss}
C {pfet.sym} 1800 1240 0 0 {name=MSB21 model=pmos_lvt l=20n nfin=1}
T {weak pull-up, loses in operation} 1860 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1210 0 0 {name=l221 lab=wb}
C {lab_pin.sym} 1780 1240 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1820 1270 0 0 {name=l223 lab=bsp1}
C {lab_pin.sym} 1820 1240 0 0 {name=l224 lab=vdd}
C {pfet.sym} 1800 1340 0 0 {name=MSB22 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1295 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1310 0 0 {name=l225 lab=bsp1}
C {lab_pin.sym} 1780 1340 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1820 1370 0 0 {name=l227 lab=bsp2}
C {lab_pin.sym} 1820 1340 0 0 {name=l228 lab=vdd}
C {pfet.sym} 1800 1440 0 0 {name=MSB23 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1410 0 0 {name=l229 lab=bsp2}
C {lab_pin.sym} 1780 1440 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1820 1470 0 0 {name=l231 lab=bsp3}
C {lab_pin.sym} 1820 1440 0 0 {name=l232 lab=vdd}
C {pfet.sym} 1800 1540 0 0 {name=MSB24 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1495 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1510 0 0 {name=l233 lab=bsp3}
C {lab_pin.sym} 1780 1540 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1820 1570 0 0 {name=l235 lab=bsp4}
C {lab_pin.sym} 1820 1540 0 0 {name=l236 lab=vdd}
C {pfet.sym} 1800 1640 0 0 {name=MSB25 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1595 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1610 0 0 {name=l237 lab=bsp4}
C {lab_pin.sym} 1780 1640 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1820 1670 0 0 {name=l239 lab=bsp5}
C {lab_pin.sym} 1820 1640 0 0 {name=l240 lab=vdd}
C {pfet.sym} 1800 1740 0 0 {name=MSB26 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1695 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1710 0 0 {name=l241 lab=bsp5}
C {lab_pin.sym} 1780 1740 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1820 1770 0 0 {name=l243 lab=bsp6}
C {lab_pin.sym} 1820 1740 0 0 {name=l244 lab=vdd}
C {pfet.sym} 1800 1840 0 0 {name=MSB27 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1795 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1810 0 0 {name=l245 lab=bsp6}
C {lab_pin.sym} 1780 1840 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1820 1870 0 0 {name=l247 lab=bsp7}
C {lab_pin.sym} 1820 1840 0 0 {name=l248 lab=vdd}
C {pfet.sym} 1800 1940 0 0 {name=MSB28 model=pmos_lvt l=20n nfin=1}
T {same stack} 1860 1895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1910 0 0 {name=l249 lab=bsp7}
C {lab_pin.sym} 1780 1940 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1820 1970 0 0 {name=l251 lab=ub}
C {lab_pin.sym} 1820 1940 0 0 {name=l252 lab=vdd}
C {pfet.sym} 2100 1240 0 0 {name=MSB4 model=pmos_lvt l=20n nfin=1}
T {no start-up pull while disabled} 2160 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1210 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 2080 1240 0 0 {name=l254 lab=en_b}
C {lab_pin.sym} 2120 1270 0 0 {name=l255 lab=wb}
C {lab_pin.sym} 2120 1240 0 0 {name=l256 lab=vdd}
C {nfet.sym} 2400 1240 0 0 {name=MSB3 model=nmos_lvt l=20n nfin=1}
T {injects from the mirror into the pair} 2460 1195 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 1210 0 0 {name=l257 lab=pb}
C {lab_pin.sym} 2380 1240 0 0 {name=l258 lab=ub}
C {lab_pin.sym} 2420 1270 0 0 {name=l259 lab=nb}
C {lab_pin.sym} 2420 1240 0 0 {name=l260 lab=vss}
C {pfet.sym} 1500 2240 0 0 {name=MEB3 model=pmos_lvt l=20n nfin=1}
T {holds the mirror off} 1560 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2210 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1480 2240 0 0 {name=l262 lab=bias_en}
C {lab_pin.sym} 1520 2270 0 0 {name=l263 lab=pb}
C {lab_pin.sym} 1520 2240 0 0 {name=l264 lab=vdd}
C {nfet.sym} 1800 2240 0 0 {name=MEB4 model=nmos_lvt l=20n nfin=1}
T {holds the pair off} 1860 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2210 0 0 {name=l265 lab=nb}
C {lab_pin.sym} 1780 2240 0 0 {name=l266 lab=en_b}
C {lab_pin.sym} 1820 2270 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1820 2240 0 0 {name=l268 lab=vss}
T {Outputs} 3000 -360 0 0 0.3 0.3 {}
C {pfet.sym} 3000 -260 0 0 {name=MPA31 model=pmos_lvt l=20n nfin=24}
T {share of core A, falls with temperature; 4 I_u in all} 3060 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -290 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 2980 -260 0 0 {name=l270 lab=pa}
C {lab_pin.sym} 3020 -230 0 0 {name=l271 lab=oa1}
C {lab_pin.sym} 3020 -260 0 0 {name=l272 lab=vdd}
C {pfet.sym} 3000 -160 0 0 {name=MPA32 model=pmos_lvt l=20n nfin=24}
T {same stack} 3060 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -190 0 0 {name=l273 lab=oa1}
C {lab_pin.sym} 2980 -160 0 0 {name=l274 lab=pa}
C {lab_pin.sym} 3020 -130 0 0 {name=l275 lab=oa2}
C {lab_pin.sym} 3020 -160 0 0 {name=l276 lab=vdd}
C {pfet.sym} 3000 -60 0 0 {name=MPA33 model=pmos_lvt l=20n nfin=24}
T {same stack} 3060 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -90 0 0 {name=l277 lab=oa2}
C {lab_pin.sym} 2980 -60 0 0 {name=l278 lab=pa}
C {lab_pin.sym} 3020 -30 0 0 {name=l279 lab=oa3}
C {lab_pin.sym} 3020 -60 0 0 {name=l280 lab=vdd}
C {pfet.sym} 3000 40 0 0 {name=MPA34 model=pmos_lvt l=20n nfin=24}
T {same stack} 3060 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 10 0 0 {name=l281 lab=oa3}
C {lab_pin.sym} 2980 40 0 0 {name=l282 lab=pa}
C {lab_pin.sym} 3020 70 0 0 {name=l283 lab=nbias}
C {lab_pin.sym} 3020 40 0 0 {name=l284 lab=vdd}
C {pfet.sym} 3300 -260 0 0 {name=MPB31 model=pmos_lvt l=20n nfin=29}
T {share of core B, rises with temperature} 3360 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -290 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 3280 -260 0 0 {name=l286 lab=pb}
C {lab_pin.sym} 3320 -230 0 0 {name=l287 lab=ob1}
C {lab_pin.sym} 3320 -260 0 0 {name=l288 lab=vdd}
C {pfet.sym} 3300 -160 0 0 {name=MPB32 model=pmos_lvt l=20n nfin=29}
T {same stack} 3360 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -190 0 0 {name=l289 lab=ob1}
C {lab_pin.sym} 3280 -160 0 0 {name=l290 lab=pb}
C {lab_pin.sym} 3320 -130 0 0 {name=l291 lab=ob2}
C {lab_pin.sym} 3320 -160 0 0 {name=l292 lab=vdd}
C {pfet.sym} 3300 -60 0 0 {name=MPB33 model=pmos_lvt l=20n nfin=29}
T {same stack} 3360 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -90 0 0 {name=l293 lab=ob2}
C {lab_pin.sym} 3280 -60 0 0 {name=l294 lab=pb}
C {lab_pin.sym} 3320 -30 0 0 {name=l295 lab=ob3}
C {lab_pin.sym} 3320 -60 0 0 {name=l296 lab=vdd}
C {pfet.sym} 3300 40 0 0 {name=MPB34 model=pmos_lvt l=20n nfin=29}
T {same stack} 3360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 10 0 0 {name=l297 lab=ob3}
C {lab_pin.sym} 3280 40 0 0 {name=l298 lab=pb}
C {lab_pin.sym} 3320 70 0 0 {name=l299 lab=nbias}
C {lab_pin.sym} 3320 40 0 0 {name=l300 lab=vdd}
C {nfet.sym} 3600 -260 0 0 {name=MN31 model=nmos_lvt l=20n nfin=8}
T {4 NMOS units of the bias contract: 4 I_u charges the DAC's gate filter} 3660 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -290 0 0 {name=l301 lab=nbias}
C {lab_pin.sym} 3580 -260 0 0 {name=l302 lab=nbias}
C {lab_pin.sym} 3620 -230 0 0 {name=l303 lab=oc1}
C {lab_pin.sym} 3620 -260 0 0 {name=l304 lab=vss}
C {nfet.sym} 3600 -160 0 0 {name=MN32 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -190 0 0 {name=l305 lab=oc1}
C {lab_pin.sym} 3580 -160 0 0 {name=l306 lab=nbias}
C {lab_pin.sym} 3620 -130 0 0 {name=l307 lab=oc2}
C {lab_pin.sym} 3620 -160 0 0 {name=l308 lab=vss}
C {nfet.sym} 3600 -60 0 0 {name=MN33 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -90 0 0 {name=l309 lab=oc2}
C {lab_pin.sym} 3580 -60 0 0 {name=l310 lab=nbias}
C {lab_pin.sym} 3620 -30 0 0 {name=l311 lab=oc3}
C {lab_pin.sym} 3620 -60 0 0 {name=l312 lab=vss}
C {nfet.sym} 3600 40 0 0 {name=MN34 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 10 0 0 {name=l313 lab=oc3}
C {lab_pin.sym} 3580 40 0 0 {name=l314 lab=nbias}
C {lab_pin.sym} 3620 70 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 3620 40 0 0 {name=l316 lab=vss}
C {nfet.sym} 3900 -260 0 0 {name=MN41 model=nmos_lvt l=20n nfin=2}
T {copies I_u into the PMOS output diode} 3960 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -290 0 0 {name=l317 lab=pbias}
C {lab_pin.sym} 3880 -260 0 0 {name=l318 lab=nbias}
C {lab_pin.sym} 3920 -230 0 0 {name=l319 lab=od1}
C {lab_pin.sym} 3920 -260 0 0 {name=l320 lab=vss}
C {nfet.sym} 3900 -160 0 0 {name=MN42 model=nmos_lvt l=20n nfin=2}
T {same stack} 3960 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -190 0 0 {name=l321 lab=od1}
C {lab_pin.sym} 3880 -160 0 0 {name=l322 lab=nbias}
C {lab_pin.sym} 3920 -130 0 0 {name=l323 lab=od2}
C {lab_pin.sym} 3920 -160 0 0 {name=l324 lab=vss}
C {nfet.sym} 3900 -60 0 0 {name=MN43 model=nmos_lvt l=20n nfin=2}
T {same stack} 3960 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -90 0 0 {name=l325 lab=od2}
C {lab_pin.sym} 3880 -60 0 0 {name=l326 lab=nbias}
C {lab_pin.sym} 3920 -30 0 0 {name=l327 lab=od3}
C {lab_pin.sym} 3920 -60 0 0 {name=l328 lab=vss}
C {nfet.sym} 3900 40 0 0 {name=MN44 model=nmos_lvt l=20n nfin=2}
T {same stack} 3960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 10 0 0 {name=l329 lab=od3}
C {lab_pin.sym} 3880 40 0 0 {name=l330 lab=nbias}
C {lab_pin.sym} 3920 70 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 3920 40 0 0 {name=l332 lab=vss}
C {pfet.sym} 4200 -260 0 0 {name=MP41 model=pmos_lvt l=20n nfin=4}
T {PMOS unit of the bias contract, diode at I_u} 4260 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -290 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 4180 -260 0 0 {name=l334 lab=pbias}
C {lab_pin.sym} 4220 -230 0 0 {name=l335 lab=oe1}
C {lab_pin.sym} 4220 -260 0 0 {name=l336 lab=vdd}
C {pfet.sym} 4200 -160 0 0 {name=MP42 model=pmos_lvt l=20n nfin=4}
T {same stack} 4260 -205 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -190 0 0 {name=l337 lab=oe1}
C {lab_pin.sym} 4180 -160 0 0 {name=l338 lab=pbias}
C {lab_pin.sym} 4220 -130 0 0 {name=l339 lab=oe2}
C {lab_pin.sym} 4220 -160 0 0 {name=l340 lab=vdd}
C {pfet.sym} 4200 -60 0 0 {name=MP43 model=pmos_lvt l=20n nfin=4}
T {same stack} 4260 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -90 0 0 {name=l341 lab=oe2}
C {lab_pin.sym} 4180 -60 0 0 {name=l342 lab=pbias}
C {lab_pin.sym} 4220 -30 0 0 {name=l343 lab=oe3}
C {lab_pin.sym} 4220 -60 0 0 {name=l344 lab=vdd}
C {pfet.sym} 4200 40 0 0 {name=MP44 model=pmos_lvt l=20n nfin=4}
T {same stack} 4260 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 10 0 0 {name=l345 lab=oe3}
C {lab_pin.sym} 4180 40 0 0 {name=l346 lab=pbias}
C {lab_pin.sym} 4220 70 0 0 {name=l347 lab=pbias}
C {lab_pin.sym} 4220 40 0 0 {name=l348 lab=vdd}
T {Enable} 3000 2140 0 0 0.3 0.3 {}
C {pfet.sym} 3000 2240 0 0 {name=ME1 model=pmos_lvt l=20n nfin=1}
T {bias_en inverter} 3060 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 2210 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 2980 2240 0 0 {name=l350 lab=bias_en}
C {lab_pin.sym} 3020 2270 0 0 {name=l351 lab=en_b}
C {lab_pin.sym} 3020 2240 0 0 {name=l352 lab=vdd}
C {nfet.sym} 3300 2240 0 0 {name=ME2 model=nmos_lvt l=20n nfin=1}
T {bias_en inverter} 3360 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 2210 0 0 {name=l353 lab=en_b}
C {lab_pin.sym} 3280 2240 0 0 {name=l354 lab=bias_en}
C {lab_pin.sym} 3320 2270 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 3320 2240 0 0 {name=l356 lab=vss}
C {nfet.sym} 3600 2240 0 0 {name=ME5 model=nmos_lvt l=20n nfin=1}
T {holds nbias low} 3660 2195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 2210 0 0 {name=l357 lab=nbias}
C {lab_pin.sym} 3580 2240 0 0 {name=l358 lab=en_b}
C {lab_pin.sym} 3620 2270 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 3620 2240 0 0 {name=l360 lab=vss}
T {Wire loads} 0 2540 0 0 0.3 0.3 {}
C {cap.sym} 0 2620 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 2590 0 0 {name=l361 lab=apa1}
C {lab_pin.sym} 0 2650 0 0 {name=l362 lab=vss}
C {cap.sym} 100 2620 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 2590 0 0 {name=l363 lab=apa2}
C {lab_pin.sym} 100 2650 0 0 {name=l364 lab=vss}
C {cap.sym} 200 2620 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 2590 0 0 {name=l365 lab=apa3}
C {lab_pin.sym} 200 2650 0 0 {name=l366 lab=vss}
C {cap.sym} 300 2620 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 2590 0 0 {name=l367 lab=apb1}
C {lab_pin.sym} 300 2650 0 0 {name=l368 lab=vss}
C {cap.sym} 400 2620 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 2590 0 0 {name=l369 lab=apb2}
C {lab_pin.sym} 400 2650 0 0 {name=l370 lab=vss}
C {cap.sym} 500 2620 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 2590 0 0 {name=l371 lab=apb3}
C {lab_pin.sym} 500 2650 0 0 {name=l372 lab=vss}
C {cap.sym} 600 2620 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 2590 0 0 {name=l373 lab=ana1}
C {lab_pin.sym} 600 2650 0 0 {name=l374 lab=vss}
C {cap.sym} 700 2620 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 2590 0 0 {name=l375 lab=ana2}
C {lab_pin.sym} 700 2650 0 0 {name=l376 lab=vss}
C {cap.sym} 800 2620 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 2590 0 0 {name=l377 lab=ana3}
C {lab_pin.sym} 800 2650 0 0 {name=l378 lab=vss}
C {cap.sym} 900 2620 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 2590 0 0 {name=l379 lab=ana4}
C {lab_pin.sym} 900 2650 0 0 {name=l380 lab=vss}
C {cap.sym} 0 2740 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 2710 0 0 {name=l381 lab=ana5}
C {lab_pin.sym} 0 2770 0 0 {name=l382 lab=vss}
C {cap.sym} 100 2740 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 100 2710 0 0 {name=l383 lab=ana6}
C {lab_pin.sym} 100 2770 0 0 {name=l384 lab=vss}
C {cap.sym} 200 2740 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 200 2710 0 0 {name=l385 lab=ana7}
C {lab_pin.sym} 200 2770 0 0 {name=l386 lab=vss}
C {cap.sym} 300 2740 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 300 2710 0 0 {name=l387 lab=anb1}
C {lab_pin.sym} 300 2770 0 0 {name=l388 lab=vss}
C {cap.sym} 400 2740 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 400 2710 0 0 {name=l389 lab=anb2}
C {lab_pin.sym} 400 2770 0 0 {name=l390 lab=vss}
C {cap.sym} 500 2740 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 500 2710 0 0 {name=l391 lab=anb3}
C {lab_pin.sym} 500 2770 0 0 {name=l392 lab=vss}
C {cap.sym} 600 2740 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 2710 0 0 {name=l393 lab=anb4}
C {lab_pin.sym} 600 2770 0 0 {name=l394 lab=vss}
C {cap.sym} 700 2740 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 700 2710 0 0 {name=l395 lab=anb5}
C {lab_pin.sym} 700 2770 0 0 {name=l396 lab=vss}
C {cap.sym} 800 2740 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 800 2710 0 0 {name=l397 lab=anb6}
C {lab_pin.sym} 800 2770 0 0 {name=l398 lab=vss}
C {cap.sym} 900 2740 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 900 2710 0 0 {name=l399 lab=anb7}
C {lab_pin.sym} 900 2770 0 0 {name=l400 lab=vss}
C {cap.sym} 0 2860 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 0 2830 0 0 {name=l401 lab=asp1}
C {lab_pin.sym} 0 2890 0 0 {name=l402 lab=vss}
C {cap.sym} 100 2860 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 100 2830 0 0 {name=l403 lab=asp2}
C {lab_pin.sym} 100 2890 0 0 {name=l404 lab=vss}
C {cap.sym} 200 2860 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 200 2830 0 0 {name=l405 lab=asp3}
C {lab_pin.sym} 200 2890 0 0 {name=l406 lab=vss}
C {cap.sym} 300 2860 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 300 2830 0 0 {name=l407 lab=asp4}
C {lab_pin.sym} 300 2890 0 0 {name=l408 lab=vss}
C {cap.sym} 400 2860 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 400 2830 0 0 {name=l409 lab=asp5}
C {lab_pin.sym} 400 2890 0 0 {name=l410 lab=vss}
C {cap.sym} 500 2860 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 500 2830 0 0 {name=l411 lab=asp6}
C {lab_pin.sym} 500 2890 0 0 {name=l412 lab=vss}
C {cap.sym} 600 2860 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 600 2830 0 0 {name=l413 lab=asp7}
C {lab_pin.sym} 600 2890 0 0 {name=l414 lab=vss}
C {cap.sym} 700 2860 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 700 2830 0 0 {name=l415 lab=pa}
C {lab_pin.sym} 700 2890 0 0 {name=l416 lab=vss}
C {cap.sym} 800 2860 0 0 {name=CW29 value="\{cwire\}"}
C {lab_pin.sym} 800 2830 0 0 {name=l417 lab=na}
C {lab_pin.sym} 800 2890 0 0 {name=l418 lab=vss}
C {cap.sym} 900 2860 0 0 {name=CW30 value="\{cwire\}"}
C {lab_pin.sym} 900 2830 0 0 {name=l419 lab=sa}
C {lab_pin.sym} 900 2890 0 0 {name=l420 lab=vss}
C {cap.sym} 0 2980 0 0 {name=CW31 value="\{cwire\}"}
C {lab_pin.sym} 0 2950 0 0 {name=l421 lab=ua}
C {lab_pin.sym} 0 3010 0 0 {name=l422 lab=vss}
C {cap.sym} 100 2980 0 0 {name=CW32 value="\{cwire\}"}
C {lab_pin.sym} 100 2950 0 0 {name=l423 lab=wa}
C {lab_pin.sym} 100 3010 0 0 {name=l424 lab=vss}
C {cap.sym} 200 2980 0 0 {name=CW33 value="\{cwire\}"}
C {lab_pin.sym} 200 2950 0 0 {name=l425 lab=bpa1}
C {lab_pin.sym} 200 3010 0 0 {name=l426 lab=vss}
C {cap.sym} 300 2980 0 0 {name=CW34 value="\{cwire\}"}
C {lab_pin.sym} 300 2950 0 0 {name=l427 lab=bpa2}
C {lab_pin.sym} 300 3010 0 0 {name=l428 lab=vss}
C {cap.sym} 400 2980 0 0 {name=CW35 value="\{cwire\}"}
C {lab_pin.sym} 400 2950 0 0 {name=l429 lab=bpa3}
C {lab_pin.sym} 400 3010 0 0 {name=l430 lab=vss}
C {cap.sym} 500 2980 0 0 {name=CW36 value="\{cwire\}"}
C {lab_pin.sym} 500 2950 0 0 {name=l431 lab=bpb1}
C {lab_pin.sym} 500 3010 0 0 {name=l432 lab=vss}
C {cap.sym} 600 2980 0 0 {name=CW37 value="\{cwire\}"}
C {lab_pin.sym} 600 2950 0 0 {name=l433 lab=bpb2}
C {lab_pin.sym} 600 3010 0 0 {name=l434 lab=vss}
C {cap.sym} 700 2980 0 0 {name=CW38 value="\{cwire\}"}
C {lab_pin.sym} 700 2950 0 0 {name=l435 lab=bpb3}
C {lab_pin.sym} 700 3010 0 0 {name=l436 lab=vss}
C {cap.sym} 800 2980 0 0 {name=CW39 value="\{cwire\}"}
C {lab_pin.sym} 800 2950 0 0 {name=l437 lab=bna1}
C {lab_pin.sym} 800 3010 0 0 {name=l438 lab=vss}
C {cap.sym} 900 2980 0 0 {name=CW40 value="\{cwire\}"}
C {lab_pin.sym} 900 2950 0 0 {name=l439 lab=bna2}
C {lab_pin.sym} 900 3010 0 0 {name=l440 lab=vss}
C {cap.sym} 0 3100 0 0 {name=CW41 value="\{cwire\}"}
C {lab_pin.sym} 0 3070 0 0 {name=l441 lab=bna3}
C {lab_pin.sym} 0 3130 0 0 {name=l442 lab=vss}
C {cap.sym} 100 3100 0 0 {name=CW42 value="\{cwire\}"}
C {lab_pin.sym} 100 3070 0 0 {name=l443 lab=bnb1}
C {lab_pin.sym} 100 3130 0 0 {name=l444 lab=vss}
C {cap.sym} 200 3100 0 0 {name=CW43 value="\{cwire\}"}
C {lab_pin.sym} 200 3070 0 0 {name=l445 lab=bnb2}
C {lab_pin.sym} 200 3130 0 0 {name=l446 lab=vss}
C {cap.sym} 300 3100 0 0 {name=CW44 value="\{cwire\}"}
C {lab_pin.sym} 300 3070 0 0 {name=l447 lab=bnb3}
C {lab_pin.sym} 300 3130 0 0 {name=l448 lab=vss}
C {cap.sym} 400 3100 0 0 {name=CW45 value="\{cwire\}"}
C {lab_pin.sym} 400 3070 0 0 {name=l449 lab=bsp1}
C {lab_pin.sym} 400 3130 0 0 {name=l450 lab=vss}
C {cap.sym} 500 3100 0 0 {name=CW46 value="\{cwire\}"}
C {lab_pin.sym} 500 3070 0 0 {name=l451 lab=bsp2}
C {lab_pin.sym} 500 3130 0 0 {name=l452 lab=vss}
C {cap.sym} 600 3100 0 0 {name=CW47 value="\{cwire\}"}
C {lab_pin.sym} 600 3070 0 0 {name=l453 lab=bsp3}
C {lab_pin.sym} 600 3130 0 0 {name=l454 lab=vss}
C {cap.sym} 700 3100 0 0 {name=CW48 value="\{cwire\}"}
C {lab_pin.sym} 700 3070 0 0 {name=l455 lab=bsp4}
C {lab_pin.sym} 700 3130 0 0 {name=l456 lab=vss}
C {cap.sym} 800 3100 0 0 {name=CW49 value="\{cwire\}"}
C {lab_pin.sym} 800 3070 0 0 {name=l457 lab=bsp5}
C {lab_pin.sym} 800 3130 0 0 {name=l458 lab=vss}
C {cap.sym} 900 3100 0 0 {name=CW50 value="\{cwire\}"}
C {lab_pin.sym} 900 3070 0 0 {name=l459 lab=bsp6}
C {lab_pin.sym} 900 3130 0 0 {name=l460 lab=vss}
C {cap.sym} 0 3220 0 0 {name=CW51 value="\{cwire\}"}
C {lab_pin.sym} 0 3190 0 0 {name=l461 lab=bsp7}
C {lab_pin.sym} 0 3250 0 0 {name=l462 lab=vss}
C {cap.sym} 100 3220 0 0 {name=CW52 value="\{cwire\}"}
C {lab_pin.sym} 100 3190 0 0 {name=l463 lab=pb}
C {lab_pin.sym} 100 3250 0 0 {name=l464 lab=vss}
C {cap.sym} 200 3220 0 0 {name=CW53 value="\{cwire\}"}
C {lab_pin.sym} 200 3190 0 0 {name=l465 lab=nb}
C {lab_pin.sym} 200 3250 0 0 {name=l466 lab=vss}
C {cap.sym} 300 3220 0 0 {name=CW54 value="\{cwire\}"}
C {lab_pin.sym} 300 3190 0 0 {name=l467 lab=sb}
C {lab_pin.sym} 300 3250 0 0 {name=l468 lab=vss}
C {cap.sym} 400 3220 0 0 {name=CW55 value="\{cwire\}"}
C {lab_pin.sym} 400 3190 0 0 {name=l469 lab=ub}
C {lab_pin.sym} 400 3250 0 0 {name=l470 lab=vss}
C {cap.sym} 500 3220 0 0 {name=CW56 value="\{cwire\}"}
C {lab_pin.sym} 500 3190 0 0 {name=l471 lab=wb}
C {lab_pin.sym} 500 3250 0 0 {name=l472 lab=vss}
C {cap.sym} 600 3220 0 0 {name=CW57 value="\{cwire\}"}
C {lab_pin.sym} 600 3190 0 0 {name=l473 lab=oa1}
C {lab_pin.sym} 600 3250 0 0 {name=l474 lab=vss}
C {cap.sym} 700 3220 0 0 {name=CW58 value="\{cwire\}"}
C {lab_pin.sym} 700 3190 0 0 {name=l475 lab=oa2}
C {lab_pin.sym} 700 3250 0 0 {name=l476 lab=vss}
C {cap.sym} 800 3220 0 0 {name=CW59 value="\{cwire\}"}
C {lab_pin.sym} 800 3190 0 0 {name=l477 lab=oa3}
C {lab_pin.sym} 800 3250 0 0 {name=l478 lab=vss}
C {cap.sym} 900 3220 0 0 {name=CW60 value="\{cwire\}"}
C {lab_pin.sym} 900 3190 0 0 {name=l479 lab=ob1}
C {lab_pin.sym} 900 3250 0 0 {name=l480 lab=vss}
C {cap.sym} 0 3340 0 0 {name=CW61 value="\{cwire\}"}
C {lab_pin.sym} 0 3310 0 0 {name=l481 lab=ob2}
C {lab_pin.sym} 0 3370 0 0 {name=l482 lab=vss}
C {cap.sym} 100 3340 0 0 {name=CW62 value="\{cwire\}"}
C {lab_pin.sym} 100 3310 0 0 {name=l483 lab=ob3}
C {lab_pin.sym} 100 3370 0 0 {name=l484 lab=vss}
C {cap.sym} 200 3340 0 0 {name=CW63 value="\{cwire\}"}
C {lab_pin.sym} 200 3310 0 0 {name=l485 lab=oc1}
C {lab_pin.sym} 200 3370 0 0 {name=l486 lab=vss}
C {cap.sym} 300 3340 0 0 {name=CW64 value="\{cwire\}"}
C {lab_pin.sym} 300 3310 0 0 {name=l487 lab=oc2}
C {lab_pin.sym} 300 3370 0 0 {name=l488 lab=vss}
C {cap.sym} 400 3340 0 0 {name=CW65 value="\{cwire\}"}
C {lab_pin.sym} 400 3310 0 0 {name=l489 lab=oc3}
C {lab_pin.sym} 400 3370 0 0 {name=l490 lab=vss}
C {cap.sym} 500 3340 0 0 {name=CW66 value="\{cwire\}"}
C {lab_pin.sym} 500 3310 0 0 {name=l491 lab=od1}
C {lab_pin.sym} 500 3370 0 0 {name=l492 lab=vss}
C {cap.sym} 600 3340 0 0 {name=CW67 value="\{cwire\}"}
C {lab_pin.sym} 600 3310 0 0 {name=l493 lab=od2}
C {lab_pin.sym} 600 3370 0 0 {name=l494 lab=vss}
C {cap.sym} 700 3340 0 0 {name=CW68 value="\{cwire\}"}
C {lab_pin.sym} 700 3310 0 0 {name=l495 lab=od3}
C {lab_pin.sym} 700 3370 0 0 {name=l496 lab=vss}
C {cap.sym} 800 3340 0 0 {name=CW69 value="\{cwire\}"}
C {lab_pin.sym} 800 3310 0 0 {name=l497 lab=oe1}
C {lab_pin.sym} 800 3370 0 0 {name=l498 lab=vss}
C {cap.sym} 900 3340 0 0 {name=CW70 value="\{cwire\}"}
C {lab_pin.sym} 900 3310 0 0 {name=l499 lab=oe2}
C {lab_pin.sym} 900 3370 0 0 {name=l500 lab=vss}
C {cap.sym} 0 3460 0 0 {name=CW71 value="\{cwire\}"}
C {lab_pin.sym} 0 3430 0 0 {name=l501 lab=oe3}
C {lab_pin.sym} 0 3490 0 0 {name=l502 lab=vss}
C {cap.sym} 100 3460 0 0 {name=CW72 value="\{cwire\}"}
C {lab_pin.sym} 100 3430 0 0 {name=l503 lab=nbias}
C {lab_pin.sym} 100 3490 0 0 {name=l504 lab=vss}
C {cap.sym} 200 3460 0 0 {name=CW73 value="\{cwire\}"}
C {lab_pin.sym} 200 3430 0 0 {name=l505 lab=pbias}
C {lab_pin.sym} 200 3490 0 0 {name=l506 lab=vss}
C {cap.sym} 300 3460 0 0 {name=CW74 value="\{cwire\}"}
C {lab_pin.sym} 300 3430 0 0 {name=l507 lab=en_b}
C {lab_pin.sym} 300 3490 0 0 {name=l508 lab=vss}
