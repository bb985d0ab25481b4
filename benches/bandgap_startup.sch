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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* supply ramp of 10 us from 0 V after the operating point, both cores, middle code, 5 pF on VREF
Vdd vdd 0 dc \{vdd\} pwl(0 0 10u \{vdd\})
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
save all @q.x1.xa.xqn3_1.qnpn13g2[ic] @q.x1.xa.xqn3_2.qnpn13g2[ic] @q.x1.xa.xqn3_3.qnpn13g2[ic] @q.x1.xa.xqn3_4.qnpn13g2[ic] @q.x1.xa.xqn4_1.qnpn13g2[ic] @q.x1.xa.xqn4_2.qnpn13g2[ic] @q.x1.xa.xqn4_3.qnpn13g2[ic] @q.x1.xa.xqn4_4.qnpn13g2[ic] @q.x1.xa.xqn4_5.qnpn13g2[ic] @q.x1.xa.xqn4_6.qnpn13g2[ic] @q.x1.xa.xqn4_7.qnpn13g2[ic] @q.x1.xa.xqn4_8.qnpn13g2[ic] @q.x1.xa.xqn4_9.qnpn13g2[ic] @q.x1.xa.xqn4_10.qnpn13g2[ic] @q.x1.xa.xqn4_11.qnpn13g2[ic] @q.x1.xa.xqn4_12.qnpn13g2[ic] @q.x1.xa.xqn4_13.qnpn13g2[ic] @q.x1.xa.xqn4_14.qnpn13g2[ic] @q.x1.xa.xqn4_15.qnpn13g2[ic] @q.x1.xa.xqn4_16.qnpn13g2[ic] @q.x1.xa.xqn4_17.qnpn13g2[ic] @q.x1.xa.xqn4_18.qnpn13g2[ic] @q.x1.xa.xqn4_19.qnpn13g2[ic] @q.x1.xa.xqn4_20.qnpn13g2[ic] @q.x1.xa.xqn2_1.qnpn13g2[ie] @q.x1.xa.xqn2_2.qnpn13g2[ie] @q.x1.xa.xqn2_3.qnpn13g2[ie] @q.x1.xa.xqn2_4.qnpn13g2[ie] @q.x1.xa.xqn1_1.qnpn13g2[ie] @q.x1.xa.xqn1_2.qnpn13g2[ie] @q.x1.xa.xqn1_3.qnpn13g2[ie] @q.x1.xa.xqn1_4.qnpn13g2[ie] @q.x1.xa.xqn1_5.qnpn13g2[ie] @q.x1.xa.xqn1_6.qnpn13g2[ie] @q.x1.xa.xqn1_7.qnpn13g2[ie] @q.x1.xa.xqn1_8.qnpn13g2[ie] @q.x1.xa.xqn1_9.qnpn13g2[ie] @q.x1.xa.xqn1_10.qnpn13g2[ie] @q.x1.xa.xqn1_11.qnpn13g2[ie] @q.x1.xa.xqn1_12.qnpn13g2[ie] @q.x1.xa.xqn1_13.qnpn13g2[ie] @q.x1.xa.xqn1_14.qnpn13g2[ie] @q.x1.xa.xqn1_15.qnpn13g2[ie] @q.x1.xa.xqn1_16.qnpn13g2[ie] @q.x1.xa.xqn1_17.qnpn13g2[ie] @q.x1.xa.xqn1_18.qnpn13g2[ie] @q.x1.xa.xqn1_19.qnpn13g2[ie] @q.x1.xa.xqn1_20.qnpn13g2[ie] @n.x1.xa.xmps3_1.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_2.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_3.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_4.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_5.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_6.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_7.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_8.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_9.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_10.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_11.nsg13_hv_pmos[ids] @n.x1.xa.xmps3_12.nsg13_hv_pmos[ids] @n.x1.xa.xmpb2.nsg13_hv_pmos[ids] @q.x1.xb.xqn3_1.qnpn13g2[ic] @q.x1.xb.xqn3_2.qnpn13g2[ic] @q.x1.xb.xqn3_3.qnpn13g2[ic] @q.x1.xb.xqn3_4.qnpn13g2[ic] @q.x1.xb.xqn4_1.qnpn13g2[ic] @q.x1.xb.xqn4_2.qnpn13g2[ic] @q.x1.xb.xqn4_3.qnpn13g2[ic] @q.x1.xb.xqn4_4.qnpn13g2[ic] @q.x1.xb.xqn4_5.qnpn13g2[ic] @q.x1.xb.xqn4_6.qnpn13g2[ic] @q.x1.xb.xqn4_7.qnpn13g2[ic] @q.x1.xb.xqn4_8.qnpn13g2[ic] @q.x1.xb.xqn4_9.qnpn13g2[ic] @q.x1.xb.xqn4_10.qnpn13g2[ic] @q.x1.xb.xqn4_11.qnpn13g2[ic] @q.x1.xb.xqn4_12.qnpn13g2[ic] @q.x1.xb.xqn4_13.qnpn13g2[ic] @q.x1.xb.xqn4_14.qnpn13g2[ic] @q.x1.xb.xqn4_15.qnpn13g2[ic] @q.x1.xb.xqn4_16.qnpn13g2[ic] @q.x1.xb.xqn4_17.qnpn13g2[ic] @q.x1.xb.xqn4_18.qnpn13g2[ic] @q.x1.xb.xqn4_19.qnpn13g2[ic] @q.x1.xb.xqn4_20.qnpn13g2[ic] @q.x1.xb.xqn2_1.qnpn13g2[ie] @q.x1.xb.xqn2_2.qnpn13g2[ie] @q.x1.xb.xqn2_3.qnpn13g2[ie] @q.x1.xb.xqn2_4.qnpn13g2[ie] @q.x1.xb.xqn1_1.qnpn13g2[ie] @q.x1.xb.xqn1_2.qnpn13g2[ie] @q.x1.xb.xqn1_3.qnpn13g2[ie] @q.x1.xb.xqn1_4.qnpn13g2[ie] @q.x1.xb.xqn1_5.qnpn13g2[ie] @q.x1.xb.xqn1_6.qnpn13g2[ie] @q.x1.xb.xqn1_7.qnpn13g2[ie] @q.x1.xb.xqn1_8.qnpn13g2[ie] @q.x1.xb.xqn1_9.qnpn13g2[ie] @q.x1.xb.xqn1_10.qnpn13g2[ie] @q.x1.xb.xqn1_11.qnpn13g2[ie] @q.x1.xb.xqn1_12.qnpn13g2[ie] @q.x1.xb.xqn1_13.qnpn13g2[ie] @q.x1.xb.xqn1_14.qnpn13g2[ie] @q.x1.xb.xqn1_15.qnpn13g2[ie] @q.x1.xb.xqn1_16.qnpn13g2[ie] @q.x1.xb.xqn1_17.qnpn13g2[ie] @q.x1.xb.xqn1_18.qnpn13g2[ie] @q.x1.xb.xqn1_19.qnpn13g2[ie] @q.x1.xb.xqn1_20.qnpn13g2[ie] @n.x1.xb.xmps3_1.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_2.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_3.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_4.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_5.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_6.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_7.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_8.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_9.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_10.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_11.nsg13_hv_pmos[ids] @n.x1.xb.xmps3_12.nsg13_hv_pmos[ids] @n.x1.xb.xmpb2.nsg13_hv_pmos[ids]
op
let vref_op = v(vref)
set vref_at_op = $&vref_op
let bias_op_a_na = 1e9 * abs(@n.x1.xa.xmpb2.nsg13_hv_pmos[ids])
let source_op_a_na = 1e9 * abs(@n.x1.xa.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_12.nsg13_hv_pmos[ids])
let bias_op_b_na = 1e9 * abs(@n.x1.xb.xmpb2.nsg13_hv_pmos[ids])
let source_op_b_na = 1e9 * abs(@n.x1.xb.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_12.nsg13_hv_pmos[ids])
print vref_op bias_op_a_na source_op_a_na bias_op_b_na source_op_b_na
tran 0.1u 200u uic
let vref_error = abs(v(vref) / $vref_at_op - 1)
meas tran settle when vref_error=0.01 cross=last
meas tran vref_end find v(vref) at=200u
let top1_a = @q.x1.xa.xqn3_1.qnpn13g2[ic] + @q.x1.xa.xqn3_2.qnpn13g2[ic] + @q.x1.xa.xqn3_3.qnpn13g2[ic] + @q.x1.xa.xqn3_4.qnpn13g2[ic]
let top5_a = @q.x1.xa.xqn4_1.qnpn13g2[ic] + @q.x1.xa.xqn4_2.qnpn13g2[ic] + @q.x1.xa.xqn4_3.qnpn13g2[ic] + @q.x1.xa.xqn4_4.qnpn13g2[ic] + @q.x1.xa.xqn4_5.qnpn13g2[ic] + @q.x1.xa.xqn4_6.qnpn13g2[ic] + @q.x1.xa.xqn4_7.qnpn13g2[ic] + @q.x1.xa.xqn4_8.qnpn13g2[ic] + @q.x1.xa.xqn4_9.qnpn13g2[ic] + @q.x1.xa.xqn4_10.qnpn13g2[ic] + @q.x1.xa.xqn4_11.qnpn13g2[ic] + @q.x1.xa.xqn4_12.qnpn13g2[ic] + @q.x1.xa.xqn4_13.qnpn13g2[ic] + @q.x1.xa.xqn4_14.qnpn13g2[ic] + @q.x1.xa.xqn4_15.qnpn13g2[ic] + @q.x1.xa.xqn4_16.qnpn13g2[ic] + @q.x1.xa.xqn4_17.qnpn13g2[ic] + @q.x1.xa.xqn4_18.qnpn13g2[ic] + @q.x1.xa.xqn4_19.qnpn13g2[ic] + @q.x1.xa.xqn4_20.qnpn13g2[ic]
let r3_a = -(@q.x1.xa.xqn2_1.qnpn13g2[ie] + @q.x1.xa.xqn2_2.qnpn13g2[ie] + @q.x1.xa.xqn2_3.qnpn13g2[ie] + @q.x1.xa.xqn2_4.qnpn13g2[ie] + @q.x1.xa.xqn1_1.qnpn13g2[ie] + @q.x1.xa.xqn1_2.qnpn13g2[ie] + @q.x1.xa.xqn1_3.qnpn13g2[ie] + @q.x1.xa.xqn1_4.qnpn13g2[ie] + @q.x1.xa.xqn1_5.qnpn13g2[ie] + @q.x1.xa.xqn1_6.qnpn13g2[ie] + @q.x1.xa.xqn1_7.qnpn13g2[ie] + @q.x1.xa.xqn1_8.qnpn13g2[ie] + @q.x1.xa.xqn1_9.qnpn13g2[ie] + @q.x1.xa.xqn1_10.qnpn13g2[ie] + @q.x1.xa.xqn1_11.qnpn13g2[ie] + @q.x1.xa.xqn1_12.qnpn13g2[ie] + @q.x1.xa.xqn1_13.qnpn13g2[ie] + @q.x1.xa.xqn1_14.qnpn13g2[ie] + @q.x1.xa.xqn1_15.qnpn13g2[ie] + @q.x1.xa.xqn1_16.qnpn13g2[ie] + @q.x1.xa.xqn1_17.qnpn13g2[ie] + @q.x1.xa.xqn1_18.qnpn13g2[ie] + @q.x1.xa.xqn1_19.qnpn13g2[ie] + @q.x1.xa.xqn1_20.qnpn13g2[ie])
let bias_abs_a = abs(@n.x1.xa.xmpb2.nsg13_hv_pmos[ids])
let source_abs_a = abs(@n.x1.xa.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xa.xmps3_12.nsg13_hv_pmos[ids])
meas tran top1_a_end find top1_a at=200u
meas tran top5_a_end find top5_a at=200u
meas tran r3_a_end find r3_a at=200u
meas tran bias_abs_a_end find bias_abs_a at=200u
meas tran source_abs_a_end find source_abs_a at=200u
let top1_b = @q.x1.xb.xqn3_1.qnpn13g2[ic] + @q.x1.xb.xqn3_2.qnpn13g2[ic] + @q.x1.xb.xqn3_3.qnpn13g2[ic] + @q.x1.xb.xqn3_4.qnpn13g2[ic]
let top5_b = @q.x1.xb.xqn4_1.qnpn13g2[ic] + @q.x1.xb.xqn4_2.qnpn13g2[ic] + @q.x1.xb.xqn4_3.qnpn13g2[ic] + @q.x1.xb.xqn4_4.qnpn13g2[ic] + @q.x1.xb.xqn4_5.qnpn13g2[ic] + @q.x1.xb.xqn4_6.qnpn13g2[ic] + @q.x1.xb.xqn4_7.qnpn13g2[ic] + @q.x1.xb.xqn4_8.qnpn13g2[ic] + @q.x1.xb.xqn4_9.qnpn13g2[ic] + @q.x1.xb.xqn4_10.qnpn13g2[ic] + @q.x1.xb.xqn4_11.qnpn13g2[ic] + @q.x1.xb.xqn4_12.qnpn13g2[ic] + @q.x1.xb.xqn4_13.qnpn13g2[ic] + @q.x1.xb.xqn4_14.qnpn13g2[ic] + @q.x1.xb.xqn4_15.qnpn13g2[ic] + @q.x1.xb.xqn4_16.qnpn13g2[ic] + @q.x1.xb.xqn4_17.qnpn13g2[ic] + @q.x1.xb.xqn4_18.qnpn13g2[ic] + @q.x1.xb.xqn4_19.qnpn13g2[ic] + @q.x1.xb.xqn4_20.qnpn13g2[ic]
let r3_b = -(@q.x1.xb.xqn2_1.qnpn13g2[ie] + @q.x1.xb.xqn2_2.qnpn13g2[ie] + @q.x1.xb.xqn2_3.qnpn13g2[ie] + @q.x1.xb.xqn2_4.qnpn13g2[ie] + @q.x1.xb.xqn1_1.qnpn13g2[ie] + @q.x1.xb.xqn1_2.qnpn13g2[ie] + @q.x1.xb.xqn1_3.qnpn13g2[ie] + @q.x1.xb.xqn1_4.qnpn13g2[ie] + @q.x1.xb.xqn1_5.qnpn13g2[ie] + @q.x1.xb.xqn1_6.qnpn13g2[ie] + @q.x1.xb.xqn1_7.qnpn13g2[ie] + @q.x1.xb.xqn1_8.qnpn13g2[ie] + @q.x1.xb.xqn1_9.qnpn13g2[ie] + @q.x1.xb.xqn1_10.qnpn13g2[ie] + @q.x1.xb.xqn1_11.qnpn13g2[ie] + @q.x1.xb.xqn1_12.qnpn13g2[ie] + @q.x1.xb.xqn1_13.qnpn13g2[ie] + @q.x1.xb.xqn1_14.qnpn13g2[ie] + @q.x1.xb.xqn1_15.qnpn13g2[ie] + @q.x1.xb.xqn1_16.qnpn13g2[ie] + @q.x1.xb.xqn1_17.qnpn13g2[ie] + @q.x1.xb.xqn1_18.qnpn13g2[ie] + @q.x1.xb.xqn1_19.qnpn13g2[ie] + @q.x1.xb.xqn1_20.qnpn13g2[ie])
let bias_abs_b = abs(@n.x1.xb.xmpb2.nsg13_hv_pmos[ids])
let source_abs_b = abs(@n.x1.xb.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xb.xmps3_12.nsg13_hv_pmos[ids])
meas tran top1_b_end find top1_b at=200u
meas tran top5_b_end find top5_b at=200u
meas tran r3_b_end find r3_b at=200u
meas tran bias_abs_b_end find bias_abs_b at=200u
meas tran source_abs_b_end find source_abs_b at=200u
let vce_an3 = v(x1.xa.c3) - v(x1.xa.e3)
meas tran vce_an3_peak max vce_an3
let vce_an2 = v(x1.xa.e3) - v(x1.xa.e)
meas tran vce_an2_peak max vce_an2
let vce_an4 = v(x1.xa.c4) - v(x1.xa.e4)
meas tran vce_an4_peak max vce_an4
let vce_an1 = v(x1.xa.e4) - v(x1.xa.e1)
meas tran vce_an1_peak max vce_an1
let vce_al3 = v(x1.xa.c3) - v(x1.v2bg_a)
meas tran vce_al3_peak max vce_al3
let vce_ab1 = v(x1.xa.nb1)
meas tran vce_ab1_peak max vce_ab1
let vce_ab5 = v(x1.xa.nc5) - v(x1.xa.eb5)
meas tran vce_ab5_peak max vce_ab5
let vce_bn3 = v(x1.xb.c3) - v(x1.xb.e3)
meas tran vce_bn3_peak max vce_bn3
let vce_bn2 = v(x1.xb.e3) - v(x1.xb.e)
meas tran vce_bn2_peak max vce_bn2
let vce_bn4 = v(x1.xb.c4) - v(x1.xb.e4)
meas tran vce_bn4_peak max vce_bn4
let vce_bn1 = v(x1.xb.e4) - v(x1.xb.e1)
meas tran vce_bn1_peak max vce_bn1
let vce_bl3 = v(x1.xb.c3) - v(x1.v2bg_b)
meas tran vce_bl3_peak max vce_bl3
let vce_bb1 = v(x1.xb.nb1)
meas tran vce_bb1_peak max vce_bb1
let vce_bb5 = v(x1.xb.nc5) - v(x1.xb.eb5)
meas tran vce_bb5_peak max vce_bb5
let weaker_collector = top1_a_end
let weaker_collector = (weaker_collector + top5_a_end - abs(weaker_collector - top5_a_end)) / 2
let weaker_collector = (weaker_collector + top1_b_end - abs(weaker_collector - top1_b_end)) / 2
let weaker_collector = (weaker_collector + top5_b_end - abs(weaker_collector - top5_b_end)) / 2
let weaker_core = r3_a_end
let weaker_core = (weaker_core + r3_b_end - abs(weaker_core - r3_b_end)) / 2
let vce_peak_v = vce_an3_peak
let vce_peak_v = (vce_peak_v + vce_an2_peak + abs(vce_peak_v - vce_an2_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_an4_peak + abs(vce_peak_v - vce_an4_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_an1_peak + abs(vce_peak_v - vce_an1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_al3_peak + abs(vce_peak_v - vce_al3_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_ab1_peak + abs(vce_peak_v - vce_ab1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_ab5_peak + abs(vce_peak_v - vce_ab5_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bn3_peak + abs(vce_peak_v - vce_bn3_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bn2_peak + abs(vce_peak_v - vce_bn2_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bn4_peak + abs(vce_peak_v - vce_bn4_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bn1_peak + abs(vce_peak_v - vce_bn1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bl3_peak + abs(vce_peak_v - vce_bl3_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bb1_peak + abs(vce_peak_v - vce_bb1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_bb5_peak + abs(vce_peak_v - vce_bb5_peak)) / 2
let bias_end_a_na = 1e9 * bias_abs_a_end
let bias_end_b_na = 1e9 * bias_abs_b_end
let source_end_a_na = 1e9 * source_abs_a_end
let source_end_b_na = 1e9 * source_abs_b_end
let weaker_collector_ua = 1e6 * weaker_collector
let weaker_core_ua = 1e6 * weaker_core
print vref_end vce_peak_v bias_end_a_na source_end_a_na bias_end_b_na source_end_b_na
* a run that does not end within 1 % of its operating point is void and prints no figure
if abs(vref_end / $vref_at_op - 1) le 0.01
  let settle_us = 1e6 * settle
  print settle_us weaker_core_ua weaker_collector_ua
else
  echo void: vref did not end within 1 % of the operating point
end
.endc"}
