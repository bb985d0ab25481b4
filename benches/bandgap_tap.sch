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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* one operating point of both cores: taps, output and R3 currents, VCE of every npn13G2; VREF into 5 pF,
* IPTAT into 1 V, code 7. python -m analysis.tap_forcing forces one core's tap in a copy of this deck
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
save all @n.x1.xa.xmpo_1.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_2.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_3.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_4.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_5.nsg13_hv_pmos[ids] @n.x1.xa.xmpo_6.nsg13_hv_pmos[ids] @q.x1.xa.xqn3_1.qnpn13g2[ic] @q.x1.xa.xqn3_2.qnpn13g2[ic] @q.x1.xa.xqn3_3.qnpn13g2[ic] @q.x1.xa.xqn3_4.qnpn13g2[ic] @q.x1.xa.xqn4_1.qnpn13g2[ic] @q.x1.xa.xqn4_2.qnpn13g2[ic] @q.x1.xa.xqn4_3.qnpn13g2[ic] @q.x1.xa.xqn4_4.qnpn13g2[ic] @q.x1.xa.xqn4_5.qnpn13g2[ic] @q.x1.xa.xqn4_6.qnpn13g2[ic] @q.x1.xa.xqn4_7.qnpn13g2[ic] @q.x1.xa.xqn4_8.qnpn13g2[ic] @q.x1.xa.xqn4_9.qnpn13g2[ic] @q.x1.xa.xqn4_10.qnpn13g2[ic] @q.x1.xa.xqn4_11.qnpn13g2[ic] @q.x1.xa.xqn4_12.qnpn13g2[ic] @q.x1.xa.xqn4_13.qnpn13g2[ic] @q.x1.xa.xqn4_14.qnpn13g2[ic] @q.x1.xa.xqn4_15.qnpn13g2[ic] @q.x1.xa.xqn4_16.qnpn13g2[ic] @q.x1.xa.xqn4_17.qnpn13g2[ic] @q.x1.xa.xqn4_18.qnpn13g2[ic] @q.x1.xa.xqn4_19.qnpn13g2[ic] @q.x1.xa.xqn4_20.qnpn13g2[ic] @q.x1.xa.xqn2_1.qnpn13g2[ie] @q.x1.xa.xqn2_2.qnpn13g2[ie] @q.x1.xa.xqn2_3.qnpn13g2[ie] @q.x1.xa.xqn2_4.qnpn13g2[ie] @q.x1.xa.xqn1_1.qnpn13g2[ie] @q.x1.xa.xqn1_2.qnpn13g2[ie] @q.x1.xa.xqn1_3.qnpn13g2[ie] @q.x1.xa.xqn1_4.qnpn13g2[ie] @q.x1.xa.xqn1_5.qnpn13g2[ie] @q.x1.xa.xqn1_6.qnpn13g2[ie] @q.x1.xa.xqn1_7.qnpn13g2[ie] @q.x1.xa.xqn1_8.qnpn13g2[ie] @q.x1.xa.xqn1_9.qnpn13g2[ie] @q.x1.xa.xqn1_10.qnpn13g2[ie] @q.x1.xa.xqn1_11.qnpn13g2[ie] @q.x1.xa.xqn1_12.qnpn13g2[ie] @q.x1.xa.xqn1_13.qnpn13g2[ie] @q.x1.xa.xqn1_14.qnpn13g2[ie] @q.x1.xa.xqn1_15.qnpn13g2[ie] @q.x1.xa.xqn1_16.qnpn13g2[ie] @q.x1.xa.xqn1_17.qnpn13g2[ie] @q.x1.xa.xqn1_18.qnpn13g2[ie] @q.x1.xa.xqn1_19.qnpn13g2[ie] @q.x1.xa.xqn1_20.qnpn13g2[ie] @n.x1.xb.xmpo_1.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_2.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_3.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_4.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_5.nsg13_hv_pmos[ids] @n.x1.xb.xmpo_6.nsg13_hv_pmos[ids] @q.x1.xb.xqn3_1.qnpn13g2[ic] @q.x1.xb.xqn3_2.qnpn13g2[ic] @q.x1.xb.xqn3_3.qnpn13g2[ic] @q.x1.xb.xqn3_4.qnpn13g2[ic] @q.x1.xb.xqn4_1.qnpn13g2[ic] @q.x1.xb.xqn4_2.qnpn13g2[ic] @q.x1.xb.xqn4_3.qnpn13g2[ic] @q.x1.xb.xqn4_4.qnpn13g2[ic] @q.x1.xb.xqn4_5.qnpn13g2[ic] @q.x1.xb.xqn4_6.qnpn13g2[ic] @q.x1.xb.xqn4_7.qnpn13g2[ic] @q.x1.xb.xqn4_8.qnpn13g2[ic] @q.x1.xb.xqn4_9.qnpn13g2[ic] @q.x1.xb.xqn4_10.qnpn13g2[ic] @q.x1.xb.xqn4_11.qnpn13g2[ic] @q.x1.xb.xqn4_12.qnpn13g2[ic] @q.x1.xb.xqn4_13.qnpn13g2[ic] @q.x1.xb.xqn4_14.qnpn13g2[ic] @q.x1.xb.xqn4_15.qnpn13g2[ic] @q.x1.xb.xqn4_16.qnpn13g2[ic] @q.x1.xb.xqn4_17.qnpn13g2[ic] @q.x1.xb.xqn4_18.qnpn13g2[ic] @q.x1.xb.xqn4_19.qnpn13g2[ic] @q.x1.xb.xqn4_20.qnpn13g2[ic] @q.x1.xb.xqn2_1.qnpn13g2[ie] @q.x1.xb.xqn2_2.qnpn13g2[ie] @q.x1.xb.xqn2_3.qnpn13g2[ie] @q.x1.xb.xqn2_4.qnpn13g2[ie] @q.x1.xb.xqn1_1.qnpn13g2[ie] @q.x1.xb.xqn1_2.qnpn13g2[ie] @q.x1.xb.xqn1_3.qnpn13g2[ie] @q.x1.xb.xqn1_4.qnpn13g2[ie] @q.x1.xb.xqn1_5.qnpn13g2[ie] @q.x1.xb.xqn1_6.qnpn13g2[ie] @q.x1.xb.xqn1_7.qnpn13g2[ie] @q.x1.xb.xqn1_8.qnpn13g2[ie] @q.x1.xb.xqn1_9.qnpn13g2[ie] @q.x1.xb.xqn1_10.qnpn13g2[ie] @q.x1.xb.xqn1_11.qnpn13g2[ie] @q.x1.xb.xqn1_12.qnpn13g2[ie] @q.x1.xb.xqn1_13.qnpn13g2[ie] @q.x1.xb.xqn1_14.qnpn13g2[ie] @q.x1.xb.xqn1_15.qnpn13g2[ie] @q.x1.xb.xqn1_16.qnpn13g2[ie] @q.x1.xb.xqn1_17.qnpn13g2[ie] @q.x1.xb.xqn1_18.qnpn13g2[ie] @q.x1.xb.xqn1_19.qnpn13g2[ie] @q.x1.xb.xqn1_20.qnpn13g2[ie]
op
let vref_v = v(vref)
let tap_a_v = v(x1.v2bg_a)
let tap_b_v = v(x1.v2bg_b)
let output_a_na = 1e9 * abs(@n.x1.xa.xmpo_1.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_2.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_3.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_4.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_5.nsg13_hv_pmos[ids] + @n.x1.xa.xmpo_6.nsg13_hv_pmos[ids])
let r3_a_ua = -1e6 * (@q.x1.xa.xqn2_1.qnpn13g2[ie] + @q.x1.xa.xqn2_2.qnpn13g2[ie] + @q.x1.xa.xqn2_3.qnpn13g2[ie] + @q.x1.xa.xqn2_4.qnpn13g2[ie] + @q.x1.xa.xqn1_1.qnpn13g2[ie] + @q.x1.xa.xqn1_2.qnpn13g2[ie] + @q.x1.xa.xqn1_3.qnpn13g2[ie] + @q.x1.xa.xqn1_4.qnpn13g2[ie] + @q.x1.xa.xqn1_5.qnpn13g2[ie] + @q.x1.xa.xqn1_6.qnpn13g2[ie] + @q.x1.xa.xqn1_7.qnpn13g2[ie] + @q.x1.xa.xqn1_8.qnpn13g2[ie] + @q.x1.xa.xqn1_9.qnpn13g2[ie] + @q.x1.xa.xqn1_10.qnpn13g2[ie] + @q.x1.xa.xqn1_11.qnpn13g2[ie] + @q.x1.xa.xqn1_12.qnpn13g2[ie] + @q.x1.xa.xqn1_13.qnpn13g2[ie] + @q.x1.xa.xqn1_14.qnpn13g2[ie] + @q.x1.xa.xqn1_15.qnpn13g2[ie] + @q.x1.xa.xqn1_16.qnpn13g2[ie] + @q.x1.xa.xqn1_17.qnpn13g2[ie] + @q.x1.xa.xqn1_18.qnpn13g2[ie] + @q.x1.xa.xqn1_19.qnpn13g2[ie] + @q.x1.xa.xqn1_20.qnpn13g2[ie])
let top3_a_ua = 1e6 * (@q.x1.xa.xqn3_1.qnpn13g2[ic] + @q.x1.xa.xqn3_2.qnpn13g2[ic] + @q.x1.xa.xqn3_3.qnpn13g2[ic] + @q.x1.xa.xqn3_4.qnpn13g2[ic])
let top4_a_ua = 1e6 * (@q.x1.xa.xqn4_1.qnpn13g2[ic] + @q.x1.xa.xqn4_2.qnpn13g2[ic] + @q.x1.xa.xqn4_3.qnpn13g2[ic] + @q.x1.xa.xqn4_4.qnpn13g2[ic] + @q.x1.xa.xqn4_5.qnpn13g2[ic] + @q.x1.xa.xqn4_6.qnpn13g2[ic] + @q.x1.xa.xqn4_7.qnpn13g2[ic] + @q.x1.xa.xqn4_8.qnpn13g2[ic] + @q.x1.xa.xqn4_9.qnpn13g2[ic] + @q.x1.xa.xqn4_10.qnpn13g2[ic] + @q.x1.xa.xqn4_11.qnpn13g2[ic] + @q.x1.xa.xqn4_12.qnpn13g2[ic] + @q.x1.xa.xqn4_13.qnpn13g2[ic] + @q.x1.xa.xqn4_14.qnpn13g2[ic] + @q.x1.xa.xqn4_15.qnpn13g2[ic] + @q.x1.xa.xqn4_16.qnpn13g2[ic] + @q.x1.xa.xqn4_17.qnpn13g2[ic] + @q.x1.xa.xqn4_18.qnpn13g2[ic] + @q.x1.xa.xqn4_19.qnpn13g2[ic] + @q.x1.xa.xqn4_20.qnpn13g2[ic])
let vce_a_n3 = v(x1.xa.c3) - v(x1.xa.e3)
let vce_a_n2 = v(x1.xa.e3) - v(x1.xa.e)
let vce_a_n4 = v(x1.xa.c4) - v(x1.xa.e4)
let vce_a_n1 = v(x1.xa.e4) - v(x1.xa.e1)
let vce_a_l3 = v(x1.xa.c3) - v(x1.v2bg_a)
let vce_a_b1 = v(x1.xa.nb1)
let vce_a_b5 = v(x1.xa.nc5) - v(x1.xa.eb5)
let output_b_na = 1e9 * abs(@n.x1.xb.xmpo_1.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_2.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_3.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_4.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_5.nsg13_hv_pmos[ids] + @n.x1.xb.xmpo_6.nsg13_hv_pmos[ids])
let r3_b_ua = -1e6 * (@q.x1.xb.xqn2_1.qnpn13g2[ie] + @q.x1.xb.xqn2_2.qnpn13g2[ie] + @q.x1.xb.xqn2_3.qnpn13g2[ie] + @q.x1.xb.xqn2_4.qnpn13g2[ie] + @q.x1.xb.xqn1_1.qnpn13g2[ie] + @q.x1.xb.xqn1_2.qnpn13g2[ie] + @q.x1.xb.xqn1_3.qnpn13g2[ie] + @q.x1.xb.xqn1_4.qnpn13g2[ie] + @q.x1.xb.xqn1_5.qnpn13g2[ie] + @q.x1.xb.xqn1_6.qnpn13g2[ie] + @q.x1.xb.xqn1_7.qnpn13g2[ie] + @q.x1.xb.xqn1_8.qnpn13g2[ie] + @q.x1.xb.xqn1_9.qnpn13g2[ie] + @q.x1.xb.xqn1_10.qnpn13g2[ie] + @q.x1.xb.xqn1_11.qnpn13g2[ie] + @q.x1.xb.xqn1_12.qnpn13g2[ie] + @q.x1.xb.xqn1_13.qnpn13g2[ie] + @q.x1.xb.xqn1_14.qnpn13g2[ie] + @q.x1.xb.xqn1_15.qnpn13g2[ie] + @q.x1.xb.xqn1_16.qnpn13g2[ie] + @q.x1.xb.xqn1_17.qnpn13g2[ie] + @q.x1.xb.xqn1_18.qnpn13g2[ie] + @q.x1.xb.xqn1_19.qnpn13g2[ie] + @q.x1.xb.xqn1_20.qnpn13g2[ie])
let top3_b_ua = 1e6 * (@q.x1.xb.xqn3_1.qnpn13g2[ic] + @q.x1.xb.xqn3_2.qnpn13g2[ic] + @q.x1.xb.xqn3_3.qnpn13g2[ic] + @q.x1.xb.xqn3_4.qnpn13g2[ic])
let top4_b_ua = 1e6 * (@q.x1.xb.xqn4_1.qnpn13g2[ic] + @q.x1.xb.xqn4_2.qnpn13g2[ic] + @q.x1.xb.xqn4_3.qnpn13g2[ic] + @q.x1.xb.xqn4_4.qnpn13g2[ic] + @q.x1.xb.xqn4_5.qnpn13g2[ic] + @q.x1.xb.xqn4_6.qnpn13g2[ic] + @q.x1.xb.xqn4_7.qnpn13g2[ic] + @q.x1.xb.xqn4_8.qnpn13g2[ic] + @q.x1.xb.xqn4_9.qnpn13g2[ic] + @q.x1.xb.xqn4_10.qnpn13g2[ic] + @q.x1.xb.xqn4_11.qnpn13g2[ic] + @q.x1.xb.xqn4_12.qnpn13g2[ic] + @q.x1.xb.xqn4_13.qnpn13g2[ic] + @q.x1.xb.xqn4_14.qnpn13g2[ic] + @q.x1.xb.xqn4_15.qnpn13g2[ic] + @q.x1.xb.xqn4_16.qnpn13g2[ic] + @q.x1.xb.xqn4_17.qnpn13g2[ic] + @q.x1.xb.xqn4_18.qnpn13g2[ic] + @q.x1.xb.xqn4_19.qnpn13g2[ic] + @q.x1.xb.xqn4_20.qnpn13g2[ic])
let vce_b_n3 = v(x1.xb.c3) - v(x1.xb.e3)
let vce_b_n2 = v(x1.xb.e3) - v(x1.xb.e)
let vce_b_n4 = v(x1.xb.c4) - v(x1.xb.e4)
let vce_b_n1 = v(x1.xb.e4) - v(x1.xb.e1)
let vce_b_l3 = v(x1.xb.c3) - v(x1.v2bg_b)
let vce_b_b1 = v(x1.xb.nb1)
let vce_b_b5 = v(x1.xb.nc5) - v(x1.xb.eb5)
print vref_v tap_a_v tap_b_v
print output_a_na r3_a_ua top3_a_ua top4_a_ua
print vce_a_n3 vce_a_n2 vce_a_n4 vce_a_n1 vce_a_l3 vce_a_b1 vce_a_b5
print output_b_na r3_b_ua top3_b_ua top4_b_ua
print vce_b_n3 vce_b_n2 vce_b_n4 vce_b_n1 vce_b_l3 vce_b_b1 vce_b_b5
.endc"}
