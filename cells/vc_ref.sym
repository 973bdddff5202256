v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -130 80 130 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=pre_en dir=in}
T {pre_en} -75 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=preset5 dir=in}
T {preset5} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=preset4 dir=in}
T {preset4} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=preset3 dir=in}
T {preset3} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=preset2 dir=in}
T {preset2} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=preset1 dir=in}
T {preset1} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=preset0 dir=in}
T {preset0} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=cp_en dir=in}
T {cp_en} -75 24 0 0 0.15 0.15 {}
L 4 100 -110 80 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=vctrl dir=out}
T {vctrl} 75 -116 0 1 0.15 0.15 {}
L 4 100 -90 80 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=c1top dir=out}
T {c1top} 75 -96 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=nbias dir=in}
T {nbias} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pbias dir=in}
T {pbias} -75 64 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdd dir=inout}
T {vdd} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
T {vss} -75 104 0 0 0.15 0.15 {}
T {@symname} -40 -155 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.2 0.2 {}
