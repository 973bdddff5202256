v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {band_dac.sch - 4-bit NMOS band DAC, I_band = I_u (2 + code)} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=band0}
C {ipin.sym} -380 -360 0 0 {name=p2 lab=band1}
C {ipin.sym} -380 -320 0 0 {name=p3 lab=band2}
C {ipin.sym} -380 -280 0 0 {name=p4 lab=band3}
C {ipin.sym} -380 -240 0 0 {name=p5 lab=nbias}
C {opin.sym} -380 -200 0 0 {name=p6 lab=iband}
C {iopin.sym} -380 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -120 0 0 {name=p8 lab=vss}
T {Switches} 0 -460 0 0 0.3 0.3 {}
C {nfet.sym} 0 -300 0 0 {name=MSF model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=iband}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=df}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {fixed 2 units, switch always on to match the bits} 60 -345 0 0 0.15 0.15 {}
C {nfet.sym} 300 -300 0 0 {name=MS0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=iband}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vss}
T {min length, drop small against the mirror} 360 -345 0 0 0.15 0.15 {}
C {nfet.sym} 600 -300 0 0 {name=MS1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 -330 0 0 {name=l9 lab=iband}
C {lab_pin.sym} 580 -300 0 0 {name=l10 lab=band1}
C {lab_pin.sym} 620 -270 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 620 -300 0 0 {name=l12 lab=vss}
T {scaled with its leg} 660 -345 0 0 0.15 0.15 {}
C {nfet.sym} 900 -300 0 0 {name=MS2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 -330 0 0 {name=l13 lab=iband}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=band2}
C {lab_pin.sym} 920 -270 0 0 {name=l15 lab=d2}
C {lab_pin.sym} 920 -300 0 0 {name=l16 lab=vss}
T {scaled with its leg} 960 -345 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -300 0 0 {name=MS3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 -330 0 0 {name=l17 lab=iband}
C {lab_pin.sym} 1180 -300 0 0 {name=l18 lab=band3}
C {lab_pin.sym} 1220 -270 0 0 {name=l19 lab=d3}
C {lab_pin.sym} 1220 -300 0 0 {name=l20 lab=vss}
T {scaled with its leg} 1260 -345 0 0 0.15 0.15 {}
T {Unit mirrors} 0 -160 0 0 0.3 0.3 {}
C {nfet.sym} 0 -60 0 0 {name=MUF model=nmos_lvt l=200n nfin=4}
C {lab_pin.sym} 20 -90 0 0 {name=l21 lab=df}
C {lab_pin.sym} -20 -60 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=l24 lab=vss}
T {2 I_u, bias_tc unit geometry} 60 -105 0 0 0.15 0.15 {}
C {nfet.sym} 300 -60 0 0 {name=MU0 model=nmos_lvt l=200n nfin=2}
C {lab_pin.sym} 320 -90 0 0 {name=l25 lab=d0}
C {lab_pin.sym} 280 -60 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 -60 0 0 {name=l28 lab=vss}
T {1 I_u} 360 -105 0 0 0.15 0.15 {}
C {nfet.sym} 600 -60 0 0 {name=MU1 model=nmos_lvt l=200n nfin=4}
C {lab_pin.sym} 620 -90 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 580 -60 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 620 -30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -60 0 0 {name=l32 lab=vss}
T {2 I_u} 660 -105 0 0 0.15 0.15 {}
C {nfet.sym} 900 -60 0 0 {name=MU2 model=nmos_lvt l=200n nfin=8}
C {lab_pin.sym} 920 -90 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 880 -60 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 920 -30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 -60 0 0 {name=l36 lab=vss}
T {4 I_u} 960 -105 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -60 0 0 {name=MU3 model=nmos_lvt l=200n nfin=16}
C {lab_pin.sym} 1220 -90 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 1180 -60 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -60 0 0 {name=l40 lab=vss}
T {8 I_u} 1260 -105 0 0 0.15 0.15 {}
T {Wire loads} 0 120 0 0 0.3 0.3 {}
C {cap.sym} 0 200 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=df}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=vss}
C {cap.sym} 100 200 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 170 0 0 {name=l43 lab=d0}
C {lab_pin.sym} 100 230 0 0 {name=l44 lab=vss}
C {cap.sym} 200 200 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 170 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 200 230 0 0 {name=l46 lab=vss}
C {cap.sym} 300 200 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 170 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 300 230 0 0 {name=l48 lab=vss}
C {cap.sym} 400 200 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 170 0 0 {name=l49 lab=d3}
C {lab_pin.sym} 400 230 0 0 {name=l50 lab=vss}
C {cap.sym} 500 200 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 170 0 0 {name=l51 lab=iband}
C {lab_pin.sym} 500 230 0 0 {name=l52 lab=vss}
