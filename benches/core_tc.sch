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
dc temp -40 100 1
let slope_a = deriv(v(vrefa))
let slope_b = deriv(v(vrefb))
meas dc t0_a when slope_a=0 cross=1
meas dc t0_b when slope_b=0 cross=1
meas dc v2bg_a_27 find v(x1.v2bg) at=27
meas dc v2bg_b_27 find v(x2.v2bg) at=27
meas dc vref_a_27 find v(vrefa) at=27
meas dc vref_b_27 find v(vrefb) at=27
meas dc vref_a_peak max v(vrefa)
meas dc vref_b_peak max v(vrefb)
meas dc vref_a_low min v(vrefa)
meas dc vref_b_low min v(vrefb)
let vref_a_pp_mv = 1000 * (vref_a_peak - vref_a_low)
let vref_b_pp_mv = 1000 * (vref_b_peak - vref_b_low)
print t0_a t0_b v2bg_a_27 v2bg_b_27 vref_a_27 vref_b_27 vref_a_pp_mv vref_b_pp_mv
.endc
"}
