v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_dac.sch - 4-bit NMOS band DAC, I_band = 4 I_u (2 + code), four bias units per ring unit for the ring's jitter} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=band0}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=band1}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=band2}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=band3}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=en}
C {ipin.sym} -380 -200 0 0 {name=p6 lab=nbias}
C {opin.sym} -380 -160 0 0 {name=p7 lab=iband}
C {iopin.sym} -380 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -380 -80 0 0 {name=p9 lab=vss}
T {Enable} 0 -760 0 0 0.3 0.3 {}
C {nfet.sym} 0 -660 0 0 {name=MEN model=nmos_lvt l=20n nfin=128}
T {series enable, wide for a small drop at 68 I_u} 60 -705 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -690 0 0 {name=l1 lab=iband}
C {lab_pin.sym} -20 -660 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=legs}
C {lab_pin.sym} 20 -660 0 0 {name=l4 lab=vss}
T {Switches} 0 -460 0 0 0.3 0.3 {}
C {nfet.sym} 0 -300 0 0 {name=MSF model=nmos_lvt l=20n nfin=16}
T {fixed 2 units, switch always on to match the bits} 60 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=legs}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=df}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {nfet.sym} 300 -300 0 0 {name=MS0 model=nmos_lvt l=20n nfin=8}
T {min length, drop small against the mirror} 360 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -330 0 0 {name=l9 lab=legs}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 320 -270 0 0 {name=l11 lab=d0}
C {lab_pin.sym} 320 -300 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 -300 0 0 {name=MS1 model=nmos_lvt l=20n nfin=16}
T {scaled with its leg} 660 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -330 0 0 {name=l13 lab=legs}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 620 -270 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 620 -300 0 0 {name=l16 lab=vss}
C {nfet.sym} 900 -300 0 0 {name=MS2 model=nmos_lvt l=20n nfin=32}
T {scaled with its leg} 960 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=legs}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=band2}
C {lab_pin.sym} 920 -270 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=vss}
C {nfet.sym} 1200 -300 0 0 {name=MS3 model=nmos_lvt l=20n nfin=64}
T {scaled with its leg} 1260 -345 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l21 lab=legs}
C {lab_pin.sym} 1180 -300 0 0 {name=l22 lab=band3}
C {lab_pin.sym} 1220 -270 0 0 {name=l23 lab=d3}
C {lab_pin.sym} 1220 -300 0 0 {name=l24 lab=vss}
T {Unit mirrors, 4 x 20 nm stacks of the bias unit} 0 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 -60 0 0 {name=MUF1 model=nmos_lvt l=20n nfin=16}
T {8 I_u, 8 bias units in fins} 60 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l25 lab=df}
C {lab_pin.sym} -20 -60 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=uf_1}
C {lab_pin.sym} 20 -60 0 0 {name=l28 lab=vss}
C {nfet.sym} 0 40 0 0 {name=MUF2 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 10 0 0 {name=l29 lab=uf_1}
C {lab_pin.sym} -20 40 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 20 70 0 0 {name=l31 lab=uf_2}
C {lab_pin.sym} 20 40 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 140 0 0 {name=MUF3 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 110 0 0 {name=l33 lab=uf_2}
C {lab_pin.sym} -20 140 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=uf_3}
C {lab_pin.sym} 20 140 0 0 {name=l36 lab=vss}
C {nfet.sym} 0 240 0 0 {name=MUF4 model=nmos_lvt l=20n nfin=16}
T {same stack} 60 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 210 0 0 {name=l37 lab=uf_3}
C {lab_pin.sym} -20 240 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 20 270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l40 lab=vss}
C {nfet.sym} 300 -60 0 0 {name=MU01 model=nmos_lvt l=20n nfin=8}
T {4 I_u, 4 bias units in fins} 360 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -90 0 0 {name=l41 lab=d0}
C {lab_pin.sym} 280 -60 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 320 -30 0 0 {name=l43 lab=u0_1}
C {lab_pin.sym} 320 -60 0 0 {name=l44 lab=vss}
C {nfet.sym} 300 40 0 0 {name=MU02 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 10 0 0 {name=l45 lab=u0_1}
C {lab_pin.sym} 280 40 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 320 70 0 0 {name=l47 lab=u0_2}
C {lab_pin.sym} 320 40 0 0 {name=l48 lab=vss}
C {nfet.sym} 300 140 0 0 {name=MU03 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 110 0 0 {name=l49 lab=u0_2}
C {lab_pin.sym} 280 140 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 320 170 0 0 {name=l51 lab=u0_3}
C {lab_pin.sym} 320 140 0 0 {name=l52 lab=vss}
C {nfet.sym} 300 240 0 0 {name=MU04 model=nmos_lvt l=20n nfin=8}
T {same stack} 360 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 210 0 0 {name=l53 lab=u0_3}
C {lab_pin.sym} 280 240 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 320 270 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l56 lab=vss}
C {nfet.sym} 600 -60 0 0 {name=MU11 model=nmos_lvt l=20n nfin=16}
T {8 I_u, 8 bias units in fins} 660 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -90 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 580 -60 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=u1_1}
C {lab_pin.sym} 620 -60 0 0 {name=l60 lab=vss}
C {nfet.sym} 600 40 0 0 {name=MU12 model=nmos_lvt l=20n nfin=16}
T {same stack} 660 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 10 0 0 {name=l61 lab=u1_1}
C {lab_pin.sym} 580 40 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 620 70 0 0 {name=l63 lab=u1_2}
C {lab_pin.sym} 620 40 0 0 {name=l64 lab=vss}
C {nfet.sym} 600 140 0 0 {name=MU13 model=nmos_lvt l=20n nfin=16}
T {same stack} 660 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 110 0 0 {name=l65 lab=u1_2}
C {lab_pin.sym} 580 140 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 620 170 0 0 {name=l67 lab=u1_3}
C {lab_pin.sym} 620 140 0 0 {name=l68 lab=vss}
C {nfet.sym} 600 240 0 0 {name=MU14 model=nmos_lvt l=20n nfin=16}
T {same stack} 660 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 210 0 0 {name=l69 lab=u1_3}
C {lab_pin.sym} 580 240 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 620 270 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l72 lab=vss}
C {nfet.sym} 900 -60 0 0 {name=MU21 model=nmos_lvt l=20n nfin=32}
T {16 I_u, 16 bias units in fins} 960 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -90 0 0 {name=l73 lab=d2}
C {lab_pin.sym} 880 -60 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 920 -30 0 0 {name=l75 lab=u2_1}
C {lab_pin.sym} 920 -60 0 0 {name=l76 lab=vss}
C {nfet.sym} 900 40 0 0 {name=MU22 model=nmos_lvt l=20n nfin=32}
T {same stack} 960 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 10 0 0 {name=l77 lab=u2_1}
C {lab_pin.sym} 880 40 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 920 70 0 0 {name=l79 lab=u2_2}
C {lab_pin.sym} 920 40 0 0 {name=l80 lab=vss}
C {nfet.sym} 900 140 0 0 {name=MU23 model=nmos_lvt l=20n nfin=32}
T {same stack} 960 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 110 0 0 {name=l81 lab=u2_2}
C {lab_pin.sym} 880 140 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 920 170 0 0 {name=l83 lab=u2_3}
C {lab_pin.sym} 920 140 0 0 {name=l84 lab=vss}
C {nfet.sym} 900 240 0 0 {name=MU24 model=nmos_lvt l=20n nfin=32}
T {same stack} 960 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 210 0 0 {name=l85 lab=u2_3}
C {lab_pin.sym} 880 240 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 920 270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l88 lab=vss}
C {nfet.sym} 1200 -60 0 0 {name=MU31 model=nmos_lvt l=20n nfin=64}
T {32 I_u, 32 bias units in fins} 1260 -105 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -90 0 0 {name=l89 lab=d3}
C {lab_pin.sym} 1180 -60 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l91 lab=u3_1}
C {lab_pin.sym} 1220 -60 0 0 {name=l92 lab=vss}
C {nfet.sym} 1200 40 0 0 {name=MU32 model=nmos_lvt l=20n nfin=64}
T {same stack} 1260 -5 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 10 0 0 {name=l93 lab=u3_1}
C {lab_pin.sym} 1180 40 0 0 {name=l94 lab=nbias}
C {lab_pin.sym} 1220 70 0 0 {name=l95 lab=u3_2}
C {lab_pin.sym} 1220 40 0 0 {name=l96 lab=vss}
C {nfet.sym} 1200 140 0 0 {name=MU33 model=nmos_lvt l=20n nfin=64}
T {same stack} 1260 95 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 110 0 0 {name=l97 lab=u3_2}
C {lab_pin.sym} 1180 140 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 1220 170 0 0 {name=l99 lab=u3_3}
C {lab_pin.sym} 1220 140 0 0 {name=l100 lab=vss}
C {nfet.sym} 1200 240 0 0 {name=MU34 model=nmos_lvt l=20n nfin=64}
T {same stack} 1260 195 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 210 0 0 {name=l101 lab=u3_3}
C {lab_pin.sym} 1180 240 0 0 {name=l102 lab=nbias}
C {lab_pin.sym} 1220 270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l104 lab=vss}
T {Wire loads} 0 440 0 0 0.3 0.3 {}
C {cap.sym} 0 520 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 490 0 0 {name=l105 lab=legs}
C {lab_pin.sym} 0 550 0 0 {name=l106 lab=vss}
C {cap.sym} 100 520 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 490 0 0 {name=l107 lab=df}
C {lab_pin.sym} 100 550 0 0 {name=l108 lab=vss}
C {cap.sym} 200 520 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 490 0 0 {name=l109 lab=d0}
C {lab_pin.sym} 200 550 0 0 {name=l110 lab=vss}
C {cap.sym} 300 520 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 490 0 0 {name=l111 lab=d1}
C {lab_pin.sym} 300 550 0 0 {name=l112 lab=vss}
C {cap.sym} 400 520 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 490 0 0 {name=l113 lab=d2}
C {lab_pin.sym} 400 550 0 0 {name=l114 lab=vss}
C {cap.sym} 500 520 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 490 0 0 {name=l115 lab=d3}
C {lab_pin.sym} 500 550 0 0 {name=l116 lab=vss}
C {cap.sym} 600 520 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 490 0 0 {name=l117 lab=iband}
C {lab_pin.sym} 600 550 0 0 {name=l118 lab=vss}
C {cap.sym} 700 520 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 490 0 0 {name=l119 lab=uf_1}
C {lab_pin.sym} 700 550 0 0 {name=l120 lab=vss}
C {cap.sym} 800 520 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 490 0 0 {name=l121 lab=uf_2}
C {lab_pin.sym} 800 550 0 0 {name=l122 lab=vss}
C {cap.sym} 900 520 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 490 0 0 {name=l123 lab=uf_3}
C {lab_pin.sym} 900 550 0 0 {name=l124 lab=vss}
C {cap.sym} 0 640 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 610 0 0 {name=l125 lab=u0_1}
C {lab_pin.sym} 0 670 0 0 {name=l126 lab=vss}
C {cap.sym} 100 640 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 100 610 0 0 {name=l127 lab=u0_2}
C {lab_pin.sym} 100 670 0 0 {name=l128 lab=vss}
C {cap.sym} 200 640 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 200 610 0 0 {name=l129 lab=u0_3}
C {lab_pin.sym} 200 670 0 0 {name=l130 lab=vss}
C {cap.sym} 300 640 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 300 610 0 0 {name=l131 lab=u1_1}
C {lab_pin.sym} 300 670 0 0 {name=l132 lab=vss}
C {cap.sym} 400 640 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 400 610 0 0 {name=l133 lab=u1_2}
C {lab_pin.sym} 400 670 0 0 {name=l134 lab=vss}
C {cap.sym} 500 640 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 500 610 0 0 {name=l135 lab=u1_3}
C {lab_pin.sym} 500 670 0 0 {name=l136 lab=vss}
C {cap.sym} 600 640 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 610 0 0 {name=l137 lab=u2_1}
C {lab_pin.sym} 600 670 0 0 {name=l138 lab=vss}
C {cap.sym} 700 640 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 700 610 0 0 {name=l139 lab=u2_2}
C {lab_pin.sym} 700 670 0 0 {name=l140 lab=vss}
C {cap.sym} 800 640 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 800 610 0 0 {name=l141 lab=u2_3}
C {lab_pin.sym} 800 670 0 0 {name=l142 lab=vss}
C {cap.sym} 900 640 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 900 610 0 0 {name=l143 lab=u3_1}
C {lab_pin.sym} 900 670 0 0 {name=l144 lab=vss}
C {cap.sym} 0 760 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 0 730 0 0 {name=l145 lab=u3_2}
C {lab_pin.sym} 0 790 0 0 {name=l146 lab=vss}
C {cap.sym} 100 760 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 100 730 0 0 {name=l147 lab=u3_3}
C {lab_pin.sym} 100 790 0 0 {name=l148 lab=vss}
