v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {core_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 40 0 0 {name=l4 sig_type=std_logic lab=ipt}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* supply ramp of 10 us from 0 V, 5 pF on VREF, IPTAT into 1 V
Vdd vdd 0 dc \{vdd\} pwl(0 0 10u \{vdd\})
Vipt ipt 0 1
Cl vref 0 5p
* leg 2 and the clamp's diode off: without them operating points found no solution (slow_transistors_fast_passives
* at 27 C, and core_offset with 2 mV on MNB2)
.nodeset v(x1.j)=\{vdd\} v(x1.nq)=0 v(x1.cl)=0
.control
set num_threads=1
save all @q.x1.xqn3_1.qnpn13g2[ic] @q.x1.xqn2_1.qnpn13g2[ie] @q.x1.xqn3_2.qnpn13g2[ic] @q.x1.xqn2_2.qnpn13g2[ie] @q.x1.xqn3_3.qnpn13g2[ic] @q.x1.xqn2_3.qnpn13g2[ie] @q.x1.xqn3_4.qnpn13g2[ic] @q.x1.xqn2_4.qnpn13g2[ie] @q.x1.xqn4_1.qnpn13g2[ic] @q.x1.xqn1_1.qnpn13g2[ie] @q.x1.xqn4_2.qnpn13g2[ic] @q.x1.xqn1_2.qnpn13g2[ie] @q.x1.xqn4_3.qnpn13g2[ic] @q.x1.xqn1_3.qnpn13g2[ie] @q.x1.xqn4_4.qnpn13g2[ic] @q.x1.xqn1_4.qnpn13g2[ie] @q.x1.xqn4_5.qnpn13g2[ic] @q.x1.xqn1_5.qnpn13g2[ie] @q.x1.xqn4_6.qnpn13g2[ic] @q.x1.xqn1_6.qnpn13g2[ie] @q.x1.xqn4_7.qnpn13g2[ic] @q.x1.xqn1_7.qnpn13g2[ie] @q.x1.xqn4_8.qnpn13g2[ic] @q.x1.xqn1_8.qnpn13g2[ie] @q.x1.xqn4_9.qnpn13g2[ic] @q.x1.xqn1_9.qnpn13g2[ie] @q.x1.xqn4_10.qnpn13g2[ic] @q.x1.xqn1_10.qnpn13g2[ie] @q.x1.xqn4_11.qnpn13g2[ic] @q.x1.xqn1_11.qnpn13g2[ie] @q.x1.xqn4_12.qnpn13g2[ic] @q.x1.xqn1_12.qnpn13g2[ie] @q.x1.xqn4_13.qnpn13g2[ic] @q.x1.xqn1_13.qnpn13g2[ie] @q.x1.xqn4_14.qnpn13g2[ic] @q.x1.xqn1_14.qnpn13g2[ie] @q.x1.xqn4_15.qnpn13g2[ic] @q.x1.xqn1_15.qnpn13g2[ie] @q.x1.xqn4_16.qnpn13g2[ic] @q.x1.xqn1_16.qnpn13g2[ie] @q.x1.xqn4_17.qnpn13g2[ic] @q.x1.xqn1_17.qnpn13g2[ie] @q.x1.xqn4_18.qnpn13g2[ic] @q.x1.xqn1_18.qnpn13g2[ie] @q.x1.xqn4_19.qnpn13g2[ic] @q.x1.xqn1_19.qnpn13g2[ie] @q.x1.xqn4_20.qnpn13g2[ic] @q.x1.xqn1_20.qnpn13g2[ie] @n.x1.xmps3_1.nsg13_hv_pmos[ids] @n.x1.xmps3_2.nsg13_hv_pmos[ids] @n.x1.xmps3_3.nsg13_hv_pmos[ids] @n.x1.xmps3_4.nsg13_hv_pmos[ids] @n.x1.xmps3_5.nsg13_hv_pmos[ids] @n.x1.xmps3_6.nsg13_hv_pmos[ids] @n.x1.xmps3_7.nsg13_hv_pmos[ids] @n.x1.xmps3_8.nsg13_hv_pmos[ids] @n.x1.xmps3_9.nsg13_hv_pmos[ids] @n.x1.xmps3_10.nsg13_hv_pmos[ids] @n.x1.xmps3_11.nsg13_hv_pmos[ids] @n.x1.xmps3_12.nsg13_hv_pmos[ids] @n.x1.xmpb2.nsg13_hv_pmos[ids] @n.x1.xmpjx_1.nsg13_hv_pmos[ide] @n.x1.xmpjx_2.nsg13_hv_pmos[ide] @n.x1.xmnq.nsg13_hv_nmos[ide] @n.x1.xmnst1.nsg13_hv_nmos[ide] @n.x1.xmpcl.nsg13_hv_pmos[ide] @n.x1.xmncx.nsg13_hv_nmos[ide]
op
let vref_op = v(vref)
let bias_op_na = 1e9 * abs(@n.x1.xmpb2.nsg13_hv_pmos[ids])
let source_op_na = 1e9 * abs(@n.x1.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xmps3_12.nsg13_hv_pmos[ids])
print vref_op bias_op_na source_op_na
* start-up legs into X, the pmos diode and the bias cell's gate, at the operating point
let leak_x_pa = 1e12 * abs(@n.x1.xmpjx_1.nsg13_hv_pmos[ide] + @n.x1.xmpjx_2.nsg13_hv_pmos[ide])
let leak_pd_pa = 1e12 * abs(@n.x1.xmnq.nsg13_hv_nmos[ide])
let leak_g2_pa = 1e12 * abs(@n.x1.xmnst1.nsg13_hv_nmos[ide])
* the mirror input's clamp and its return from X, off at the operating point
let leak_d4_pa = 1e12 * abs(@n.x1.xmpcl.nsg13_hv_pmos[ide])
let leak_xc_pa = 1e12 * abs(@n.x1.xmncx.nsg13_hv_nmos[ide])
print leak_x_pa leak_pd_pa leak_g2_pa leak_d4_pa leak_xc_pa
tran 0.1u 200u uic
let vref_error = abs(v(vref) / op1.vref_op - 1)
meas tran settle when vref_error=0.01 cross=last
let settle_us = 1e6 * settle
meas tran vref_end find v(vref) at=200u
let top1 = @q.x1.xqn3_1.qnpn13g2[ic] + @q.x1.xqn3_2.qnpn13g2[ic] + @q.x1.xqn3_3.qnpn13g2[ic] + @q.x1.xqn3_4.qnpn13g2[ic]
let top5 = @q.x1.xqn4_1.qnpn13g2[ic] + @q.x1.xqn4_2.qnpn13g2[ic] + @q.x1.xqn4_3.qnpn13g2[ic] + @q.x1.xqn4_4.qnpn13g2[ic] + @q.x1.xqn4_5.qnpn13g2[ic] + @q.x1.xqn4_6.qnpn13g2[ic] + @q.x1.xqn4_7.qnpn13g2[ic] + @q.x1.xqn4_8.qnpn13g2[ic] + @q.x1.xqn4_9.qnpn13g2[ic] + @q.x1.xqn4_10.qnpn13g2[ic] + @q.x1.xqn4_11.qnpn13g2[ic] + @q.x1.xqn4_12.qnpn13g2[ic] + @q.x1.xqn4_13.qnpn13g2[ic] + @q.x1.xqn4_14.qnpn13g2[ic] + @q.x1.xqn4_15.qnpn13g2[ic] + @q.x1.xqn4_16.qnpn13g2[ic] + @q.x1.xqn4_17.qnpn13g2[ic] + @q.x1.xqn4_18.qnpn13g2[ic] + @q.x1.xqn4_19.qnpn13g2[ic] + @q.x1.xqn4_20.qnpn13g2[ic]
let r3 = -(@q.x1.xqn2_1.qnpn13g2[ie] + @q.x1.xqn2_2.qnpn13g2[ie] + @q.x1.xqn2_3.qnpn13g2[ie] + @q.x1.xqn2_4.qnpn13g2[ie] + @q.x1.xqn1_1.qnpn13g2[ie] + @q.x1.xqn1_2.qnpn13g2[ie] + @q.x1.xqn1_3.qnpn13g2[ie] + @q.x1.xqn1_4.qnpn13g2[ie] + @q.x1.xqn1_5.qnpn13g2[ie] + @q.x1.xqn1_6.qnpn13g2[ie] + @q.x1.xqn1_7.qnpn13g2[ie] + @q.x1.xqn1_8.qnpn13g2[ie] + @q.x1.xqn1_9.qnpn13g2[ie] + @q.x1.xqn1_10.qnpn13g2[ie] + @q.x1.xqn1_11.qnpn13g2[ie] + @q.x1.xqn1_12.qnpn13g2[ie] + @q.x1.xqn1_13.qnpn13g2[ie] + @q.x1.xqn1_14.qnpn13g2[ie] + @q.x1.xqn1_15.qnpn13g2[ie] + @q.x1.xqn1_16.qnpn13g2[ie] + @q.x1.xqn1_17.qnpn13g2[ie] + @q.x1.xqn1_18.qnpn13g2[ie] + @q.x1.xqn1_19.qnpn13g2[ie] + @q.x1.xqn1_20.qnpn13g2[ie])
meas tran top1_end find top1 at=200u
meas tran top5_end find top5 at=200u
meas tran r3_end find r3 at=200u
let weaker_collector_ua = 1e6 * (top1_end + top5_end - abs(top1_end - top5_end)) / 2
let weaker_core_ua = 1e6 * r3_end
let bias_abs = abs(@n.x1.xmpb2.nsg13_hv_pmos[ids])
let source_abs = abs(@n.x1.xmps3_1.nsg13_hv_pmos[ids] + @n.x1.xmps3_2.nsg13_hv_pmos[ids] + @n.x1.xmps3_3.nsg13_hv_pmos[ids] + @n.x1.xmps3_4.nsg13_hv_pmos[ids] + @n.x1.xmps3_5.nsg13_hv_pmos[ids] + @n.x1.xmps3_6.nsg13_hv_pmos[ids] + @n.x1.xmps3_7.nsg13_hv_pmos[ids] + @n.x1.xmps3_8.nsg13_hv_pmos[ids] + @n.x1.xmps3_9.nsg13_hv_pmos[ids] + @n.x1.xmps3_10.nsg13_hv_pmos[ids] + @n.x1.xmps3_11.nsg13_hv_pmos[ids] + @n.x1.xmps3_12.nsg13_hv_pmos[ids])
meas tran bias_end find bias_abs at=200u
meas tran source_end find source_abs at=200u
let bias_end_na = 1e9 * bias_end
let source_end_na = 1e9 * source_end
let vce_n3 = v(x1.c3) - v(x1.e3)
meas tran vce_n3_peak max vce_n3
let vce_n2 = v(x1.e3) - v(x1.e)
meas tran vce_n2_peak max vce_n2
let vce_n4 = v(x1.c4) - v(x1.e4)
meas tran vce_n4_peak max vce_n4
let vce_n1 = v(x1.e4) - v(x1.e1)
meas tran vce_n1_peak max vce_n1
let vce_l3 = v(x1.c3) - v(x1.v2bg)
meas tran vce_l3_peak max vce_l3
let vce_b1 = v(x1.nb1)
meas tran vce_b1_peak max vce_b1
let vce_b5 = v(x1.nc5) - v(x1.eb5)
meas tran vce_b5_peak max vce_b5
let vce_peak_v = vce_n3_peak
let vce_peak_v = (vce_peak_v + vce_n2_peak + abs(vce_peak_v - vce_n2_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_n4_peak + abs(vce_peak_v - vce_n4_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_n1_peak + abs(vce_peak_v - vce_n1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_l3_peak + abs(vce_peak_v - vce_l3_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_b1_peak + abs(vce_peak_v - vce_b1_peak)) / 2
let vce_peak_v = (vce_peak_v + vce_b5_peak + abs(vce_peak_v - vce_b5_peak)) / 2
print vref_end weaker_collector_ua weaker_core_ua vce_peak_v bias_end_na source_end_na
print settle_us
.endc
"}
