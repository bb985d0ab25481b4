v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
note="written by benches/symbols.py"
format="@name @pinlist @cell"
template="name=X1 cell=rppd_core"}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=P dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=E dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=G dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {@name} -35 -70 0 0 0.2 0.2 {}
T {@cell} -35 55 0 0 0.2 0.2 {}
T {P} -35 -36 0 0 0.12 0.12 {}
T {E} -35 -16 0 0 0.12 0.12 {}
T {G} -35 4 0 0 0.12 0.12 {}
T {VSS} -35 24 0 0 0.12 0.12 {}
