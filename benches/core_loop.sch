v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -230 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -170 0 0 {name=lvss lab=0}
C {vsource.sym} -600 -200 0 0 {name=Vipt value=1}
C {lab_pin.sym} -600 -230 0 0 {name=lipt sig_type=std_logic lab=ipt}
C {gnd.sym} -600 -170 0 0 {name=lipt0 lab=0}
C {core_a_loop.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=lx10 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=lx11 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=lx12 sig_type=std_logic lab=vrefa5}
C {lab_pin.sym} -80 40 0 0 {name=lx13 sig_type=std_logic lab=ipt}
C {lab_pin.sym} -80 60 0 0 {name=lx14 sig_type=std_logic lab=xa5}
C {lab_pin.sym} -80 80 0 0 {name=lx15 sig_type=std_logic lab=ga5}
C {core_a_loop.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -20 0 0 {name=lx20 sig_type=std_logic lab=vdd}
C {gnd.sym} 320 0 0 0 {name=lx21 lab=0}
C {lab_pin.sym} 320 20 0 0 {name=lx22 sig_type=std_logic lab=vrefa0}
C {lab_pin.sym} 320 40 0 0 {name=lx23 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 320 60 0 0 {name=lx24 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 320 80 0 0 {name=lx25 sig_type=std_logic lab=ga0}
C {core_b_loop.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 720 -20 0 0 {name=lx30 sig_type=std_logic lab=vdd}
C {gnd.sym} 720 0 0 0 {name=lx31 lab=0}
C {lab_pin.sym} 720 20 0 0 {name=lx32 sig_type=std_logic lab=vrefb5}
C {lab_pin.sym} 720 40 0 0 {name=lx33 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 720 60 0 0 {name=lx34 sig_type=std_logic lab=xb5}
C {lab_pin.sym} 720 80 0 0 {name=lx35 sig_type=std_logic lab=gb5}
C {core_b_loop.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1120 -20 0 0 {name=lx40 sig_type=std_logic lab=vdd}
C {gnd.sym} 1120 0 0 0 {name=lx41 lab=0}
C {lab_pin.sym} 1120 20 0 0 {name=lx42 sig_type=std_logic lab=vrefb0}
C {lab_pin.sym} 1120 40 0 0 {name=lx43 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 1120 60 0 0 {name=lx44 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 1120 80 0 0 {name=lx45 sig_type=std_logic lab=gb0}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* loop broken at the common-source gate: dc through the inductor, ac into the gate
* 1e15 H, because X's own resistance is near 10 Gohm and 1e9 H loaded it with 0.63 Gohm at 0.1 Hz
Cla5 vrefa5 0 5p
Clb5 vrefb5 0 5p
Lba5 xa5 ga5 1e15
Cba5 ga5 ia5 1
Vaca5 ia5 0 dc 0 ac 1
Lba0 xa0 ga0 1e15
Cba0 ga0 ia0 1
Vaca0 ia0 0 dc 0 ac 1
Lbb5 xb5 gb5 1e15
Cbb5 gb5 ib5 1
Vacb5 ib5 0 dc 0 ac 1
Lbb0 xb0 gb0 1e15
Cbb0 gb0 ib0 1
Vacb0 ib0 0 dc 0 ac 1
.control
set num_threads=1
op
let divider_a = v(vrefa5) / v(x1.v2bg)
let divider_b = v(vrefb5) / v(x3.v2bg)
print divider_a divider_b
* x above the source of the mirror's output cascode, 0.2 V or more in a core that holds vref
let xm_a5 = v(xa5) - v(x1.m3)
let xm_a0 = v(xa0) - v(x2.m3)
let xm_b5 = v(xb5) - v(x3.m3)
let xm_b0 = v(xb0) - v(x4.m3)
print xm_a5 xm_a0 xm_b5 xm_b0
ac dec 40 0.1 100meg
let lg_a5 = -v(xa5) / v(ga5)
let mag_a5 = db(lg_a5)
let ph_a5 = 180 / pi * cph(lg_a5)
meas ac ugf_a5 when mag_a5=0 fall=1
meas ac phase_a5 find ph_a5 when mag_a5=0 fall=1
let pm_a5 = 180 + phase_a5
meas ac loop_db_a5 find mag_a5 at=0.1
let lg_a0 = -v(xa0) / v(ga0)
let mag_a0 = db(lg_a0)
let ph_a0 = 180 / pi * cph(lg_a0)
meas ac ugf_a0 when mag_a0=0 fall=1
meas ac phase_a0 find ph_a0 when mag_a0=0 fall=1
let pm_a0 = 180 + phase_a0
meas ac loop_db_a0 find mag_a0 at=0.1
let lg_b5 = -v(xb5) / v(gb5)
let mag_b5 = db(lg_b5)
let ph_b5 = 180 / pi * cph(lg_b5)
meas ac ugf_b5 when mag_b5=0 fall=1
meas ac phase_b5 find ph_b5 when mag_b5=0 fall=1
let pm_b5 = 180 + phase_b5
meas ac loop_db_b5 find mag_b5 at=0.1
let lg_b0 = -v(xb0) / v(gb0)
let mag_b0 = db(lg_b0)
let ph_b0 = 180 / pi * cph(lg_b0)
meas ac ugf_b0 when mag_b0=0 fall=1
meas ac phase_b0 find ph_b0 when mag_b0=0 fall=1
let pm_b0 = 180 + phase_b0
meas ac loop_db_b0 find mag_b0 at=0.1
let gx_a = abs(v(xa5) / v(x1.v2bg))
let gx_b = abs(v(xb5) / v(x3.v2bg))
meas ac gain_x_a find gx_a at=0.1
meas ac gain_x_b find gx_b at=0.1
print pm_a5 ugf_a5 loop_db_a5 pm_a0 ugf_a0 loop_db_a0 pm_b5 ugf_b5 loop_db_b5 pm_b0 ugf_b0 loop_db_b0 gain_x_a gain_x_b
.endc
"}
