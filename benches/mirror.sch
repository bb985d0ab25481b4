v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror_cell.sym} 0 0 0 0 {name=x1 cell=mirror_n_w2_l20_1to2}
C {lab_pin.sym} -60 -20 0 0 {name=l1a sig_type=std_logic lab=n1i}
C {lab_pin.sym} -60 0 0 0 {name=l1b sig_type=std_logic lab=n1o}
C {gnd.sym} -60 20 0 0 {name=l1c lab=0}
C {isource.sym} -200 -100 0 0 {name=I1 value=1u}
C {lab_pin.sym} -200 -130 0 0 {name=l1s0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l1s1 sig_type=std_logic lab=n1i}
C {mirror_cell.sym} 600 0 0 0 {name=x2 cell=mirror_p_w2_l20_2to2}
C {lab_pin.sym} 540 -20 0 0 {name=l2a sig_type=std_logic lab=p2i}
C {lab_pin.sym} 540 0 0 0 {name=l2b sig_type=std_logic lab=p2o}
C {lab_pin.sym} 540 20 0 0 {name=l2c sig_type=std_logic lab=vdd}
C {isource.sym} 400 -100 0 0 {name=I2 value=1u}
C {lab_pin.sym} 400 -130 0 0 {name=l2s0 sig_type=std_logic lab=p2i}
C {gnd.sym} 400 -70 0 0 {name=l2s1 lab=0}
C {mirror_cell.sym} 1200 0 0 0 {name=x3 cell=mirror_n_w5_l20_2to2}
C {lab_pin.sym} 1140 -20 0 0 {name=l3a sig_type=std_logic lab=n3i}
C {lab_pin.sym} 1140 0 0 0 {name=l3b sig_type=std_logic lab=n3o}
C {gnd.sym} 1140 20 0 0 {name=l3c lab=0}
C {isource.sym} 1000 -100 0 0 {name=I3 value=5u}
C {lab_pin.sym} 1000 -130 0 0 {name=l3s0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -70 0 0 {name=l3s1 sig_type=std_logic lab=n3i}
C {mirror_cell_well.sym} 1800 0 0 0 {name=x4 cell=mirror_p_w2p5_l20_ng2_2to2_well}
C {lab_pin.sym} 1740 -30 0 0 {name=l4a sig_type=std_logic lab=p4i}
C {lab_pin.sym} 1740 -10 0 0 {name=l4b sig_type=std_logic lab=p4o}
C {lab_pin.sym} 1740 10 0 0 {name=l4c sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 30 0 0 {name=l4d sig_type=std_logic lab=vdd}
C {isource.sym} 1600 -100 0 0 {name=I4 value=2.5u}
C {lab_pin.sym} 1600 -130 0 0 {name=l4s0 sig_type=std_logic lab=p4i}
C {gnd.sym} 1600 -70 0 0 {name=l4s1 lab=0}
C {vsource.sym} -400 -100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -130 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -70 0 0 {name=lvss lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="
* outputs held at the input's drain voltage
E1 n1h 0 n1i 0 1
V1m n1h n1o 0
E2 p2h 0 p2i 0 1
V2m p2o p2h 0
E3 n3h 0 n3i 0 1
V3m n3h n3o 0
E4 p4h 0 p4i 0 1
V4m p4o p4h 0
.control
set num_threads=1
op
let error_n_w2_l20_1to2 = 100 * (i(V1m) / 1e-6 / 2 - 1)
print error_n_w2_l20_1to2
let ratio_error_pct = abs(error_n_w2_l20_1to2)
print ratio_error_pct
let vin_n_w2_l20_1to2 = v(n1i)
print vin_n_w2_l20_1to2
let error_p_w2_l20_2to2 = 100 * (i(V2m) / 1e-6 / 1 - 1)
print error_p_w2_l20_2to2
let ratio_error_pct = abs(error_p_w2_l20_2to2)
print ratio_error_pct
let vin_p_w2_l20_2to2 = v(p2i)
print vin_p_w2_l20_2to2
let error_n_w5_l20_2to2 = 100 * (i(V3m) / 5e-6 / 1 - 1)
print error_n_w5_l20_2to2
let ratio_error_pct = abs(error_n_w5_l20_2to2)
print ratio_error_pct
let vin_n_w5_l20_2to2 = v(n3i)
print vin_n_w5_l20_2to2
let error_p_w2p5_l20_ng2_2to2_well = 100 * (i(V4m) / 2.5e-6 / 1 - 1)
print error_p_w2p5_l20_ng2_2to2_well
let ratio_error_pct = abs(error_p_w2p5_l20_ng2_2to2_well)
print ratio_error_pct
let vin_p_w2p5_l20_ng2_2to2_well = v(p4i)
print vin_p_w2p5_l20_ng2_2to2_well
.endc
"}
