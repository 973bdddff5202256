v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buf.sch - output driver with retimed enable} -400 -420 0 0 0.4 0.4 {}
T {Ports} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=vco_out}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=oe}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=vco_en}
C {opin.sym} -380 -180 0 0 {name=p4 lab=ck_out}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -380 -100 0 0 {name=p6 lab=vss}
T {Clear while vco_en is low} 0 -740 0 0 0.3 0.3 {}
C {pfet.sym} 0 -660 0 0 {name=MP6 model=pmos_lvt l=20n nfin=1}
T {static inverter, not timing critical} 60 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -630 0 0 {name=l167 lab=vco_en_b}
C {lab_pin.sym} -20 -660 0 0 {name=l168 lab=vco_en}
C {lab_pin.sym} 20 -690 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 20 -660 0 0 {name=l170 lab=vdd}
C {nfet.sym} 300 -660 0 0 {name=MN6 model=nmos_lvt l=20n nfin=1}
T {static inverter, not timing critical} 360 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -690 0 0 {name=l171 lab=vco_en_b}
C {lab_pin.sym} 280 -660 0 0 {name=l172 lab=vco_en}
C {lab_pin.sym} 320 -630 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 320 -660 0 0 {name=l174 lab=vss}
C {pfet.sym} 600 -660 0 0 {name=MPF12 model=pmos_lvt l=20n nfin=1}
T {minimum, holds a1 high with its pull-down cut} 660 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -630 0 0 {name=l175 lab=a1}
C {lab_pin.sym} 580 -660 0 0 {name=l176 lab=vco_en}
C {lab_pin.sym} 620 -690 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 620 -660 0 0 {name=l178 lab=vdd}
C {nfet.sym} 900 -660 0 0 {name=MNF14 model=nmos_lvt l=20n nfin=2}
T {third in the a1 stack, same width} 960 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -690 0 0 {name=l179 lab=s10}
C {lab_pin.sym} 880 -660 0 0 {name=l180 lab=vco_en}
C {lab_pin.sym} 920 -630 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 920 -660 0 0 {name=l182 lab=vss}
C {nfet.sym} 1200 -660 0 0 {name=MNF16 model=nmos_lvt l=20n nfin=1}
T {minimum, holds b1 low without contention} 1260 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -690 0 0 {name=l183 lab=b1}
C {lab_pin.sym} 1180 -660 0 0 {name=l184 lab=vco_en_b}
C {lab_pin.sym} 1220 -630 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1220 -660 0 0 {name=l186 lab=vss}
C {pfet.sym} 1500 -660 0 0 {name=MPF17 model=pmos_lvt l=20n nfin=1}
T {minimum, holds q1 high without contention} 1560 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -630 0 0 {name=l187 lab=q1}
C {lab_pin.sym} 1480 -660 0 0 {name=l188 lab=vco_en}
C {lab_pin.sym} 1520 -690 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1520 -660 0 0 {name=l190 lab=vdd}
C {nfet.sym} 1800 -660 0 0 {name=MNF24 model=nmos_lvt l=20n nfin=1}
T {minimum, holds a2 low without contention} 1860 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -690 0 0 {name=l191 lab=a2}
C {lab_pin.sym} 1780 -660 0 0 {name=l192 lab=vco_en_b}
C {lab_pin.sym} 1820 -630 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1820 -660 0 0 {name=l194 lab=vss}
C {nfet.sym} 2100 -660 0 0 {name=MNF26 model=nmos_lvt l=20n nfin=1}
T {minimum, holds q2 low without contention} 2160 -690 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -690 0 0 {name=l195 lab=q2}
C {lab_pin.sym} 2080 -660 0 0 {name=l196 lab=vco_en_b}
C {lab_pin.sym} 2120 -630 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2120 -660 0 0 {name=l198 lab=vss}
T {Falling-edge TSPC flop 1} 0 -340 0 0 0.3 0.3 {}
C {pfet.sym} 0 -260 0 0 {name=MPF11 model=pmos_lvt l=20n nfin=1}
T {input stage, transparent while vco_out is high} 60 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=a1}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=oe}
C {lab_pin.sym} 20 -290 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vdd}
C {nfet.sym} 300 -260 0 0 {name=MNF12 model=nmos_lvt l=20n nfin=2}
T {clocked pull-down} 360 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -290 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=vco_out}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=s11}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=vss}
C {nfet.sym} 600 -260 0 0 {name=MNF11 model=nmos_lvt l=20n nfin=2}
T {data pull-down, vco_en below} 660 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -290 0 0 {name=l9 lab=s11}
C {lab_pin.sym} 580 -260 0 0 {name=l10 lab=oe}
C {lab_pin.sym} 620 -230 0 0 {name=l11 lab=s10}
C {lab_pin.sym} 620 -260 0 0 {name=l12 lab=vss}
C {nfet.sym} 900 -260 0 0 {name=MNF13 model=nmos_lvt l=20n nfin=1}
T {discharges b while vco_out is high} 960 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -290 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 880 -260 0 0 {name=l14 lab=vco_out}
C {lab_pin.sym} 920 -230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 -260 0 0 {name=l16 lab=vss}
C {pfet.sym} 1200 -260 0 0 {name=MPF13 model=pmos_lvt l=20n nfin=2}
T {evaluates on the falling edge} 1260 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 lab=s12}
C {lab_pin.sym} 1180 -260 0 0 {name=l18 lab=vco_out}
C {lab_pin.sym} 1220 -290 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 -260 0 0 {name=l20 lab=vdd}
C {pfet.sym} 1500 -260 0 0 {name=MPF14 model=pmos_lvt l=20n nfin=2}
T {evaluates on the falling edge} 1560 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -230 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 1480 -260 0 0 {name=l22 lab=a1}
C {lab_pin.sym} 1520 -290 0 0 {name=l23 lab=s12}
C {lab_pin.sym} 1520 -260 0 0 {name=l24 lab=vdd}
T {Flop 1 output stage} 0 -140 0 0 0.3 0.3 {}
C {nfet.sym} 0 -60 0 0 {name=MNF15 model=nmos_lvt l=20n nfin=2}
T {output pull-down} 60 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -90 0 0 {name=l25 lab=q1}
C {lab_pin.sym} -20 -60 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 20 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l28 lab=vss}
C {pfet.sym} 300 -60 0 0 {name=MPF15 model=pmos_lvt l=20n nfin=2}
T {clocked pull-up} 360 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l29 lab=s13}
C {lab_pin.sym} 280 -60 0 0 {name=l30 lab=vco_out}
C {lab_pin.sym} 320 -90 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 -60 0 0 {name=l32 lab=vdd}
C {pfet.sym} 600 -60 0 0 {name=MPF16 model=pmos_lvt l=20n nfin=2}
T {output pull-up} 660 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 620 -90 0 0 {name=l35 lab=s13}
C {lab_pin.sym} 620 -60 0 0 {name=l36 lab=vdd}
T {Falling-edge TSPC flop 2} 0 60 0 0 0.3 0.3 {}
C {pfet.sym} 0 140 0 0 {name=MPF21 model=pmos_lvt l=20n nfin=1}
T {input stage, transparent while vco_out is high} 60 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l37 lab=a2}
C {lab_pin.sym} -20 140 0 0 {name=l38 lab=q1}
C {lab_pin.sym} 20 110 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l40 lab=vdd}
C {nfet.sym} 300 140 0 0 {name=MNF22 model=nmos_lvt l=20n nfin=2}
T {clocked pull-down} 360 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 110 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 280 140 0 0 {name=l42 lab=vco_out}
C {lab_pin.sym} 320 170 0 0 {name=l43 lab=s21}
C {lab_pin.sym} 320 140 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 140 0 0 {name=MNF21 model=nmos_lvt l=20n nfin=2}
T {data pull-down} 660 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 110 0 0 {name=l45 lab=s21}
C {lab_pin.sym} 580 140 0 0 {name=l46 lab=q1}
C {lab_pin.sym} 620 170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 140 0 0 {name=l48 lab=vss}
C {nfet.sym} 900 140 0 0 {name=MNF23 model=nmos_lvt l=20n nfin=1}
T {discharges b while vco_out is high} 960 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 110 0 0 {name=l49 lab=b2}
C {lab_pin.sym} 880 140 0 0 {name=l50 lab=vco_out}
C {lab_pin.sym} 920 170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 140 0 0 {name=l52 lab=vss}
C {pfet.sym} 1200 140 0 0 {name=MPF23 model=pmos_lvt l=20n nfin=2}
T {evaluates on the falling edge} 1260 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=s22}
C {lab_pin.sym} 1180 140 0 0 {name=l54 lab=vco_out}
C {lab_pin.sym} 1220 110 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 140 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1500 140 0 0 {name=MPF24 model=pmos_lvt l=20n nfin=2}
T {evaluates on the falling edge} 1560 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l57 lab=b2}
C {lab_pin.sym} 1480 140 0 0 {name=l58 lab=a2}
C {lab_pin.sym} 1520 110 0 0 {name=l59 lab=s22}
C {lab_pin.sym} 1520 140 0 0 {name=l60 lab=vdd}
T {Flop 2 output stage} 0 260 0 0 0.3 0.3 {}
C {nfet.sym} 0 340 0 0 {name=MNF25 model=nmos_lvt l=20n nfin=2}
T {output pull-down} 60 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 310 0 0 {name=l61 lab=q2}
C {lab_pin.sym} -20 340 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 340 0 0 {name=l64 lab=vss}
C {pfet.sym} 300 340 0 0 {name=MPF25 model=pmos_lvt l=20n nfin=2}
T {clocked pull-up} 360 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 0 {name=l65 lab=s23}
C {lab_pin.sym} 280 340 0 0 {name=l66 lab=vco_out}
C {lab_pin.sym} 320 310 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 340 0 0 {name=l68 lab=vdd}
C {pfet.sym} 600 340 0 0 {name=MPF26 model=pmos_lvt l=20n nfin=2}
T {output pull-up} 660 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=q2}
C {lab_pin.sym} 580 340 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 620 310 0 0 {name=l71 lab=s23}
C {lab_pin.sym} 620 340 0 0 {name=l72 lab=vdd}
T {Static copy of the enable} 0 460 0 0 0.3 0.3 {}
C {pfet.sym} 0 540 0 0 {name=MP7 model=pmos_lvt l=20n nfin=1}
T {keeps the NAND off the dynamic node q2} 60 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=en_b}
C {lab_pin.sym} -20 540 0 0 {name=l74 lab=q2}
C {lab_pin.sym} 20 510 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 540 0 0 {name=l76 lab=vdd}
C {nfet.sym} 300 540 0 0 {name=MN7 model=nmos_lvt l=20n nfin=1}
T {keeps the NAND off the dynamic node q2} 360 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 280 540 0 0 {name=l78 lab=q2}
C {lab_pin.sym} 320 570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 540 0 0 {name=l80 lab=vss}
C {pfet.sym} 600 540 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
T {settles well inside the low half period} 660 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=en}
C {lab_pin.sym} 580 540 0 0 {name=l82 lab=en_b}
C {lab_pin.sym} 620 510 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 540 0 0 {name=l84 lab=vdd}
C {nfet.sym} 900 540 0 0 {name=MN8 model=nmos_lvt l=20n nfin=2}
T {settles well inside the low half period} 960 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l85 lab=en}
C {lab_pin.sym} 880 540 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 920 570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 540 0 0 {name=l88 lab=vss}
T {Gate, passes vco_out while en is high} 0 660 0 0 0.3 0.3 {}
C {pfet.sym} 0 740 0 0 {name=MP9 model=pmos_lvt l=20n nfin=2}
T {parallel pull-up} 60 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l89 lab=gate_b}
C {lab_pin.sym} -20 740 0 0 {name=l90 lab=vco_out}
C {lab_pin.sym} 20 710 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 740 0 0 {name=l92 lab=vdd}
C {pfet.sym} 300 740 0 0 {name=MP10 model=pmos_lvt l=20n nfin=2}
T {parallel pull-up} 360 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 770 0 0 {name=l93 lab=gate_b}
C {lab_pin.sym} 280 740 0 0 {name=l94 lab=en}
C {lab_pin.sym} 320 710 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 320 740 0 0 {name=l96 lab=vdd}
C {nfet.sym} 600 740 0 0 {name=MN9 model=nmos_lvt l=20n nfin=3}
T {series pull-down, vco_out next to the output} 660 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 710 0 0 {name=l97 lab=gate_b}
C {lab_pin.sym} 580 740 0 0 {name=l98 lab=vco_out}
C {lab_pin.sym} 620 770 0 0 {name=l99 lab=s9}
C {lab_pin.sym} 620 740 0 0 {name=l100 lab=vss}
C {nfet.sym} 900 740 0 0 {name=MN10 model=nmos_lvt l=20n nfin=3}
T {series pull-down} 960 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 710 0 0 {name=l101 lab=s9}
C {lab_pin.sym} 880 740 0 0 {name=l102 lab=en}
C {lab_pin.sym} 920 770 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 740 0 0 {name=l104 lab=vss}
T {Driver for 50 fF} 0 860 0 0 0.3 0.3 {}
C {pfet.sym} 0 940 0 0 {name=MP11 model=pmos_lvt l=20n nfin=4}
T {taper of about 2.5 per stage} 60 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=drv1}
C {lab_pin.sym} -20 940 0 0 {name=l106 lab=gate_b}
C {lab_pin.sym} 20 910 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 940 0 0 {name=l108 lab=vdd}
C {nfet.sym} 300 940 0 0 {name=MN11 model=nmos_lvt l=20n nfin=4}
T {taper of about 2.5 per stage} 360 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 910 0 0 {name=l109 lab=drv1}
C {lab_pin.sym} 280 940 0 0 {name=l110 lab=gate_b}
C {lab_pin.sym} 320 970 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 320 940 0 0 {name=l112 lab=vss}
C {pfet.sym} 600 940 0 0 {name=MP12 model=pmos_lvt l=20n nfin=10}
T {taper of about 2.5 per stage} 660 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=drv2}
C {lab_pin.sym} 580 940 0 0 {name=l114 lab=drv1}
C {lab_pin.sym} 620 910 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 620 940 0 0 {name=l116 lab=vdd}
C {nfet.sym} 900 940 0 0 {name=MN12 model=nmos_lvt l=20n nfin=10}
T {taper of about 2.5 per stage} 960 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 910 0 0 {name=l117 lab=drv2}
C {lab_pin.sym} 880 940 0 0 {name=l118 lab=drv1}
C {lab_pin.sym} 920 970 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 920 940 0 0 {name=l120 lab=vss}
C {pfet.sym} 1200 940 0 0 {name=MP13 model=pmos_lvt l=20n nfin=24}
T {edges near 20 ps into 50 fF} 1260 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l121 lab=ck_out}
C {lab_pin.sym} 1180 940 0 0 {name=l122 lab=drv2}
C {lab_pin.sym} 1220 910 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 940 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1500 940 0 0 {name=MN13 model=nmos_lvt l=20n nfin=24}
T {edges near 20 ps into 50 fF} 1560 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 910 0 0 {name=l125 lab=ck_out}
C {lab_pin.sym} 1480 940 0 0 {name=l126 lab=drv2}
C {lab_pin.sym} 1520 970 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 940 0 0 {name=l128 lab=vss}
T {Wire loads} 0 1060 0 0 0.3 0.3 {}
C {cap.sym} 0 1140 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 1110 0 0 {name=l129 lab=a1}
C {lab_pin.sym} 0 1170 0 0 {name=l130 lab=vss}
C {cap.sym} 100 1140 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 1110 0 0 {name=l131 lab=s11}
C {lab_pin.sym} 100 1170 0 0 {name=l132 lab=vss}
C {cap.sym} 200 1140 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 1110 0 0 {name=l133 lab=b1}
C {lab_pin.sym} 200 1170 0 0 {name=l134 lab=vss}
C {cap.sym} 300 1140 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 1110 0 0 {name=l135 lab=s12}
C {lab_pin.sym} 300 1170 0 0 {name=l136 lab=vss}
C {cap.sym} 400 1140 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 1110 0 0 {name=l137 lab=s13}
C {lab_pin.sym} 400 1170 0 0 {name=l138 lab=vss}
C {cap.sym} 500 1140 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 1110 0 0 {name=l139 lab=q1}
C {lab_pin.sym} 500 1170 0 0 {name=l140 lab=vss}
C {cap.sym} 600 1140 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 1110 0 0 {name=l141 lab=a2}
C {lab_pin.sym} 600 1170 0 0 {name=l142 lab=vss}
C {cap.sym} 700 1140 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 1110 0 0 {name=l143 lab=s21}
C {lab_pin.sym} 700 1170 0 0 {name=l144 lab=vss}
C {cap.sym} 800 1140 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 1110 0 0 {name=l145 lab=b2}
C {lab_pin.sym} 800 1170 0 0 {name=l146 lab=vss}
C {cap.sym} 900 1140 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 1110 0 0 {name=l147 lab=s22}
C {lab_pin.sym} 900 1170 0 0 {name=l148 lab=vss}
C {cap.sym} 1000 1140 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 1110 0 0 {name=l149 lab=s23}
C {lab_pin.sym} 1000 1170 0 0 {name=l150 lab=vss}
C {cap.sym} 1100 1140 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 1110 0 0 {name=l151 lab=q2}
C {lab_pin.sym} 1100 1170 0 0 {name=l152 lab=vss}
C {cap.sym} 1200 1140 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 1110 0 0 {name=l153 lab=en_b}
C {lab_pin.sym} 1200 1170 0 0 {name=l154 lab=vss}
C {cap.sym} 1300 1140 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 1110 0 0 {name=l155 lab=en}
C {lab_pin.sym} 1300 1170 0 0 {name=l156 lab=vss}
C {cap.sym} 1400 1140 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 1110 0 0 {name=l157 lab=gate_b}
C {lab_pin.sym} 1400 1170 0 0 {name=l158 lab=vss}
C {cap.sym} 1500 1140 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 1110 0 0 {name=l159 lab=s9}
C {lab_pin.sym} 1500 1170 0 0 {name=l160 lab=vss}
C {cap.sym} 1600 1140 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 1600 1110 0 0 {name=l161 lab=drv1}
C {lab_pin.sym} 1600 1170 0 0 {name=l162 lab=vss}
C {cap.sym} 1700 1140 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 1700 1110 0 0 {name=l163 lab=drv2}
C {lab_pin.sym} 1700 1170 0 0 {name=l164 lab=vss}
C {cap.sym} 1800 1140 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 1800 1110 0 0 {name=l165 lab=ck_out}
C {lab_pin.sym} 1800 1170 0 0 {name=l166 lab=vss}
C {cap.sym} 1900 1140 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 1900 1110 0 0 {name=l199 lab=s10}
C {lab_pin.sym} 1900 1170 0 0 {name=l200 lab=vss}
C {cap.sym} 2000 1140 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 2000 1110 0 0 {name=l201 lab=vco_en_b}
C {lab_pin.sym} 2000 1170 0 0 {name=l202 lab=vss}
