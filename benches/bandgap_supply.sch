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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* supply current with IPTAT into 1 V, VREF into 5 pF, middle code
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
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.control
set num_threads=1
save all @n.x1.xa.xmpb1.nsg13_hv_pmos[ids] @n.x1.xa.xmpb2.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_1.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_2.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_3.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_4.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_5.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_6.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_7.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_8.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_9.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_10.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_11.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_12.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_1.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_2.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_3.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_4.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_5.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_6.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_7.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_8.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_9.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_10.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_11.nsg13_hv_pmos[ids] @n.x1.xa.xmps4_12.nsg13_hv_pmos[ids] @n.x1.xa.xmpd_1.nsg13_hv_pmos[ids] @n.x1.xa.xmpd_2.nsg13_hv_pmos[ids] @n.x1.xa.xmpd_3.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_1.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_2.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_3.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_4.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_5.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_6.nsg13_hv_pmos[ids] @n.x1.xa.xmpv_1.nsg13_hv_pmos[ids] @n.x1.xa.xmpv_2.nsg13_hv_pmos[ids] @n.x1.xa.xmpv_3.nsg13_hv_pmos[ids] @n.x1.xa.xmpk.nsg13_hv_pmos[ids] @n.x1.xa.xmpbl.nsg13_hv_pmos[ids] @n.x1.xa.xmpsu1.nsg13_hv_pmos[ids] @n.x1.xa.xmpsu2.nsg13_hv_pmos[ids] @n.x1.xa.xmpj.nsg13_hv_pmos[ids] @n.x1.xa.xmpjx_1.nsg13_hv_pmos[ids] @n.x1.xa.xmpjx_2.nsg13_hv_pmos[ids] @n.x1.xa.xmpjy.nsg13_hv_pmos[ids] @n.x1.xa.xmpi.nsg13_hv_pmos[ids] @n.x1.xb.xmpb1.nsg13_hv_pmos[ids] @n.x1.xb.xmpb2.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_1.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_2.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_3.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_4.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_5.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_6.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_7.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_8.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_9.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_10.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_11.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_12.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_1.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_2.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_3.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_4.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_5.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_6.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_7.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_8.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_9.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_10.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_11.nsg13_hv_pmos[ids] @n.x1.xb.xmps4_12.nsg13_hv_pmos[ids] @n.x1.xb.xmpd_1.nsg13_hv_pmos[ids] @n.x1.xb.xmpd_2.nsg13_hv_pmos[ids] @n.x1.xb.xmpd_3.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_1.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_2.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_3.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_4.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_5.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_6.nsg13_hv_pmos[ids] @n.x1.xb.xmpv_1.nsg13_hv_pmos[ids] @n.x1.xb.xmpv_2.nsg13_hv_pmos[ids] @n.x1.xb.xmpv_3.nsg13_hv_pmos[ids] @n.x1.xb.xmpk.nsg13_hv_pmos[ids] @n.x1.xb.xmpbl.nsg13_hv_pmos[ids] @n.x1.xb.xmpsu1.nsg13_hv_pmos[ids] @n.x1.xb.xmpsu2.nsg13_hv_pmos[ids] @n.x1.xb.xmpj.nsg13_hv_pmos[ids] @n.x1.xb.xmpjx_1.nsg13_hv_pmos[ids] @n.x1.xb.xmpjx_2.nsg13_hv_pmos[ids] @n.x1.xb.xmpjy.nsg13_hv_pmos[ids]
op
let idd_ua = -1e6 * i(vdd)
let bias_a_ua = 1e6 * abs(@n.x1.xa.xmpb1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpb2.nsg13_hv_pmos[ids])
let sources_a_ua = 1e6 * abs(@n.x1.xa.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_12.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_6.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_7.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_8.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_9.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_10.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_11.nsg13_hv_pmos[ids] + @n.x1.xa.xmps4_12.nsg13_hv_pmos[ids])
let diode_a_ua = 1e6 * abs(@n.x1.xa.xmpd_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpd_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpd_3.nsg13_hv_pmos[ids])
let output_a_ua = 1e6 * abs(@n.x1.xa.xmpo_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_6.nsg13_hv_pmos[ids])
let cascode_a_ua = 1e6 * abs(@n.x1.xa.xmpv_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpv_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpv_3.nsg13_hv_pmos[ids])
let keepers_a_ua = 1e6 * abs(@n.x1.xa.xmpk.nsg13_hv_pmos[ids] + @n.x1.xa.xmpbl.nsg13_hv_pmos[ids])
let startup_a_ua = 1e6 * abs(@n.x1.xa.xmpsu1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpsu2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpj.nsg13_hv_pmos[ids] + @n.x1.xa.xmpjx_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpjx_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpjy.nsg13_hv_pmos[ids])
let iptat_a_ua = 1e6 * abs(@n.x1.xa.xmpi.nsg13_hv_pmos[ids])
let bias_b_ua = 1e6 * abs(@n.x1.xb.xmpb1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpb2.nsg13_hv_pmos[ids])
let sources_b_ua = 1e6 * abs(@n.x1.xb.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_12.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_6.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_7.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_8.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_9.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_10.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_11.nsg13_hv_pmos[ids] + @n.x1.xb.xmps4_12.nsg13_hv_pmos[ids])
let diode_b_ua = 1e6 * abs(@n.x1.xb.xmpd_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpd_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpd_3.nsg13_hv_pmos[ids])
let output_b_ua = 1e6 * abs(@n.x1.xb.xmpo_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_6.nsg13_hv_pmos[ids])
let cascode_b_ua = 1e6 * abs(@n.x1.xb.xmpv_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpv_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpv_3.nsg13_hv_pmos[ids])
let keepers_b_ua = 1e6 * abs(@n.x1.xb.xmpk.nsg13_hv_pmos[ids] + @n.x1.xb.xmpbl.nsg13_hv_pmos[ids])
let startup_b_ua = 1e6 * abs(@n.x1.xb.xmpsu1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpsu2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpj.nsg13_hv_pmos[ids] + @n.x1.xb.xmpjx_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpjx_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpjy.nsg13_hv_pmos[ids])
let branches_ua = bias_a_ua + sources_a_ua + diode_a_ua + output_a_ua + cascode_a_ua + keepers_a_ua + startup_a_ua + iptat_a_ua + bias_b_ua + sources_b_ua + diode_b_ua + output_b_ua + cascode_b_ua + keepers_b_ua + startup_b_ua
print idd_ua branches_ua
print bias_a_ua sources_a_ua diode_a_ua output_a_ua cascode_a_ua keepers_a_ua startup_a_ua iptat_a_ua bias_b_ua sources_b_ua diode_b_ua output_b_ua cascode_b_ua keepers_b_ua startup_b_ua
.endc"}
