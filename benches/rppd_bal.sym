v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
note="written by benches/symbols.py"
format="@name @pinlist @cell"
template="name=X1 cell=rppd_bal"}
L 4 -40 -110 40 -110 {}
L 4 40 -110 40 110 {}
L 4 40 110 -40 110 {}
L 4 -40 110 -40 -110 {}
L 4 -60 -90 -40 -90 {}
L 4 -60 -70 -40 -70 {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 -60 70 -40 70 {}
L 4 -60 90 -40 90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=N0 dir=inout}
B 5 -62.5 -72.5 -57.5 -67.5 {name=N1 dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=N2 dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=N3 dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=N4 dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=N5 dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=N6 dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=N7 dir=inout}
B 5 -62.5 67.5 -57.5 72.5 {name=TOP dir=inout}
B 5 -62.5 87.5 -57.5 92.5 {name=VSS dir=inout}
T {@name} -35 -130 0 0 0.2 0.2 {}
T {@cell} -35 115 0 0 0.2 0.2 {}
T {N0} -35 -96 0 0 0.12 0.12 {}
T {N1} -35 -76 0 0 0.12 0.12 {}
T {N2} -35 -56 0 0 0.12 0.12 {}
T {N3} -35 -36 0 0 0.12 0.12 {}
T {N4} -35 -16 0 0 0.12 0.12 {}
T {N5} -35 4 0 0 0.12 0.12 {}
T {N6} -35 24 0 0 0.12 0.12 {}
T {N7} -35 44 0 0 0.12 0.12 {}
T {TOP} -35 64 0 0 0.12 0.12 {}
T {VSS} -35 84 0 0 0.12 0.12 {}
