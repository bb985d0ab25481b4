v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
note="written by benches/symbols.py"
format="@name @pinlist @cell"
template="name=X1 cell=rppd_odd"}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=RA_A dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RA_B dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=RB_A dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=RB_B dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {@name} -35 -80 0 0 0.2 0.2 {}
T {@cell} -35 65 0 0 0.2 0.2 {}
T {RA_A} -35 -46 0 0 0.12 0.12 {}
T {RA_B} -35 -26 0 0 0.12 0.12 {}
T {RB_A} -35 -6 0 0 0.12 0.12 {}
T {RB_B} -35 14 0 0 0.12 0.12 {}
T {VSS} -35 34 0 0 0.12 0.12 {}
