v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {core_a_nostart.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 40 0 0 {name=l4 sig_type=std_logic lab=ipt}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* control run: both start-up legs left out, ramp from 0 V, judged on the transient alone
Vdd vdd 0 pwl(0 0 10u \{vdd\})
Vipt ipt 0 1
Cl vref 0 5p
.control
set num_threads=1
save all @n.x1.xmpb2.nsg13_hv_pmos[ids]
tran 0.1u 200u uic
let bias_abs = abs(@n.x1.xmpb2.nsg13_hv_pmos[ids])
meas tran bias_end find bias_abs at=200u
meas tran vref_ctl_end find v(vref) at=200u
let bias_end_na = 1e9 * bias_end
print bias_end_na vref_ctl_end
.endc
"}
