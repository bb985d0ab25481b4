v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=npn_array_nx1"}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=C1 dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=B1 dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=E1 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=C5 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=B5 dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=E5 dir=inout}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
T {@name} -35 -100 0 0 0.2 0.2 {}
T {@cell} -35 85 0 0 0.2 0.2 {}
T {C1} -35 -66 0 0 0.12 0.12 {}
T {B1} -35 -46 0 0 0.12 0.12 {}
T {E1} -35 -26 0 0 0.12 0.12 {}
T {C5} -35 -6 0 0 0.12 0.12 {}
T {B5} -35 14 0 0 0.12 0.12 {}
T {E5} -35 34 0 0 0.12 0.12 {}
T {VSS} -35 54 0 0 0.12 0.12 {}
