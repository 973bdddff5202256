v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_dac.sch - 4-bit NMOS band DAC from unit legs, filtered gate line} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=band0}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=band1}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=band2}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=band3}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=track}
C {ipin.sym} -380 -160 0 0 {name=p7 lab=nbias}
C {opin.sym} -380 -120 0 0 {name=p8 lab=iband}
C {iopin.sym} -380 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -380 -40 0 0 {name=p10 lab=vss}
T {Gate filter} -400 60 0 0 0.3 0.3 {}
C {res.sym} -380 160 0 0 {name=RF value="\{160k*rscale\}" tc1="\{rtc1\}"}
T {50 kHz with CF, far inside the loop; low R for its own noise} -340 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 130 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -380 190 0 0 {name=l2 lab=ng}
C {cap.sym} -380 300 0 0 {name=CF value="\{20p*cscale\}"}
T {holds the gate line through standby} -340 280 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 270 0 0 {name=l3 lab=ng}
C {lab_pin.sym} -380 330 0 0 {name=l4 lab=vss}
C {pfet.sym} -200 160 0 0 {name=MBY model=pmos_lvt l=20n nfin=64}
T {shorts RF while the loop is open, so CF charges at reset} -140 115 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 130 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -220 160 0 0 {name=l6 lab=track}
C {lab_pin.sym} -180 190 0 0 {name=l7 lab=ng}
C {lab_pin.sym} -180 160 0 0 {name=l8 lab=vdd}
T {Enable} 0 -760 0 0 0.3 0.3 {}
C {nfet.sym} 0 -660 0 0 {name=MEN model=nmos_lvt l=20n nfin=128}
T {series enable, wide for a small drop at 68 I_u} 60 -705 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -690 0 0 {name=l9 lab=iband}
C {lab_pin.sym} -20 -660 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=legs}
C {lab_pin.sym} 20 -660 0 0 {name=l12 lab=vss}
T {Switches} 0 -460 0 0 0.3 0.3 {}
C {nfet.sym} 0 -300 0 0 {name=MSF model=nmos_lvt l=20n nfin=16}
T {fixed 2 units, switch always on to match the bits} 60 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=legs}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l15 lab=df}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=vss}
C {nfet.sym} 300 -300 0 0 {name=MS0 model=nmos_lvt l=20n nfin=8}
T {min length, drop small against the mirror} 360 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=legs}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=band0}
C {lab_pin.sym} 320 -270 0 0 {name=l19 lab=d0}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vss}
C {nfet.sym} 600 -300 0 0 {name=MS1 model=nmos_lvt l=20n nfin=16}
T {scaled with its bit} 660 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=legs}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
C {nfet.sym} 900 -300 0 0 {name=MS2 model=nmos_lvt l=20n nfin=32}
T {scaled with its bit} 960 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=legs}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=band2}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=vss}
C {nfet.sym} 1200 -300 0 0 {name=MS3 model=nmos_lvt l=20n nfin=64}
T {scaled with its bit} 1260 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=legs}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=band3}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=d3}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=vss}
T {Legs, 4 x 20 nm stacks of the bias unit; bit k is 2^k unit legs} 0 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 -60 0 0 {name=MUF1 model=nmos_lvt l=20n nfin=16}
T {8 I_u, two units in fins: no carry rests on it} 60 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l33 lab=df}
C {lab_pin.sym} -20 -60 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=uf_1}
C {lab_pin.sym} 20 -60 0 0 {name=l36 lab=vss}
C {nfet.sym} 0 40 0 0 {name=MUF2 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=l37 lab=uf_1}
C {lab_pin.sym} -20 40 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 20 70 0 0 {name=l39 lab=uf_2}
C {lab_pin.sym} 20 40 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 140 0 0 {name=MUF3 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 110 0 0 {name=l41 lab=uf_2}
C {lab_pin.sym} -20 140 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=uf_3}
C {lab_pin.sym} 20 140 0 0 {name=l44 lab=vss}
C {nfet.sym} 0 240 0 0 {name=MUF4 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l45 lab=uf_3}
C {lab_pin.sym} -20 240 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l48 lab=vss}
C {nfet.sym} 300 -60 0 0 {name=MU0_0_1 model=nmos_lvt l=20n nfin=8}
T {4 I_u, one unit leg} 360 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -90 0 0 {name=l49 lab=d0}
C {lab_pin.sym} 280 -60 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 320 -30 0 0 {name=l51 lab=u0_0_1}
C {lab_pin.sym} 320 -60 0 0 {name=l52 lab=vss}
C {nfet.sym} 300 40 0 0 {name=MU0_0_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 10 0 0 {name=l53 lab=u0_0_1}
C {lab_pin.sym} 280 40 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 320 70 0 0 {name=l55 lab=u0_0_2}
C {lab_pin.sym} 320 40 0 0 {name=l56 lab=vss}
C {nfet.sym} 300 140 0 0 {name=MU0_0_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 110 0 0 {name=l57 lab=u0_0_2}
C {lab_pin.sym} 280 140 0 0 {name=l58 lab=ng}
C {lab_pin.sym} 320 170 0 0 {name=l59 lab=u0_0_3}
C {lab_pin.sym} 320 140 0 0 {name=l60 lab=vss}
C {nfet.sym} 300 240 0 0 {name=MU0_0_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l61 lab=u0_0_3}
C {lab_pin.sym} 280 240 0 0 {name=l62 lab=ng}
C {lab_pin.sym} 320 270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l64 lab=vss}
C {nfet.sym} 600 -60 0 0 {name=MU1_0_1 model=nmos_lvt l=20n nfin=8}
T {4 I_u, one unit leg} 660 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -90 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 580 -60 0 0 {name=l66 lab=ng}
C {lab_pin.sym} 620 -30 0 0 {name=l67 lab=u1_0_1}
C {lab_pin.sym} 620 -60 0 0 {name=l68 lab=vss}
C {nfet.sym} 600 40 0 0 {name=MU1_0_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 660 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 10 0 0 {name=l69 lab=u1_0_1}
C {lab_pin.sym} 580 40 0 0 {name=l70 lab=ng}
C {lab_pin.sym} 620 70 0 0 {name=l71 lab=u1_0_2}
C {lab_pin.sym} 620 40 0 0 {name=l72 lab=vss}
C {nfet.sym} 600 140 0 0 {name=MU1_0_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 660 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 110 0 0 {name=l73 lab=u1_0_2}
C {lab_pin.sym} 580 140 0 0 {name=l74 lab=ng}
C {lab_pin.sym} 620 170 0 0 {name=l75 lab=u1_0_3}
C {lab_pin.sym} 620 140 0 0 {name=l76 lab=vss}
C {nfet.sym} 600 240 0 0 {name=MU1_0_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 660 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l77 lab=u1_0_3}
C {lab_pin.sym} 580 240 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 620 270 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l80 lab=vss}
C {nfet.sym} 900 -60 0 0 {name=MU1_1_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 960 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -90 0 0 {name=l81 lab=d1}
C {lab_pin.sym} 880 -60 0 0 {name=l82 lab=ng}
C {lab_pin.sym} 920 -30 0 0 {name=l83 lab=u1_1_1}
C {lab_pin.sym} 920 -60 0 0 {name=l84 lab=vss}
C {nfet.sym} 900 40 0 0 {name=MU1_1_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 10 0 0 {name=l85 lab=u1_1_1}
C {lab_pin.sym} 880 40 0 0 {name=l86 lab=ng}
C {lab_pin.sym} 920 70 0 0 {name=l87 lab=u1_1_2}
C {lab_pin.sym} 920 40 0 0 {name=l88 lab=vss}
C {nfet.sym} 900 140 0 0 {name=MU1_1_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 960 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 110 0 0 {name=l89 lab=u1_1_2}
C {lab_pin.sym} 880 140 0 0 {name=l90 lab=ng}
C {lab_pin.sym} 920 170 0 0 {name=l91 lab=u1_1_3}
C {lab_pin.sym} 920 140 0 0 {name=l92 lab=vss}
C {nfet.sym} 900 240 0 0 {name=MU1_1_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 960 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 210 0 0 {name=l93 lab=u1_1_3}
C {lab_pin.sym} 880 240 0 0 {name=l94 lab=ng}
C {lab_pin.sym} 920 270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l96 lab=vss}
C {nfet.sym} 1200 -60 0 0 {name=MU2_0_1 model=nmos_lvt l=20n nfin=8}
T {4 I_u, one unit leg} 1260 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -90 0 0 {name=l97 lab=d2}
C {lab_pin.sym} 1180 -60 0 0 {name=l98 lab=ng}
C {lab_pin.sym} 1220 -30 0 0 {name=l99 lab=u2_0_1}
C {lab_pin.sym} 1220 -60 0 0 {name=l100 lab=vss}
C {nfet.sym} 1200 40 0 0 {name=MU2_0_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 1260 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 10 0 0 {name=l101 lab=u2_0_1}
C {lab_pin.sym} 1180 40 0 0 {name=l102 lab=ng}
C {lab_pin.sym} 1220 70 0 0 {name=l103 lab=u2_0_2}
C {lab_pin.sym} 1220 40 0 0 {name=l104 lab=vss}
C {nfet.sym} 1200 140 0 0 {name=MU2_0_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 1260 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 110 0 0 {name=l105 lab=u2_0_2}
C {lab_pin.sym} 1180 140 0 0 {name=l106 lab=ng}
C {lab_pin.sym} 1220 170 0 0 {name=l107 lab=u2_0_3}
C {lab_pin.sym} 1220 140 0 0 {name=l108 lab=vss}
C {nfet.sym} 1200 240 0 0 {name=MU2_0_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 1260 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l109 lab=u2_0_3}
C {lab_pin.sym} 1180 240 0 0 {name=l110 lab=ng}
C {lab_pin.sym} 1220 270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l112 lab=vss}
C {nfet.sym} 1500 -60 0 0 {name=MU2_1_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 1560 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -90 0 0 {name=l113 lab=d2}
C {lab_pin.sym} 1480 -60 0 0 {name=l114 lab=ng}
C {lab_pin.sym} 1520 -30 0 0 {name=l115 lab=u2_1_1}
C {lab_pin.sym} 1520 -60 0 0 {name=l116 lab=vss}
C {nfet.sym} 1500 40 0 0 {name=MU2_1_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 1560 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 10 0 0 {name=l117 lab=u2_1_1}
C {lab_pin.sym} 1480 40 0 0 {name=l118 lab=ng}
C {lab_pin.sym} 1520 70 0 0 {name=l119 lab=u2_1_2}
C {lab_pin.sym} 1520 40 0 0 {name=l120 lab=vss}
C {nfet.sym} 1500 140 0 0 {name=MU2_1_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 1560 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 110 0 0 {name=l121 lab=u2_1_2}
C {lab_pin.sym} 1480 140 0 0 {name=l122 lab=ng}
C {lab_pin.sym} 1520 170 0 0 {name=l123 lab=u2_1_3}
C {lab_pin.sym} 1520 140 0 0 {name=l124 lab=vss}
C {nfet.sym} 1500 240 0 0 {name=MU2_1_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 1560 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 210 0 0 {name=l125 lab=u2_1_3}
C {lab_pin.sym} 1480 240 0 0 {name=l126 lab=ng}
C {lab_pin.sym} 1520 270 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 240 0 0 {name=l128 lab=vss}
C {nfet.sym} 1800 -60 0 0 {name=MU2_2_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 1860 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -90 0 0 {name=l129 lab=d2}
C {lab_pin.sym} 1780 -60 0 0 {name=l130 lab=ng}
C {lab_pin.sym} 1820 -30 0 0 {name=l131 lab=u2_2_1}
C {lab_pin.sym} 1820 -60 0 0 {name=l132 lab=vss}
C {nfet.sym} 1800 40 0 0 {name=MU2_2_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 1860 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 10 0 0 {name=l133 lab=u2_2_1}
C {lab_pin.sym} 1780 40 0 0 {name=l134 lab=ng}
C {lab_pin.sym} 1820 70 0 0 {name=l135 lab=u2_2_2}
C {lab_pin.sym} 1820 40 0 0 {name=l136 lab=vss}
C {nfet.sym} 1800 140 0 0 {name=MU2_2_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 1860 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 110 0 0 {name=l137 lab=u2_2_2}
C {lab_pin.sym} 1780 140 0 0 {name=l138 lab=ng}
C {lab_pin.sym} 1820 170 0 0 {name=l139 lab=u2_2_3}
C {lab_pin.sym} 1820 140 0 0 {name=l140 lab=vss}
C {nfet.sym} 1800 240 0 0 {name=MU2_2_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 1860 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 210 0 0 {name=l141 lab=u2_2_3}
C {lab_pin.sym} 1780 240 0 0 {name=l142 lab=ng}
C {lab_pin.sym} 1820 270 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l144 lab=vss}
C {nfet.sym} 2100 -60 0 0 {name=MU2_3_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 2160 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -90 0 0 {name=l145 lab=d2}
C {lab_pin.sym} 2080 -60 0 0 {name=l146 lab=ng}
C {lab_pin.sym} 2120 -30 0 0 {name=l147 lab=u2_3_1}
C {lab_pin.sym} 2120 -60 0 0 {name=l148 lab=vss}
C {nfet.sym} 2100 40 0 0 {name=MU2_3_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 2160 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 10 0 0 {name=l149 lab=u2_3_1}
C {lab_pin.sym} 2080 40 0 0 {name=l150 lab=ng}
C {lab_pin.sym} 2120 70 0 0 {name=l151 lab=u2_3_2}
C {lab_pin.sym} 2120 40 0 0 {name=l152 lab=vss}
C {nfet.sym} 2100 140 0 0 {name=MU2_3_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 2160 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 110 0 0 {name=l153 lab=u2_3_2}
C {lab_pin.sym} 2080 140 0 0 {name=l154 lab=ng}
C {lab_pin.sym} 2120 170 0 0 {name=l155 lab=u2_3_3}
C {lab_pin.sym} 2120 140 0 0 {name=l156 lab=vss}
C {nfet.sym} 2100 240 0 0 {name=MU2_3_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 2160 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 210 0 0 {name=l157 lab=u2_3_3}
C {lab_pin.sym} 2080 240 0 0 {name=l158 lab=ng}
C {lab_pin.sym} 2120 270 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 240 0 0 {name=l160 lab=vss}
C {nfet.sym} 2400 -60 0 0 {name=MU3_0_1 model=nmos_lvt l=20n nfin=8}
T {4 I_u, one unit leg} 2460 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -90 0 0 {name=l161 lab=d3}
C {lab_pin.sym} 2380 -60 0 0 {name=l162 lab=ng}
C {lab_pin.sym} 2420 -30 0 0 {name=l163 lab=u3_0_1}
C {lab_pin.sym} 2420 -60 0 0 {name=l164 lab=vss}
C {nfet.sym} 2400 40 0 0 {name=MU3_0_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 2460 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 10 0 0 {name=l165 lab=u3_0_1}
C {lab_pin.sym} 2380 40 0 0 {name=l166 lab=ng}
C {lab_pin.sym} 2420 70 0 0 {name=l167 lab=u3_0_2}
C {lab_pin.sym} 2420 40 0 0 {name=l168 lab=vss}
C {nfet.sym} 2400 140 0 0 {name=MU3_0_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 2460 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 110 0 0 {name=l169 lab=u3_0_2}
C {lab_pin.sym} 2380 140 0 0 {name=l170 lab=ng}
C {lab_pin.sym} 2420 170 0 0 {name=l171 lab=u3_0_3}
C {lab_pin.sym} 2420 140 0 0 {name=l172 lab=vss}
C {nfet.sym} 2400 240 0 0 {name=MU3_0_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 2460 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 210 0 0 {name=l173 lab=u3_0_3}
C {lab_pin.sym} 2380 240 0 0 {name=l174 lab=ng}
C {lab_pin.sym} 2420 270 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=l176 lab=vss}
C {nfet.sym} 2700 -60 0 0 {name=MU3_1_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 2760 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 -90 0 0 {name=l177 lab=d3}
C {lab_pin.sym} 2680 -60 0 0 {name=l178 lab=ng}
C {lab_pin.sym} 2720 -30 0 0 {name=l179 lab=u3_1_1}
C {lab_pin.sym} 2720 -60 0 0 {name=l180 lab=vss}
C {nfet.sym} 2700 40 0 0 {name=MU3_1_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 2760 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 10 0 0 {name=l181 lab=u3_1_1}
C {lab_pin.sym} 2680 40 0 0 {name=l182 lab=ng}
C {lab_pin.sym} 2720 70 0 0 {name=l183 lab=u3_1_2}
C {lab_pin.sym} 2720 40 0 0 {name=l184 lab=vss}
C {nfet.sym} 2700 140 0 0 {name=MU3_1_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 2760 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 110 0 0 {name=l185 lab=u3_1_2}
C {lab_pin.sym} 2680 140 0 0 {name=l186 lab=ng}
C {lab_pin.sym} 2720 170 0 0 {name=l187 lab=u3_1_3}
C {lab_pin.sym} 2720 140 0 0 {name=l188 lab=vss}
C {nfet.sym} 2700 240 0 0 {name=MU3_1_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 2760 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 210 0 0 {name=l189 lab=u3_1_3}
C {lab_pin.sym} 2680 240 0 0 {name=l190 lab=ng}
C {lab_pin.sym} 2720 270 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2720 240 0 0 {name=l192 lab=vss}
C {nfet.sym} 3000 -60 0 0 {name=MU3_2_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 3060 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 -90 0 0 {name=l193 lab=d3}
C {lab_pin.sym} 2980 -60 0 0 {name=l194 lab=ng}
C {lab_pin.sym} 3020 -30 0 0 {name=l195 lab=u3_2_1}
C {lab_pin.sym} 3020 -60 0 0 {name=l196 lab=vss}
C {nfet.sym} 3000 40 0 0 {name=MU3_2_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 3060 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 10 0 0 {name=l197 lab=u3_2_1}
C {lab_pin.sym} 2980 40 0 0 {name=l198 lab=ng}
C {lab_pin.sym} 3020 70 0 0 {name=l199 lab=u3_2_2}
C {lab_pin.sym} 3020 40 0 0 {name=l200 lab=vss}
C {nfet.sym} 3000 140 0 0 {name=MU3_2_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 3060 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 110 0 0 {name=l201 lab=u3_2_2}
C {lab_pin.sym} 2980 140 0 0 {name=l202 lab=ng}
C {lab_pin.sym} 3020 170 0 0 {name=l203 lab=u3_2_3}
C {lab_pin.sym} 3020 140 0 0 {name=l204 lab=vss}
C {nfet.sym} 3000 240 0 0 {name=MU3_2_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 3060 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 210 0 0 {name=l205 lab=u3_2_3}
C {lab_pin.sym} 2980 240 0 0 {name=l206 lab=ng}
C {lab_pin.sym} 3020 270 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3020 240 0 0 {name=l208 lab=vss}
C {nfet.sym} 3300 -60 0 0 {name=MU3_3_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 3360 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 -90 0 0 {name=l209 lab=d3}
C {lab_pin.sym} 3280 -60 0 0 {name=l210 lab=ng}
C {lab_pin.sym} 3320 -30 0 0 {name=l211 lab=u3_3_1}
C {lab_pin.sym} 3320 -60 0 0 {name=l212 lab=vss}
C {nfet.sym} 3300 40 0 0 {name=MU3_3_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 3360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 10 0 0 {name=l213 lab=u3_3_1}
C {lab_pin.sym} 3280 40 0 0 {name=l214 lab=ng}
C {lab_pin.sym} 3320 70 0 0 {name=l215 lab=u3_3_2}
C {lab_pin.sym} 3320 40 0 0 {name=l216 lab=vss}
C {nfet.sym} 3300 140 0 0 {name=MU3_3_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 3360 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 110 0 0 {name=l217 lab=u3_3_2}
C {lab_pin.sym} 3280 140 0 0 {name=l218 lab=ng}
C {lab_pin.sym} 3320 170 0 0 {name=l219 lab=u3_3_3}
C {lab_pin.sym} 3320 140 0 0 {name=l220 lab=vss}
C {nfet.sym} 3300 240 0 0 {name=MU3_3_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 3360 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 210 0 0 {name=l221 lab=u3_3_3}
C {lab_pin.sym} 3280 240 0 0 {name=l222 lab=ng}
C {lab_pin.sym} 3320 270 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3320 240 0 0 {name=l224 lab=vss}
C {nfet.sym} 3600 -60 0 0 {name=MU3_4_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 3660 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 -90 0 0 {name=l225 lab=d3}
C {lab_pin.sym} 3580 -60 0 0 {name=l226 lab=ng}
C {lab_pin.sym} 3620 -30 0 0 {name=l227 lab=u3_4_1}
C {lab_pin.sym} 3620 -60 0 0 {name=l228 lab=vss}
C {nfet.sym} 3600 40 0 0 {name=MU3_4_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 10 0 0 {name=l229 lab=u3_4_1}
C {lab_pin.sym} 3580 40 0 0 {name=l230 lab=ng}
C {lab_pin.sym} 3620 70 0 0 {name=l231 lab=u3_4_2}
C {lab_pin.sym} 3620 40 0 0 {name=l232 lab=vss}
C {nfet.sym} 3600 140 0 0 {name=MU3_4_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 110 0 0 {name=l233 lab=u3_4_2}
C {lab_pin.sym} 3580 140 0 0 {name=l234 lab=ng}
C {lab_pin.sym} 3620 170 0 0 {name=l235 lab=u3_4_3}
C {lab_pin.sym} 3620 140 0 0 {name=l236 lab=vss}
C {nfet.sym} 3600 240 0 0 {name=MU3_4_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 3660 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 210 0 0 {name=l237 lab=u3_4_3}
C {lab_pin.sym} 3580 240 0 0 {name=l238 lab=ng}
C {lab_pin.sym} 3620 270 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 3620 240 0 0 {name=l240 lab=vss}
C {nfet.sym} 3900 -60 0 0 {name=MU3_5_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 3960 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -90 0 0 {name=l241 lab=d3}
C {lab_pin.sym} 3880 -60 0 0 {name=l242 lab=ng}
C {lab_pin.sym} 3920 -30 0 0 {name=l243 lab=u3_5_1}
C {lab_pin.sym} 3920 -60 0 0 {name=l244 lab=vss}
C {nfet.sym} 3900 40 0 0 {name=MU3_5_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 3960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 10 0 0 {name=l245 lab=u3_5_1}
C {lab_pin.sym} 3880 40 0 0 {name=l246 lab=ng}
C {lab_pin.sym} 3920 70 0 0 {name=l247 lab=u3_5_2}
C {lab_pin.sym} 3920 40 0 0 {name=l248 lab=vss}
C {nfet.sym} 3900 140 0 0 {name=MU3_5_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 3960 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 110 0 0 {name=l249 lab=u3_5_2}
C {lab_pin.sym} 3880 140 0 0 {name=l250 lab=ng}
C {lab_pin.sym} 3920 170 0 0 {name=l251 lab=u3_5_3}
C {lab_pin.sym} 3920 140 0 0 {name=l252 lab=vss}
C {nfet.sym} 3900 240 0 0 {name=MU3_5_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 3960 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 210 0 0 {name=l253 lab=u3_5_3}
C {lab_pin.sym} 3880 240 0 0 {name=l254 lab=ng}
C {lab_pin.sym} 3920 270 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 3920 240 0 0 {name=l256 lab=vss}
C {nfet.sym} 4200 -60 0 0 {name=MU3_6_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 4260 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -90 0 0 {name=l257 lab=d3}
C {lab_pin.sym} 4180 -60 0 0 {name=l258 lab=ng}
C {lab_pin.sym} 4220 -30 0 0 {name=l259 lab=u3_6_1}
C {lab_pin.sym} 4220 -60 0 0 {name=l260 lab=vss}
C {nfet.sym} 4200 40 0 0 {name=MU3_6_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 4260 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 10 0 0 {name=l261 lab=u3_6_1}
C {lab_pin.sym} 4180 40 0 0 {name=l262 lab=ng}
C {lab_pin.sym} 4220 70 0 0 {name=l263 lab=u3_6_2}
C {lab_pin.sym} 4220 40 0 0 {name=l264 lab=vss}
C {nfet.sym} 4200 140 0 0 {name=MU3_6_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 4260 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 110 0 0 {name=l265 lab=u3_6_2}
C {lab_pin.sym} 4180 140 0 0 {name=l266 lab=ng}
C {lab_pin.sym} 4220 170 0 0 {name=l267 lab=u3_6_3}
C {lab_pin.sym} 4220 140 0 0 {name=l268 lab=vss}
C {nfet.sym} 4200 240 0 0 {name=MU3_6_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 4260 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 210 0 0 {name=l269 lab=u3_6_3}
C {lab_pin.sym} 4180 240 0 0 {name=l270 lab=ng}
C {lab_pin.sym} 4220 270 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 4220 240 0 0 {name=l272 lab=vss}
C {nfet.sym} 4500 -60 0 0 {name=MU3_7_1 model=nmos_lvt l=20n nfin=8}
T {another unit leg} 4560 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 -90 0 0 {name=l273 lab=d3}
C {lab_pin.sym} 4480 -60 0 0 {name=l274 lab=ng}
C {lab_pin.sym} 4520 -30 0 0 {name=l275 lab=u3_7_1}
C {lab_pin.sym} 4520 -60 0 0 {name=l276 lab=vss}
C {nfet.sym} 4500 40 0 0 {name=MU3_7_2 model=nmos_lvt l=20n nfin=8}
T {same stack} 4560 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 10 0 0 {name=l277 lab=u3_7_1}
C {lab_pin.sym} 4480 40 0 0 {name=l278 lab=ng}
C {lab_pin.sym} 4520 70 0 0 {name=l279 lab=u3_7_2}
C {lab_pin.sym} 4520 40 0 0 {name=l280 lab=vss}
C {nfet.sym} 4500 140 0 0 {name=MU3_7_3 model=nmos_lvt l=20n nfin=8}
T {same stack} 4560 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 110 0 0 {name=l281 lab=u3_7_2}
C {lab_pin.sym} 4480 140 0 0 {name=l282 lab=ng}
C {lab_pin.sym} 4520 170 0 0 {name=l283 lab=u3_7_3}
C {lab_pin.sym} 4520 140 0 0 {name=l284 lab=vss}
C {nfet.sym} 4500 240 0 0 {name=MU3_7_4 model=nmos_lvt l=20n nfin=8}
T {same stack} 4560 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 210 0 0 {name=l285 lab=u3_7_3}
C {lab_pin.sym} 4480 240 0 0 {name=l286 lab=ng}
C {lab_pin.sym} 4520 270 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 4520 240 0 0 {name=l288 lab=vss}
T {Wire loads} 0 440 0 0 0.3 0.3 {}
C {cap.sym} 0 520 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 490 0 0 {name=l289 lab=ng}
C {lab_pin.sym} 0 550 0 0 {name=l290 lab=vss}
C {cap.sym} 100 520 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 490 0 0 {name=l291 lab=legs}
C {lab_pin.sym} 100 550 0 0 {name=l292 lab=vss}
C {cap.sym} 200 520 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 490 0 0 {name=l293 lab=df}
C {lab_pin.sym} 200 550 0 0 {name=l294 lab=vss}
C {cap.sym} 300 520 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 490 0 0 {name=l295 lab=d0}
C {lab_pin.sym} 300 550 0 0 {name=l296 lab=vss}
C {cap.sym} 400 520 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 490 0 0 {name=l297 lab=d1}
C {lab_pin.sym} 400 550 0 0 {name=l298 lab=vss}
C {cap.sym} 500 520 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 490 0 0 {name=l299 lab=d2}
C {lab_pin.sym} 500 550 0 0 {name=l300 lab=vss}
C {cap.sym} 600 520 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 490 0 0 {name=l301 lab=d3}
C {lab_pin.sym} 600 550 0 0 {name=l302 lab=vss}
C {cap.sym} 700 520 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 490 0 0 {name=l303 lab=iband}
C {lab_pin.sym} 700 550 0 0 {name=l304 lab=vss}
C {cap.sym} 800 520 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 490 0 0 {name=l305 lab=uf_1}
C {lab_pin.sym} 800 550 0 0 {name=l306 lab=vss}
C {cap.sym} 900 520 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 490 0 0 {name=l307 lab=uf_2}
C {lab_pin.sym} 900 550 0 0 {name=l308 lab=vss}
C {cap.sym} 0 640 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 610 0 0 {name=l309 lab=uf_3}
C {lab_pin.sym} 0 670 0 0 {name=l310 lab=vss}
C {cap.sym} 100 640 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 100 610 0 0 {name=l311 lab=u0_0_1}
C {lab_pin.sym} 100 670 0 0 {name=l312 lab=vss}
C {cap.sym} 200 640 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 200 610 0 0 {name=l313 lab=u0_0_2}
C {lab_pin.sym} 200 670 0 0 {name=l314 lab=vss}
C {cap.sym} 300 640 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 300 610 0 0 {name=l315 lab=u0_0_3}
C {lab_pin.sym} 300 670 0 0 {name=l316 lab=vss}
C {cap.sym} 400 640 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 400 610 0 0 {name=l317 lab=u1_0_1}
C {lab_pin.sym} 400 670 0 0 {name=l318 lab=vss}
C {cap.sym} 500 640 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 500 610 0 0 {name=l319 lab=u1_0_2}
C {lab_pin.sym} 500 670 0 0 {name=l320 lab=vss}
C {cap.sym} 600 640 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 610 0 0 {name=l321 lab=u1_0_3}
C {lab_pin.sym} 600 670 0 0 {name=l322 lab=vss}
C {cap.sym} 700 640 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 700 610 0 0 {name=l323 lab=u1_1_1}
C {lab_pin.sym} 700 670 0 0 {name=l324 lab=vss}
C {cap.sym} 800 640 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 800 610 0 0 {name=l325 lab=u1_1_2}
C {lab_pin.sym} 800 670 0 0 {name=l326 lab=vss}
C {cap.sym} 900 640 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 900 610 0 0 {name=l327 lab=u1_1_3}
C {lab_pin.sym} 900 670 0 0 {name=l328 lab=vss}
C {cap.sym} 0 760 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 0 730 0 0 {name=l329 lab=u2_0_1}
C {lab_pin.sym} 0 790 0 0 {name=l330 lab=vss}
C {cap.sym} 100 760 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 100 730 0 0 {name=l331 lab=u2_0_2}
C {lab_pin.sym} 100 790 0 0 {name=l332 lab=vss}
C {cap.sym} 200 760 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 200 730 0 0 {name=l333 lab=u2_0_3}
C {lab_pin.sym} 200 790 0 0 {name=l334 lab=vss}
C {cap.sym} 300 760 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 300 730 0 0 {name=l335 lab=u2_1_1}
C {lab_pin.sym} 300 790 0 0 {name=l336 lab=vss}
C {cap.sym} 400 760 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 400 730 0 0 {name=l337 lab=u2_1_2}
C {lab_pin.sym} 400 790 0 0 {name=l338 lab=vss}
C {cap.sym} 500 760 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 500 730 0 0 {name=l339 lab=u2_1_3}
C {lab_pin.sym} 500 790 0 0 {name=l340 lab=vss}
C {cap.sym} 600 760 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 600 730 0 0 {name=l341 lab=u2_2_1}
C {lab_pin.sym} 600 790 0 0 {name=l342 lab=vss}
C {cap.sym} 700 760 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 700 730 0 0 {name=l343 lab=u2_2_2}
C {lab_pin.sym} 700 790 0 0 {name=l344 lab=vss}
C {cap.sym} 800 760 0 0 {name=CW29 value="\{cwire\}"}
C {lab_pin.sym} 800 730 0 0 {name=l345 lab=u2_2_3}
C {lab_pin.sym} 800 790 0 0 {name=l346 lab=vss}
C {cap.sym} 900 760 0 0 {name=CW30 value="\{cwire\}"}
C {lab_pin.sym} 900 730 0 0 {name=l347 lab=u2_3_1}
C {lab_pin.sym} 900 790 0 0 {name=l348 lab=vss}
C {cap.sym} 0 880 0 0 {name=CW31 value="\{cwire\}"}
C {lab_pin.sym} 0 850 0 0 {name=l349 lab=u2_3_2}
C {lab_pin.sym} 0 910 0 0 {name=l350 lab=vss}
C {cap.sym} 100 880 0 0 {name=CW32 value="\{cwire\}"}
C {lab_pin.sym} 100 850 0 0 {name=l351 lab=u2_3_3}
C {lab_pin.sym} 100 910 0 0 {name=l352 lab=vss}
C {cap.sym} 200 880 0 0 {name=CW33 value="\{cwire\}"}
C {lab_pin.sym} 200 850 0 0 {name=l353 lab=u3_0_1}
C {lab_pin.sym} 200 910 0 0 {name=l354 lab=vss}
C {cap.sym} 300 880 0 0 {name=CW34 value="\{cwire\}"}
C {lab_pin.sym} 300 850 0 0 {name=l355 lab=u3_0_2}
C {lab_pin.sym} 300 910 0 0 {name=l356 lab=vss}
C {cap.sym} 400 880 0 0 {name=CW35 value="\{cwire\}"}
C {lab_pin.sym} 400 850 0 0 {name=l357 lab=u3_0_3}
C {lab_pin.sym} 400 910 0 0 {name=l358 lab=vss}
C {cap.sym} 500 880 0 0 {name=CW36 value="\{cwire\}"}
C {lab_pin.sym} 500 850 0 0 {name=l359 lab=u3_1_1}
C {lab_pin.sym} 500 910 0 0 {name=l360 lab=vss}
C {cap.sym} 600 880 0 0 {name=CW37 value="\{cwire\}"}
C {lab_pin.sym} 600 850 0 0 {name=l361 lab=u3_1_2}
C {lab_pin.sym} 600 910 0 0 {name=l362 lab=vss}
C {cap.sym} 700 880 0 0 {name=CW38 value="\{cwire\}"}
C {lab_pin.sym} 700 850 0 0 {name=l363 lab=u3_1_3}
C {lab_pin.sym} 700 910 0 0 {name=l364 lab=vss}
C {cap.sym} 800 880 0 0 {name=CW39 value="\{cwire\}"}
C {lab_pin.sym} 800 850 0 0 {name=l365 lab=u3_2_1}
C {lab_pin.sym} 800 910 0 0 {name=l366 lab=vss}
C {cap.sym} 900 880 0 0 {name=CW40 value="\{cwire\}"}
C {lab_pin.sym} 900 850 0 0 {name=l367 lab=u3_2_2}
C {lab_pin.sym} 900 910 0 0 {name=l368 lab=vss}
C {cap.sym} 0 1000 0 0 {name=CW41 value="\{cwire\}"}
C {lab_pin.sym} 0 970 0 0 {name=l369 lab=u3_2_3}
C {lab_pin.sym} 0 1030 0 0 {name=l370 lab=vss}
C {cap.sym} 100 1000 0 0 {name=CW42 value="\{cwire\}"}
C {lab_pin.sym} 100 970 0 0 {name=l371 lab=u3_3_1}
C {lab_pin.sym} 100 1030 0 0 {name=l372 lab=vss}
C {cap.sym} 200 1000 0 0 {name=CW43 value="\{cwire\}"}
C {lab_pin.sym} 200 970 0 0 {name=l373 lab=u3_3_2}
C {lab_pin.sym} 200 1030 0 0 {name=l374 lab=vss}
C {cap.sym} 300 1000 0 0 {name=CW44 value="\{cwire\}"}
C {lab_pin.sym} 300 970 0 0 {name=l375 lab=u3_3_3}
C {lab_pin.sym} 300 1030 0 0 {name=l376 lab=vss}
C {cap.sym} 400 1000 0 0 {name=CW45 value="\{cwire\}"}
C {lab_pin.sym} 400 970 0 0 {name=l377 lab=u3_4_1}
C {lab_pin.sym} 400 1030 0 0 {name=l378 lab=vss}
C {cap.sym} 500 1000 0 0 {name=CW46 value="\{cwire\}"}
C {lab_pin.sym} 500 970 0 0 {name=l379 lab=u3_4_2}
C {lab_pin.sym} 500 1030 0 0 {name=l380 lab=vss}
C {cap.sym} 600 1000 0 0 {name=CW47 value="\{cwire\}"}
C {lab_pin.sym} 600 970 0 0 {name=l381 lab=u3_4_3}
C {lab_pin.sym} 600 1030 0 0 {name=l382 lab=vss}
C {cap.sym} 700 1000 0 0 {name=CW48 value="\{cwire\}"}
C {lab_pin.sym} 700 970 0 0 {name=l383 lab=u3_5_1}
C {lab_pin.sym} 700 1030 0 0 {name=l384 lab=vss}
C {cap.sym} 800 1000 0 0 {name=CW49 value="\{cwire\}"}
C {lab_pin.sym} 800 970 0 0 {name=l385 lab=u3_5_2}
C {lab_pin.sym} 800 1030 0 0 {name=l386 lab=vss}
C {cap.sym} 900 1000 0 0 {name=CW50 value="\{cwire\}"}
C {lab_pin.sym} 900 970 0 0 {name=l387 lab=u3_5_3}
C {lab_pin.sym} 900 1030 0 0 {name=l388 lab=vss}
C {cap.sym} 0 1120 0 0 {name=CW51 value="\{cwire\}"}
C {lab_pin.sym} 0 1090 0 0 {name=l389 lab=u3_6_1}
C {lab_pin.sym} 0 1150 0 0 {name=l390 lab=vss}
C {cap.sym} 100 1120 0 0 {name=CW52 value="\{cwire\}"}
C {lab_pin.sym} 100 1090 0 0 {name=l391 lab=u3_6_2}
C {lab_pin.sym} 100 1150 0 0 {name=l392 lab=vss}
C {cap.sym} 200 1120 0 0 {name=CW53 value="\{cwire\}"}
C {lab_pin.sym} 200 1090 0 0 {name=l393 lab=u3_6_3}
C {lab_pin.sym} 200 1150 0 0 {name=l394 lab=vss}
C {cap.sym} 300 1120 0 0 {name=CW54 value="\{cwire\}"}
C {lab_pin.sym} 300 1090 0 0 {name=l395 lab=u3_7_1}
C {lab_pin.sym} 300 1150 0 0 {name=l396 lab=vss}
C {cap.sym} 400 1120 0 0 {name=CW55 value="\{cwire\}"}
C {lab_pin.sym} 400 1090 0 0 {name=l397 lab=u3_7_2}
C {lab_pin.sym} 400 1150 0 0 {name=l398 lab=vss}
C {cap.sym} 500 1120 0 0 {name=CW56 value="\{cwire\}"}
C {lab_pin.sym} 500 1090 0 0 {name=l399 lab=u3_7_3}
C {lab_pin.sym} 500 1150 0 0 {name=l400 lab=vss}
