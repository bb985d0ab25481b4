v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {npn_array.sym} 0 0 0 0 {name=x1 cell=npn_array_nx1}
C {lab_pin.sym} -60 -60 0 0 {name=l1a sig_type=std_logic lab=d1_1}
C {lab_pin.sym} -60 -40 0 0 {name=l1b sig_type=std_logic lab=d1_1}
C {gnd.sym} -60 -20 0 0 {name=l1c lab=0}
C {lab_pin.sym} -60 0 0 0 {name=l1d sig_type=std_logic lab=d5_1}
C {lab_pin.sym} -60 20 0 0 {name=l1e sig_type=std_logic lab=d5_1}
C {gnd.sym} -60 40 0 0 {name=l1f lab=0}
C {gnd.sym} -60 60 0 0 {name=l1g lab=0}
C {isource.sym} -200 -100 0 0 {name=I11 value=1u}
C {lab_pin.sym} -200 -130 0 0 {name=l1h sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l1i sig_type=std_logic lab=d1_1}
C {isource.sym} -200 100 0 0 {name=I51 value=1u}
C {lab_pin.sym} -200 70 0 0 {name=l1j sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 130 0 0 {name=l1k sig_type=std_logic lab=d5_1}
C {npn_array.sym} 500 0 0 0 {name=x2 cell=npn_array_nx1_gap1}
C {lab_pin.sym} 440 -60 0 0 {name=l2a sig_type=std_logic lab=d1_2}
C {lab_pin.sym} 440 -40 0 0 {name=l2b sig_type=std_logic lab=d1_2}
C {gnd.sym} 440 -20 0 0 {name=l2c lab=0}
C {lab_pin.sym} 440 0 0 0 {name=l2d sig_type=std_logic lab=d5_2}
C {lab_pin.sym} 440 20 0 0 {name=l2e sig_type=std_logic lab=d5_2}
C {gnd.sym} 440 40 0 0 {name=l2f lab=0}
C {gnd.sym} 440 60 0 0 {name=l2g lab=0}
C {isource.sym} 300 -100 0 0 {name=I12 value=1u}
C {lab_pin.sym} 300 -130 0 0 {name=l2h sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -70 0 0 {name=l2i sig_type=std_logic lab=d1_2}
C {isource.sym} 300 100 0 0 {name=I52 value=1u}
C {lab_pin.sym} 300 70 0 0 {name=l2j sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 130 0 0 {name=l2k sig_type=std_logic lab=d5_2}
C {npn_array.sym} 1000 0 0 0 {name=x3 cell=npn_array_nx2}
C {lab_pin.sym} 940 -60 0 0 {name=l3a sig_type=std_logic lab=d1_3}
C {lab_pin.sym} 940 -40 0 0 {name=l3b sig_type=std_logic lab=d1_3}
C {gnd.sym} 940 -20 0 0 {name=l3c lab=0}
C {lab_pin.sym} 940 0 0 0 {name=l3d sig_type=std_logic lab=d5_3}
C {lab_pin.sym} 940 20 0 0 {name=l3e sig_type=std_logic lab=d5_3}
C {gnd.sym} 940 40 0 0 {name=l3f lab=0}
C {gnd.sym} 940 60 0 0 {name=l3g lab=0}
C {isource.sym} 800 -100 0 0 {name=I13 value=1u}
C {lab_pin.sym} 800 -130 0 0 {name=l3h sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -70 0 0 {name=l3i sig_type=std_logic lab=d1_3}
C {isource.sym} 800 100 0 0 {name=I53 value=1u}
C {lab_pin.sym} 800 70 0 0 {name=l3j sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 130 0 0 {name=l3k sig_type=std_logic lab=d5_3}
C {npn_unit.sym} 1500 0 0 0 {name=x4 cell=npn_unit_nx1}
C {lab_pin.sym} 1440 -30 0 0 {name=l4a sig_type=std_logic lab=d_4}
C {lab_pin.sym} 1440 -10 0 0 {name=l4b sig_type=std_logic lab=d_4}
C {gnd.sym} 1440 10 0 0 {name=l4c lab=0}
C {gnd.sym} 1440 30 0 0 {name=l4d lab=0}
C {isource.sym} 1300 -100 0 0 {name=I4 value=1u}
C {lab_pin.sym} 1300 -130 0 0 {name=l4e sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -70 0 0 {name=l4f sig_type=std_logic lab=d_4}
C {npn_unit.sym} 2000 0 0 0 {name=x5 cell=npn_unit_nx2}
C {lab_pin.sym} 1940 -30 0 0 {name=l5a sig_type=std_logic lab=d_5}
C {lab_pin.sym} 1940 -10 0 0 {name=l5b sig_type=std_logic lab=d_5}
C {gnd.sym} 1940 10 0 0 {name=l5c lab=0}
C {gnd.sym} 1940 30 0 0 {name=l5d lab=0}
C {isource.sym} 1800 -100 0 0 {name=I5 value=1u}
C {lab_pin.sym} 1800 -130 0 0 {name=l5e sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -70 0 0 {name=l5f sig_type=std_logic lab=d_5}
C {vsource.sym} -500 -100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -500 -130 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -500 -70 0 0 {name=lvss lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="
Btemp tsense 0 V=temper
.control
set num_threads=1
op
let nf_model = @x1.xqc1:npn13g2_nx_vbic[nf]
let dvbe_hand_mv = 1000 * nf_model * 8.617333e-5 * (v(tsense) + 273.15) * ln(5)
print nf_model
print dvbe_hand_mv
let dvbe_mv = 1000 * (v(d1_1) - v(d5_1))
print dvbe_mv
let dvbe_mv = 1000 * (v(d1_2) - v(d5_2))
print dvbe_mv
let dvbe_mv = 1000 * (v(d1_3) - v(d5_3))
print dvbe_mv
let vbe_unit_mv = 1000 * v(d_4)
print vbe_unit_mv
let vbe_nx1_nx2_mv = 1000 * (v(d_4) - v(d_5))
let vbe_nx1_nx2_hand_mv = 1000 * nf_model * 8.617333e-5 * (v(tsense) + 273.15) * ln(2)
print vbe_nx1_nx2_mv
print vbe_nx1_nx2_hand_mv
.endc
"}
