v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="X@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=u1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
T {VDD} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLK dir=in}
T {CLK} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=D dir=in}
T {D} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=RESETN dir=in}
T {RESETN} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=SETN dir=in}
T {SETN} -75 44 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=QN dir=out}
T {QN} 75 -56 0 1 0.15 0.15 {}
T {DFFASRHQNx1_ASAP7_75t_L} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
