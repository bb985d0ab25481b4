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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* 16 codes at 27 C, the code nearest 2.500 V, then -40 to 100 C with it; VREF into 5 pF, IPTAT into 1 V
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
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.csparam mc_limit=\{tc_mc_limit\}
.control
set num_threads=1
dc vcode 0 15 0.0625
let vref_code = v(vref)
let trim_code = 0
let index = 1
while index < 16
  if abs(vref_code[16 * index] - 2.5) < abs(vref_code[16 * trim_code] - 2.5)
    let trim_code = index
  end
  let index = index + 1
end
let vref_first_v = vref_code[0]
let vref_last_v = vref_code[240]
print vref_first_v vref_last_v trim_code
alter vcode dc = $&trim_code
op
let vref_27_v = v(vref)
print vref_27_v
set vref_27 = $&vref_27_v
dc temp -40 100 5
meas dc vref_high max v(vref)
meas dc vref_low min v(vref)
meas dc vref_cold find v(vref) at=-40
meas dc vref_hot find v(vref) at=100
let tc_ppm = 1e6 * (vref_high - vref_low) / ($vref_27 * 140)
let tc_within_mc_limit = tc_ppm le mc_limit
print tc_ppm tc_within_mc_limit
.endc"}
