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
C {pfet.sym} 0 -360 0 0 {name=MPD model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 20 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=itune}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=itune}
C {lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
T {diode for up to 21 I_u, Vsg under 0.4 V} 60 -405 0 0 0.15 0.15 {}
C {pfet.sym} 300 -360 0 0 {name=MPN model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 320 -390 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -360 0 0 {name=l6 lab=itune}
C {lab_pin.sym} 320 -330 0 0 {name=l7 lab=vnr}
C {lab_pin.sym} 320 -360 0 0 {name=l8 lab=vdd}
T {copy to the NMOS side} 360 -405 0 0 0.15 0.15 {}
C {nfet.sym} 600 -360 0 0 {name=MND model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 620 -390 0 0 {name=l9 lab=vnr}
C {lab_pin.sym} 580 -360 0 0 {name=l10 lab=vnr}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 -360 0 0 {name=l12 lab=vss}
T {NMOS diode, footers copy it} 660 -405 0 0 0.15 0.15 {}
T {Stage 1} 0 -220 0 0 0.3 0.3 {}
C {pfet.sym} 0 -160 0 0 {name=MH1 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 -190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -160 0 0 {name=l14 lab=itune}
C {lab_pin.sym} 20 -130 0 0 {name=l15 lab=h1}
C {lab_pin.sym} 20 -160 0 0 {name=l16 lab=vdd}
T {header, 1:4 of the diode, 2x min length} 60 -205 0 0 0.15 0.15 {}
C {pfet.sym} 0 -60 0 0 {name=MP1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 -90 0 0 {name=l17 lab=h1}
C {lab_pin.sym} -20 -60 0 0 {name=l18 lab=r5}
C {lab_pin.sym} 20 -30 0 0 {name=l19 lab=r1}
C {lab_pin.sym} 20 -60 0 0 {name=l20 lab=vdd}
T {inverter, 2x min length for flicker} 60 -105 0 0 0.15 0.15 {}
C {nfet.sym} 0 40 0 0 {name=MN1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 10 0 0 {name=l21 lab=r1}
C {lab_pin.sym} -20 40 0 0 {name=l22 lab=r5}
C {lab_pin.sym} 20 70 0 0 {name=l23 lab=f1}
C {lab_pin.sym} 20 40 0 0 {name=l24 lab=vss}
T {inverter, 2x min length for flicker} 60 -5 0 0 0.15 0.15 {}
C {nfet.sym} 0 140 0 0 {name=MF1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=f1}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=vnr}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=fe}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
T {footer, 1:4 of the NMOS diode} 60 95 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=MEN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 210 0 0 {name=l29 lab=fe}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=vco_en}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l32 lab=vss}
T {enable, wide so it adds little drop} 60 195 0 0 0.15 0.15 {}
C {pfet.sym} 0 340 0 0 {name=MEP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 310 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l34 lab=vco_en}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=r1}
C {lab_pin.sym} 20 340 0 0 {name=l36 lab=vdd}
T {holds r1 high while stopped} 60 295 0 0 0.15 0.15 {}
C {pfet.sym} 0 490 0 0 {name=ML1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 460 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 490 0 0 {name=l38 lab=r1}
C {lab_pin.sym} 20 520 0 0 {name=l39 lab=ld1}
C {lab_pin.sym} 20 490 0 0 {name=l40 lab=vdd}
T {tap load, equal on every stage} 60 445 0 0 0.15 0.15 {}
C {nfet.sym} 0 590 0 0 {name=MLN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 560 0 0 {name=l41 lab=ld1}
C {lab_pin.sym} -20 590 0 0 {name=l42 lab=r1}
C {lab_pin.sym} 20 620 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 590 0 0 {name=l44 lab=vss}
T {tap load, equal on every stage} 60 545 0 0 0.15 0.15 {}
T {Stage 2} 300 -220 0 0 0.3 0.3 {}
C {pfet.sym} 300 -160 0 0 {name=MH2 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 320 -190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l46 lab=itune}
C {lab_pin.sym} 320 -130 0 0 {name=l47 lab=h2}
C {lab_pin.sym} 320 -160 0 0 {name=l48 lab=vdd}
T {header, 1:4 of the diode, 2x min length} 360 -205 0 0 0.15 0.15 {}
C {pfet.sym} 300 -60 0 0 {name=MP2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 320 -90 0 0 {name=l49 lab=h2}
C {lab_pin.sym} 280 -60 0 0 {name=l50 lab=r1}
C {lab_pin.sym} 320 -30 0 0 {name=l51 lab=r2}
C {lab_pin.sym} 320 -60 0 0 {name=l52 lab=vdd}
T {inverter, 2x min length for flicker} 360 -105 0 0 0.15 0.15 {}
C {nfet.sym} 300 40 0 0 {name=MN2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 320 10 0 0 {name=l53 lab=r2}
C {lab_pin.sym} 280 40 0 0 {name=l54 lab=r1}
C {lab_pin.sym} 320 70 0 0 {name=l55 lab=f2}
C {lab_pin.sym} 320 40 0 0 {name=l56 lab=vss}
T {inverter, 2x min length for flicker} 360 -5 0 0 0.15 0.15 {}
C {nfet.sym} 300 140 0 0 {name=MF2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 320 110 0 0 {name=l57 lab=f2}
C {lab_pin.sym} 280 140 0 0 {name=l58 lab=vnr}
C {lab_pin.sym} 320 170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 320 140 0 0 {name=l60 lab=vss}
T {footer, 1:4 of the NMOS diode} 360 95 0 0 0.15 0.15 {}
C {pfet.sym} 300 490 0 0 {name=ML2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 460 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 490 0 0 {name=l62 lab=r2}
C {lab_pin.sym} 320 520 0 0 {name=l63 lab=ld2}
C {lab_pin.sym} 320 490 0 0 {name=l64 lab=vdd}
T {tap load, equal on every stage} 360 445 0 0 0.15 0.15 {}
C {nfet.sym} 300 590 0 0 {name=MLN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 560 0 0 {name=l65 lab=ld2}
C {lab_pin.sym} 280 590 0 0 {name=l66 lab=r2}
C {lab_pin.sym} 320 620 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 590 0 0 {name=l68 lab=vss}
T {tap load, equal on every stage} 360 545 0 0 0.15 0.15 {}
T {Stage 3} 600 -220 0 0 0.3 0.3 {}
C {pfet.sym} 600 -160 0 0 {name=MH3 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 -190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 580 -160 0 0 {name=l70 lab=itune}
C {lab_pin.sym} 620 -130 0 0 {name=l71 lab=h3}
C {lab_pin.sym} 620 -160 0 0 {name=l72 lab=vdd}
T {header, 1:4 of the diode, 2x min length} 660 -205 0 0 0.15 0.15 {}
C {pfet.sym} 600 -60 0 0 {name=MP3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 -90 0 0 {name=l73 lab=h3}
C {lab_pin.sym} 580 -60 0 0 {name=l74 lab=r2}
C {lab_pin.sym} 620 -30 0 0 {name=l75 lab=r3}
C {lab_pin.sym} 620 -60 0 0 {name=l76 lab=vdd}
T {inverter, 2x min length for flicker} 660 -105 0 0 0.15 0.15 {}
C {nfet.sym} 600 40 0 0 {name=MN3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 10 0 0 {name=l77 lab=r3}
C {lab_pin.sym} 580 40 0 0 {name=l78 lab=r2}
C {lab_pin.sym} 620 70 0 0 {name=l79 lab=f3}
C {lab_pin.sym} 620 40 0 0 {name=l80 lab=vss}
T {inverter, 2x min length for flicker} 660 -5 0 0 0.15 0.15 {}
C {nfet.sym} 600 140 0 0 {name=MF3 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 110 0 0 {name=l81 lab=f3}
C {lab_pin.sym} 580 140 0 0 {name=l82 lab=vnr}
C {lab_pin.sym} 620 170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 140 0 0 {name=l84 lab=vss}
T {footer, 1:4 of the NMOS diode} 660 95 0 0 0.15 0.15 {}
C {pfet.sym} 600 490 0 0 {name=ML3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 460 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 580 490 0 0 {name=l86 lab=r3}
C {lab_pin.sym} 620 520 0 0 {name=l87 lab=ld3}
C {lab_pin.sym} 620 490 0 0 {name=l88 lab=vdd}
T {tap load, equal on every stage} 660 445 0 0 0.15 0.15 {}
C {nfet.sym} 600 590 0 0 {name=MLN3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 560 0 0 {name=l89 lab=ld3}
C {lab_pin.sym} 580 590 0 0 {name=l90 lab=r3}
C {lab_pin.sym} 620 620 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 590 0 0 {name=l92 lab=vss}
T {tap load, equal on every stage} 660 545 0 0 0.15 0.15 {}
T {Stage 4} 900 -220 0 0 0.3 0.3 {}
C {pfet.sym} 900 -160 0 0 {name=MH4 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 920 -190 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 880 -160 0 0 {name=l94 lab=itune}
C {lab_pin.sym} 920 -130 0 0 {name=l95 lab=h4}
C {lab_pin.sym} 920 -160 0 0 {name=l96 lab=vdd}
T {header, 1:4 of the diode, 2x min length} 960 -205 0 0 0.15 0.15 {}
C {pfet.sym} 900 -60 0 0 {name=MP4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 -90 0 0 {name=l97 lab=h4}
C {lab_pin.sym} 880 -60 0 0 {name=l98 lab=r3}
C {lab_pin.sym} 920 -30 0 0 {name=l99 lab=r4}
C {lab_pin.sym} 920 -60 0 0 {name=l100 lab=vdd}
T {inverter, 2x min length for flicker} 960 -105 0 0 0.15 0.15 {}
C {nfet.sym} 900 40 0 0 {name=MN4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 10 0 0 {name=l101 lab=r4}
C {lab_pin.sym} 880 40 0 0 {name=l102 lab=r3}
C {lab_pin.sym} 920 70 0 0 {name=l103 lab=f4}
C {lab_pin.sym} 920 40 0 0 {name=l104 lab=vss}
T {inverter, 2x min length for flicker} 960 -5 0 0 0.15 0.15 {}
C {nfet.sym} 900 140 0 0 {name=MF4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 920 110 0 0 {name=l105 lab=f4}
C {lab_pin.sym} 880 140 0 0 {name=l106 lab=vnr}
C {lab_pin.sym} 920 170 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 140 0 0 {name=l108 lab=vss}
T {footer, 1:4 of the NMOS diode} 960 95 0 0 0.15 0.15 {}
C {pfet.sym} 900 490 0 0 {name=ML4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 460 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 880 490 0 0 {name=l110 lab=r4}
C {lab_pin.sym} 920 520 0 0 {name=l111 lab=ld4}
C {lab_pin.sym} 920 490 0 0 {name=l112 lab=vdd}
T {tap load, equal on every stage} 960 445 0 0 0.15 0.15 {}
C {nfet.sym} 900 590 0 0 {name=MLN4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 560 0 0 {name=l113 lab=ld4}
C {lab_pin.sym} 880 590 0 0 {name=l114 lab=r4}
C {lab_pin.sym} 920 620 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 920 590 0 0 {name=l116 lab=vss}
T {tap load, equal on every stage} 960 545 0 0 0.15 0.15 {}
T {Stage 5} 1200 -220 0 0 0.3 0.3 {}
C {pfet.sym} 1200 -160 0 0 {name=MH5 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1220 -190 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1180 -160 0 0 {name=l118 lab=itune}
C {lab_pin.sym} 1220 -130 0 0 {name=l119 lab=h5}
C {lab_pin.sym} 1220 -160 0 0 {name=l120 lab=vdd}
T {header, 1:4 of the diode, 2x min length} 1260 -205 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -60 0 0 {name=MP5 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 -90 0 0 {name=l121 lab=h5}
C {lab_pin.sym} 1180 -60 0 0 {name=l122 lab=r4}
C {lab_pin.sym} 1220 -30 0 0 {name=l123 lab=r5}
C {lab_pin.sym} 1220 -60 0 0 {name=l124 lab=vdd}
T {inverter, 2x min length for flicker} 1260 -105 0 0 0.15 0.15 {}
C {nfet.sym} 1200 40 0 0 {name=MN5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 10 0 0 {name=l125 lab=r5}
C {lab_pin.sym} 1180 40 0 0 {name=l126 lab=r4}
C {lab_pin.sym} 1220 70 0 0 {name=l127 lab=f5}
C {lab_pin.sym} 1220 40 0 0 {name=l128 lab=vss}
T {inverter, 2x min length for flicker} 1260 -5 0 0 0.15 0.15 {}
C {nfet.sym} 1200 140 0 0 {name=MF5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1220 110 0 0 {name=l129 lab=f5}
C {lab_pin.sym} 1180 140 0 0 {name=l130 lab=vnr}
C {lab_pin.sym} 1220 170 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 140 0 0 {name=l132 lab=vss}
T {footer, 1:4 of the NMOS diode} 1260 95 0 0 0.15 0.15 {}
C {pfet.sym} 1200 490 0 0 {name=ML5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 460 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 490 0 0 {name=l134 lab=r5}
C {lab_pin.sym} 1220 520 0 0 {name=l135 lab=ld5}
C {lab_pin.sym} 1220 490 0 0 {name=l136 lab=vdd}
T {tap load, equal on every stage} 1260 445 0 0 0.15 0.15 {}
C {nfet.sym} 1200 590 0 0 {name=MLN5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 560 0 0 {name=l137 lab=ld5}
C {lab_pin.sym} 1180 590 0 0 {name=l138 lab=r5}
C {lab_pin.sym} 1220 620 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 590 0 0 {name=l140 lab=vss}
T {tap load, equal on every stage} 1260 545 0 0 0.15 0.15 {}
T {Tap restorer} 1600 -220 0 0 0.3 0.3 {}
C {pfet.sym} 1600 -160 0 0 {name=MB1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -190 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1580 -160 0 0 {name=l142 lab=ld5}
C {lab_pin.sym} 1620 -130 0 0 {name=l143 lab=b1}
C {lab_pin.sym} 1620 -160 0 0 {name=l144 lab=vdd}
T {restores the slow tap edge} 1660 -205 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -60 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -90 0 0 {name=l145 lab=b1}
C {lab_pin.sym} 1580 -60 0 0 {name=l146 lab=ld5}
C {lab_pin.sym} 1620 -30 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1620 -60 0 0 {name=l148 lab=vss}
T {restores the slow tap edge} 1660 -105 0 0 0.15 0.15 {}
C {pfet.sym} 1900 -160 0 0 {name=MB2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 -190 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1880 -160 0 0 {name=l150 lab=b1}
C {lab_pin.sym} 1920 -130 0 0 {name=l151 lab=vco_out}
C {lab_pin.sym} 1920 -160 0 0 {name=l152 lab=vdd}
T {drives div2_tspc and out_buf} 1960 -205 0 0 0.15 0.15 {}
C {nfet.sym} 1900 -60 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 -90 0 0 {name=l153 lab=vco_out}
C {lab_pin.sym} 1880 -60 0 0 {name=l154 lab=b1}
C {lab_pin.sym} 1920 -30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1920 -60 0 0 {name=l156 lab=vss}
T {drives div2_tspc and out_buf} 1960 -105 0 0 0.15 0.15 {}
T {Wire loads} 0 820 0 0 0.3 0.3 {}
C {cap.sym} 0 900 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 870 0 0 {name=l157 lab=vnr}
C {lab_pin.sym} 0 930 0 0 {name=l158 lab=vss}
C {cap.sym} 100 900 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 870 0 0 {name=l159 lab=r1}
C {lab_pin.sym} 100 930 0 0 {name=l160 lab=vss}
C {cap.sym} 200 900 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 870 0 0 {name=l161 lab=r2}
C {lab_pin.sym} 200 930 0 0 {name=l162 lab=vss}
C {cap.sym} 300 900 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 870 0 0 {name=l163 lab=r3}
C {lab_pin.sym} 300 930 0 0 {name=l164 lab=vss}
C {cap.sym} 400 900 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 870 0 0 {name=l165 lab=r4}
C {lab_pin.sym} 400 930 0 0 {name=l166 lab=vss}
C {cap.sym} 500 900 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 870 0 0 {name=l167 lab=r5}
C {lab_pin.sym} 500 930 0 0 {name=l168 lab=vss}
C {cap.sym} 600 900 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 870 0 0 {name=l169 lab=h1}
C {lab_pin.sym} 600 930 0 0 {name=l170 lab=vss}
C {cap.sym} 700 900 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 870 0 0 {name=l171 lab=h2}
C {lab_pin.sym} 700 930 0 0 {name=l172 lab=vss}
C {cap.sym} 800 900 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 870 0 0 {name=l173 lab=h3}
C {lab_pin.sym} 800 930 0 0 {name=l174 lab=vss}
C {cap.sym} 900 900 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 870 0 0 {name=l175 lab=h4}
C {lab_pin.sym} 900 930 0 0 {name=l176 lab=vss}
C {cap.sym} 0 1020 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 990 0 0 {name=l177 lab=h5}
C {lab_pin.sym} 0 1050 0 0 {name=l178 lab=vss}
C {cap.sym} 100 1020 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 100 990 0 0 {name=l179 lab=f1}
C {lab_pin.sym} 100 1050 0 0 {name=l180 lab=vss}
C {cap.sym} 200 1020 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 200 990 0 0 {name=l181 lab=f2}
C {lab_pin.sym} 200 1050 0 0 {name=l182 lab=vss}
C {cap.sym} 300 1020 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 300 990 0 0 {name=l183 lab=f3}
C {lab_pin.sym} 300 1050 0 0 {name=l184 lab=vss}
C {cap.sym} 400 1020 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 400 990 0 0 {name=l185 lab=f4}
C {lab_pin.sym} 400 1050 0 0 {name=l186 lab=vss}
C {cap.sym} 500 1020 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 500 990 0 0 {name=l187 lab=f5}
C {lab_pin.sym} 500 1050 0 0 {name=l188 lab=vss}
C {cap.sym} 600 1020 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 990 0 0 {name=l189 lab=fe}
C {lab_pin.sym} 600 1050 0 0 {name=l190 lab=vss}
C {cap.sym} 700 1020 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 700 990 0 0 {name=l191 lab=ld1}
C {lab_pin.sym} 700 1050 0 0 {name=l192 lab=vss}
C {cap.sym} 800 1020 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 800 990 0 0 {name=l193 lab=ld2}
C {lab_pin.sym} 800 1050 0 0 {name=l194 lab=vss}
C {cap.sym} 900 1020 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 900 990 0 0 {name=l195 lab=ld3}
C {lab_pin.sym} 900 1050 0 0 {name=l196 lab=vss}
C {cap.sym} 0 1140 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 0 1110 0 0 {name=l197 lab=ld4}
C {lab_pin.sym} 0 1170 0 0 {name=l198 lab=vss}
C {cap.sym} 100 1140 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 100 1110 0 0 {name=l199 lab=ld5}
C {lab_pin.sym} 100 1170 0 0 {name=l200 lab=vss}
C {cap.sym} 200 1140 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 200 1110 0 0 {name=l201 lab=b1}
C {lab_pin.sym} 200 1170 0 0 {name=l202 lab=vss}
C {cap.sym} 300 1140 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 300 1110 0 0 {name=l203 lab=vco_out}
C {lab_pin.sym} 300 1170 0 0 {name=l204 lab=vss}
