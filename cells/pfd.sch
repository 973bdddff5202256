v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch - tri-state NAND phase-frequency detector} -400 -620 0 0 0.4 0.4 {}
T {Ports} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -380 -500 0 0 {name=p1 lab=ref}
C {ipin.sym} -380 -460 0 0 {name=p2 lab=fb}
C {ipin.sym} -380 -420 0 0 {name=p3 lab=en}
C {opin.sym} -380 -380 0 0 {name=p4 lab=up}
C {opin.sym} -380 -340 0 0 {name=p5 lab=upb}
C {opin.sym} -380 -300 0 0 {name=p6 lab=dn}
C {opin.sym} -380 -260 0 0 {name=p7 lab=dnb}
C {iopin.sym} -380 -220 0 0 {name=p8 lab=vdd}
C {iopin.sym} -380 -180 0 0 {name=p9 lab=vss}
T {Input inverters} 0 -560 0 0 0.3 0.3 {}
C {INVx1_ASAP7_75t_L.sym} 0 -460 0 0 {name=UREFI}
T {inverted, so the latches act on rising edges} -80 -370 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 -480 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -460 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -100 -440 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 100 -480 0 0 {name=l4 lab=ref_b}
C {INVx1_ASAP7_75t_L.sym} 300 -460 0 0 {name=UFBI}
T {matches UREFI} 220 -370 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -480 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 -460 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 200 -440 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 400 -480 0 0 {name=l8 lab=fb_b}
T {Reference side} 0 -300 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_L.sym} 0 -200 0 0 {name=URSET}
T {input gate, locked out while asserted} -80 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 -230 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -100 -210 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -100 -190 0 0 {name=l11 lab=ref_b}
C {lab_pin.sym} -100 -170 0 0 {name=l12 lab=upb_int}
C {lab_pin.sym} 100 -230 0 0 {name=l13 lab=r_set}
C {NAND2xp5_ASAP7_75t_L.sym} 300 -200 0 0 {name=URLAT}
T {edge latch} 220 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 200 -210 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 200 -190 0 0 {name=l16 lab=r_set}
C {lab_pin.sym} 200 -170 0 0 {name=l17 lab=r_hold}
C {lab_pin.sym} 400 -230 0 0 {name=l18 lab=r_lat}
C {NAND2xp5_ASAP7_75t_L.sym} 600 -200 0 0 {name=URHOLD}
T {edge latch, cleared by reset} 520 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 -230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 500 -210 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 500 -190 0 0 {name=l21 lab=r_lat}
C {lab_pin.sym} 500 -170 0 0 {name=l22 lab=rst_dly_n}
C {lab_pin.sym} 700 -230 0 0 {name=l23 lab=r_hold}
C {NAND3xp33_ASAP7_75t_L.sym} 900 -200 0 0 {name=UROUT}
T {output gate} 820 -110 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -240 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 800 -220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 800 -200 0 0 {name=l26 lab=r_set}
C {lab_pin.sym} 800 -180 0 0 {name=l27 lab=r_lat}
C {lab_pin.sym} 800 -160 0 0 {name=l28 lab=rst_dly_n}
C {lab_pin.sym} 1000 -240 0 0 {name=l29 lab=upb_int}
T {Feedback side} 0 0 0 0 0.3 0.3 {}
C {NAND2xp5_ASAP7_75t_L.sym} 0 100 0 0 {name=UFSET}
T {input gate, locked out while asserted} -80 190 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 70 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -100 90 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -100 110 0 0 {name=l32 lab=fb_b}
C {lab_pin.sym} -100 130 0 0 {name=l33 lab=dnb_int}
C {lab_pin.sym} 100 70 0 0 {name=l34 lab=f_set}
C {NAND2xp5_ASAP7_75t_L.sym} 300 100 0 0 {name=UFLAT}
T {edge latch} 220 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 200 90 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 200 110 0 0 {name=l37 lab=f_set}
C {lab_pin.sym} 200 130 0 0 {name=l38 lab=f_hold}
C {lab_pin.sym} 400 70 0 0 {name=l39 lab=f_lat}
C {NAND2xp5_ASAP7_75t_L.sym} 600 100 0 0 {name=UFHOLD}
T {edge latch, cleared by reset} 520 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 70 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 500 90 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 500 110 0 0 {name=l42 lab=f_lat}
C {lab_pin.sym} 500 130 0 0 {name=l43 lab=rst_dly_n}
C {lab_pin.sym} 700 70 0 0 {name=l44 lab=f_hold}
C {NAND3xp33_ASAP7_75t_L.sym} 900 100 0 0 {name=UFOUT}
T {output gate} 820 190 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 60 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 800 80 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 800 100 0 0 {name=l47 lab=f_set}
C {lab_pin.sym} 800 120 0 0 {name=l48 lab=f_lat}
C {lab_pin.sym} 800 140 0 0 {name=l49 lab=rst_dly_n}
C {lab_pin.sym} 1000 60 0 0 {name=l50 lab=dnb_int}
T {Reset and delay} 0 300 0 0 0.3 0.3 {}
C {NAND4xp25_ASAP7_75t_L.sym} 0 400 0 0 {name=URST}
T {all four high: both edges seen} -80 490 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -100 370 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -100 390 0 0 {name=l53 lab=r_set}
C {lab_pin.sym} -100 410 0 0 {name=l54 lab=r_lat}
C {lab_pin.sym} -100 430 0 0 {name=l55 lab=f_set}
C {lab_pin.sym} -100 450 0 0 {name=l56 lab=f_lat}
C {lab_pin.sym} 100 350 0 0 {name=l57 lab=rst_n}
C {INVx1_ASAP7_75t_L.sym} 300 400 0 0 {name=UDLY1}
T {sets the reset overlap, about 40 ps, against a dead zone} 220 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 380 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 200 400 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 200 420 0 0 {name=l60 lab=rst_n}
C {lab_pin.sym} 400 380 0 0 {name=l61 lab=rst_dly1}
C {INVx1_ASAP7_75t_L.sym} 600 400 0 0 {name=UDLY2}
T {reset delay} 520 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 380 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 500 400 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 500 420 0 0 {name=l64 lab=rst_dly1}
C {lab_pin.sym} 700 380 0 0 {name=l65 lab=rst_dly2}
C {NAND2xp5_ASAP7_75t_L.sym} 900 400 0 0 {name=UDLY3}
T {reset delay, and clear while en is low} 820 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 370 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 800 390 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 800 410 0 0 {name=l68 lab=rst_dly2}
C {lab_pin.sym} 800 430 0 0 {name=l184 lab=en}
C {lab_pin.sym} 1000 370 0 0 {name=l69 lab=rst_dly3}
C {INVx2_ASAP7_75t_L.sym} 1200 400 0 0 {name=UDLY4}
T {x2, drives four gates and wins back the NAND's slower pull-up} 1120 490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 380 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1100 400 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 420 0 0 {name=l72 lab=rst_dly3}
C {lab_pin.sym} 1300 380 0 0 {name=l73 lab=rst_dly_n}
T {up/upb drivers} 0 560 0 0 0.3 0.3 {}
C {pfet.sym} 0 640 0 0 {name=MPUP1 model=pmos_lvt l=20n nfin=1}
T {upb path, first of two inversions} 60 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 670 0 0 {name=l74 lab=up_mid}
C {lab_pin.sym} -20 640 0 0 {name=l75 lab=upb_int}
C {lab_pin.sym} 20 610 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l77 lab=vdd}
C {nfet.sym} 0 760 0 0 {name=MNUP1 model=nmos_lvt l=20n nfin=1}
T {matches MPUP1} 60 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 730 0 0 {name=l78 lab=up_mid}
C {lab_pin.sym} -20 760 0 0 {name=l79 lab=upb_int}
C {lab_pin.sym} 20 790 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 20 760 0 0 {name=l81 lab=vss}
C {pfet.sym} 300 640 0 0 {name=MPUP2 model=pmos_lvt l=20n nfin=2}
T {drives the pump switch gate} 360 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 670 0 0 {name=l82 lab=upb}
C {lab_pin.sym} 280 640 0 0 {name=l83 lab=up_mid}
C {lab_pin.sym} 320 610 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 320 640 0 0 {name=l85 lab=vdd}
C {nfet.sym} 300 760 0 0 {name=MNUP2 model=nmos_lvt l=20n nfin=2}
T {matches MPUP2} 360 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 730 0 0 {name=l86 lab=upb}
C {lab_pin.sym} 280 760 0 0 {name=l87 lab=up_mid}
C {lab_pin.sym} 320 790 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 320 760 0 0 {name=l89 lab=vss}
C {nfet.sym} 600 640 0 0 {name=MNUPT model=nmos_lvt l=20n nfin=1}
T {pass gate, its delay stands in for MPUP1/MNUP1} 660 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 610 0 0 {name=l90 lab=up_pass}
C {lab_pin.sym} 580 640 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 620 670 0 0 {name=l92 lab=upb_int}
C {lab_pin.sym} 620 640 0 0 {name=l93 lab=vss}
C {pfet.sym} 600 760 0 0 {name=MPUPT model=pmos_lvt l=20n nfin=1}
T {matches MNUPT} 660 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 790 0 0 {name=l94 lab=upb_int}
C {lab_pin.sym} 580 760 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 730 0 0 {name=l96 lab=up_pass}
C {lab_pin.sym} 620 760 0 0 {name=l97 lab=vdd}
C {pfet.sym} 900 640 0 0 {name=MPUP3 model=pmos_lvt l=20n nfin=2}
T {matches MPUP2} 960 610 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 670 0 0 {name=l98 lab=up}
C {lab_pin.sym} 880 640 0 0 {name=l99 lab=up_pass}
C {lab_pin.sym} 920 610 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 920 640 0 0 {name=l101 lab=vdd}
C {nfet.sym} 900 760 0 0 {name=MNUP3 model=nmos_lvt l=20n nfin=2}
T {matches MNUP2} 960 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 730 0 0 {name=l102 lab=up}
C {lab_pin.sym} 880 760 0 0 {name=l103 lab=up_pass}
C {lab_pin.sym} 920 790 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 920 760 0 0 {name=l105 lab=vss}
T {dn/dnb drivers} 0 960 0 0 0.3 0.3 {}
C {pfet.sym} 0 1040 0 0 {name=MPDN1 model=pmos_lvt l=20n nfin=1}
T {dnb path, first of two inversions} 60 1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 0 {name=l106 lab=dn_mid}
C {lab_pin.sym} -20 1040 0 0 {name=l107 lab=dnb_int}
C {lab_pin.sym} 20 1010 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l109 lab=vdd}
C {nfet.sym} 0 1160 0 0 {name=MNDN1 model=nmos_lvt l=20n nfin=1}
T {matches MPDN1} 60 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1130 0 0 {name=l110 lab=dn_mid}
C {lab_pin.sym} -20 1160 0 0 {name=l111 lab=dnb_int}
C {lab_pin.sym} 20 1190 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l113 lab=vss}
C {pfet.sym} 300 1040 0 0 {name=MPDN2 model=pmos_lvt l=20n nfin=2}
T {drives the pump switch gate} 360 1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1070 0 0 {name=l114 lab=dnb}
C {lab_pin.sym} 280 1040 0 0 {name=l115 lab=dn_mid}
C {lab_pin.sym} 320 1010 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 320 1040 0 0 {name=l117 lab=vdd}
C {nfet.sym} 300 1160 0 0 {name=MNDN2 model=nmos_lvt l=20n nfin=2}
T {matches MPDN2} 360 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1130 0 0 {name=l118 lab=dnb}
C {lab_pin.sym} 280 1160 0 0 {name=l119 lab=dn_mid}
C {lab_pin.sym} 320 1190 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 320 1160 0 0 {name=l121 lab=vss}
C {nfet.sym} 600 1040 0 0 {name=MNDNT model=nmos_lvt l=20n nfin=1}
T {pass gate, its delay stands in for MPDN1/MNDN1} 660 1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1010 0 0 {name=l122 lab=dn_pass}
C {lab_pin.sym} 580 1040 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 620 1070 0 0 {name=l124 lab=dnb_int}
C {lab_pin.sym} 620 1040 0 0 {name=l125 lab=vss}
C {pfet.sym} 600 1160 0 0 {name=MPDNT model=pmos_lvt l=20n nfin=1}
T {matches MNDNT} 660 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l126 lab=dnb_int}
C {lab_pin.sym} 580 1160 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 1130 0 0 {name=l128 lab=dn_pass}
C {lab_pin.sym} 620 1160 0 0 {name=l129 lab=vdd}
C {pfet.sym} 900 1040 0 0 {name=MPDN3 model=pmos_lvt l=20n nfin=2}
T {matches MPDN2} 960 1010 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1070 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 880 1040 0 0 {name=l131 lab=dn_pass}
C {lab_pin.sym} 920 1010 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 920 1040 0 0 {name=l133 lab=vdd}
C {nfet.sym} 900 1160 0 0 {name=MNDN3 model=nmos_lvt l=20n nfin=2}
T {matches MNDN2} 960 1130 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1130 0 0 {name=l134 lab=dn}
C {lab_pin.sym} 880 1160 0 0 {name=l135 lab=dn_pass}
C {lab_pin.sym} 920 1190 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 920 1160 0 0 {name=l137 lab=vss}
T {Wire loads} 0 1400 0 0 0.3 0.3 {}
C {cap.sym} 0 1480 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 1450 0 0 {name=l138 lab=dn}
C {lab_pin.sym} 0 1510 0 0 {name=l139 lab=vss}
C {cap.sym} 100 1480 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 1450 0 0 {name=l140 lab=dn_mid}
C {lab_pin.sym} 100 1510 0 0 {name=l141 lab=vss}
C {cap.sym} 200 1480 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 1450 0 0 {name=l142 lab=dn_pass}
C {lab_pin.sym} 200 1510 0 0 {name=l143 lab=vss}
C {cap.sym} 300 1480 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 1450 0 0 {name=l144 lab=dnb}
C {lab_pin.sym} 300 1510 0 0 {name=l145 lab=vss}
C {cap.sym} 400 1480 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 1450 0 0 {name=l146 lab=dnb_int}
C {lab_pin.sym} 400 1510 0 0 {name=l147 lab=vss}
C {cap.sym} 500 1480 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 1450 0 0 {name=l148 lab=f_hold}
C {lab_pin.sym} 500 1510 0 0 {name=l149 lab=vss}
C {cap.sym} 600 1480 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 1450 0 0 {name=l150 lab=f_lat}
C {lab_pin.sym} 600 1510 0 0 {name=l151 lab=vss}
C {cap.sym} 700 1480 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 700 1450 0 0 {name=l152 lab=f_set}
C {lab_pin.sym} 700 1510 0 0 {name=l153 lab=vss}
C {cap.sym} 800 1480 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 800 1450 0 0 {name=l154 lab=fb_b}
C {lab_pin.sym} 800 1510 0 0 {name=l155 lab=vss}
C {cap.sym} 900 1480 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 900 1450 0 0 {name=l156 lab=r_hold}
C {lab_pin.sym} 900 1510 0 0 {name=l157 lab=vss}
C {cap.sym} 1000 1480 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1000 1450 0 0 {name=l158 lab=r_lat}
C {lab_pin.sym} 1000 1510 0 0 {name=l159 lab=vss}
C {cap.sym} 1100 1480 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 1100 1450 0 0 {name=l160 lab=r_set}
C {lab_pin.sym} 1100 1510 0 0 {name=l161 lab=vss}
C {cap.sym} 1200 1480 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1200 1450 0 0 {name=l162 lab=ref_b}
C {lab_pin.sym} 1200 1510 0 0 {name=l163 lab=vss}
C {cap.sym} 1300 1480 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1300 1450 0 0 {name=l164 lab=rst_dly1}
C {lab_pin.sym} 1300 1510 0 0 {name=l165 lab=vss}
C {cap.sym} 1400 1480 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 1400 1450 0 0 {name=l166 lab=rst_dly2}
C {lab_pin.sym} 1400 1510 0 0 {name=l167 lab=vss}
C {cap.sym} 1500 1480 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 1450 0 0 {name=l168 lab=rst_dly3}
C {lab_pin.sym} 1500 1510 0 0 {name=l169 lab=vss}
C {cap.sym} 1600 1480 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 1600 1450 0 0 {name=l170 lab=rst_dly_n}
C {lab_pin.sym} 1600 1510 0 0 {name=l171 lab=vss}
C {cap.sym} 1700 1480 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 1700 1450 0 0 {name=l172 lab=rst_n}
C {lab_pin.sym} 1700 1510 0 0 {name=l173 lab=vss}
C {cap.sym} 1800 1480 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 1800 1450 0 0 {name=l174 lab=up}
C {lab_pin.sym} 1800 1510 0 0 {name=l175 lab=vss}
C {cap.sym} 1900 1480 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 1900 1450 0 0 {name=l176 lab=up_mid}
C {lab_pin.sym} 1900 1510 0 0 {name=l177 lab=vss}
C {cap.sym} 2000 1480 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 2000 1450 0 0 {name=l178 lab=up_pass}
C {lab_pin.sym} 2000 1510 0 0 {name=l179 lab=vss}
C {cap.sym} 2100 1480 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 2100 1450 0 0 {name=l180 lab=upb}
C {lab_pin.sym} 2100 1510 0 0 {name=l181 lab=vss}
C {cap.sym} 2200 1480 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 2200 1450 0 0 {name=l182 lab=upb_int}
C {lab_pin.sym} 2200 1510 0 0 {name=l183 lab=vss}
