v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -230 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -170 0 0 {name=lvss lab=0}
C {vsource.sym} -250 -200 0 0 {name=Vipt value=1}
C {lab_pin.sym} -250 -230 0 0 {name=lipt sig_type=std_logic lab=ipt}
C {gnd.sym} -250 -170 0 0 {name=livss lab=0}
C {core_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=lx10 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=lx11 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=lx12 sig_type=std_logic lab=vrefa}
C {lab_pin.sym} -80 40 0 0 {name=lx13 sig_type=std_logic lab=ipt}
C {core_b.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -20 0 0 {name=lx20 sig_type=std_logic lab=vdd}
C {gnd.sym} 320 0 0 0 {name=lx21 lab=0}
C {lab_pin.sym} 320 20 0 0 {name=lx22 sig_type=std_logic lab=vrefb}
C {lab_pin.sym} 320 40 0 0 {name=lx23 sig_type=std_logic lab=ipt}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* untrimmed VREF of both cores from -40 to 100 C; the runner sets the seed and trims each sample itself
* leg 2 and the clamp's diode off, as in core_startup
.nodeset v(x1.j)=\{vdd\} v(x1.nq)=0 v(x1.cl)=0 v(x2.j)=\{vdd\} v(x2.nq)=0 v(x2.cl)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* both sweeps start at 27 C and step by 1 C, because a sweep that started from a fresh operating point at 25 C found
* no solution for a mismatch sample that solved at 27 C
dc temp 27 100 1
let vrefa = v(vrefa)
let vrefb = v(vrefb)
wrdata hot.txt vrefa vrefb
dc temp 27 -40 -1
let vrefa = v(vrefa)
let vrefb = v(vrefb)
wrdata cold.txt vrefa vrefb
.endc
"}
