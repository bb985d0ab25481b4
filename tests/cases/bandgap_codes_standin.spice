* stand-in bandgap for the code choice of the tc bench: VREF is core A's with OFFB high, core B's with OFFA high and
* the larger of the two otherwise; core A falls a_step a trim code, core B b_step a balance code from b0 above core A
* at code 64, and b_extra more past code b_at; at bad_code core B reads 5 V and at nan_code it has no solution. The
* test rewrites the .param line, so every case sits on it
.param vdd=3.3 tc_mc_limit=25 a0=0.046 a_step=0.008 b0=0 b_step=1.5m b_extra=0 b_at=200 bad_code=-10 nan_code=-10

.subckt bandgap VDD VSS VREF IPTAT T3 T2 T1 T0 B6 B5 B4 B3 B2 B1 B0 OA OB
Btc tcode VSS V=(8*v(T3)+4*v(T2)+2*v(T1)+v(T0))/v(VDD)
Bbc bcode VSS V=(64*v(B6)+32*v(B5)+16*v(B4)+8*v(B3)+4*v(B2)+2*v(B1)+v(B0))/v(VDD)
Bva va VSS V=2.5+{a0}-{a_step}*v(tcode)
Bvb vb VSS V=v(va)+{b0}-{b_step}*(v(bcode)-64)-((v(bcode) > {b_at}+0.5) ? {b_extra} : 0)
Bvr vr VSS V=(abs(v(bcode)-{bad_code}) < 0.5) ? 5 : ((abs(v(bcode)-{nan_code}) < 0.5) ? ln(-1) : v(vb))
Bref VREF VSS V=(v(OB) > v(VDD)/2) ? v(va) : ((v(OA) > v(VDD)/2) ? v(vr) : max(v(va), v(vb)))
xa VSS core
xb VSS core
.ends bandgap

* nodes that the bench's nodeset names
.subckt core VSS
Rj j VSS 1meg
Rnq nq VSS 1meg
Rcl cl VSS 1meg
.ends core
