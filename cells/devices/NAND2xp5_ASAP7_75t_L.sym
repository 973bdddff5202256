v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="X@name @pinlist NAND2xp5_ASAP7_75t_L"
template="name=u1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {VSS} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
T {VDD} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=A dir=in}
T {A} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=B dir=in}
T {B} -75 24 0 0 0.15 0.15 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
T {Y} 75 -36 0 1 0.15 0.15 {}
T {NAND2xp5_ASAP7_75t_L} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
