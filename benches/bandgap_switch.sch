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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* every trim and balance switch off and then on, with each core alone; then, in use with every switch off,
* the leakage of each switch; VREF into 5 pF, IPTAT into 1 V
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
Vbal bal 0 0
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
save all @q.x1.xa.xqn2_1.qnpn13g2[ie] @q.x1.xa.xqn2_2.qnpn13g2[ie] @q.x1.xa.xqn2_3.qnpn13g2[ie] @q.x1.xa.xqn2_4.qnpn13g2[ie] @q.x1.xa.xqn1_1.qnpn13g2[ie] @q.x1.xa.xqn1_2.qnpn13g2[ie] @q.x1.xa.xqn1_3.qnpn13g2[ie] @q.x1.xa.xqn1_4.qnpn13g2[ie] @q.x1.xa.xqn1_5.qnpn13g2[ie] @q.x1.xa.xqn1_6.qnpn13g2[ie] @q.x1.xa.xqn1_7.qnpn13g2[ie] @q.x1.xa.xqn1_8.qnpn13g2[ie] @q.x1.xa.xqn1_9.qnpn13g2[ie] @q.x1.xa.xqn1_10.qnpn13g2[ie] @q.x1.xa.xqn1_11.qnpn13g2[ie] @q.x1.xa.xqn1_12.qnpn13g2[ie] @q.x1.xa.xqn1_13.qnpn13g2[ie] @q.x1.xa.xqn1_14.qnpn13g2[ie] @q.x1.xa.xqn1_15.qnpn13g2[ie] @q.x1.xa.xqn1_16.qnpn13g2[ie] @q.x1.xa.xqn1_17.qnpn13g2[ie] @q.x1.xa.xqn1_18.qnpn13g2[ie] @q.x1.xa.xqn1_19.qnpn13g2[ie] @q.x1.xa.xqn1_20.qnpn13g2[ie] @n.x1.xa.xmnoff.nsg13_hv_nmos[ids] @q.x1.xb.xqn2_1.qnpn13g2[ie] @q.x1.xb.xqn2_2.qnpn13g2[ie] @q.x1.xb.xqn2_3.qnpn13g2[ie] @q.x1.xb.xqn2_4.qnpn13g2[ie] @q.x1.xb.xqn1_1.qnpn13g2[ie] @q.x1.xb.xqn1_2.qnpn13g2[ie] @q.x1.xb.xqn1_3.qnpn13g2[ie] @q.x1.xb.xqn1_4.qnpn13g2[ie] @q.x1.xb.xqn1_5.qnpn13g2[ie] @q.x1.xb.xqn1_6.qnpn13g2[ie] @q.x1.xb.xqn1_7.qnpn13g2[ie] @q.x1.xb.xqn1_8.qnpn13g2[ie] @q.x1.xb.xqn1_9.qnpn13g2[ie] @q.x1.xb.xqn1_10.qnpn13g2[ie] @q.x1.xb.xqn1_11.qnpn13g2[ie] @q.x1.xb.xqn1_12.qnpn13g2[ie] @q.x1.xb.xqn1_13.qnpn13g2[ie] @q.x1.xb.xqn1_14.qnpn13g2[ie] @q.x1.xb.xqn1_15.qnpn13g2[ie] @q.x1.xb.xqn1_16.qnpn13g2[ie] @q.x1.xb.xqn1_17.qnpn13g2[ie] @q.x1.xb.xqn1_18.qnpn13g2[ie] @q.x1.xb.xqn1_19.qnpn13g2[ie] @q.x1.xb.xqn1_20.qnpn13g2[ie] @n.x1.xb.xmnoff.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_1.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_2.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_3.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_4.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_5.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_6.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_7.nsg13_hv_nmos[ids] @n.x1.xta.xmsw0_8.nsg13_hv_nmos[ids] @n.x1.xta.xmsw1_1.nsg13_hv_nmos[ids] @n.x1.xta.xmsw1_2.nsg13_hv_nmos[ids] @n.x1.xta.xmsw1_3.nsg13_hv_nmos[ids] @n.x1.xta.xmsw1_4.nsg13_hv_nmos[ids] @n.x1.xta.xmsw2_1.nsg13_hv_nmos[ids] @n.x1.xta.xmsw2_2.nsg13_hv_nmos[ids] @n.x1.xta.xmsw3.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_1.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_2.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_3.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_4.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_5.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_6.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_7.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw0_8.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw1_1.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw1_2.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw1_3.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw1_4.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw2_1.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw2_2.nsg13_hv_nmos[ids] @n.x1.xtb.xmsw3.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb0.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb1.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb2.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb3.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb4.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb5.nsg13_hv_nmos[ids] @n.x1.xbal.xmsb6.nsg13_hv_nmos[ids]
alter vsa dc = 0
alter vsb dc = 1
alter vcode dc = 0
alter vbal dc = 0
destroy all
op
let r3_a_off_ua = 1e6 * (-(@q.x1.xa.xqn2_1.qnpn13g2[ie] + @q.x1.xa.xqn2_2.qnpn13g2[ie] + @q.x1.xa.xqn2_3.qnpn13g2[ie] + @q.x1.xa.xqn2_4.qnpn13g2[ie] + @q.x1.xa.xqn1_1.qnpn13g2[ie] + @q.x1.xa.xqn1_2.qnpn13g2[ie] + @q.x1.xa.xqn1_3.qnpn13g2[ie] + @q.x1.xa.xqn1_4.qnpn13g2[ie] + @q.x1.xa.xqn1_5.qnpn13g2[ie] + @q.x1.xa.xqn1_6.qnpn13g2[ie] + @q.x1.xa.xqn1_7.qnpn13g2[ie] + @q.x1.xa.xqn1_8.qnpn13g2[ie] + @q.x1.xa.xqn1_9.qnpn13g2[ie] + @q.x1.xa.xqn1_10.qnpn13g2[ie] + @q.x1.xa.xqn1_11.qnpn13g2[ie] + @q.x1.xa.xqn1_12.qnpn13g2[ie] + @q.x1.xa.xqn1_13.qnpn13g2[ie] + @q.x1.xa.xqn1_14.qnpn13g2[ie] + @q.x1.xa.xqn1_15.qnpn13g2[ie] + @q.x1.xa.xqn1_16.qnpn13g2[ie] + @q.x1.xa.xqn1_17.qnpn13g2[ie] + @q.x1.xa.xqn1_18.qnpn13g2[ie] + @q.x1.xa.xqn1_19.qnpn13g2[ie] + @q.x1.xa.xqn1_20.qnpn13g2[ie]))
print r3_a_off_ua
let trim_a0_off = v(x1.xta.t0)
let trim_a1_off = v(x1.xta.t1) - v(x1.xta.t0)
let trim_a2_off = v(x1.xta.t2) - v(x1.xta.t1)
let trim_a3_off = v(x1.r3t_a) - v(x1.xta.t2)
print trim_a0_off trim_a1_off trim_a2_off trim_a3_off
alter vsa dc = 0
alter vsb dc = 1
alter vcode dc = 15
alter vbal dc = 127
destroy all
op
let r3_a_on_ua = 1e6 * (-(@q.x1.xa.xqn2_1.qnpn13g2[ie] + @q.x1.xa.xqn2_2.qnpn13g2[ie] + @q.x1.xa.xqn2_3.qnpn13g2[ie] + @q.x1.xa.xqn2_4.qnpn13g2[ie] + @q.x1.xa.xqn1_1.qnpn13g2[ie] + @q.x1.xa.xqn1_2.qnpn13g2[ie] + @q.x1.xa.xqn1_3.qnpn13g2[ie] + @q.x1.xa.xqn1_4.qnpn13g2[ie] + @q.x1.xa.xqn1_5.qnpn13g2[ie] + @q.x1.xa.xqn1_6.qnpn13g2[ie] + @q.x1.xa.xqn1_7.qnpn13g2[ie] + @q.x1.xa.xqn1_8.qnpn13g2[ie] + @q.x1.xa.xqn1_9.qnpn13g2[ie] + @q.x1.xa.xqn1_10.qnpn13g2[ie] + @q.x1.xa.xqn1_11.qnpn13g2[ie] + @q.x1.xa.xqn1_12.qnpn13g2[ie] + @q.x1.xa.xqn1_13.qnpn13g2[ie] + @q.x1.xa.xqn1_14.qnpn13g2[ie] + @q.x1.xa.xqn1_15.qnpn13g2[ie] + @q.x1.xa.xqn1_16.qnpn13g2[ie] + @q.x1.xa.xqn1_17.qnpn13g2[ie] + @q.x1.xa.xqn1_18.qnpn13g2[ie] + @q.x1.xa.xqn1_19.qnpn13g2[ie] + @q.x1.xa.xqn1_20.qnpn13g2[ie]))
print r3_a_on_ua
let trim_a0_on = v(x1.xta.t0)
let trim_a1_on = v(x1.xta.t1) - v(x1.xta.t0)
let trim_a2_on = v(x1.xta.t2) - v(x1.xta.t1)
let trim_a3_on = v(x1.r3t_a) - v(x1.xta.t2)
print trim_a0_on trim_a1_on trim_a2_on trim_a3_on
alter vsa dc = 1
alter vsb dc = 0
alter vcode dc = 15
alter vbal dc = 127
destroy all
op
let r3_bal_on_ua = 1e6 * (-(@q.x1.xb.xqn2_1.qnpn13g2[ie] + @q.x1.xb.xqn2_2.qnpn13g2[ie] + @q.x1.xb.xqn2_3.qnpn13g2[ie] + @q.x1.xb.xqn2_4.qnpn13g2[ie] + @q.x1.xb.xqn1_1.qnpn13g2[ie] + @q.x1.xb.xqn1_2.qnpn13g2[ie] + @q.x1.xb.xqn1_3.qnpn13g2[ie] + @q.x1.xb.xqn1_4.qnpn13g2[ie] + @q.x1.xb.xqn1_5.qnpn13g2[ie] + @q.x1.xb.xqn1_6.qnpn13g2[ie] + @q.x1.xb.xqn1_7.qnpn13g2[ie] + @q.x1.xb.xqn1_8.qnpn13g2[ie] + @q.x1.xb.xqn1_9.qnpn13g2[ie] + @q.x1.xb.xqn1_10.qnpn13g2[ie] + @q.x1.xb.xqn1_11.qnpn13g2[ie] + @q.x1.xb.xqn1_12.qnpn13g2[ie] + @q.x1.xb.xqn1_13.qnpn13g2[ie] + @q.x1.xb.xqn1_14.qnpn13g2[ie] + @q.x1.xb.xqn1_15.qnpn13g2[ie] + @q.x1.xb.xqn1_16.qnpn13g2[ie] + @q.x1.xb.xqn1_17.qnpn13g2[ie] + @q.x1.xb.xqn1_18.qnpn13g2[ie] + @q.x1.xb.xqn1_19.qnpn13g2[ie] + @q.x1.xb.xqn1_20.qnpn13g2[ie]))
print r3_bal_on_ua
let bal0_on = v(x1.xbal.n1)
let bal1_on = v(x1.xbal.n2) - v(x1.xbal.n1)
let bal2_on = v(x1.xbal.n3) - v(x1.xbal.n2)
let bal3_on = v(x1.xbal.n4) - v(x1.xbal.n3)
let bal4_on = v(x1.xbal.n5) - v(x1.xbal.n4)
let bal5_on = v(x1.xbal.n6) - v(x1.xbal.n5)
let bal6_on = v(x1.xbal.n7) - v(x1.xbal.n6)
print bal0_on bal1_on bal2_on bal3_on bal4_on bal5_on bal6_on
let gain_b = v(vref) / v(x1.v2bg_b)
let bal_error_mv = 1e3 * gain_b * (bal0_on + bal1_on + bal2_on + bal3_on + bal4_on + bal5_on + bal6_on)
print gain_b bal_error_mv
alter vsa dc = 1
alter vsb dc = 0
alter vcode dc = 15
alter vbal dc = 0
destroy all
op
let r3_b_on_ua = 1e6 * (-(@q.x1.xb.xqn2_1.qnpn13g2[ie] + @q.x1.xb.xqn2_2.qnpn13g2[ie] + @q.x1.xb.xqn2_3.qnpn13g2[ie] + @q.x1.xb.xqn2_4.qnpn13g2[ie] + @q.x1.xb.xqn1_1.qnpn13g2[ie] + @q.x1.xb.xqn1_2.qnpn13g2[ie] + @q.x1.xb.xqn1_3.qnpn13g2[ie] + @q.x1.xb.xqn1_4.qnpn13g2[ie] + @q.x1.xb.xqn1_5.qnpn13g2[ie] + @q.x1.xb.xqn1_6.qnpn13g2[ie] + @q.x1.xb.xqn1_7.qnpn13g2[ie] + @q.x1.xb.xqn1_8.qnpn13g2[ie] + @q.x1.xb.xqn1_9.qnpn13g2[ie] + @q.x1.xb.xqn1_10.qnpn13g2[ie] + @q.x1.xb.xqn1_11.qnpn13g2[ie] + @q.x1.xb.xqn1_12.qnpn13g2[ie] + @q.x1.xb.xqn1_13.qnpn13g2[ie] + @q.x1.xb.xqn1_14.qnpn13g2[ie] + @q.x1.xb.xqn1_15.qnpn13g2[ie] + @q.x1.xb.xqn1_16.qnpn13g2[ie] + @q.x1.xb.xqn1_17.qnpn13g2[ie] + @q.x1.xb.xqn1_18.qnpn13g2[ie] + @q.x1.xb.xqn1_19.qnpn13g2[ie] + @q.x1.xb.xqn1_20.qnpn13g2[ie]))
print r3_b_on_ua
let trim_b0_on = v(x1.xtb.t0) - v(x1.balt)
let trim_b1_on = v(x1.xtb.t1) - v(x1.xtb.t0)
let trim_b2_on = v(x1.xtb.t2) - v(x1.xtb.t1)
let trim_b3_on = v(x1.r3t_b) - v(x1.xtb.t2)
print trim_b0_on trim_b1_on trim_b2_on trim_b3_on
alter vsa dc = 1
alter vsb dc = 0
alter vcode dc = 0
alter vbal dc = 0
destroy all
op
let r3_b_off_ua = 1e6 * (-(@q.x1.xb.xqn2_1.qnpn13g2[ie] + @q.x1.xb.xqn2_2.qnpn13g2[ie] + @q.x1.xb.xqn2_3.qnpn13g2[ie] + @q.x1.xb.xqn2_4.qnpn13g2[ie] + @q.x1.xb.xqn1_1.qnpn13g2[ie] + @q.x1.xb.xqn1_2.qnpn13g2[ie] + @q.x1.xb.xqn1_3.qnpn13g2[ie] + @q.x1.xb.xqn1_4.qnpn13g2[ie] + @q.x1.xb.xqn1_5.qnpn13g2[ie] + @q.x1.xb.xqn1_6.qnpn13g2[ie] + @q.x1.xb.xqn1_7.qnpn13g2[ie] + @q.x1.xb.xqn1_8.qnpn13g2[ie] + @q.x1.xb.xqn1_9.qnpn13g2[ie] + @q.x1.xb.xqn1_10.qnpn13g2[ie] + @q.x1.xb.xqn1_11.qnpn13g2[ie] + @q.x1.xb.xqn1_12.qnpn13g2[ie] + @q.x1.xb.xqn1_13.qnpn13g2[ie] + @q.x1.xb.xqn1_14.qnpn13g2[ie] + @q.x1.xb.xqn1_15.qnpn13g2[ie] + @q.x1.xb.xqn1_16.qnpn13g2[ie] + @q.x1.xb.xqn1_17.qnpn13g2[ie] + @q.x1.xb.xqn1_18.qnpn13g2[ie] + @q.x1.xb.xqn1_19.qnpn13g2[ie] + @q.x1.xb.xqn1_20.qnpn13g2[ie]))
print r3_b_off_ua
let trim_b0_off = v(x1.xtb.t0) - v(x1.balt)
let trim_b1_off = v(x1.xtb.t1) - v(x1.xtb.t0)
let trim_b2_off = v(x1.xtb.t2) - v(x1.xtb.t1)
let trim_b3_off = v(x1.r3t_b) - v(x1.xtb.t2)
print trim_b0_off trim_b1_off trim_b2_off trim_b3_off
let bal0_off = v(x1.xbal.n1)
let bal1_off = v(x1.xbal.n2) - v(x1.xbal.n1)
let bal2_off = v(x1.xbal.n3) - v(x1.xbal.n2)
let bal3_off = v(x1.xbal.n4) - v(x1.xbal.n3)
let bal4_off = v(x1.xbal.n5) - v(x1.xbal.n4)
let bal5_off = v(x1.xbal.n6) - v(x1.xbal.n5)
let bal6_off = v(x1.xbal.n7) - v(x1.xbal.n6)
print bal0_off bal1_off bal2_off bal3_off bal4_off bal5_off bal6_off
alter vsa dc = 0
alter vsb dc = 0
alter vcode dc = 0
alter vbal dc = 0
destroy all
op
let leak_a0_pa = 1e12 * abs(@n.x1.xta.xmsw0_1.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_2.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_3.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_4.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_5.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_6.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_7.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw0_8.nsg13_hv_nmos[ids])
let leak_a1_pa = 1e12 * abs(@n.x1.xta.xmsw1_1.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw1_2.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw1_3.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw1_4.nsg13_hv_nmos[ids])
let leak_a2_pa = 1e12 * abs(@n.x1.xta.xmsw2_1.nsg13_hv_nmos[ids] + @n.x1.xta.xmsw2_2.nsg13_hv_nmos[ids])
let leak_a3_pa = 1e12 * abs(@n.x1.xta.xmsw3.nsg13_hv_nmos[ids])
let leak_b0_pa = 1e12 * abs(@n.x1.xtb.xmsw0_1.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_2.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_3.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_4.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_5.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_6.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_7.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw0_8.nsg13_hv_nmos[ids])
let leak_b1_pa = 1e12 * abs(@n.x1.xtb.xmsw1_1.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw1_2.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw1_3.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw1_4.nsg13_hv_nmos[ids])
let leak_b2_pa = 1e12 * abs(@n.x1.xtb.xmsw2_1.nsg13_hv_nmos[ids] + @n.x1.xtb.xmsw2_2.nsg13_hv_nmos[ids])
let leak_b3_pa = 1e12 * abs(@n.x1.xtb.xmsw3.nsg13_hv_nmos[ids])
let leak_bal0_pa = 1e12 * abs(@n.x1.xbal.xmsb0.nsg13_hv_nmos[ids])
let leak_bal1_pa = 1e12 * abs(@n.x1.xbal.xmsb1.nsg13_hv_nmos[ids])
let leak_bal2_pa = 1e12 * abs(@n.x1.xbal.xmsb2.nsg13_hv_nmos[ids])
let leak_bal3_pa = 1e12 * abs(@n.x1.xbal.xmsb3.nsg13_hv_nmos[ids])
let leak_bal4_pa = 1e12 * abs(@n.x1.xbal.xmsb4.nsg13_hv_nmos[ids])
let leak_bal5_pa = 1e12 * abs(@n.x1.xbal.xmsb5.nsg13_hv_nmos[ids])
let leak_bal6_pa = 1e12 * abs(@n.x1.xbal.xmsb6.nsg13_hv_nmos[ids])
let leak_offa_pa = 1e12 * abs(@n.x1.xa.xmnoff.nsg13_hv_nmos[ids])
let leak_offb_pa = 1e12 * abs(@n.x1.xb.xmnoff.nsg13_hv_nmos[ids])
print leak_a0_pa leak_a1_pa leak_a2_pa leak_a3_pa leak_b0_pa leak_b1_pa leak_b2_pa leak_b3_pa leak_bal0_pa leak_bal1_pa leak_bal2_pa leak_bal3_pa leak_bal4_pa leak_bal5_pa leak_bal6_pa leak_offa_pa leak_offb_pa
.endc"}
