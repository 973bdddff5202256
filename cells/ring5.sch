v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring5.sch - five-stage current-starved ring oscillator} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -380 -400 0 0 {name=p1 lab=itune}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=vco_en}
C {opin.sym} -380 -320 0 0 {name=p3 lab=vco_out}
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -240 0 0 {name=p5 lab=vss}
T {Starving mirrors} 0 -460 0 0 0.3 0.3 {}
C {pfet.sym} 0 -360 0 0 {name=MPD1 model=pmos_lvt l=20n nfin=256}
T {PMOS diode of I_band + I_fine, 2 x 20 nm; every stage device is four times the first 20 nm sizing, for about 1 mW against the ring's jitter share} 60 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=itune}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=dm1}
C {lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -260 0 0 {name=MPD2 model=pmos_lvt l=20n nfin=256}
T {same stack} 60 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -290 0 0 {name=l5 lab=dm1}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=itune}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=itune}
C {lab_pin.sym} 20 -260 0 0 {name=l8 lab=vdd}
C {pfet.sym} 300 -360 0 0 {name=MPN1 model=pmos_lvt l=20n nfin=256}
T {1:1 copy to the NMOS side} 360 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -390 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -360 0 0 {name=l10 lab=itune}
C {lab_pin.sym} 320 -330 0 0 {name=l11 lab=cm1}
C {lab_pin.sym} 320 -360 0 0 {name=l12 lab=vdd}
C {pfet.sym} 300 -260 0 0 {name=MPN2 model=pmos_lvt l=20n nfin=256}
T {same stack} 360 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -290 0 0 {name=l13 lab=cm1}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=itune}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=vnr}
C {lab_pin.sym} 320 -260 0 0 {name=l16 lab=vdd}
C {nfet.sym} 600 -360 0 0 {name=MND1 model=nmos_lvt l=20n nfin=128}
T {NMOS diode, footers copy it} 660 -405 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -390 0 0 {name=l17 lab=vnr}
C {lab_pin.sym} 580 -360 0 0 {name=l18 lab=vnr}
C {lab_pin.sym} 620 -330 0 0 {name=l19 lab=ndm1}
C {lab_pin.sym} 620 -360 0 0 {name=l20 lab=vss}
C {nfet.sym} 600 -260 0 0 {name=MND2 model=nmos_lvt l=20n nfin=128}
T {same stack} 660 -305 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -290 0 0 {name=l21 lab=ndm1}
C {lab_pin.sym} 580 -260 0 0 {name=l22 lab=vnr}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -260 0 0 {name=l24 lab=vss}
T {Stage 1} 0 -60 0 0 0.3 0.3 {}
C {pfet.sym} 0 40 0 0 {name=MH11 model=pmos_lvt l=20n nfin=512}
T {header, 2x the diode current} 60 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=itune}
C {lab_pin.sym} 20 70 0 0 {name=l27 lab=hm1_1}
C {lab_pin.sym} 20 40 0 0 {name=l28 lab=vdd}
C {pfet.sym} 0 140 0 0 {name=MH12 model=pmos_lvt l=20n nfin=512}
T {same stack} 60 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 110 0 0 {name=l29 lab=hm1_1}
C {lab_pin.sym} -20 140 0 0 {name=l30 lab=itune}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=h1}
C {lab_pin.sym} 20 140 0 0 {name=l32 lab=vdd}
C {pfet.sym} 300 40 0 0 {name=MP11 model=pmos_lvt l=20n nfin=128}
T {inverter, strong against the header} 360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 10 0 0 {name=l33 lab=h1}
C {lab_pin.sym} 280 40 0 0 {name=l34 lab=r5}
C {lab_pin.sym} 320 70 0 0 {name=l35 lab=pm1_1}
C {lab_pin.sym} 320 40 0 0 {name=l36 lab=vdd}
C {pfet.sym} 300 140 0 0 {name=MP12 model=pmos_lvt l=20n nfin=128}
T {same stack} 360 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 110 0 0 {name=l37 lab=pm1_1}
C {lab_pin.sym} 280 140 0 0 {name=l38 lab=r5}
C {lab_pin.sym} 320 170 0 0 {name=l39 lab=r1}
C {lab_pin.sym} 320 140 0 0 {name=l40 lab=vdd}
C {nfet.sym} 300 340 0 0 {name=MN11 model=nmos_lvt l=20n nfin=128}
T {inverter, strong against the footer} 360 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 310 0 0 {name=l41 lab=r1}
C {lab_pin.sym} 280 340 0 0 {name=l42 lab=r5}
C {lab_pin.sym} 320 370 0 0 {name=l43 lab=nm1_1}
C {lab_pin.sym} 320 340 0 0 {name=l44 lab=vss}
C {nfet.sym} 300 440 0 0 {name=MN12 model=nmos_lvt l=20n nfin=128}
T {same stack} 360 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 410 0 0 {name=l45 lab=nm1_1}
C {lab_pin.sym} 280 440 0 0 {name=l46 lab=r5}
C {lab_pin.sym} 320 470 0 0 {name=l47 lab=f1}
C {lab_pin.sym} 320 440 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 340 0 0 {name=MF11 model=nmos_lvt l=20n nfin=160}
T {footer, 1.25x the NMOS diode} 60 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 310 0 0 {name=l49 lab=f1}
C {lab_pin.sym} -20 340 0 0 {name=l50 lab=vnr}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=fm1_1}
C {lab_pin.sym} 20 340 0 0 {name=l52 lab=vss}
C {nfet.sym} 0 440 0 0 {name=MF12 model=nmos_lvt l=20n nfin=160}
T {same stack} 60 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l53 lab=fm1_1}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=vnr}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=fe}
C {lab_pin.sym} 20 440 0 0 {name=l56 lab=vss}
C {pfet.sym} 0 640 0 0 {name=ML1 model=pmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 60 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 610 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=r1}
C {lab_pin.sym} 20 670 0 0 {name=l59 lab=ld1}
C {lab_pin.sym} 20 640 0 0 {name=l60 lab=vdd}
C {nfet.sym} 300 640 0 0 {name=MLN1 model=nmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 360 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 610 0 0 {name=l61 lab=ld1}
C {lab_pin.sym} 280 640 0 0 {name=l62 lab=r1}
C {lab_pin.sym} 320 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l64 lab=vss}
T {Stage 2} 900 -60 0 0 0.3 0.3 {}
C {pfet.sym} 900 40 0 0 {name=MH21 model=pmos_lvt l=20n nfin=512}
T {header, 2x the diode current} 960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 10 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 880 40 0 0 {name=l66 lab=itune}
C {lab_pin.sym} 920 70 0 0 {name=l67 lab=hm2_1}
C {lab_pin.sym} 920 40 0 0 {name=l68 lab=vdd}
C {pfet.sym} 900 140 0 0 {name=MH22 model=pmos_lvt l=20n nfin=512}
T {same stack} 960 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 110 0 0 {name=l69 lab=hm2_1}
C {lab_pin.sym} 880 140 0 0 {name=l70 lab=itune}
C {lab_pin.sym} 920 170 0 0 {name=l71 lab=h2}
C {lab_pin.sym} 920 140 0 0 {name=l72 lab=vdd}
C {pfet.sym} 1200 40 0 0 {name=MP21 model=pmos_lvt l=20n nfin=128}
T {inverter, strong against the header} 1260 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 10 0 0 {name=l73 lab=h2}
C {lab_pin.sym} 1180 40 0 0 {name=l74 lab=r1}
C {lab_pin.sym} 1220 70 0 0 {name=l75 lab=pm2_1}
C {lab_pin.sym} 1220 40 0 0 {name=l76 lab=vdd}
C {pfet.sym} 1200 140 0 0 {name=MP22 model=pmos_lvt l=20n nfin=128}
T {same stack} 1260 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 110 0 0 {name=l77 lab=pm2_1}
C {lab_pin.sym} 1180 140 0 0 {name=l78 lab=r1}
C {lab_pin.sym} 1220 170 0 0 {name=l79 lab=r2}
C {lab_pin.sym} 1220 140 0 0 {name=l80 lab=vdd}
C {nfet.sym} 1200 340 0 0 {name=MN21 model=nmos_lvt l=20n nfin=128}
T {inverter, strong against the footer} 1260 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 310 0 0 {name=l81 lab=r2}
C {lab_pin.sym} 1180 340 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 1220 370 0 0 {name=l83 lab=nm2_1}
C {lab_pin.sym} 1220 340 0 0 {name=l84 lab=vss}
C {nfet.sym} 1200 440 0 0 {name=MN22 model=nmos_lvt l=20n nfin=128}
T {same stack} 1260 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 410 0 0 {name=l85 lab=nm2_1}
C {lab_pin.sym} 1180 440 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 1220 470 0 0 {name=l87 lab=f2}
C {lab_pin.sym} 1220 440 0 0 {name=l88 lab=vss}
C {nfet.sym} 900 340 0 0 {name=MF21 model=nmos_lvt l=20n nfin=160}
T {footer, 1.25x the NMOS diode} 960 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 310 0 0 {name=l89 lab=f2}
C {lab_pin.sym} 880 340 0 0 {name=l90 lab=vnr}
C {lab_pin.sym} 920 370 0 0 {name=l91 lab=fm2_1}
C {lab_pin.sym} 920 340 0 0 {name=l92 lab=vss}
C {nfet.sym} 900 440 0 0 {name=MF22 model=nmos_lvt l=20n nfin=160}
T {same stack} 960 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 410 0 0 {name=l93 lab=fm2_1}
C {lab_pin.sym} 880 440 0 0 {name=l94 lab=vnr}
C {lab_pin.sym} 920 470 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l96 lab=vss}
C {pfet.sym} 900 640 0 0 {name=ML2 model=pmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 960 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 610 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l98 lab=r2}
C {lab_pin.sym} 920 670 0 0 {name=l99 lab=ld2}
C {lab_pin.sym} 920 640 0 0 {name=l100 lab=vdd}
C {nfet.sym} 1200 640 0 0 {name=MLN2 model=nmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 1260 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 610 0 0 {name=l101 lab=ld2}
C {lab_pin.sym} 1180 640 0 0 {name=l102 lab=r2}
C {lab_pin.sym} 1220 670 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l104 lab=vss}
T {Stage 3} 1800 -60 0 0 0.3 0.3 {}
C {pfet.sym} 1800 40 0 0 {name=MH31 model=pmos_lvt l=20n nfin=512}
T {header, 2x the diode current} 1860 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 10 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1780 40 0 0 {name=l106 lab=itune}
C {lab_pin.sym} 1820 70 0 0 {name=l107 lab=hm3_1}
C {lab_pin.sym} 1820 40 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1800 140 0 0 {name=MH32 model=pmos_lvt l=20n nfin=512}
T {same stack} 1860 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 110 0 0 {name=l109 lab=hm3_1}
C {lab_pin.sym} 1780 140 0 0 {name=l110 lab=itune}
C {lab_pin.sym} 1820 170 0 0 {name=l111 lab=h3}
C {lab_pin.sym} 1820 140 0 0 {name=l112 lab=vdd}
C {pfet.sym} 2100 40 0 0 {name=MP31 model=pmos_lvt l=20n nfin=128}
T {inverter, strong against the header} 2160 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 10 0 0 {name=l113 lab=h3}
C {lab_pin.sym} 2080 40 0 0 {name=l114 lab=r2}
C {lab_pin.sym} 2120 70 0 0 {name=l115 lab=pm3_1}
C {lab_pin.sym} 2120 40 0 0 {name=l116 lab=vdd}
C {pfet.sym} 2100 140 0 0 {name=MP32 model=pmos_lvt l=20n nfin=128}
T {same stack} 2160 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 110 0 0 {name=l117 lab=pm3_1}
C {lab_pin.sym} 2080 140 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 2120 170 0 0 {name=l119 lab=r3}
C {lab_pin.sym} 2120 140 0 0 {name=l120 lab=vdd}
C {nfet.sym} 2100 340 0 0 {name=MN31 model=nmos_lvt l=20n nfin=128}
T {inverter, strong against the footer} 2160 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 310 0 0 {name=l121 lab=r3}
C {lab_pin.sym} 2080 340 0 0 {name=l122 lab=r2}
C {lab_pin.sym} 2120 370 0 0 {name=l123 lab=nm3_1}
C {lab_pin.sym} 2120 340 0 0 {name=l124 lab=vss}
C {nfet.sym} 2100 440 0 0 {name=MN32 model=nmos_lvt l=20n nfin=128}
T {same stack} 2160 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 410 0 0 {name=l125 lab=nm3_1}
C {lab_pin.sym} 2080 440 0 0 {name=l126 lab=r2}
C {lab_pin.sym} 2120 470 0 0 {name=l127 lab=f3}
C {lab_pin.sym} 2120 440 0 0 {name=l128 lab=vss}
C {nfet.sym} 1800 340 0 0 {name=MF31 model=nmos_lvt l=20n nfin=160}
T {footer, 1.25x the NMOS diode} 1860 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 310 0 0 {name=l129 lab=f3}
C {lab_pin.sym} 1780 340 0 0 {name=l130 lab=vnr}
C {lab_pin.sym} 1820 370 0 0 {name=l131 lab=fm3_1}
C {lab_pin.sym} 1820 340 0 0 {name=l132 lab=vss}
C {nfet.sym} 1800 440 0 0 {name=MF32 model=nmos_lvt l=20n nfin=160}
T {same stack} 1860 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 410 0 0 {name=l133 lab=fm3_1}
C {lab_pin.sym} 1780 440 0 0 {name=l134 lab=vnr}
C {lab_pin.sym} 1820 470 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l136 lab=vss}
C {pfet.sym} 1800 640 0 0 {name=ML3 model=pmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 1860 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 610 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 640 0 0 {name=l138 lab=r3}
C {lab_pin.sym} 1820 670 0 0 {name=l139 lab=ld3}
C {lab_pin.sym} 1820 640 0 0 {name=l140 lab=vdd}
C {nfet.sym} 2100 640 0 0 {name=MLN3 model=nmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 2160 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 610 0 0 {name=l141 lab=ld3}
C {lab_pin.sym} 2080 640 0 0 {name=l142 lab=r3}
C {lab_pin.sym} 2120 670 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2120 640 0 0 {name=l144 lab=vss}
T {Stage 4} 2700 -60 0 0 0.3 0.3 {}
C {pfet.sym} 2700 40 0 0 {name=MH41 model=pmos_lvt l=20n nfin=512}
T {header, 2x the diode current} 2760 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 10 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2680 40 0 0 {name=l146 lab=itune}
C {lab_pin.sym} 2720 70 0 0 {name=l147 lab=hm4_1}
C {lab_pin.sym} 2720 40 0 0 {name=l148 lab=vdd}
C {pfet.sym} 2700 140 0 0 {name=MH42 model=pmos_lvt l=20n nfin=512}
T {same stack} 2760 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 110 0 0 {name=l149 lab=hm4_1}
C {lab_pin.sym} 2680 140 0 0 {name=l150 lab=itune}
C {lab_pin.sym} 2720 170 0 0 {name=l151 lab=h4}
C {lab_pin.sym} 2720 140 0 0 {name=l152 lab=vdd}
C {pfet.sym} 3000 40 0 0 {name=MP41 model=pmos_lvt l=20n nfin=128}
T {inverter, strong against the header} 3060 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 10 0 0 {name=l153 lab=h4}
C {lab_pin.sym} 2980 40 0 0 {name=l154 lab=r3}
C {lab_pin.sym} 3020 70 0 0 {name=l155 lab=pm4_1}
C {lab_pin.sym} 3020 40 0 0 {name=l156 lab=vdd}
C {pfet.sym} 3000 140 0 0 {name=MP42 model=pmos_lvt l=20n nfin=128}
T {same stack} 3060 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 110 0 0 {name=l157 lab=pm4_1}
C {lab_pin.sym} 2980 140 0 0 {name=l158 lab=r3}
C {lab_pin.sym} 3020 170 0 0 {name=l159 lab=r4}
C {lab_pin.sym} 3020 140 0 0 {name=l160 lab=vdd}
C {nfet.sym} 3000 340 0 0 {name=MN41 model=nmos_lvt l=20n nfin=128}
T {inverter, strong against the footer} 3060 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 310 0 0 {name=l161 lab=r4}
C {lab_pin.sym} 2980 340 0 0 {name=l162 lab=r3}
C {lab_pin.sym} 3020 370 0 0 {name=l163 lab=nm4_1}
C {lab_pin.sym} 3020 340 0 0 {name=l164 lab=vss}
C {nfet.sym} 3000 440 0 0 {name=MN42 model=nmos_lvt l=20n nfin=128}
T {same stack} 3060 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 410 0 0 {name=l165 lab=nm4_1}
C {lab_pin.sym} 2980 440 0 0 {name=l166 lab=r3}
C {lab_pin.sym} 3020 470 0 0 {name=l167 lab=f4}
C {lab_pin.sym} 3020 440 0 0 {name=l168 lab=vss}
C {nfet.sym} 2700 340 0 0 {name=MF41 model=nmos_lvt l=20n nfin=160}
T {footer, 1.25x the NMOS diode} 2760 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 310 0 0 {name=l169 lab=f4}
C {lab_pin.sym} 2680 340 0 0 {name=l170 lab=vnr}
C {lab_pin.sym} 2720 370 0 0 {name=l171 lab=fm4_1}
C {lab_pin.sym} 2720 340 0 0 {name=l172 lab=vss}
C {nfet.sym} 2700 440 0 0 {name=MF42 model=nmos_lvt l=20n nfin=160}
T {same stack} 2760 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 410 0 0 {name=l173 lab=fm4_1}
C {lab_pin.sym} 2680 440 0 0 {name=l174 lab=vnr}
C {lab_pin.sym} 2720 470 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2720 440 0 0 {name=l176 lab=vss}
C {pfet.sym} 2700 640 0 0 {name=ML4 model=pmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 2760 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 610 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2680 640 0 0 {name=l178 lab=r4}
C {lab_pin.sym} 2720 670 0 0 {name=l179 lab=ld4}
C {lab_pin.sym} 2720 640 0 0 {name=l180 lab=vdd}
C {nfet.sym} 3000 640 0 0 {name=MLN4 model=nmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 3060 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 610 0 0 {name=l181 lab=ld4}
C {lab_pin.sym} 2980 640 0 0 {name=l182 lab=r4}
C {lab_pin.sym} 3020 670 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3020 640 0 0 {name=l184 lab=vss}
T {Stage 5} 3600 -60 0 0 0.3 0.3 {}
C {pfet.sym} 3600 40 0 0 {name=MH51 model=pmos_lvt l=20n nfin=512}
T {header, 2x the diode current} 3660 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 10 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 3580 40 0 0 {name=l186 lab=itune}
C {lab_pin.sym} 3620 70 0 0 {name=l187 lab=hm5_1}
C {lab_pin.sym} 3620 40 0 0 {name=l188 lab=vdd}
C {pfet.sym} 3600 140 0 0 {name=MH52 model=pmos_lvt l=20n nfin=512}
T {same stack} 3660 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 110 0 0 {name=l189 lab=hm5_1}
C {lab_pin.sym} 3580 140 0 0 {name=l190 lab=itune}
C {lab_pin.sym} 3620 170 0 0 {name=l191 lab=h5}
C {lab_pin.sym} 3620 140 0 0 {name=l192 lab=vdd}
C {pfet.sym} 3900 40 0 0 {name=MP51 model=pmos_lvt l=20n nfin=128}
T {inverter, strong against the header} 3960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 10 0 0 {name=l193 lab=h5}
C {lab_pin.sym} 3880 40 0 0 {name=l194 lab=r4}
C {lab_pin.sym} 3920 70 0 0 {name=l195 lab=pm5_1}
C {lab_pin.sym} 3920 40 0 0 {name=l196 lab=vdd}
C {pfet.sym} 3900 140 0 0 {name=MP52 model=pmos_lvt l=20n nfin=128}
T {same stack} 3960 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 110 0 0 {name=l197 lab=pm5_1}
C {lab_pin.sym} 3880 140 0 0 {name=l198 lab=r4}
C {lab_pin.sym} 3920 170 0 0 {name=l199 lab=r5}
C {lab_pin.sym} 3920 140 0 0 {name=l200 lab=vdd}
C {nfet.sym} 3900 340 0 0 {name=MN51 model=nmos_lvt l=20n nfin=128}
T {inverter, strong against the footer} 3960 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 310 0 0 {name=l201 lab=r5}
C {lab_pin.sym} 3880 340 0 0 {name=l202 lab=r4}
C {lab_pin.sym} 3920 370 0 0 {name=l203 lab=nm5_1}
C {lab_pin.sym} 3920 340 0 0 {name=l204 lab=vss}
C {nfet.sym} 3900 440 0 0 {name=MN52 model=nmos_lvt l=20n nfin=128}
T {same stack} 3960 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 410 0 0 {name=l205 lab=nm5_1}
C {lab_pin.sym} 3880 440 0 0 {name=l206 lab=r4}
C {lab_pin.sym} 3920 470 0 0 {name=l207 lab=f5}
C {lab_pin.sym} 3920 440 0 0 {name=l208 lab=vss}
C {nfet.sym} 3600 340 0 0 {name=MF51 model=nmos_lvt l=20n nfin=160}
T {footer, 1.25x the NMOS diode} 3660 295 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 310 0 0 {name=l209 lab=f5}
C {lab_pin.sym} 3580 340 0 0 {name=l210 lab=vnr}
C {lab_pin.sym} 3620 370 0 0 {name=l211 lab=fm5_1}
C {lab_pin.sym} 3620 340 0 0 {name=l212 lab=vss}
C {nfet.sym} 3600 440 0 0 {name=MF52 model=nmos_lvt l=20n nfin=160}
T {same stack} 3660 395 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 410 0 0 {name=l213 lab=fm5_1}
C {lab_pin.sym} 3580 440 0 0 {name=l214 lab=vnr}
C {lab_pin.sym} 3620 470 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3620 440 0 0 {name=l216 lab=vss}
C {pfet.sym} 3600 640 0 0 {name=ML5 model=pmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 3660 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 610 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 3580 640 0 0 {name=l218 lab=r5}
C {lab_pin.sym} 3620 670 0 0 {name=l219 lab=ld5}
C {lab_pin.sym} 3620 640 0 0 {name=l220 lab=vdd}
C {nfet.sym} 3900 640 0 0 {name=MLN5 model=nmos_lvt l=20n nfin=16}
T {tap load, equal on every stage} 3960 595 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 610 0 0 {name=l221 lab=ld5}
C {lab_pin.sym} 3880 640 0 0 {name=l222 lab=r5}
C {lab_pin.sym} 3920 670 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3920 640 0 0 {name=l224 lab=vss}
T {Enable} 0 840 0 0 0.3 0.3 {}
C {nfet.sym} 0 940 0 0 {name=MEN model=nmos_lvt l=20n nfin=256}
T {enable, wide so it adds little drop} 60 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 910 0 0 {name=l225 lab=fe}
C {lab_pin.sym} -20 940 0 0 {name=l226 lab=vco_en}
C {lab_pin.sym} 20 970 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 20 940 0 0 {name=l228 lab=vss}
C {pfet.sym} 300 940 0 0 {name=MEP model=pmos_lvt l=20n nfin=2}
T {holds r1 high while stopped} 360 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 910 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 280 940 0 0 {name=l230 lab=vco_en}
C {lab_pin.sym} 320 970 0 0 {name=l231 lab=r1}
C {lab_pin.sym} 320 940 0 0 {name=l232 lab=vdd}
T {Tap restorer} 900 840 0 0 0.3 0.3 {}
C {pfet.sym} 900 940 0 0 {name=MB1 model=pmos_lvt l=20n nfin=8}
T {restores the slow tap edge} 960 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 910 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 880 940 0 0 {name=l234 lab=ld5}
C {lab_pin.sym} 920 970 0 0 {name=l235 lab=b1}
C {lab_pin.sym} 920 940 0 0 {name=l236 lab=vdd}
C {nfet.sym} 1200 940 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=8}
T {restores the slow tap edge} 1260 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 910 0 0 {name=l237 lab=b1}
C {lab_pin.sym} 1180 940 0 0 {name=l238 lab=ld5}
C {lab_pin.sym} 1220 970 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1220 940 0 0 {name=l240 lab=vss}
C {pfet.sym} 1500 940 0 0 {name=MB2 model=pmos_lvt l=20n nfin=8}
T {drives div2_tspc and out_buf} 1560 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 910 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1480 940 0 0 {name=l242 lab=b1}
C {lab_pin.sym} 1520 970 0 0 {name=l243 lab=vco_out}
C {lab_pin.sym} 1520 940 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1800 940 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=8}
T {drives div2_tspc and out_buf} 1860 895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 910 0 0 {name=l245 lab=vco_out}
C {lab_pin.sym} 1780 940 0 0 {name=l246 lab=b1}
C {lab_pin.sym} 1820 970 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1820 940 0 0 {name=l248 lab=vss}
T {Wire loads} 0 1140 0 0 0.3 0.3 {}
C {cap.sym} 0 1220 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 1190 0 0 {name=l249 lab=dm1}
C {lab_pin.sym} 0 1250 0 0 {name=l250 lab=vss}
C {cap.sym} 100 1220 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 1190 0 0 {name=l251 lab=cm1}
C {lab_pin.sym} 100 1250 0 0 {name=l252 lab=vss}
C {cap.sym} 200 1220 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 1190 0 0 {name=l253 lab=ndm1}
C {lab_pin.sym} 200 1250 0 0 {name=l254 lab=vss}
C {cap.sym} 300 1220 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 1190 0 0 {name=l255 lab=hm1_1}
C {lab_pin.sym} 300 1250 0 0 {name=l256 lab=vss}
C {cap.sym} 400 1220 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 1190 0 0 {name=l257 lab=pm1_1}
C {lab_pin.sym} 400 1250 0 0 {name=l258 lab=vss}
C {cap.sym} 500 1220 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 1190 0 0 {name=l259 lab=nm1_1}
C {lab_pin.sym} 500 1250 0 0 {name=l260 lab=vss}
C {cap.sym} 600 1220 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 1190 0 0 {name=l261 lab=fm1_1}
C {lab_pin.sym} 600 1250 0 0 {name=l262 lab=vss}
C {cap.sym} 700 1220 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 1190 0 0 {name=l263 lab=r1}
C {lab_pin.sym} 700 1250 0 0 {name=l264 lab=vss}
C {cap.sym} 800 1220 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 1190 0 0 {name=l265 lab=h1}
C {lab_pin.sym} 800 1250 0 0 {name=l266 lab=vss}
C {cap.sym} 900 1220 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 1190 0 0 {name=l267 lab=f1}
C {lab_pin.sym} 900 1250 0 0 {name=l268 lab=vss}
C {cap.sym} 0 1340 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 1310 0 0 {name=l269 lab=ld1}
C {lab_pin.sym} 0 1370 0 0 {name=l270 lab=vss}
C {cap.sym} 100 1340 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 100 1310 0 0 {name=l271 lab=hm2_1}
C {lab_pin.sym} 100 1370 0 0 {name=l272 lab=vss}
C {cap.sym} 200 1340 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 200 1310 0 0 {name=l273 lab=pm2_1}
C {lab_pin.sym} 200 1370 0 0 {name=l274 lab=vss}
C {cap.sym} 300 1340 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 300 1310 0 0 {name=l275 lab=nm2_1}
C {lab_pin.sym} 300 1370 0 0 {name=l276 lab=vss}
C {cap.sym} 400 1340 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 400 1310 0 0 {name=l277 lab=fm2_1}
C {lab_pin.sym} 400 1370 0 0 {name=l278 lab=vss}
C {cap.sym} 500 1340 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 500 1310 0 0 {name=l279 lab=r2}
C {lab_pin.sym} 500 1370 0 0 {name=l280 lab=vss}
C {cap.sym} 600 1340 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 1310 0 0 {name=l281 lab=h2}
C {lab_pin.sym} 600 1370 0 0 {name=l282 lab=vss}
C {cap.sym} 700 1340 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 700 1310 0 0 {name=l283 lab=f2}
C {lab_pin.sym} 700 1370 0 0 {name=l284 lab=vss}
C {cap.sym} 800 1340 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 800 1310 0 0 {name=l285 lab=ld2}
C {lab_pin.sym} 800 1370 0 0 {name=l286 lab=vss}
C {cap.sym} 900 1340 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 900 1310 0 0 {name=l287 lab=hm3_1}
C {lab_pin.sym} 900 1370 0 0 {name=l288 lab=vss}
C {cap.sym} 0 1460 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 0 1430 0 0 {name=l289 lab=pm3_1}
C {lab_pin.sym} 0 1490 0 0 {name=l290 lab=vss}
C {cap.sym} 100 1460 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 100 1430 0 0 {name=l291 lab=nm3_1}
C {lab_pin.sym} 100 1490 0 0 {name=l292 lab=vss}
C {cap.sym} 200 1460 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 200 1430 0 0 {name=l293 lab=fm3_1}
C {lab_pin.sym} 200 1490 0 0 {name=l294 lab=vss}
C {cap.sym} 300 1460 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 300 1430 0 0 {name=l295 lab=r3}
C {lab_pin.sym} 300 1490 0 0 {name=l296 lab=vss}
C {cap.sym} 400 1460 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 400 1430 0 0 {name=l297 lab=h3}
C {lab_pin.sym} 400 1490 0 0 {name=l298 lab=vss}
C {cap.sym} 500 1460 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 500 1430 0 0 {name=l299 lab=f3}
C {lab_pin.sym} 500 1490 0 0 {name=l300 lab=vss}
C {cap.sym} 600 1460 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 600 1430 0 0 {name=l301 lab=ld3}
C {lab_pin.sym} 600 1490 0 0 {name=l302 lab=vss}
C {cap.sym} 700 1460 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 700 1430 0 0 {name=l303 lab=hm4_1}
C {lab_pin.sym} 700 1490 0 0 {name=l304 lab=vss}
C {cap.sym} 800 1460 0 0 {name=CW29 value="\{cwire\}"}
C {lab_pin.sym} 800 1430 0 0 {name=l305 lab=pm4_1}
C {lab_pin.sym} 800 1490 0 0 {name=l306 lab=vss}
C {cap.sym} 900 1460 0 0 {name=CW30 value="\{cwire\}"}
C {lab_pin.sym} 900 1430 0 0 {name=l307 lab=nm4_1}
C {lab_pin.sym} 900 1490 0 0 {name=l308 lab=vss}
C {cap.sym} 0 1580 0 0 {name=CW31 value="\{cwire\}"}
C {lab_pin.sym} 0 1550 0 0 {name=l309 lab=fm4_1}
C {lab_pin.sym} 0 1610 0 0 {name=l310 lab=vss}
C {cap.sym} 100 1580 0 0 {name=CW32 value="\{cwire\}"}
C {lab_pin.sym} 100 1550 0 0 {name=l311 lab=r4}
C {lab_pin.sym} 100 1610 0 0 {name=l312 lab=vss}
C {cap.sym} 200 1580 0 0 {name=CW33 value="\{cwire\}"}
C {lab_pin.sym} 200 1550 0 0 {name=l313 lab=h4}
C {lab_pin.sym} 200 1610 0 0 {name=l314 lab=vss}
C {cap.sym} 300 1580 0 0 {name=CW34 value="\{cwire\}"}
C {lab_pin.sym} 300 1550 0 0 {name=l315 lab=f4}
C {lab_pin.sym} 300 1610 0 0 {name=l316 lab=vss}
C {cap.sym} 400 1580 0 0 {name=CW35 value="\{cwire\}"}
C {lab_pin.sym} 400 1550 0 0 {name=l317 lab=ld4}
C {lab_pin.sym} 400 1610 0 0 {name=l318 lab=vss}
C {cap.sym} 500 1580 0 0 {name=CW36 value="\{cwire\}"}
C {lab_pin.sym} 500 1550 0 0 {name=l319 lab=hm5_1}
C {lab_pin.sym} 500 1610 0 0 {name=l320 lab=vss}
C {cap.sym} 600 1580 0 0 {name=CW37 value="\{cwire\}"}
C {lab_pin.sym} 600 1550 0 0 {name=l321 lab=pm5_1}
C {lab_pin.sym} 600 1610 0 0 {name=l322 lab=vss}
C {cap.sym} 700 1580 0 0 {name=CW38 value="\{cwire\}"}
C {lab_pin.sym} 700 1550 0 0 {name=l323 lab=nm5_1}
C {lab_pin.sym} 700 1610 0 0 {name=l324 lab=vss}
C {cap.sym} 800 1580 0 0 {name=CW39 value="\{cwire\}"}
C {lab_pin.sym} 800 1550 0 0 {name=l325 lab=fm5_1}
C {lab_pin.sym} 800 1610 0 0 {name=l326 lab=vss}
C {cap.sym} 900 1580 0 0 {name=CW40 value="\{cwire\}"}
C {lab_pin.sym} 900 1550 0 0 {name=l327 lab=r5}
C {lab_pin.sym} 900 1610 0 0 {name=l328 lab=vss}
C {cap.sym} 0 1700 0 0 {name=CW41 value="\{cwire\}"}
C {lab_pin.sym} 0 1670 0 0 {name=l329 lab=h5}
C {lab_pin.sym} 0 1730 0 0 {name=l330 lab=vss}
C {cap.sym} 100 1700 0 0 {name=CW42 value="\{cwire\}"}
C {lab_pin.sym} 100 1670 0 0 {name=l331 lab=f5}
C {lab_pin.sym} 100 1730 0 0 {name=l332 lab=vss}
C {cap.sym} 200 1700 0 0 {name=CW43 value="\{cwire\}"}
C {lab_pin.sym} 200 1670 0 0 {name=l333 lab=ld5}
C {lab_pin.sym} 200 1730 0 0 {name=l334 lab=vss}
C {cap.sym} 300 1700 0 0 {name=CW44 value="\{cwire\}"}
C {lab_pin.sym} 300 1670 0 0 {name=l335 lab=vnr}
C {lab_pin.sym} 300 1730 0 0 {name=l336 lab=vss}
C {cap.sym} 400 1700 0 0 {name=CW45 value="\{cwire\}"}
C {lab_pin.sym} 400 1670 0 0 {name=l337 lab=fe}
C {lab_pin.sym} 400 1730 0 0 {name=l338 lab=vss}
C {cap.sym} 500 1700 0 0 {name=CW46 value="\{cwire\}"}
C {lab_pin.sym} 500 1670 0 0 {name=l339 lab=b1}
C {lab_pin.sym} 500 1730 0 0 {name=l340 lab=vss}
C {cap.sym} 600 1700 0 0 {name=CW47 value="\{cwire\}"}
C {lab_pin.sym} 600 1670 0 0 {name=l341 lab=vco_out}
C {lab_pin.sym} 600 1730 0 0 {name=l342 lab=vss}
