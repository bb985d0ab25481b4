* stand-in bandgap for the line, psrr and noise benches: VREF follows VDD by slope through 1 Mohm, and each core's
* nodes sit a fixed drop under VDD; the test rewrites the .param line, so every scale sits on it
.param vdd=3.3 slope=1m drop_b=0.02

.subckt bandgap VDD VSS VREF IPTAT TRIM[3] TRIM[2] TRIM[1] TRIM[0] BAL[6] BAL[5] BAL[4] BAL[3] BAL[2] BAL[1]
+ BAL[0] OFFA OFFB
BREF vin VSS V=2.5+slope*(v(VDD,VSS)-3.3)
xs vin VREF noisy
xa VDD VSS core drop=0
xb VDD VSS core drop={drop_b}
.ends bandgap

.subckt noisy IN OUT
RN IN OUT 1meg
.ends noisy

.subckt core VDD VSS drop=0
Bg1 g1 VSS V=v(VDD)-1.5-drop
Bc3 c3 VSS V=v(VDD)-0.60-drop
Bc4 c4 VSS V=v(VDD)-0.61-drop
Bvcn vcn VSS V=v(VDD)-1.3-drop
Bk k VSS V=v(VDD)-2.3-drop
Bsu2 su2 VSS V=v(VDD)-2.2-drop
Bj j VSS V=v(VDD)-0.001-drop
Rnq nq VSS 1meg
Rcl cl VSS 1meg
.ends core
