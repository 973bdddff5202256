v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="X@name @pinlist INVx1_ASAP7_75t_L"
template="name=u1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
T {VSS} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A dir=in}
T {A} -75 14 0 0 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y dir=out}
T {Y} 75 -26 0 1 0.15 0.15 {}
T {INVx1_ASAP7_75t_L} -40 -65 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
