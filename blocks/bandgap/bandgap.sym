v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
note="written by blocks/bandgap/block.py from analysis/tables/design.csv and trim_segments.csv"
format="@name @pinlist @symname"
template="name=x1"}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -50 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
T {VDD} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {VSS} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VREF dir=inout}
T {VREF} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IPTAT dir=inout}
T {IPTAT} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM[3:0] dir=inout}
T {TRIM[3:0]} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BAL[6:0] dir=inout}
T {BAL[6:0]} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OFFA dir=inout}
T {OFFA} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=OFFB dir=inout}
T {OFFB} -55 114 0 0 0.15 0.15 {}
T {@symname} -55 155 0 0 0.2 0.2 {}
T {@name} -55 -70 0 0 0.2 0.2 {}
