v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_prog.sch - programmable divide-by-4 to 8, static CMOS} -400 -420 0 0 0.4 0.4 {}
T {Ports} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=d2}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=mod2}
C {ipin.sym} -380 -220 0 0 {name=p3 lab=mod1}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=mod0}
C {ipin.sym} -380 -140 0 0 {name=p5 lab=div_en}
C {opin.sym} -380 -100 0 0 {name=p6 lab=fb_clk}
C {iopin.sym} -380 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -20 0 0 {name=p8 lab=vss}
T {Load value, codes 0 to 3 load 3} 0 -280 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_L.sym} 0 -200 0 0 {name=U1}
T {x1, static, changes only between cycles} -80 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 -220 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -100 -180 0 0 {name=l3 lab=mod2}
C {lab_pin.sym} 100 -220 0 0 {name=l4 lab=mod2_b}
C {NOR2xp33_ASAP7_75t_L.sym} 400 -200 0 0 {name=U2}
T {xp33, static select term} 320 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 300 -210 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 300 -190 0 0 {name=l7 lab=mod2_b}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=mod0}
C {lab_pin.sym} 500 -230 0 0 {name=l9 lab=clr0}
C {NOR2xp33_ASAP7_75t_L.sym} 800 -200 0 0 {name=U3}
T {xp33, static select term} 720 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 700 -210 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -190 0 0 {name=l12 lab=mod2_b}
C {lab_pin.sym} 700 -170 0 0 {name=l13 lab=mod1}
C {lab_pin.sym} 900 -230 0 0 {name=l14 lab=clr1}
T {Down counter, held at the load value while div_en is low} 0 80 0 0 0.3 0.3 {}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 0 160 0 0 {name=U4}
T {x1, QN gives cnt_b, set or reset per bit} -80 250 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -100 130 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -100 150 0 0 {name=l17 lab=d2}
C {lab_pin.sym} -100 170 0 0 {name=l18 lab=next0}
C {lab_pin.sym} -100 190 0 0 {name=l19 lab=rst0_n}
C {lab_pin.sym} -100 210 0 0 {name=l20 lab=set0_n}
C {lab_pin.sym} 100 110 0 0 {name=l21 lab=cnt0_b}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 400 160 0 0 {name=U5}
T {x1, set or reset per bit} 320 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 110 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 300 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 300 150 0 0 {name=l24 lab=d2}
C {lab_pin.sym} 300 170 0 0 {name=l25 lab=next1}
C {lab_pin.sym} 300 190 0 0 {name=l26 lab=rst1_n}
C {lab_pin.sym} 300 210 0 0 {name=l27 lab=set1_n}
C {lab_pin.sym} 500 110 0 0 {name=l28 lab=cnt1_b}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 800 160 0 0 {name=U6}
T {x1, set or reset per bit} 720 250 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 110 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 700 130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 700 150 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 700 170 0 0 {name=l32 lab=next2}
C {lab_pin.sym} 700 190 0 0 {name=l33 lab=rst2_n}
C {lab_pin.sym} 700 210 0 0 {name=l34 lab=set2_n}
C {lab_pin.sym} 900 110 0 0 {name=l35 lab=cnt2_b}
T {Next state, load at zero, else count down} 0 440 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_L.sym} 0 520 0 0 {name=U7}
T {xp5, low only at zero with bit 0 cleared} -80 610 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 490 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -100 510 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -100 530 0 0 {name=l38 lab=zero}
C {lab_pin.sym} -100 550 0 0 {name=l39 lab=clr0}
C {lab_pin.sym} 100 490 0 0 {name=l40 lab=load0}
C {AND2x2_ASAP7_75t_L.sym} 400 520 0 0 {name=U8}
T {x2 for setup at 3.75 GHz, ss} 320 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 490 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 300 510 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 300 530 0 0 {name=l43 lab=load0}
C {lab_pin.sym} 300 550 0 0 {name=l44 lab=cnt0_b}
C {lab_pin.sym} 500 490 0 0 {name=l45 lab=next0}
C {XNOR2xp5_ASAP7_75t_L.sym} 800 520 0 0 {name=U9}
T {xp5, bit 1 of the decrement} 720 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 490 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 700 510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 700 530 0 0 {name=l48 lab=cnt1_b}
C {lab_pin.sym} 700 550 0 0 {name=l49 lab=cnt0_b}
C {lab_pin.sym} 900 490 0 0 {name=l50 lab=dec1}
C {NAND2xp5_ASAP7_75t_L.sym} 1200 520 0 0 {name=U10}
T {xp5, low only at zero with bit 1 cleared} 1120 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 490 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1100 510 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1100 530 0 0 {name=l53 lab=zero}
C {lab_pin.sym} 1100 550 0 0 {name=l54 lab=clr1}
C {lab_pin.sym} 1300 490 0 0 {name=l55 lab=load1}
C {AND2x2_ASAP7_75t_L.sym} 1600 520 0 0 {name=U11}
T {x2 for setup at 3.75 GHz, ss} 1520 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 490 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1500 510 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1500 530 0 0 {name=l58 lab=load1}
C {lab_pin.sym} 1500 550 0 0 {name=l59 lab=dec1}
C {lab_pin.sym} 1700 490 0 0 {name=l60 lab=next1}
T {Next state, bit 2} 0 800 0 0 0.3 0.3 {}
C {AND2x2_ASAP7_75t_L.sym} 0 880 0 0 {name=U12}
T {x2, borrow out of bit 1} -80 970 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 850 0 0 {name=l61 lab=vss}
C {lab_pin.sym} -100 870 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -100 890 0 0 {name=l63 lab=cnt0_b}
C {lab_pin.sym} -100 910 0 0 {name=l64 lab=cnt1_b}
C {lab_pin.sym} 100 850 0 0 {name=l65 lab=borrow1}
C {XNOR2xp5_ASAP7_75t_L.sym} 400 880 0 0 {name=U13}
T {xp5, bit 2 of the decrement} 320 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 850 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 300 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 300 890 0 0 {name=l68 lab=cnt2_b}
C {lab_pin.sym} 300 910 0 0 {name=l69 lab=borrow1}
C {lab_pin.sym} 500 850 0 0 {name=l70 lab=dec2}
C {NAND2xp5_ASAP7_75t_L.sym} 800 880 0 0 {name=U14}
T {xp5, low only at zero with bit 2 cleared} 720 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 850 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 700 870 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 700 890 0 0 {name=l73 lab=zero}
C {lab_pin.sym} 700 910 0 0 {name=l74 lab=mod2_b}
C {lab_pin.sym} 900 850 0 0 {name=l75 lab=load2}
C {AND2x2_ASAP7_75t_L.sym} 1200 880 0 0 {name=U15}
T {x2 for setup at 3.75 GHz, ss} 1120 970 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 850 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1100 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1100 890 0 0 {name=l78 lab=load2}
C {lab_pin.sym} 1100 910 0 0 {name=l79 lab=dec2}
C {lab_pin.sym} 1300 850 0 0 {name=l80 lab=next2}
T {Terminal count and output register} 0 1160 0 0 0.3 0.3 {}
C {NAND3xp33_ASAP7_75t_L.sym} 0 1240 0 0 {name=U16}
T {xp33, count is zero} -80 1330 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 1200 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -100 1220 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -100 1240 0 0 {name=l83 lab=cnt0_b}
C {lab_pin.sym} -100 1260 0 0 {name=l84 lab=cnt1_b}
C {lab_pin.sym} -100 1280 0 0 {name=l85 lab=cnt2_b}
C {lab_pin.sym} 100 1200 0 0 {name=l86 lab=zero_b}
C {INVx1_ASAP7_75t_L.sym} 400 1240 0 0 {name=U19}
T {x1, fans out to four gates} 320 1330 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1220 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 300 1240 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 300 1260 0 0 {name=l89 lab=zero_b}
C {lab_pin.sym} 500 1220 0 0 {name=l90 lab=zero}
C {DFFASRHQNx1_ASAP7_75t_L.sym} 800 1240 0 0 {name=U17}
T {x1, retimes the terminal count, reset while disabled} 720 1330 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 700 1210 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 700 1230 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 700 1250 0 0 {name=l94 lab=zero}
C {lab_pin.sym} 700 1270 0 0 {name=l95 lab=div_en}
C {lab_pin.sym} 700 1290 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 900 1190 0 0 {name=l97 lab=fb_b}
C {INVx2_ASAP7_75t_L.sym} 1200 1240 0 0 {name=U18}
T {x2, drives the PFD and the fb_clk domain} 1120 1330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 1220 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1100 1240 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 1260 0 0 {name=l100 lab=fb_b}
C {lab_pin.sym} 1300 1220 0 0 {name=l101 lab=fb_clk}
T {Clear value, M - 1 so that the first fb_clk comes on the M-th d2 edge} 0 1760 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_L.sym} 0 1840 0 0 {name=U20}
T {x1, release path, six gate loads} -80 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 1820 0 0 {name=l140 lab=vss}
C {lab_pin.sym} -100 1840 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -100 1860 0 0 {name=l142 lab=div_en}
C {lab_pin.sym} 100 1820 0 0 {name=l143 lab=clear}
C {INVx1_ASAP7_75t_L.sym} 400 1840 0 0 {name=U21}
T {x1, static, load bit 0} 320 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 1820 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 300 1840 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 300 1860 0 0 {name=l146 lab=clr0}
C {lab_pin.sym} 500 1820 0 0 {name=l147 lab=keep0}
C {INVx1_ASAP7_75t_L.sym} 800 1840 0 0 {name=U22}
T {x1, static, load bit 1} 720 1930 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1820 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 700 1840 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 700 1860 0 0 {name=l150 lab=clr1}
C {lab_pin.sym} 900 1820 0 0 {name=l151 lab=keep1}
C {NAND2xp5_ASAP7_75t_L.sym} 0 2080 0 0 {name=U23}
T {xp5, sets bit 0 in clear} -80 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 2050 0 0 {name=l152 lab=vss}
C {lab_pin.sym} -100 2070 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -100 2090 0 0 {name=l154 lab=clear}
C {lab_pin.sym} -100 2110 0 0 {name=l155 lab=keep0}
C {lab_pin.sym} 100 2050 0 0 {name=l156 lab=set0_n}
C {NAND2xp5_ASAP7_75t_L.sym} 400 2080 0 0 {name=U24}
T {xp5, resets bit 0 in clear} 320 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 2050 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 300 2070 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 300 2090 0 0 {name=l159 lab=clear}
C {lab_pin.sym} 300 2110 0 0 {name=l160 lab=clr0}
C {lab_pin.sym} 500 2050 0 0 {name=l161 lab=rst0_n}
C {NAND2xp5_ASAP7_75t_L.sym} 800 2080 0 0 {name=U25}
T {xp5, sets bit 1 in clear} 720 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 2050 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 700 2070 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 700 2090 0 0 {name=l164 lab=clear}
C {lab_pin.sym} 700 2110 0 0 {name=l165 lab=keep1}
C {lab_pin.sym} 900 2050 0 0 {name=l166 lab=set1_n}
C {NAND2xp5_ASAP7_75t_L.sym} 1200 2080 0 0 {name=U26}
T {xp5, resets bit 1 in clear} 1120 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 2050 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1100 2070 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1100 2090 0 0 {name=l169 lab=clear}
C {lab_pin.sym} 1100 2110 0 0 {name=l170 lab=clr1}
C {lab_pin.sym} 1300 2050 0 0 {name=l171 lab=rst1_n}
C {NAND2xp5_ASAP7_75t_L.sym} 1600 2080 0 0 {name=U27}
T {xp5, sets bit 2 in clear} 1520 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 2050 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1500 2070 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1500 2090 0 0 {name=l174 lab=clear}
C {lab_pin.sym} 1500 2110 0 0 {name=l175 lab=mod2}
C {lab_pin.sym} 1700 2050 0 0 {name=l176 lab=set2_n}
C {NAND2xp5_ASAP7_75t_L.sym} 2000 2080 0 0 {name=U28}
T {xp5, resets bit 2 in clear} 1920 2170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 2050 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1900 2070 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1900 2090 0 0 {name=l179 lab=clear}
C {lab_pin.sym} 1900 2110 0 0 {name=l180 lab=mod2_b}
C {lab_pin.sym} 2100 2050 0 0 {name=l181 lab=rst2_n}
T {Wire loads} 0 1460 0 0 0.3 0.3 {}
C {cap.sym} 0 1540 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 1510 0 0 {name=l102 lab=mod2_b}
C {lab_pin.sym} 0 1570 0 0 {name=l103 lab=vss}
C {cap.sym} 100 1540 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 1510 0 0 {name=l104 lab=clr0}
C {lab_pin.sym} 100 1570 0 0 {name=l105 lab=vss}
C {cap.sym} 200 1540 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 1510 0 0 {name=l106 lab=clr1}
C {lab_pin.sym} 200 1570 0 0 {name=l107 lab=vss}
C {cap.sym} 300 1540 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 1510 0 0 {name=l108 lab=cnt0_b}
C {lab_pin.sym} 300 1570 0 0 {name=l109 lab=vss}
C {cap.sym} 400 1540 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 1510 0 0 {name=l110 lab=cnt1_b}
C {lab_pin.sym} 400 1570 0 0 {name=l111 lab=vss}
C {cap.sym} 500 1540 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 1510 0 0 {name=l112 lab=cnt2_b}
C {lab_pin.sym} 500 1570 0 0 {name=l113 lab=vss}
C {cap.sym} 600 1540 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 1510 0 0 {name=l114 lab=load0}
C {lab_pin.sym} 600 1570 0 0 {name=l115 lab=vss}
C {cap.sym} 700 1540 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 1510 0 0 {name=l116 lab=load1}
C {lab_pin.sym} 700 1570 0 0 {name=l117 lab=vss}
C {cap.sym} 800 1540 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 1510 0 0 {name=l118 lab=load2}
C {lab_pin.sym} 800 1570 0 0 {name=l119 lab=vss}
C {cap.sym} 900 1540 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 1510 0 0 {name=l120 lab=dec1}
C {lab_pin.sym} 900 1570 0 0 {name=l121 lab=vss}
C {cap.sym} 1000 1540 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 1510 0 0 {name=l122 lab=dec2}
C {lab_pin.sym} 1000 1570 0 0 {name=l123 lab=vss}
C {cap.sym} 1100 1540 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 1510 0 0 {name=l124 lab=borrow1}
C {lab_pin.sym} 1100 1570 0 0 {name=l125 lab=vss}
C {cap.sym} 1200 1540 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 1510 0 0 {name=l126 lab=next0}
C {lab_pin.sym} 1200 1570 0 0 {name=l127 lab=vss}
C {cap.sym} 1300 1540 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 1510 0 0 {name=l128 lab=next1}
C {lab_pin.sym} 1300 1570 0 0 {name=l129 lab=vss}
C {cap.sym} 1400 1540 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 1510 0 0 {name=l130 lab=next2}
C {lab_pin.sym} 1400 1570 0 0 {name=l131 lab=vss}
C {cap.sym} 1500 1540 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 1510 0 0 {name=l132 lab=zero_b}
C {lab_pin.sym} 1500 1570 0 0 {name=l133 lab=vss}
C {cap.sym} 1600 1540 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 1600 1510 0 0 {name=l134 lab=zero}
C {lab_pin.sym} 1600 1570 0 0 {name=l135 lab=vss}
C {cap.sym} 1700 1540 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 1700 1510 0 0 {name=l136 lab=fb_b}
C {lab_pin.sym} 1700 1570 0 0 {name=l137 lab=vss}
C {cap.sym} 1800 1540 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 1800 1510 0 0 {name=l138 lab=fb_clk}
C {lab_pin.sym} 1800 1570 0 0 {name=l139 lab=vss}
C {cap.sym} 1900 1540 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 1900 1510 0 0 {name=l182 lab=clear}
C {lab_pin.sym} 1900 1570 0 0 {name=l183 lab=vss}
C {cap.sym} 2000 1540 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 2000 1510 0 0 {name=l184 lab=keep0}
C {lab_pin.sym} 2000 1570 0 0 {name=l185 lab=vss}
C {cap.sym} 2100 1540 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 2100 1510 0 0 {name=l186 lab=keep1}
C {lab_pin.sym} 2100 1570 0 0 {name=l187 lab=vss}
C {cap.sym} 2200 1540 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 2200 1510 0 0 {name=l188 lab=set0_n}
C {lab_pin.sym} 2200 1570 0 0 {name=l189 lab=vss}
C {cap.sym} 2300 1540 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 2300 1510 0 0 {name=l190 lab=rst0_n}
C {lab_pin.sym} 2300 1570 0 0 {name=l191 lab=vss}
C {cap.sym} 2400 1540 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 2400 1510 0 0 {name=l192 lab=set1_n}
C {lab_pin.sym} 2400 1570 0 0 {name=l193 lab=vss}
C {cap.sym} 2500 1540 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 2500 1510 0 0 {name=l194 lab=rst1_n}
C {lab_pin.sym} 2500 1570 0 0 {name=l195 lab=vss}
C {cap.sym} 2600 1540 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 2600 1510 0 0 {name=l196 lab=set2_n}
C {lab_pin.sym} 2600 1570 0 0 {name=l197 lab=vss}
C {cap.sym} 2700 1540 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 2700 1510 0 0 {name=l198 lab=rst2_n}
C {lab_pin.sym} 2700 1570 0 0 {name=l199 lab=vss}
