v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2_tspc.sch - TSPC divide-by-2 with enable} -400 -420 0 0 0.4 0.4 {}
T {Ports} -400 -360 0 0 0.3 0.3 {}
C {ipin.sym} -380 -300 0 0 {name=p1 lab=vco_out}
C {ipin.sym} -380 -260 0 0 {name=p2 lab=div_en}
C {opin.sym} -380 -220 0 0 {name=p3 lab=d2}
C {iopin.sym} -380 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -380 -140 0 0 {name=p5 lab=vss}
T {Enable} 0 -340 0 0 0.3 0.3 {}
C {pfet.sym} 0 -260 0 0 {name=MPE model=pmos_lvt l=20n nfin=1}
T {static inverter, not timing critical} 60 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=div_en}
C {lab_pin.sym} 20 -290 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l4 lab=vdd}
C {nfet.sym} 300 -260 0 0 {name=MNE model=nmos_lvt l=20n nfin=1}
T {static inverter, not timing critical} 360 -290 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -290 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=div_en}
C {lab_pin.sym} 320 -230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 -260 0 0 {name=l8 lab=vss}
T {Stage 1, transparent while vco_out is low} 0 -140 0 0 0.3 0.3 {}
C {pfet.sym} 0 -60 0 0 {name=MP0 model=pmos_lvt l=20n nfin=3}
T {enable switch, wide to keep the stack fast} 60 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=s0}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 20 -90 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l12 lab=vdd}
C {pfet.sym} 300 -60 0 0 {name=MP1 model=pmos_lvt l=20n nfin=3}
T {feedback input, three-high stack} 360 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 280 -60 0 0 {name=l14 lab=q}
C {lab_pin.sym} 320 -90 0 0 {name=l15 lab=s0}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=vdd}
C {pfet.sym} 600 -60 0 0 {name=MP2 model=pmos_lvt l=20n nfin=3}
T {clock switch, three-high stack} 660 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 580 -60 0 0 {name=l18 lab=vco_out}
C {lab_pin.sym} 620 -90 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 620 -60 0 0 {name=l20 lab=vdd}
C {nfet.sym} 900 -60 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
T {feedback input pull-down} 960 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -90 0 0 {name=l21 lab=a}
C {lab_pin.sym} 880 -60 0 0 {name=l22 lab=q}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 -60 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 -60 0 0 {name=MNR model=nmos_lvt l=20n nfin=1}
T {holds a low while disabled} 1260 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -90 0 0 {name=l25 lab=a}
C {lab_pin.sym} 1180 -60 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 -60 0 0 {name=l28 lab=vss}
T {Stage 2, precharged while vco_out is low} 0 60 0 0 0.3 0.3 {}
C {pfet.sym} 0 140 0 0 {name=MP3 model=pmos_lvt l=20n nfin=2}
T {precharge within a 67 ps half period} 60 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=b}
C {lab_pin.sym} -20 140 0 0 {name=l30 lab=vco_out}
C {lab_pin.sym} 20 110 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l32 lab=vdd}
C {nfet.sym} 300 140 0 0 {name=MN2 model=nmos_lvt l=20n nfin=3}
T {evaluate stack, sized for 7.5 GHz at ss} 360 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 110 0 0 {name=l33 lab=b}
C {lab_pin.sym} 280 140 0 0 {name=l34 lab=a}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 320 140 0 0 {name=l36 lab=vss}
C {nfet.sym} 600 140 0 0 {name=MN3 model=nmos_lvt l=20n nfin=3}
T {evaluate stack, sized for 7.5 GHz at ss} 660 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 110 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 580 140 0 0 {name=l38 lab=vco_out}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 140 0 0 {name=l40 lab=vss}
C {pfet.sym} 900 140 0 0 {name=MPR model=pmos_lvt l=20n nfin=1}
T {holds b high while disabled} 960 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=b}
C {lab_pin.sym} 880 140 0 0 {name=l42 lab=div_en}
C {lab_pin.sym} 920 110 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 140 0 0 {name=l44 lab=vdd}
T {Stage 3, output stage} 0 260 0 0 0.3 0.3 {}
C {pfet.sym} 0 340 0 0 {name=MP4 model=pmos_lvt l=20n nfin=2}
T {pull-up of the toggle node} 60 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=q}
C {lab_pin.sym} -20 340 0 0 {name=l46 lab=b}
C {lab_pin.sym} 20 310 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 340 0 0 {name=l48 lab=vdd}
C {nfet.sym} 300 340 0 0 {name=MN4 model=nmos_lvt l=20n nfin=2}
T {clocked pull-down} 360 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 310 0 0 {name=l49 lab=q}
C {lab_pin.sym} 280 340 0 0 {name=l50 lab=vco_out}
C {lab_pin.sym} 320 370 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 320 340 0 0 {name=l52 lab=vss}
C {nfet.sym} 600 340 0 0 {name=MN5 model=nmos_lvt l=20n nfin=2}
T {pull-down input} 660 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 310 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 580 340 0 0 {name=l54 lab=b}
C {lab_pin.sym} 620 370 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 340 0 0 {name=l56 lab=vss}
C {nfet.sym} 900 340 0 0 {name=MNQ model=nmos_lvt l=20n nfin=1}
T {holds q low while disabled, so d2 is high} 960 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 310 0 0 {name=l57 lab=q}
C {lab_pin.sym} 880 340 0 0 {name=l58 lab=en_b}
C {lab_pin.sym} 920 370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 340 0 0 {name=l60 lab=vss}
T {Output buffer, inverting so that d2 is high in clear} 0 460 0 0 0.3 0.3 {}
C {pfet.sym} 0 540 0 0 {name=MP6 model=pmos_lvt l=20n nfin=1}
T {light load on the dynamic node q} 60 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=qb}
C {lab_pin.sym} -20 540 0 0 {name=l62 lab=q}
C {lab_pin.sym} 20 510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 540 0 0 {name=l64 lab=vdd}
C {nfet.sym} 300 540 0 0 {name=MN6 model=nmos_lvt l=20n nfin=1}
T {light load on the dynamic node q} 360 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 280 540 0 0 {name=l66 lab=q}
C {lab_pin.sym} 320 570 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 320 540 0 0 {name=l68 lab=vss}
C {pfet.sym} 600 540 0 0 {name=MP8 model=pmos_lvt l=20n nfin=2}
T {taper between 1 and 4 fins} 660 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 {name=l97 lab=qd}
C {lab_pin.sym} 580 540 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 620 510 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 620 540 0 0 {name=l100 lab=vdd}
C {nfet.sym} 900 540 0 0 {name=MN8 model=nmos_lvt l=20n nfin=2}
T {taper between 1 and 4 fins} 960 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l101 lab=qd}
C {lab_pin.sym} 880 540 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 920 570 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 920 540 0 0 {name=l104 lab=vss}
C {pfet.sym} 1200 540 0 0 {name=MP7 model=pmos_lvt l=20n nfin=4}
T {drives four divider clock pins and a counter} 1260 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 1180 540 0 0 {name=l70 lab=qd}
C {lab_pin.sym} 1220 510 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 540 0 0 {name=l72 lab=vdd}
C {nfet.sym} 1500 540 0 0 {name=MN7 model=nmos_lvt l=20n nfin=4}
T {drives four divider clock pins and a counter} 1560 510 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l73 lab=d2}
C {lab_pin.sym} 1480 540 0 0 {name=l74 lab=qd}
C {lab_pin.sym} 1520 570 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 540 0 0 {name=l76 lab=vss}
T {Wire loads} 0 660 0 0 0.3 0.3 {}
C {cap.sym} 0 740 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 710 0 0 {name=l77 lab=en_b}
C {lab_pin.sym} 0 770 0 0 {name=l78 lab=vss}
C {cap.sym} 100 740 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 710 0 0 {name=l79 lab=s0}
C {lab_pin.sym} 100 770 0 0 {name=l80 lab=vss}
C {cap.sym} 200 740 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 710 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 200 770 0 0 {name=l82 lab=vss}
C {cap.sym} 300 740 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 710 0 0 {name=l83 lab=a}
C {lab_pin.sym} 300 770 0 0 {name=l84 lab=vss}
C {cap.sym} 400 740 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 710 0 0 {name=l85 lab=b}
C {lab_pin.sym} 400 770 0 0 {name=l86 lab=vss}
C {cap.sym} 500 740 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 710 0 0 {name=l87 lab=s2}
C {lab_pin.sym} 500 770 0 0 {name=l88 lab=vss}
C {cap.sym} 600 740 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 710 0 0 {name=l89 lab=q}
C {lab_pin.sym} 600 770 0 0 {name=l90 lab=vss}
C {cap.sym} 700 740 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 710 0 0 {name=l91 lab=s3}
C {lab_pin.sym} 700 770 0 0 {name=l92 lab=vss}
C {cap.sym} 800 740 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 710 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 800 770 0 0 {name=l94 lab=vss}
C {cap.sym} 900 740 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 710 0 0 {name=l95 lab=d2}
C {lab_pin.sym} 900 770 0 0 {name=l96 lab=vss}
C {cap.sym} 1000 740 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 710 0 0 {name=l105 lab=qd}
C {lab_pin.sym} 1000 770 0 0 {name=l106 lab=vss}
