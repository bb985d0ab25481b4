v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
note="written by benches/symbols.py"
format="@name @pinlist @cell"
template="name=X1 cell=rppd_unit_w0p5_l86"}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PLUS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=MINUS dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {@name} -35 -60 0 0 0.2 0.2 {}
T {@cell} -35 45 0 0 0.2 0.2 {}
T {PLUS} -35 -26 0 0 0.12 0.12 {}
T {MINUS} -35 -6 0 0 0.12 0.12 {}
T {VSS} -35 14 0 0 0.12 0.12 {}
