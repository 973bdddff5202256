v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch - current-steering charge pump, 6-bit trim} -400 -900 0 0 0.4 0.4 {}
T {Ports} -400 -840 0 0 0.3 0.3 {}
C {ipin.sym} -380 -780 0 0 {name=p1 lab=up}
C {ipin.sym} -380 -740 0 0 {name=p2 lab=upb}
C {ipin.sym} -380 -700 0 0 {name=p3 lab=dn}
C {ipin.sym} -380 -660 0 0 {name=p4 lab=dnb}
C {ipin.sym} -380 -620 0 0 {name=p5 lab=trim5}
C {ipin.sym} -380 -580 0 0 {name=p6 lab=trim4}
C {ipin.sym} -380 -540 0 0 {name=p7 lab=trim3}
C {ipin.sym} -380 -500 0 0 {name=p8 lab=trim2}
C {ipin.sym} -380 -460 0 0 {name=p9 lab=trim1}
C {ipin.sym} -380 -420 0 0 {name=p10 lab=trim0}
C {ipin.sym} -380 -380 0 0 {name=p11 lab=cp_en}
C {opin.sym} -300 -340 0 0 {name=p12 lab=vctrl}
C {ipin.sym} -380 -300 0 0 {name=p13 lab=nbias}
C {ipin.sym} -380 -260 0 0 {name=p14 lab=pbias}
C {iopin.sym} -380 -220 0 0 {name=p15 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p16 lab=vss}
T {Reference and enable} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 100 0 0 {name=MREF model=pmos_lvt l=100n nfin=4}
T {unit PMOS, copies I_u} 60 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=ref_en}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
C {pfet.sym} 400 100 0 0 {name=MREFSW model=pmos_lvt l=20n nfin=4}
T {off with cp_en, no current wasted} 460 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=ref_en}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=ndiode}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
C {nfet.sym} 800 100 0 0 {name=MDIODE model=nmos_lvt l=200n nfin=24}
T {12 units, 2-fin leg = I_u/12} 860 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=ndiode}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=ndiode}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 100 0 0 {name=MDOFF model=nmos_lvt l=20n nfin=1}
T {holds every leg off} 1260 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=ndiode}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=vss}
C {pfet.sym} 1600 100 0 0 {name=MPOFF model=pmos_lvt l=20n nfin=1}
T {holds the UP source off} 1660 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=cp_en}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=pgate}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=vdd}
C {pfet.sym} 2000 100 0 0 {name=MENP model=pmos_lvt l=20n nfin=1}
T {cp_en inverter} 2060 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=cp_en}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=en_b}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 320 0 0 {name=MENN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=cp_en}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vss}
T {Trim gate switches} 0 600 0 0 0.3 0.3 {}
C {pfet.sym} 0 700 0 0 {name=MIP0 model=pmos_lvt l=20n nfin=1}
T {bit 0 inverter} 60 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 20 730 0 0 {name=l31 lab=trimb0}
C {lab_pin.sym} 20 700 0 0 {name=l32 lab=vdd}
C {nfet.sym} 400 700 0 0 {name=MIN0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l33 lab=trimb0}
C {lab_pin.sym} 380 700 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 420 730 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l36 lab=vss}
C {nfet.sym} 800 700 0 0 {name=MTN0 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 860 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 670 0 0 {name=l37 lab=gate0}
C {lab_pin.sym} 780 700 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 820 730 0 0 {name=l39 lab=ndiode}
C {lab_pin.sym} 820 700 0 0 {name=l40 lab=vss}
C {pfet.sym} 1200 700 0 0 {name=MTP0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 670 0 0 {name=l41 lab=ndiode}
C {lab_pin.sym} 1180 700 0 0 {name=l42 lab=trimb0}
C {lab_pin.sym} 1220 730 0 0 {name=l43 lab=gate0}
C {lab_pin.sym} 1220 700 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1600 700 0 0 {name=MGOFF0 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 1660 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 670 0 0 {name=l45 lab=gate0}
C {lab_pin.sym} 1580 700 0 0 {name=l46 lab=trimb0}
C {lab_pin.sym} 1620 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l48 lab=vss}
C {pfet.sym} 2000 700 0 0 {name=MIP1 model=pmos_lvt l=20n nfin=1}
T {bit 1 inverter} 2060 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 670 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l50 lab=trim1}
C {lab_pin.sym} 2020 730 0 0 {name=l51 lab=trimb1}
C {lab_pin.sym} 2020 700 0 0 {name=l52 lab=vdd}
C {nfet.sym} 0 920 0 0 {name=MIN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 890 0 0 {name=l53 lab=trimb1}
C {lab_pin.sym} -20 920 0 0 {name=l54 lab=trim1}
C {lab_pin.sym} 20 950 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l56 lab=vss}
C {nfet.sym} 400 920 0 0 {name=MTN1 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 460 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 890 0 0 {name=l57 lab=gate1}
C {lab_pin.sym} 380 920 0 0 {name=l58 lab=trim1}
C {lab_pin.sym} 420 950 0 0 {name=l59 lab=ndiode}
C {lab_pin.sym} 420 920 0 0 {name=l60 lab=vss}
C {pfet.sym} 800 920 0 0 {name=MTP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 890 0 0 {name=l61 lab=ndiode}
C {lab_pin.sym} 780 920 0 0 {name=l62 lab=trimb1}
C {lab_pin.sym} 820 950 0 0 {name=l63 lab=gate1}
C {lab_pin.sym} 820 920 0 0 {name=l64 lab=vdd}
C {nfet.sym} 1200 920 0 0 {name=MGOFF1 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 1260 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 890 0 0 {name=l65 lab=gate1}
C {lab_pin.sym} 1180 920 0 0 {name=l66 lab=trimb1}
C {lab_pin.sym} 1220 950 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 920 0 0 {name=l68 lab=vss}
C {pfet.sym} 1600 920 0 0 {name=MIP2 model=pmos_lvt l=20n nfin=1}
T {bit 2 inverter} 1660 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 890 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 920 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 1620 950 0 0 {name=l71 lab=trimb2}
C {lab_pin.sym} 1620 920 0 0 {name=l72 lab=vdd}
C {nfet.sym} 2000 920 0 0 {name=MIN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 890 0 0 {name=l73 lab=trimb2}
C {lab_pin.sym} 1980 920 0 0 {name=l74 lab=trim2}
C {lab_pin.sym} 2020 950 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2020 920 0 0 {name=l76 lab=vss}
C {nfet.sym} 0 1140 0 0 {name=MTN2 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 60 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1110 0 0 {name=l77 lab=gate2}
C {lab_pin.sym} -20 1140 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 20 1170 0 0 {name=l79 lab=ndiode}
C {lab_pin.sym} 20 1140 0 0 {name=l80 lab=vss}
C {pfet.sym} 400 1140 0 0 {name=MTP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1110 0 0 {name=l81 lab=ndiode}
C {lab_pin.sym} 380 1140 0 0 {name=l82 lab=trimb2}
C {lab_pin.sym} 420 1170 0 0 {name=l83 lab=gate2}
C {lab_pin.sym} 420 1140 0 0 {name=l84 lab=vdd}
C {nfet.sym} 800 1140 0 0 {name=MGOFF2 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 860 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1110 0 0 {name=l85 lab=gate2}
C {lab_pin.sym} 780 1140 0 0 {name=l86 lab=trimb2}
C {lab_pin.sym} 820 1170 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 1140 0 0 {name=l88 lab=vss}
C {pfet.sym} 1200 1140 0 0 {name=MIP3 model=pmos_lvt l=20n nfin=1}
T {bit 3 inverter} 1260 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1110 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1180 1140 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 1220 1170 0 0 {name=l91 lab=trimb3}
C {lab_pin.sym} 1220 1140 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1600 1140 0 0 {name=MIN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1110 0 0 {name=l93 lab=trimb3}
C {lab_pin.sym} 1580 1140 0 0 {name=l94 lab=trim3}
C {lab_pin.sym} 1620 1170 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 1140 0 0 {name=l96 lab=vss}
C {nfet.sym} 2000 1140 0 0 {name=MTN3 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 2060 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1110 0 0 {name=l97 lab=gate3}
C {lab_pin.sym} 1980 1140 0 0 {name=l98 lab=trim3}
C {lab_pin.sym} 2020 1170 0 0 {name=l99 lab=ndiode}
C {lab_pin.sym} 2020 1140 0 0 {name=l100 lab=vss}
C {pfet.sym} 0 1360 0 0 {name=MTP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1330 0 0 {name=l101 lab=ndiode}
C {lab_pin.sym} -20 1360 0 0 {name=l102 lab=trimb3}
C {lab_pin.sym} 20 1390 0 0 {name=l103 lab=gate3}
C {lab_pin.sym} 20 1360 0 0 {name=l104 lab=vdd}
C {nfet.sym} 400 1360 0 0 {name=MGOFF3 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 460 1300 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1330 0 0 {name=l105 lab=gate3}
C {lab_pin.sym} 380 1360 0 0 {name=l106 lab=trimb3}
C {lab_pin.sym} 420 1390 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 1360 0 0 {name=l108 lab=vss}
C {pfet.sym} 800 1360 0 0 {name=MIP4 model=pmos_lvt l=20n nfin=1}
T {bit 4 inverter} 860 1300 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1330 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 780 1360 0 0 {name=l110 lab=trim4}
C {lab_pin.sym} 820 1390 0 0 {name=l111 lab=trimb4}
C {lab_pin.sym} 820 1360 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1200 1360 0 0 {name=MIN4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1330 0 0 {name=l113 lab=trimb4}
C {lab_pin.sym} 1180 1360 0 0 {name=l114 lab=trim4}
C {lab_pin.sym} 1220 1390 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 1360 0 0 {name=l116 lab=vss}
C {nfet.sym} 1600 1360 0 0 {name=MTN4 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 1660 1300 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1330 0 0 {name=l117 lab=gate4}
C {lab_pin.sym} 1580 1360 0 0 {name=l118 lab=trim4}
C {lab_pin.sym} 1620 1390 0 0 {name=l119 lab=ndiode}
C {lab_pin.sym} 1620 1360 0 0 {name=l120 lab=vss}
C {pfet.sym} 2000 1360 0 0 {name=MTP4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1330 0 0 {name=l121 lab=ndiode}
C {lab_pin.sym} 1980 1360 0 0 {name=l122 lab=trimb4}
C {lab_pin.sym} 2020 1390 0 0 {name=l123 lab=gate4}
C {lab_pin.sym} 2020 1360 0 0 {name=l124 lab=vdd}
C {nfet.sym} 0 1580 0 0 {name=MGOFF4 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 60 1520 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1550 0 0 {name=l125 lab=gate4}
C {lab_pin.sym} -20 1580 0 0 {name=l126 lab=trimb4}
C {lab_pin.sym} 20 1610 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1580 0 0 {name=l128 lab=vss}
C {pfet.sym} 400 1580 0 0 {name=MIP5 model=pmos_lvt l=20n nfin=1}
T {bit 5 inverter} 460 1520 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1550 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 380 1580 0 0 {name=l130 lab=trim5}
C {lab_pin.sym} 420 1610 0 0 {name=l131 lab=trimb5}
C {lab_pin.sym} 420 1580 0 0 {name=l132 lab=vdd}
C {nfet.sym} 800 1580 0 0 {name=MIN5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1550 0 0 {name=l133 lab=trimb5}
C {lab_pin.sym} 780 1580 0 0 {name=l134 lab=trim5}
C {lab_pin.sym} 820 1610 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 820 1580 0 0 {name=l136 lab=vss}
C {nfet.sym} 1200 1580 0 0 {name=MTN5 model=nmos_lvt l=20n nfin=1}
T {gate switch, static, min size} 1260 1520 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1550 0 0 {name=l137 lab=gate5}
C {lab_pin.sym} 1180 1580 0 0 {name=l138 lab=trim5}
C {lab_pin.sym} 1220 1610 0 0 {name=l139 lab=ndiode}
C {lab_pin.sym} 1220 1580 0 0 {name=l140 lab=vss}
C {pfet.sym} 1600 1580 0 0 {name=MTP5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1550 0 0 {name=l141 lab=ndiode}
C {lab_pin.sym} 1580 1580 0 0 {name=l142 lab=trimb5}
C {lab_pin.sym} 1620 1610 0 0 {name=l143 lab=gate5}
C {lab_pin.sym} 1620 1580 0 0 {name=l144 lab=vdd}
C {nfet.sym} 2000 1580 0 0 {name=MGOFF5 model=nmos_lvt l=20n nfin=1}
T {leg off, gate to vss} 2060 1520 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1550 0 0 {name=l145 lab=gate5}
C {lab_pin.sym} 1980 1580 0 0 {name=l146 lab=trimb5}
C {lab_pin.sym} 2020 1610 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2020 1580 0 0 {name=l148 lab=vss}
T {DN and replica DACs} 0 1860 0 0 0.3 0.3 {}
C {nfet.sym} 0 1960 0 0 {name=MDN0 model=nmos_lvt l=200n nfin=2}
T {DN leg, unit length, 2 fins a LSB} 60 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1930 0 0 {name=l149 lab=nsum}
C {lab_pin.sym} -20 1960 0 0 {name=l150 lab=gate0}
C {lab_pin.sym} 20 1990 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l152 lab=vss}
C {nfet.sym} 400 1960 0 0 {name=MDN1 model=nmos_lvt l=200n nfin=4}
T {DN leg, 2 LSB} 460 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1930 0 0 {name=l153 lab=nsum}
C {lab_pin.sym} 380 1960 0 0 {name=l154 lab=gate1}
C {lab_pin.sym} 420 1990 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 420 1960 0 0 {name=l156 lab=vss}
C {nfet.sym} 800 1960 0 0 {name=MDN2 model=nmos_lvt l=200n nfin=8}
T {DN leg, 4 LSB} 860 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1930 0 0 {name=l157 lab=nsum}
C {lab_pin.sym} 780 1960 0 0 {name=l158 lab=gate2}
C {lab_pin.sym} 820 1990 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 820 1960 0 0 {name=l160 lab=vss}
C {nfet.sym} 1200 1960 0 0 {name=MDN3 model=nmos_lvt l=200n nfin=16}
T {DN leg, 8 LSB} 1260 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1930 0 0 {name=l161 lab=nsum}
C {lab_pin.sym} 1180 1960 0 0 {name=l162 lab=gate3}
C {lab_pin.sym} 1220 1990 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1960 0 0 {name=l164 lab=vss}
C {nfet.sym} 1600 1960 0 0 {name=MDN4 model=nmos_lvt l=200n nfin=32}
T {DN leg, 16 LSB} 1660 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1930 0 0 {name=l165 lab=nsum}
C {lab_pin.sym} 1580 1960 0 0 {name=l166 lab=gate4}
C {lab_pin.sym} 1620 1990 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1620 1960 0 0 {name=l168 lab=vss}
C {nfet.sym} 2000 1960 0 0 {name=MDN5 model=nmos_lvt l=200n nfin=64}
T {DN leg, 32 LSB} 2060 1900 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1930 0 0 {name=l169 lab=nsum}
C {lab_pin.sym} 1980 1960 0 0 {name=l170 lab=gate5}
C {lab_pin.sym} 2020 1990 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2020 1960 0 0 {name=l172 lab=vss}
C {nfet.sym} 0 2180 0 0 {name=MRP0 model=nmos_lvt l=200n nfin=2}
T {replica of MDN0} 60 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2150 0 0 {name=l173 lab=nrep}
C {lab_pin.sym} -20 2180 0 0 {name=l174 lab=gate0}
C {lab_pin.sym} 20 2210 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 20 2180 0 0 {name=l176 lab=vss}
C {nfet.sym} 400 2180 0 0 {name=MRP1 model=nmos_lvt l=200n nfin=4}
T {replica of MDN1} 460 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2150 0 0 {name=l177 lab=nrep}
C {lab_pin.sym} 380 2180 0 0 {name=l178 lab=gate1}
C {lab_pin.sym} 420 2210 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 420 2180 0 0 {name=l180 lab=vss}
C {nfet.sym} 800 2180 0 0 {name=MRP2 model=nmos_lvt l=200n nfin=8}
T {replica of MDN2} 860 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2150 0 0 {name=l181 lab=nrep}
C {lab_pin.sym} 780 2180 0 0 {name=l182 lab=gate2}
C {lab_pin.sym} 820 2210 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 820 2180 0 0 {name=l184 lab=vss}
C {nfet.sym} 1200 2180 0 0 {name=MRP3 model=nmos_lvt l=200n nfin=16}
T {replica of MDN3} 1260 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2150 0 0 {name=l185 lab=nrep}
C {lab_pin.sym} 1180 2180 0 0 {name=l186 lab=gate3}
C {lab_pin.sym} 1220 2210 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 2180 0 0 {name=l188 lab=vss}
C {nfet.sym} 1600 2180 0 0 {name=MRP4 model=nmos_lvt l=200n nfin=32}
T {replica of MDN4} 1660 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2150 0 0 {name=l189 lab=nrep}
C {lab_pin.sym} 1580 2180 0 0 {name=l190 lab=gate4}
C {lab_pin.sym} 1620 2210 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1620 2180 0 0 {name=l192 lab=vss}
C {nfet.sym} 2000 2180 0 0 {name=MRP5 model=nmos_lvt l=200n nfin=64}
T {replica of MDN5} 2060 2120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2150 0 0 {name=l193 lab=nrep}
C {lab_pin.sym} 1980 2180 0 0 {name=l194 lab=gate5}
C {lab_pin.sym} 2020 2210 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2020 2180 0 0 {name=l196 lab=vss}
T {UP source and replica loop} 0 2460 0 0 0.3 0.3 {}
C {pfet.sym} 0 2560 0 0 {name=MUP model=pmos_lvt l=200n nfin=48}
T {UP source, wide for headroom at vctrl 0.45 V} 60 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2530 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l198 lab=pgate}
C {lab_pin.sym} 20 2590 0 0 {name=l199 lab=psum}
C {lab_pin.sym} 20 2560 0 0 {name=l200 lab=vdd}
C {pfet.sym} 400 2560 0 0 {name=MPREP model=pmos_lvt l=200n nfin=48}
T {replica of MUP} 460 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2530 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 380 2560 0 0 {name=l202 lab=pgate}
C {lab_pin.sym} 420 2590 0 0 {name=l203 lab=prep}
C {lab_pin.sym} 420 2560 0 0 {name=l204 lab=vdd}
C {pfet.sym} 800 2560 0 0 {name=MSREPP model=pmos_lvt l=20n nfin=8}
T {replica of MSUPV, always on} 860 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2530 0 0 {name=l205 lab=prep}
C {lab_pin.sym} 780 2560 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 820 2590 0 0 {name=l207 lab=rep}
C {lab_pin.sym} 820 2560 0 0 {name=l208 lab=vdd}
C {nfet.sym} 1200 2560 0 0 {name=MSREPN model=nmos_lvt l=20n nfin=6}
T {replica of MSDNV, always on} 1260 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2530 0 0 {name=l209 lab=rep}
C {lab_pin.sym} 1180 2560 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1220 2590 0 0 {name=l211 lab=nrep}
C {lab_pin.sym} 1220 2560 0 0 {name=l212 lab=vss}
C {nfet.sym} 1600 2560 0 0 {name=MRTAIL model=nmos_lvt l=200n nfin=24}
T {I_u tail} 1660 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2530 0 0 {name=l213 lab=rtail}
C {lab_pin.sym} 1580 2560 0 0 {name=l214 lab=ndiode}
C {lab_pin.sym} 1620 2590 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1620 2560 0 0 {name=l216 lab=vss}
C {nfet.sym} 2000 2560 0 0 {name=MRINP model=nmos_lvt l=20n nfin=8}
T {rep above vctrl raises pgate} 2060 2500 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2530 0 0 {name=l217 lab=rload}
C {lab_pin.sym} 1980 2560 0 0 {name=l218 lab=rep}
C {lab_pin.sym} 2020 2590 0 0 {name=l219 lab=rtail}
C {lab_pin.sym} 2020 2560 0 0 {name=l220 lab=vss}
C {nfet.sym} 0 2780 0 0 {name=MRINM model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 2750 0 0 {name=l221 lab=pgate}
C {lab_pin.sym} -20 2780 0 0 {name=l222 lab=vctrl}
C {lab_pin.sym} 20 2810 0 0 {name=l223 lab=rtail}
C {lab_pin.sym} 20 2780 0 0 {name=l224 lab=vss}
C {pfet.sym} 400 2780 0 0 {name=MRLA model=pmos_lvt l=40n nfin=2}
T {mirror load} 460 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2750 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 380 2780 0 0 {name=l226 lab=rload}
C {lab_pin.sym} 420 2810 0 0 {name=l227 lab=rload}
C {lab_pin.sym} 420 2780 0 0 {name=l228 lab=vdd}
C {pfet.sym} 800 2780 0 0 {name=MRLB model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 2750 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 780 2780 0 0 {name=l230 lab=rload}
C {lab_pin.sym} 820 2810 0 0 {name=l231 lab=pgate}
C {lab_pin.sym} 820 2780 0 0 {name=l232 lab=vdd}
C {cap.sym} 1200 2780 0 0 {name=CMILLER value="\{250f*cscale\}"}
T {Miller cap, pgate dominant, rep node fast} 1240 2720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2750 0 0 {name=l233 lab=pgate}
C {lab_pin.sym} 1200 2810 0 0 {name=l234 lab=rep}
T {Steering} 0 3060 0 0 0.3 0.3 {}
C {pfet.sym} 0 3160 0 0 {name=MSUPV model=pmos_lvt l=20n nfin=8}
T {steers UP to vctrl} 60 3100 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3130 0 0 {name=l235 lab=psum}
C {lab_pin.sym} -20 3160 0 0 {name=l236 lab=upb}
C {lab_pin.sym} 20 3190 0 0 {name=l237 lab=vctrl}
C {lab_pin.sym} 20 3160 0 0 {name=l238 lab=vdd}
C {pfet.sym} 400 3160 0 0 {name=MSUPD model=pmos_lvt l=20n nfin=8}
T {matches MSUPV} 460 3100 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3130 0 0 {name=l239 lab=psum}
C {lab_pin.sym} 380 3160 0 0 {name=l240 lab=up}
C {lab_pin.sym} 420 3190 0 0 {name=l241 lab=dummy}
C {lab_pin.sym} 420 3160 0 0 {name=l242 lab=vdd}
C {nfet.sym} 800 3160 0 0 {name=MSDNV model=nmos_lvt l=20n nfin=6}
T {DN from vctrl} 860 3100 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3130 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 780 3160 0 0 {name=l244 lab=dn}
C {lab_pin.sym} 820 3190 0 0 {name=l245 lab=nsum}
C {lab_pin.sym} 820 3160 0 0 {name=l246 lab=vss}
C {nfet.sym} 1200 3160 0 0 {name=MSDND model=nmos_lvt l=20n nfin=6}
T {matches MSDNV} 1260 3100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3130 0 0 {name=l247 lab=dummy}
C {lab_pin.sym} 1180 3160 0 0 {name=l248 lab=dnb}
C {lab_pin.sym} 1220 3190 0 0 {name=l249 lab=nsum}
C {lab_pin.sym} 1220 3160 0 0 {name=l250 lab=vss}
T {Dummy follower} 0 3440 0 0 0.3 0.3 {}
C {nfet.sym} 0 3540 0 0 {name=MTAIL model=nmos_lvt l=200n nfin=48}
T {2 I_u tail, low Vdsat at 0.3 uA a fin} 60 3480 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3510 0 0 {name=l251 lab=tail}
C {lab_pin.sym} -20 3540 0 0 {name=l252 lab=ndiode}
C {lab_pin.sym} 20 3570 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 20 3540 0 0 {name=l254 lab=vss}
C {nfet.sym} 400 3540 0 0 {name=MINP model=nmos_lvt l=20n nfin=16}
T {wide: low Vgs for vctrl down to 0.25 V} 460 3480 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3510 0 0 {name=l255 lab=ota_a}
C {lab_pin.sym} 380 3540 0 0 {name=l256 lab=vctrl}
C {lab_pin.sym} 420 3570 0 0 {name=l257 lab=tail}
C {lab_pin.sym} 420 3540 0 0 {name=l258 lab=vss}
C {nfet.sym} 800 3540 0 0 {name=MINM model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 3510 0 0 {name=l259 lab=ota_b}
C {lab_pin.sym} 780 3540 0 0 {name=l260 lab=dummy}
C {lab_pin.sym} 820 3570 0 0 {name=l261 lab=tail}
C {lab_pin.sym} 820 3540 0 0 {name=l262 lab=vss}
C {pfet.sym} 1200 3540 0 0 {name=MLA model=pmos_lvt l=40n nfin=4}
T {load diode} 1260 3480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3510 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1180 3540 0 0 {name=l264 lab=ota_a}
C {lab_pin.sym} 1220 3570 0 0 {name=l265 lab=ota_a}
C {lab_pin.sym} 1220 3540 0 0 {name=l266 lab=vdd}
C {pfet.sym} 1600 3540 0 0 {name=MLB model=pmos_lvt l=40n nfin=4}
T {load diode} 1660 3480 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 3510 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1580 3540 0 0 {name=l268 lab=ota_b}
C {lab_pin.sym} 1620 3570 0 0 {name=l269 lab=ota_b}
C {lab_pin.sym} 1620 3540 0 0 {name=l270 lab=vdd}
C {pfet.sym} 2000 3540 0 0 {name=MOUTP model=pmos_lvt l=40n nfin=24}
T {x6: sources up to 6 I_u, above Icp at code 53} 2060 3480 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 3510 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1980 3540 0 0 {name=l272 lab=ota_a}
C {lab_pin.sym} 2020 3570 0 0 {name=l273 lab=dummy}
C {lab_pin.sym} 2020 3540 0 0 {name=l274 lab=vdd}
C {pfet.sym} 0 3760 0 0 {name=MFLIP model=pmos_lvt l=40n nfin=4}
T {x1 copy to the NMOS side} 60 3700 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3730 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} -20 3760 0 0 {name=l276 lab=ota_b}
C {lab_pin.sym} 20 3790 0 0 {name=l277 lab=ota_c}
C {lab_pin.sym} 20 3760 0 0 {name=l278 lab=vdd}
C {nfet.sym} 400 3760 0 0 {name=MLC model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 420 3730 0 0 {name=l279 lab=ota_c}
C {lab_pin.sym} 380 3760 0 0 {name=l280 lab=ota_c}
C {lab_pin.sym} 420 3790 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 420 3760 0 0 {name=l282 lab=vss}
C {nfet.sym} 800 3760 0 0 {name=MOUTN model=nmos_lvt l=40n nfin=12}
T {x6: sinks up to 6 I_u} 860 3700 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3730 0 0 {name=l283 lab=dummy}
C {lab_pin.sym} 780 3760 0 0 {name=l284 lab=ota_c}
C {lab_pin.sym} 820 3790 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 820 3760 0 0 {name=l286 lab=vss}
C {cap.sym} 1200 3760 0 0 {name=CDUMMY value="\{200f*cscale\}"}
T {dominant pole of the follower} 1240 3700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 3730 0 0 {name=l287 lab=dummy}
C {lab_pin.sym} 1200 3790 0 0 {name=l288 lab=vss}
T {Wire loads} 0 4040 0 0 0.3 0.3 {}
C {cap.sym} 0 4140 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 4110 0 0 {name=l289 lab=dummy}
C {lab_pin.sym} 0 4170 0 0 {name=l290 lab=vss}
C {cap.sym} 100 4140 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 4110 0 0 {name=l291 lab=en_b}
C {lab_pin.sym} 100 4170 0 0 {name=l292 lab=vss}
C {cap.sym} 200 4140 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 4110 0 0 {name=l293 lab=gate0}
C {lab_pin.sym} 200 4170 0 0 {name=l294 lab=vss}
C {cap.sym} 300 4140 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 4110 0 0 {name=l295 lab=gate1}
C {lab_pin.sym} 300 4170 0 0 {name=l296 lab=vss}
C {cap.sym} 400 4140 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 4110 0 0 {name=l297 lab=gate2}
C {lab_pin.sym} 400 4170 0 0 {name=l298 lab=vss}
C {cap.sym} 500 4140 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 4110 0 0 {name=l299 lab=gate3}
C {lab_pin.sym} 500 4170 0 0 {name=l300 lab=vss}
C {cap.sym} 600 4140 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 4110 0 0 {name=l301 lab=gate4}
C {lab_pin.sym} 600 4170 0 0 {name=l302 lab=vss}
C {cap.sym} 700 4140 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 4110 0 0 {name=l303 lab=gate5}
C {lab_pin.sym} 700 4170 0 0 {name=l304 lab=vss}
C {cap.sym} 800 4140 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 4110 0 0 {name=l305 lab=ndiode}
C {lab_pin.sym} 800 4170 0 0 {name=l306 lab=vss}
C {cap.sym} 900 4140 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 4110 0 0 {name=l307 lab=nrep}
C {lab_pin.sym} 900 4170 0 0 {name=l308 lab=vss}
C {cap.sym} 1000 4140 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 4110 0 0 {name=l309 lab=nsum}
C {lab_pin.sym} 1000 4170 0 0 {name=l310 lab=vss}
C {cap.sym} 1100 4140 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 4110 0 0 {name=l311 lab=ota_a}
C {lab_pin.sym} 1100 4170 0 0 {name=l312 lab=vss}
C {cap.sym} 1200 4140 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 4110 0 0 {name=l313 lab=ota_b}
C {lab_pin.sym} 1200 4170 0 0 {name=l314 lab=vss}
C {cap.sym} 1300 4140 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 4110 0 0 {name=l315 lab=ota_c}
C {lab_pin.sym} 1300 4170 0 0 {name=l316 lab=vss}
C {cap.sym} 1400 4140 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 4110 0 0 {name=l317 lab=pgate}
C {lab_pin.sym} 1400 4170 0 0 {name=l318 lab=vss}
C {cap.sym} 1500 4140 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 4110 0 0 {name=l319 lab=prep}
C {lab_pin.sym} 1500 4170 0 0 {name=l320 lab=vss}
C {cap.sym} 0 4260 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 0 4230 0 0 {name=l321 lab=psum}
C {lab_pin.sym} 0 4290 0 0 {name=l322 lab=vss}
C {cap.sym} 100 4260 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 100 4230 0 0 {name=l323 lab=ref_en}
C {lab_pin.sym} 100 4290 0 0 {name=l324 lab=vss}
C {cap.sym} 200 4260 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 200 4230 0 0 {name=l325 lab=rep}
C {lab_pin.sym} 200 4290 0 0 {name=l326 lab=vss}
C {cap.sym} 300 4260 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 300 4230 0 0 {name=l327 lab=rload}
C {lab_pin.sym} 300 4290 0 0 {name=l328 lab=vss}
C {cap.sym} 400 4260 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 400 4230 0 0 {name=l329 lab=rtail}
C {lab_pin.sym} 400 4290 0 0 {name=l330 lab=vss}
C {cap.sym} 500 4260 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 500 4230 0 0 {name=l331 lab=tail}
C {lab_pin.sym} 500 4290 0 0 {name=l332 lab=vss}
C {cap.sym} 600 4260 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 600 4230 0 0 {name=l333 lab=trimb0}
C {lab_pin.sym} 600 4290 0 0 {name=l334 lab=vss}
C {cap.sym} 700 4260 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 700 4230 0 0 {name=l335 lab=trimb1}
C {lab_pin.sym} 700 4290 0 0 {name=l336 lab=vss}
C {cap.sym} 800 4260 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 800 4230 0 0 {name=l337 lab=trimb2}
C {lab_pin.sym} 800 4290 0 0 {name=l338 lab=vss}
C {cap.sym} 900 4260 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 900 4230 0 0 {name=l339 lab=trimb3}
C {lab_pin.sym} 900 4290 0 0 {name=l340 lab=vss}
C {cap.sym} 1000 4260 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 1000 4230 0 0 {name=l341 lab=trimb4}
C {lab_pin.sym} 1000 4290 0 0 {name=l342 lab=vss}
C {cap.sym} 1100 4260 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 1100 4230 0 0 {name=l343 lab=trimb5}
C {lab_pin.sym} 1100 4290 0 0 {name=l344 lab=vss}
C {cap.sym} 1200 4260 0 0 {name=CW29 value="\{cwire\}"}
C {lab_pin.sym} 1200 4230 0 0 {name=l345 lab=vctrl}
C {lab_pin.sym} 1200 4290 0 0 {name=l346 lab=vss}
