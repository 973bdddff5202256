v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="X@name @pinlist NAND3xp33_ASAP7_75t_L"
template="name=u1"
spice_primitive=true}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
T {VSS} -75 -46 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -75 -26 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=in}
T {B} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=C dir=in}
T {C} -75 34 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Y dir=out}
T {Y} 75 -46 0 1 0.15 0.15 {}
T {NAND3xp33_ASAP7_75t_L} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
