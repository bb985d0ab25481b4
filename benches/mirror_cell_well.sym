v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
note="written by benches/symbols.py"
format="@name @pinlist @cell"
template="name=X1 cell=mirror_p_w2p5_l20_ng2_2to2_well"}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IN dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=OUT dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=S dir=inout}
B 5 -62.5 27.5 -57.5 32.5 {name=WELL dir=inout}
T {@name} -35 -70 0 0 0.2 0.2 {}
T {@cell} -35 55 0 0 0.2 0.2 {}
T {IN} -35 -36 0 0 0.12 0.12 {}
T {OUT} -35 -16 0 0 0.12 0.12 {}
T {S} -35 4 0 0 0.12 0.12 {}
T {WELL} -35 24 0 0 0.12 0.12 {}
