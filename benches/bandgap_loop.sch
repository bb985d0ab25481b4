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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* both cores on one VREF, loops broken by the runner at each core's common-source gate; VREF into 5 pF, which
* the runner switches to 0, IPTAT into 1 V, code 7
Vdd vdd 0 \{vdd\}
Vipt ipt 0 1
Cl vref 0 5p
.func ramp(c) \{max(0, min(1, 2*(c-floor(c))-0.5))\}
* trim code on TRIM[3:0], each bit at the supply node or VSS at a whole code, so that the bits ramp with the supply;
* between codes n and n + 1 the bits move together over the middle half, so that a dc sweep of the code steps through
* small changes only
Vcode code 0 7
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
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0"}
