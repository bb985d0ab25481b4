v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {core_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=l2 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=vrefa}
C {lab_pin.sym} -80 40 0 0 {name=l3i sig_type=std_logic lab=ipt}
C {core_b.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -20 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {gnd.sym} 320 0 0 0 {name=l5 lab=0}
C {lab_pin.sym} 320 20 0 0 {name=l6 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 320 40 0 0 {name=l6i sig_type=std_logic lab=ipt}
C {vsource.sym} -300 -100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -300 -130 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 -70 0 0 {name=l8 lab=0}
C {vsource.sym} -500 -100 0 0 {name=Vipt value=1}
C {lab_pin.sym} -500 -130 0 0 {name=l9 sig_type=std_logic lab=ipt}
C {gnd.sym} -500 -70 0 0 {name=l10 lab=0}
C {code_shown.sym} -300 150 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
dc temp -40 100 5 Vdd 3.0 3.6 0.6
let vce_a_n3 = v(x1.c3) - v(x1.e3)
meas dc vce_a_n3_max max vce_a_n3
meas dc vce_a_n3_min min vce_a_n3
let vce_a_n2 = v(x1.e3) - v(x1.e)
meas dc vce_a_n2_max max vce_a_n2
meas dc vce_a_n2_min min vce_a_n2
let vce_a_n4 = v(x1.c4) - v(x1.e4)
meas dc vce_a_n4_max max vce_a_n4
meas dc vce_a_n4_min min vce_a_n4
let vce_a_n1 = v(x1.e4) - v(x1.e1)
meas dc vce_a_n1_max max vce_a_n1
meas dc vce_a_n1_min min vce_a_n1
let vce_a_b1 = v(x1.nb1)
meas dc vce_a_b1_max max vce_a_b1
meas dc vce_a_b1_min min vce_a_b1
let vce_a_b5 = v(x1.nc5) - v(x1.eb5)
meas dc vce_a_b5_max max vce_a_b5
meas dc vce_a_b5_min min vce_a_b5
let vce_b_n3 = v(x2.c3) - v(x2.e3)
meas dc vce_b_n3_max max vce_b_n3
meas dc vce_b_n3_min min vce_b_n3
let vce_b_n2 = v(x2.e3) - v(x2.e)
meas dc vce_b_n2_max max vce_b_n2
meas dc vce_b_n2_min min vce_b_n2
let vce_b_n4 = v(x2.c4) - v(x2.e4)
meas dc vce_b_n4_max max vce_b_n4
meas dc vce_b_n4_min min vce_b_n4
let vce_b_n1 = v(x2.e4) - v(x2.e1)
meas dc vce_b_n1_max max vce_b_n1
meas dc vce_b_n1_min min vce_b_n1
let vce_b_b1 = v(x2.nb1)
meas dc vce_b_b1_max max vce_b_b1
meas dc vce_b_b1_min min vce_b_b1
let vce_b_b5 = v(x2.nc5) - v(x2.eb5)
meas dc vce_b_b5_max max vce_b_b5
meas dc vce_b_b5_min min vce_b_b5
let vce_max_v = vce_a_n3_max
let vce_max_v = (vce_max_v + vce_a_n2_max + abs(vce_max_v - vce_a_n2_max)) / 2
let vce_max_v = (vce_max_v + vce_a_n4_max + abs(vce_max_v - vce_a_n4_max)) / 2
let vce_max_v = (vce_max_v + vce_a_n1_max + abs(vce_max_v - vce_a_n1_max)) / 2
let vce_max_v = (vce_max_v + vce_a_b1_max + abs(vce_max_v - vce_a_b1_max)) / 2
let vce_max_v = (vce_max_v + vce_a_b5_max + abs(vce_max_v - vce_a_b5_max)) / 2
let vce_max_v = (vce_max_v + vce_b_n3_max + abs(vce_max_v - vce_b_n3_max)) / 2
let vce_max_v = (vce_max_v + vce_b_n2_max + abs(vce_max_v - vce_b_n2_max)) / 2
let vce_max_v = (vce_max_v + vce_b_n4_max + abs(vce_max_v - vce_b_n4_max)) / 2
let vce_max_v = (vce_max_v + vce_b_n1_max + abs(vce_max_v - vce_b_n1_max)) / 2
let vce_max_v = (vce_max_v + vce_b_b1_max + abs(vce_max_v - vce_b_b1_max)) / 2
let vce_max_v = (vce_max_v + vce_b_b5_max + abs(vce_max_v - vce_b_b5_max)) / 2
print vce_a_n3_max vce_a_n3_min vce_a_n2_max vce_a_n2_min vce_a_n4_max vce_a_n4_min vce_a_n1_max vce_a_n1_min vce_a_b1_max vce_a_b1_min vce_a_b5_max vce_a_b5_min vce_b_n3_max vce_b_n3_min vce_b_n2_max vce_b_n2_min vce_b_n4_max vce_b_n4_min vce_b_n1_max vce_b_n1_min vce_b_b1_max vce_b_b1_min vce_b_b5_max vce_b_b5_min
print vce_max_v
.endc
"}
