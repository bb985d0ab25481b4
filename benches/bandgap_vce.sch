v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by benches/bandgap_benches.py"}
V {}
S {}
E {}
C {bandgap.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 40 0 0 {name=l4 sig_type=std_logic lab=ipt}
C {lab_pin.sym} -80 60 0 0 {name=l5 sig_type=std_logic lab=tr3,tr2,tr1,tr0}
C {lab_pin.sym} -80 80 0 0 {name=l6 sig_type=std_logic lab=bl6,bl5,bl4,bl3,bl2,bl1,bl0}
C {lab_pin.sym} -80 100 0 0 {name=l7 sig_type=std_logic lab=offa}
C {lab_pin.sym} -80 120 0 0 {name=l8 sig_type=std_logic lab=offb}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* VCE of every npn13G2 of both cores and bias cells, at the first and the last code
Vdd vdd 0 \{vdd\}
Vipt ipt 0 1
Cl vref 0 5p
.func ramp(c) \{max(0, min(1, 2*(c-floor(c))-0.5))\}
* trim code on TRIM[3:0], each bit at the supply node or VSS at a whole code, so that the bits ramp with the supply;
* between codes n and n + 1 the bits move together over the middle half, so that a dc sweep of the code steps through
* small changes only
Vcode code 0 0
Bt0 tr0 0 V=v(vdd)*((1-ramp(v(code)))*(floor(v(code))-2*floor(floor(v(code))/2))+ramp(v(code))*(floor(v(code))+1-2*floor((floor(v(code))+1)/2)))
Bt1 tr1 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+ramp(v(code))*(floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4)))
Bt2 tr2 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+ramp(v(code))*(floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8)))
Bt3 tr3 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+ramp(v(code))*(floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16)))
* balance code on BAL[6:0] at the supply node or VSS
Vbal bal 0 64
Bb0 bl0 0 V=v(vdd)*(floor((v(bal)+0.25)/1)-2*floor((v(bal)+0.25)/2))
Bb1 bl1 0 V=v(vdd)*(floor((v(bal)+0.25)/2)-2*floor((v(bal)+0.25)/4))
Bb2 bl2 0 V=v(vdd)*(floor((v(bal)+0.25)/4)-2*floor((v(bal)+0.25)/8))
Bb3 bl3 0 V=v(vdd)*(floor((v(bal)+0.25)/8)-2*floor((v(bal)+0.25)/16))
Bb4 bl4 0 V=v(vdd)*(floor((v(bal)+0.25)/16)-2*floor((v(bal)+0.25)/32))
Bb5 bl5 0 V=v(vdd)*(floor((v(bal)+0.25)/32)-2*floor((v(bal)+0.25)/64))
Bb6 bl6 0 V=v(vdd)*(floor((v(bal)+0.25)/64)-2*floor((v(bal)+0.25)/128))
* test inputs, low in use
Vsa sa 0 0
Vsb sb 0 0
Boffa offa 0 V=v(vdd)*v(sa)
Boffb offb 0 V=v(vdd)*v(sb)
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.control
set num_threads=1
dc vcode 0 15 15
let vce_an3 = vecmax(v(x1.xa.c3) - v(x1.xa.e3))
let vce_an2 = vecmax(v(x1.xa.e3) - v(x1.xa.e))
let vce_an4 = vecmax(v(x1.xa.c4) - v(x1.xa.e4))
let vce_an1 = vecmax(v(x1.xa.e4) - v(x1.xa.e1))
let vce_al3 = vecmax(v(x1.xa.c3) - v(x1.v2bg_a))
let vce_ab1 = vecmax(v(x1.xa.nb1))
let vce_ab5 = vecmax(v(x1.xa.nc5) - v(x1.xa.eb5))
let vce_bn3 = vecmax(v(x1.xb.c3) - v(x1.xb.e3))
let vce_bn2 = vecmax(v(x1.xb.e3) - v(x1.xb.e))
let vce_bn4 = vecmax(v(x1.xb.c4) - v(x1.xb.e4))
let vce_bn1 = vecmax(v(x1.xb.e4) - v(x1.xb.e1))
let vce_bl3 = vecmax(v(x1.xb.c3) - v(x1.v2bg_b))
let vce_bb1 = vecmax(v(x1.xb.nb1))
let vce_bb5 = vecmax(v(x1.xb.nc5) - v(x1.xb.eb5))
let vce_max_v = vce_an3
let vce_max_v = (vce_max_v + vce_an2 + abs(vce_max_v - vce_an2)) / 2
let vce_max_v = (vce_max_v + vce_an4 + abs(vce_max_v - vce_an4)) / 2
let vce_max_v = (vce_max_v + vce_an1 + abs(vce_max_v - vce_an1)) / 2
let vce_max_v = (vce_max_v + vce_al3 + abs(vce_max_v - vce_al3)) / 2
let vce_max_v = (vce_max_v + vce_ab1 + abs(vce_max_v - vce_ab1)) / 2
let vce_max_v = (vce_max_v + vce_ab5 + abs(vce_max_v - vce_ab5)) / 2
let vce_max_v = (vce_max_v + vce_bn3 + abs(vce_max_v - vce_bn3)) / 2
let vce_max_v = (vce_max_v + vce_bn2 + abs(vce_max_v - vce_bn2)) / 2
let vce_max_v = (vce_max_v + vce_bn4 + abs(vce_max_v - vce_bn4)) / 2
let vce_max_v = (vce_max_v + vce_bn1 + abs(vce_max_v - vce_bn1)) / 2
let vce_max_v = (vce_max_v + vce_bl3 + abs(vce_max_v - vce_bl3)) / 2
let vce_max_v = (vce_max_v + vce_bb1 + abs(vce_max_v - vce_bb1)) / 2
let vce_max_v = (vce_max_v + vce_bb5 + abs(vce_max_v - vce_bb5)) / 2
print vce_an3 vce_an2 vce_an4 vce_an1 vce_al3 vce_ab1 vce_ab5 vce_bn3 vce_bn2 vce_bn4 vce_bn1 vce_bl3 vce_bb1 vce_bb5
print vce_max_v
.endc"}
