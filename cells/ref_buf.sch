v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf.sch - reference receiver with hysteresis} -400 -520 0 0 0.4 0.4 {}
T {Ports} -400 -460 0 0 0.3 0.3 {}
C {ipin.sym} -380 -400 0 0 {name=p1 lab=ref_in}
C {opin.sym} -380 -360 0 0 {name=p2 lab=ref_clk}
C {iopin.sym} -380 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -380 -280 0 0 {name=p4 lab=vss}
T {Schmitt receiver} 0 -460 0 0 0.3 0.3 {}
C {pfet.sym} 0 -360 0 0 {name=MP1 model=pmos_lvt l=20n nfin=2}
T {stack sets the mid-rail trip point} 60 -390 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=ptop}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 -390 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -360 0 0 {name=l4 lab=vdd}
C {pfet.sym} 0 -240 0 0 {name=MP2 model=pmos_lvt l=20n nfin=2}
T {matches MP1} 60 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -210 0 0 {name=l5 lab=trig_b}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=ptop}
C {lab_pin.sym} 20 -240 0 0 {name=l8 lab=vdd}
C {nfet.sym} 0 -120 0 0 {name=MN2 model=nmos_lvt l=20n nfin=2}
T {matches MN1} 60 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=trig_b}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=ref_in}
C {lab_pin.sym} 20 -90 0 0 {name=l11 lab=nbot}
C {lab_pin.sym} 20 -120 0 0 {name=l12 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MN1 model=nmos_lvt l=20n nfin=2}
T {stack sets the mid-rail trip point} 60 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=nbot}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=ref_in}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 300 -300 0 0 {name=MP3 model=pmos_lvt l=20n nfin=1}
T {feedback, ratio to MP1 sets the falling threshold} 360 -330 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -270 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=trig_b}
C {lab_pin.sym} 320 -330 0 0 {name=l19 lab=ptop}
C {lab_pin.sym} 320 -300 0 0 {name=l20 lab=vdd}
C {nfet.sym} 300 -60 0 0 {name=MN3 model=nmos_lvt l=20n nfin=1}
T {feedback, ratio to MN1 sets the rising threshold} 360 -90 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -90 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l22 lab=trig_b}
C {lab_pin.sym} 320 -30 0 0 {name=l23 lab=nbot}
C {lab_pin.sym} 320 -60 0 0 {name=l24 lab=vss}
T {Output buffer} 0 120 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=MP4 model=pmos_lvt l=20n nfin=2}
T {light load on the Schmitt node} 60 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=buf1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=trig_b}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 0 320 0 0 {name=MN4 model=nmos_lvt l=20n nfin=2}
T {matches MP4} 60 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=buf1}
C {lab_pin.sym} -20 320 0 0 {name=l30 lab=trig_b}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=vss}
C {pfet.sym} 300 200 0 0 {name=MP5 model=pmos_lvt l=20n nfin=3}
T {taper x1.5} 360 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 230 0 0 {name=l33 lab=buf2}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=buf1}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l36 lab=vdd}
C {nfet.sym} 300 320 0 0 {name=MN5 model=nmos_lvt l=20n nfin=3}
T {matches MP5} 360 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=buf2}
C {lab_pin.sym} 280 320 0 0 {name=l38 lab=buf1}
C {lab_pin.sym} 320 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l40 lab=vss}
C {pfet.sym} 600 200 0 0 {name=MP6 model=pmos_lvt l=20n nfin=4}
T {drives the PFD and the logic clock} 660 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=ref_clk}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=buf2}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
C {nfet.sym} 600 320 0 0 {name=MN6 model=nmos_lvt l=20n nfin=4}
T {matches MP6} 660 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 290 0 0 {name=l45 lab=ref_clk}
C {lab_pin.sym} 580 320 0 0 {name=l46 lab=buf2}
C {lab_pin.sym} 620 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l48 lab=vss}
T {Wire loads} 0 420 0 0 0.3 0.3 {}
C {cap.sym} 0 500 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=ptop}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=vss}
C {cap.sym} 100 500 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 100 470 0 0 {name=l51 lab=nbot}
C {lab_pin.sym} 100 530 0 0 {name=l52 lab=vss}
C {cap.sym} 200 500 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 200 470 0 0 {name=l53 lab=trig_b}
C {lab_pin.sym} 200 530 0 0 {name=l54 lab=vss}
C {cap.sym} 300 500 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 300 470 0 0 {name=l55 lab=buf1}
C {lab_pin.sym} 300 530 0 0 {name=l56 lab=vss}
C {cap.sym} 400 500 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 400 470 0 0 {name=l57 lab=buf2}
C {lab_pin.sym} 400 530 0 0 {name=l58 lab=vss}
C {cap.sym} 500 500 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 500 470 0 0 {name=l59 lab=ref_clk}
C {lab_pin.sym} 500 530 0 0 {name=l60 lab=vss}
