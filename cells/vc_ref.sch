v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vc_ref.sch - fine-range centre reference and filter preset} -400 -580 0 0 0.4 0.4 {}
T {Ports} -400 -520 0 0 0.3 0.3 {}
C {ipin.sym} -380 -460 0 0 {name=p1 lab=preset1}
C {ipin.sym} -380 -420 0 0 {name=p2 lab=preset0}
C {opin.sym} -300 -380 0 0 {name=p3 lab=vctrl}
C {opin.sym} -300 -340 0 0 {name=p4 lab=c1top}
C {ipin.sym} -380 -300 0 0 {name=p5 lab=nbias}
C {ipin.sym} -380 -260 0 0 {name=p6 lab=pbias}
C {iopin.sym} -380 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p8 lab=vss}
T {Levels} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 100 0 0 {name=MPC model=pmos_lvt l=100n nfin=8}
T {two unit PMOS, 2 I_u} 60 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vc}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
C {nfet.sym} 400 100 0 0 {name=MREP model=nmos_lvt l=40n nfin=16}
T {copy of the vco_gm device, diode} 460 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=vc}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=vc}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vc_src}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
C {res.sym} 800 100 0 0 {name=RDEG value="\{7k*rscale\}" tc1="\{rtc1\}"}
T {copy of R_deg} 840 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 70 0 0 {name=l9 lab=vc_src}
C {lab_pin.sym} 800 130 0 0 {name=l10 lab=vss}
C {pfet.sym} 1200 100 0 0 {name=MPH model=pmos_lvt l=100n nfin=4}
T {unit PMOS, I_u into vh} 1260 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1220 130 0 0 {name=l13 lab=vh}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=vdd}
C {res.sym} 1600 100 0 0 {name=RXH value="\{9k*rscale\}" tc1="\{rtc1\}"}
T {R_x/2} 1640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 70 0 0 {name=l15 lab=vh}
C {lab_pin.sym} 1600 130 0 0 {name=l16 lab=vc}
C {res.sym} 2000 100 0 0 {name=RXL value="\{9k*rscale\}" tc1="\{rtc1\}"}
T {R_x/2} 2040 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 70 0 0 {name=l17 lab=vc}
C {lab_pin.sym} 2000 130 0 0 {name=l18 lab=vl}
C {nfet.sym} 0 320 0 0 {name=MNL model=nmos_lvt l=200n nfin=2}
T {unit NMOS, I_u out of vl} 60 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vl}
C {lab_pin.sym} -20 320 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 20 350 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l22 lab=vss}
T {Preset decoder} 0 600 0 0 0.3 0.3 {}
C {pfet.sym} 0 700 0 0 {name=MI1P model=pmos_lvt l=20n nfin=1}
T {input inverters} 60 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l24 lab=preset1}
C {lab_pin.sym} 20 730 0 0 {name=l25 lab=p1b}
C {lab_pin.sym} 20 700 0 0 {name=l26 lab=vdd}
C {nfet.sym} 400 700 0 0 {name=MI1N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l27 lab=p1b}
C {lab_pin.sym} 380 700 0 0 {name=l28 lab=preset1}
C {lab_pin.sym} 420 730 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l30 lab=vss}
C {pfet.sym} 800 700 0 0 {name=MI0P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 670 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l32 lab=preset0}
C {lab_pin.sym} 820 730 0 0 {name=l33 lab=p0b}
C {lab_pin.sym} 820 700 0 0 {name=l34 lab=vdd}
C {nfet.sym} 1200 700 0 0 {name=MI0N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l35 lab=p0b}
C {lab_pin.sym} 1180 700 0 0 {name=l36 lab=preset0}
C {lab_pin.sym} 1220 730 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l38 lab=vss}
C {pfet.sym} 1600 700 0 0 {name=MDCPA model=pmos_lvt l=20n nfin=1}
T {01 selects vc} 1660 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 670 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1580 700 0 0 {name=l40 lab=preset1}
C {lab_pin.sym} 1620 730 0 0 {name=l41 lab=mdc_mid}
C {lab_pin.sym} 1620 700 0 0 {name=l42 lab=vdd}
C {pfet.sym} 2000 700 0 0 {name=MDCPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 670 0 0 {name=l43 lab=mdc_mid}
C {lab_pin.sym} 1980 700 0 0 {name=l44 lab=p0b}
C {lab_pin.sym} 2020 730 0 0 {name=l45 lab=sel_c}
C {lab_pin.sym} 2020 700 0 0 {name=l46 lab=vdd}
C {nfet.sym} 0 920 0 0 {name=MDCNA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 890 0 0 {name=l47 lab=sel_c}
C {lab_pin.sym} -20 920 0 0 {name=l48 lab=preset1}
C {lab_pin.sym} 20 950 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l50 lab=vss}
C {nfet.sym} 400 920 0 0 {name=MDCNB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 890 0 0 {name=l51 lab=sel_c}
C {lab_pin.sym} 380 920 0 0 {name=l52 lab=p0b}
C {lab_pin.sym} 420 950 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 920 0 0 {name=l54 lab=vss}
C {pfet.sym} 800 920 0 0 {name=MDLPA model=pmos_lvt l=20n nfin=1}
T {10 selects vl} 860 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 890 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 780 920 0 0 {name=l56 lab=p1b}
C {lab_pin.sym} 820 950 0 0 {name=l57 lab=mdl_mid}
C {lab_pin.sym} 820 920 0 0 {name=l58 lab=vdd}
C {pfet.sym} 1200 920 0 0 {name=MDLPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 890 0 0 {name=l59 lab=mdl_mid}
C {lab_pin.sym} 1180 920 0 0 {name=l60 lab=preset0}
C {lab_pin.sym} 1220 950 0 0 {name=l61 lab=sel_l}
C {lab_pin.sym} 1220 920 0 0 {name=l62 lab=vdd}
C {nfet.sym} 1600 920 0 0 {name=MDLNA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 890 0 0 {name=l63 lab=sel_l}
C {lab_pin.sym} 1580 920 0 0 {name=l64 lab=p1b}
C {lab_pin.sym} 1620 950 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 920 0 0 {name=l66 lab=vss}
C {nfet.sym} 2000 920 0 0 {name=MDLNB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 890 0 0 {name=l67 lab=sel_l}
C {lab_pin.sym} 1980 920 0 0 {name=l68 lab=preset0}
C {lab_pin.sym} 2020 950 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2020 920 0 0 {name=l70 lab=vss}
C {pfet.sym} 0 1140 0 0 {name=MDHPA model=pmos_lvt l=20n nfin=1}
T {11 selects vh} 60 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1110 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -20 1140 0 0 {name=l72 lab=p1b}
C {lab_pin.sym} 20 1170 0 0 {name=l73 lab=mdh_mid}
C {lab_pin.sym} 20 1140 0 0 {name=l74 lab=vdd}
C {pfet.sym} 400 1140 0 0 {name=MDHPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1110 0 0 {name=l75 lab=mdh_mid}
C {lab_pin.sym} 380 1140 0 0 {name=l76 lab=p0b}
C {lab_pin.sym} 420 1170 0 0 {name=l77 lab=sel_h}
C {lab_pin.sym} 420 1140 0 0 {name=l78 lab=vdd}
C {nfet.sym} 800 1140 0 0 {name=MDHNA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1110 0 0 {name=l79 lab=sel_h}
C {lab_pin.sym} 780 1140 0 0 {name=l80 lab=p1b}
C {lab_pin.sym} 820 1170 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 1140 0 0 {name=l82 lab=vss}
C {nfet.sym} 1200 1140 0 0 {name=MDHNB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1110 0 0 {name=l83 lab=sel_h}
C {lab_pin.sym} 1180 1140 0 0 {name=l84 lab=p0b}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1140 0 0 {name=l86 lab=vss}
C {pfet.sym} 1600 1140 0 0 {name=MDEPA model=pmos_lvt l=20n nfin=1}
T {00 powers the driver down} 1660 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1110 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 1140 0 0 {name=l88 lab=preset1}
C {lab_pin.sym} 1620 1170 0 0 {name=l89 lab=mde_mid}
C {lab_pin.sym} 1620 1140 0 0 {name=l90 lab=vdd}
C {pfet.sym} 2000 1140 0 0 {name=MDEPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1110 0 0 {name=l91 lab=mde_mid}
C {lab_pin.sym} 1980 1140 0 0 {name=l92 lab=preset0}
C {lab_pin.sym} 2020 1170 0 0 {name=l93 lab=off}
C {lab_pin.sym} 2020 1140 0 0 {name=l94 lab=vdd}
C {nfet.sym} 0 1360 0 0 {name=MDENA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1330 0 0 {name=l95 lab=off}
C {lab_pin.sym} -20 1360 0 0 {name=l96 lab=preset1}
C {lab_pin.sym} 20 1390 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1360 0 0 {name=l98 lab=vss}
C {nfet.sym} 400 1360 0 0 {name=MDENB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1330 0 0 {name=l99 lab=off}
C {lab_pin.sym} 380 1360 0 0 {name=l100 lab=preset0}
C {lab_pin.sym} 420 1390 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 1360 0 0 {name=l102 lab=vss}
C {pfet.sym} 800 1360 0 0 {name=MBCP model=pmos_lvt l=20n nfin=1}
T {PMOS gate drive} 860 1300 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1330 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 780 1360 0 0 {name=l104 lab=sel_c}
C {lab_pin.sym} 820 1390 0 0 {name=l105 lab=sel_cb}
C {lab_pin.sym} 820 1360 0 0 {name=l106 lab=vdd}
C {nfet.sym} 1200 1360 0 0 {name=MBCN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1330 0 0 {name=l107 lab=sel_cb}
C {lab_pin.sym} 1180 1360 0 0 {name=l108 lab=sel_c}
C {lab_pin.sym} 1220 1390 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1220 1360 0 0 {name=l110 lab=vss}
C {pfet.sym} 1600 1360 0 0 {name=MBLP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1330 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1580 1360 0 0 {name=l112 lab=sel_l}
C {lab_pin.sym} 1620 1390 0 0 {name=l113 lab=sel_lb}
C {lab_pin.sym} 1620 1360 0 0 {name=l114 lab=vdd}
C {nfet.sym} 2000 1360 0 0 {name=MBLN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1330 0 0 {name=l115 lab=sel_lb}
C {lab_pin.sym} 1980 1360 0 0 {name=l116 lab=sel_l}
C {lab_pin.sym} 2020 1390 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2020 1360 0 0 {name=l118 lab=vss}
C {pfet.sym} 0 1580 0 0 {name=MBHP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1550 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} -20 1580 0 0 {name=l120 lab=sel_h}
C {lab_pin.sym} 20 1610 0 0 {name=l121 lab=sel_hb}
C {lab_pin.sym} 20 1580 0 0 {name=l122 lab=vdd}
C {nfet.sym} 400 1580 0 0 {name=MBHN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1550 0 0 {name=l123 lab=sel_hb}
C {lab_pin.sym} 380 1580 0 0 {name=l124 lab=sel_h}
C {lab_pin.sym} 420 1610 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 420 1580 0 0 {name=l126 lab=vss}
C {pfet.sym} 800 1580 0 0 {name=MBEP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1550 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 780 1580 0 0 {name=l128 lab=off}
C {lab_pin.sym} 820 1610 0 0 {name=l129 lab=on}
C {lab_pin.sym} 820 1580 0 0 {name=l130 lab=vdd}
C {nfet.sym} 1200 1580 0 0 {name=MBEN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1550 0 0 {name=l131 lab=on}
C {lab_pin.sym} 1180 1580 0 0 {name=l132 lab=off}
C {lab_pin.sym} 1220 1610 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1220 1580 0 0 {name=l134 lab=vss}
T {Level select} 0 1860 0 0 0.3 0.3 {}
C {nfet.sym} 0 1960 0 0 {name=MXNC model=nmos_lvt l=20n nfin=2}
T {static, small} 60 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1930 0 0 {name=l135 lab=vc}
C {lab_pin.sym} -20 1960 0 0 {name=l136 lab=sel_c}
C {lab_pin.sym} 20 1990 0 0 {name=l137 lab=target}
C {lab_pin.sym} 20 1960 0 0 {name=l138 lab=vss}
C {pfet.sym} 400 1960 0 0 {name=MXPC model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1930 0 0 {name=l139 lab=target}
C {lab_pin.sym} 380 1960 0 0 {name=l140 lab=sel_cb}
C {lab_pin.sym} 420 1990 0 0 {name=l141 lab=vc}
C {lab_pin.sym} 420 1960 0 0 {name=l142 lab=vdd}
C {nfet.sym} 800 1960 0 0 {name=MXNL model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1930 0 0 {name=l143 lab=vl}
C {lab_pin.sym} 780 1960 0 0 {name=l144 lab=sel_l}
C {lab_pin.sym} 820 1990 0 0 {name=l145 lab=target}
C {lab_pin.sym} 820 1960 0 0 {name=l146 lab=vss}
C {pfet.sym} 1200 1960 0 0 {name=MXPL model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1930 0 0 {name=l147 lab=target}
C {lab_pin.sym} 1180 1960 0 0 {name=l148 lab=sel_lb}
C {lab_pin.sym} 1220 1990 0 0 {name=l149 lab=vl}
C {lab_pin.sym} 1220 1960 0 0 {name=l150 lab=vdd}
C {nfet.sym} 1600 1960 0 0 {name=MXNH model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1930 0 0 {name=l151 lab=vh}
C {lab_pin.sym} 1580 1960 0 0 {name=l152 lab=sel_h}
C {lab_pin.sym} 1620 1990 0 0 {name=l153 lab=target}
C {lab_pin.sym} 1620 1960 0 0 {name=l154 lab=vss}
C {pfet.sym} 2000 1960 0 0 {name=MXPH model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1930 0 0 {name=l155 lab=target}
C {lab_pin.sym} 1980 1960 0 0 {name=l156 lab=sel_hb}
C {lab_pin.sym} 2020 1990 0 0 {name=l157 lab=vh}
C {lab_pin.sym} 2020 1960 0 0 {name=l158 lab=vdd}
C {nfet.sym} 0 2180 0 0 {name=MXOFF model=nmos_lvt l=20n nfin=1}
T {no floating input while off} 60 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2150 0 0 {name=l159 lab=target}
C {lab_pin.sym} -20 2180 0 0 {name=l160 lab=off}
C {lab_pin.sym} 20 2210 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 20 2180 0 0 {name=l162 lab=vss}
T {Driver} 0 2460 0 0 0.3 0.3 {}
C {nfet.sym} 0 2560 0 0 {name=MTAIL model=nmos_lvt l=200n nfin=16}
T {8 I_u tail} 60 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2530 0 0 {name=l163 lab=tail}
C {lab_pin.sym} -20 2560 0 0 {name=l164 lab=nbias}
C {lab_pin.sym} 20 2590 0 0 {name=l165 lab=tail_sw}
C {lab_pin.sym} 20 2560 0 0 {name=l166 lab=vss}
C {nfet.sym} 400 2560 0 0 {name=MTSW model=nmos_lvt l=20n nfin=16}
T {driver enable} 460 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2530 0 0 {name=l167 lab=tail_sw}
C {lab_pin.sym} 380 2560 0 0 {name=l168 lab=on}
C {lab_pin.sym} 420 2590 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 420 2560 0 0 {name=l170 lab=vss}
C {nfet.sym} 800 2560 0 0 {name=MINP model=nmos_lvt l=20n nfin=64}
T {wide: low Vgs keeps the tail out of triode at vl} 860 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2530 0 0 {name=l171 lab=load_a}
C {lab_pin.sym} 780 2560 0 0 {name=l172 lab=target}
C {lab_pin.sym} 820 2590 0 0 {name=l173 lab=tail}
C {lab_pin.sym} 820 2560 0 0 {name=l174 lab=vss}
C {nfet.sym} 1200 2560 0 0 {name=MINM model=nmos_lvt l=20n nfin=64}
T {senses c1top, so switch drop is inside the loop} 1260 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2530 0 0 {name=l175 lab=load_b}
C {lab_pin.sym} 1180 2560 0 0 {name=l176 lab=c1top}
C {lab_pin.sym} 1220 2590 0 0 {name=l177 lab=tail}
C {lab_pin.sym} 1220 2560 0 0 {name=l178 lab=vss}
C {pfet.sym} 1600 2560 0 0 {name=MLA model=pmos_lvt l=100n nfin=24}
T {long: gain sets the vh - vl error} 1660 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2530 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1580 2560 0 0 {name=l180 lab=load_a}
C {lab_pin.sym} 1620 2590 0 0 {name=l181 lab=load_a}
C {lab_pin.sym} 1620 2560 0 0 {name=l182 lab=vdd}
C {pfet.sym} 2000 2560 0 0 {name=MLB model=pmos_lvt l=100n nfin=24}
C {lab_pin.sym} 2020 2530 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1980 2560 0 0 {name=l184 lab=load_b}
C {lab_pin.sym} 2020 2590 0 0 {name=l185 lab=load_b}
C {lab_pin.sym} 2020 2560 0 0 {name=l186 lab=vdd}
C {pfet.sym} 0 2780 0 0 {name=MOUTP model=pmos_lvt l=100n nfin=384}
T {x16: charges 20 pF in the 16 ns window} 60 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2750 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} -20 2780 0 0 {name=l188 lab=load_a}
C {lab_pin.sym} 20 2810 0 0 {name=l189 lab=drive}
C {lab_pin.sym} 20 2780 0 0 {name=l190 lab=vdd}
C {pfet.sym} 400 2780 0 0 {name=MFLIP model=pmos_lvt l=100n nfin=24}
T {x1 copy to the NMOS side} 460 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2750 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 380 2780 0 0 {name=l192 lab=load_b}
C {lab_pin.sym} 420 2810 0 0 {name=l193 lab=flip}
C {lab_pin.sym} 420 2780 0 0 {name=l194 lab=vdd}
C {nfet.sym} 800 2780 0 0 {name=MLC model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 820 2750 0 0 {name=l195 lab=flip}
C {lab_pin.sym} 780 2780 0 0 {name=l196 lab=flip}
C {lab_pin.sym} 820 2810 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 820 2780 0 0 {name=l198 lab=vss}
C {nfet.sym} 1200 2780 0 0 {name=MOUTN model=nmos_lvt l=100n nfin=128}
T {x16} 1260 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2750 0 0 {name=l199 lab=drive}
C {lab_pin.sym} 1180 2780 0 0 {name=l200 lab=flip}
C {lab_pin.sym} 1220 2810 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1220 2780 0 0 {name=l202 lab=vss}
C {pfet.sym} 1600 2780 0 0 {name=MOFFA model=pmos_lvt l=20n nfin=1}
T {off: mirror gates to the rails} 1660 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2750 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1580 2780 0 0 {name=l204 lab=on}
C {lab_pin.sym} 1620 2810 0 0 {name=l205 lab=load_a}
C {lab_pin.sym} 1620 2780 0 0 {name=l206 lab=vdd}
C {pfet.sym} 2000 2780 0 0 {name=MOFFB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2750 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1980 2780 0 0 {name=l208 lab=on}
C {lab_pin.sym} 2020 2810 0 0 {name=l209 lab=load_b}
C {lab_pin.sym} 2020 2780 0 0 {name=l210 lab=vdd}
C {nfet.sym} 0 3000 0 0 {name=MOFFC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l211 lab=flip}
C {lab_pin.sym} -20 3000 0 0 {name=l212 lab=off}
C {lab_pin.sym} 20 3030 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l214 lab=vss}
T {Output switches} 0 3280 0 0 0.3 0.3 {}
C {nfet.sym} 0 3380 0 0 {name=MSTN model=nmos_lvt l=20n nfin=48}
T {its drop is inside the loop} 60 3320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3350 0 0 {name=l215 lab=drive}
C {lab_pin.sym} -20 3380 0 0 {name=l216 lab=on}
C {lab_pin.sym} 20 3410 0 0 {name=l217 lab=c1top}
C {lab_pin.sym} 20 3380 0 0 {name=l218 lab=vss}
C {pfet.sym} 400 3380 0 0 {name=MSTP model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 420 3350 0 0 {name=l219 lab=c1top}
C {lab_pin.sym} 380 3380 0 0 {name=l220 lab=off}
C {lab_pin.sym} 420 3410 0 0 {name=l221 lab=drive}
C {lab_pin.sym} 420 3380 0 0 {name=l222 lab=vdd}
C {nfet.sym} 800 3380 0 0 {name=MSVN model=nmos_lvt l=20n nfin=8}
T {C2 only, small} 860 3320 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3350 0 0 {name=l223 lab=drive}
C {lab_pin.sym} 780 3380 0 0 {name=l224 lab=on}
C {lab_pin.sym} 820 3410 0 0 {name=l225 lab=vctrl}
C {lab_pin.sym} 820 3380 0 0 {name=l226 lab=vss}
C {pfet.sym} 1200 3380 0 0 {name=MSVP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 3350 0 0 {name=l227 lab=vctrl}
C {lab_pin.sym} 1180 3380 0 0 {name=l228 lab=off}
C {lab_pin.sym} 1220 3410 0 0 {name=l229 lab=drive}
C {lab_pin.sym} 1220 3380 0 0 {name=l230 lab=vdd}
T {Wire loads} 0 3660 0 0 0.3 0.3 {}
C {cap.sym} 0 3760 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 3730 0 0 {name=l231 lab=drive}
C {lab_pin.sym} 0 3790 0 0 {name=l232 lab=vss}
C {cap.sym} 100 3760 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 3730 0 0 {name=l233 lab=flip}
C {lab_pin.sym} 100 3790 0 0 {name=l234 lab=vss}
C {cap.sym} 200 3760 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 3730 0 0 {name=l235 lab=load_a}
C {lab_pin.sym} 200 3790 0 0 {name=l236 lab=vss}
C {cap.sym} 300 3760 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 3730 0 0 {name=l237 lab=load_b}
C {lab_pin.sym} 300 3790 0 0 {name=l238 lab=vss}
C {cap.sym} 400 3760 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 3730 0 0 {name=l239 lab=mdc_mid}
C {lab_pin.sym} 400 3790 0 0 {name=l240 lab=vss}
C {cap.sym} 500 3760 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 3730 0 0 {name=l241 lab=mde_mid}
C {lab_pin.sym} 500 3790 0 0 {name=l242 lab=vss}
C {cap.sym} 600 3760 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 3730 0 0 {name=l243 lab=mdh_mid}
C {lab_pin.sym} 600 3790 0 0 {name=l244 lab=vss}
C {cap.sym} 700 3760 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 3730 0 0 {name=l245 lab=mdl_mid}
C {lab_pin.sym} 700 3790 0 0 {name=l246 lab=vss}
C {cap.sym} 800 3760 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 3730 0 0 {name=l247 lab=off}
C {lab_pin.sym} 800 3790 0 0 {name=l248 lab=vss}
C {cap.sym} 900 3760 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 3730 0 0 {name=l249 lab=on}
C {lab_pin.sym} 900 3790 0 0 {name=l250 lab=vss}
C {cap.sym} 1000 3760 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 3730 0 0 {name=l251 lab=p0b}
C {lab_pin.sym} 1000 3790 0 0 {name=l252 lab=vss}
C {cap.sym} 1100 3760 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 3730 0 0 {name=l253 lab=p1b}
C {lab_pin.sym} 1100 3790 0 0 {name=l254 lab=vss}
C {cap.sym} 1200 3760 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 3730 0 0 {name=l255 lab=sel_c}
C {lab_pin.sym} 1200 3790 0 0 {name=l256 lab=vss}
C {cap.sym} 1300 3760 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 3730 0 0 {name=l257 lab=sel_cb}
C {lab_pin.sym} 1300 3790 0 0 {name=l258 lab=vss}
C {cap.sym} 1400 3760 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 3730 0 0 {name=l259 lab=sel_h}
C {lab_pin.sym} 1400 3790 0 0 {name=l260 lab=vss}
C {cap.sym} 1500 3760 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 3730 0 0 {name=l261 lab=sel_hb}
C {lab_pin.sym} 1500 3790 0 0 {name=l262 lab=vss}
C {cap.sym} 0 3880 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 0 3850 0 0 {name=l263 lab=sel_l}
C {lab_pin.sym} 0 3910 0 0 {name=l264 lab=vss}
C {cap.sym} 100 3880 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 100 3850 0 0 {name=l265 lab=sel_lb}
C {lab_pin.sym} 100 3910 0 0 {name=l266 lab=vss}
C {cap.sym} 200 3880 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 200 3850 0 0 {name=l267 lab=tail}
C {lab_pin.sym} 200 3910 0 0 {name=l268 lab=vss}
C {cap.sym} 300 3880 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 300 3850 0 0 {name=l269 lab=tail_sw}
C {lab_pin.sym} 300 3910 0 0 {name=l270 lab=vss}
C {cap.sym} 400 3880 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 400 3850 0 0 {name=l271 lab=target}
C {lab_pin.sym} 400 3910 0 0 {name=l272 lab=vss}
C {cap.sym} 500 3880 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 500 3850 0 0 {name=l273 lab=vc}
C {lab_pin.sym} 500 3910 0 0 {name=l274 lab=vss}
C {cap.sym} 600 3880 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 600 3850 0 0 {name=l275 lab=vc_src}
C {lab_pin.sym} 600 3910 0 0 {name=l276 lab=vss}
C {cap.sym} 700 3880 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 700 3850 0 0 {name=l277 lab=vh}
C {lab_pin.sym} 700 3910 0 0 {name=l278 lab=vss}
C {cap.sym} 800 3880 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 800 3850 0 0 {name=l279 lab=vl}
C {lab_pin.sym} 800 3910 0 0 {name=l280 lab=vss}
C {cap.sym} 900 3880 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 900 3850 0 0 {name=l281 lab=vctrl}
C {lab_pin.sym} 900 3910 0 0 {name=l282 lab=vss}
C {cap.sym} 1000 3880 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 1000 3850 0 0 {name=l283 lab=c1top}
C {lab_pin.sym} 1000 3910 0 0 {name=l284 lab=vss}
