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
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* code chosen at 27 C, then operating points at 3.0 and 3.6 V at the run's temperature with reltol 1e-5;
* voltage across each long-L source at 3.0 V; VREF into 5 pF, IPTAT into 1 V
Vdd vdd 0 \{vdd\}
Vipt ipt 0 1
Cl vref 0 5p
Btemp tnode 0 V=temper
.func ramp(c) \{max(0, min(1, 2*(c-floor(c))-0.5))\}
* trim code on TRIM[3:0], each bit at the supply node or VSS at a whole code, so that the bits ramp with the supply;
* between codes n and n + 1 the bits move together over the middle half, so that a dc sweep of the code steps through
* small changes only
Vcode code 0 0
Bt0 tr0 0 V=v(vdd)*((1-ramp(v(code)))*(floor(v(code))-2*floor(floor(v(code))/2))+ramp(v(code))*(floor(v(code))+1-2*floor((floor(v(code))+1)/2)))
Bt1 tr1 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+ramp(v(code))*(floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4)))
Bt2 tr2 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+ramp(v(code))*(floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8)))
Bt3 tr3 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+ramp(v(code))*(floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16)))
.nodeset v(x1.xa.j)=\{vdd\} v(x1.xa.nq)=0 v(x1.xa.cl)=0 v(x1.xb.j)=\{vdd\} v(x1.xb.nq)=0 v(x1.xb.cl)=0
.control
set num_threads=1
op
let run_temp = v(tnode)
set run_temp = $&run_temp
option temp=27
dc vcode 0 15 0.0625
let vref_code = v(vref)
let trim_code = 0
let index = 1
while index < 16
  if abs(vref_code[16 * index] - 2.5) < abs(vref_code[16 * trim_code] - 2.5)
    let trim_code = index
  end
  let index = index + 1
end
let vref_first_v = vref_code[0]
let vref_last_v = vref_code[240]
print vref_first_v vref_last_v trim_code
alter vcode dc = $&trim_code
option temp=$run_temp
option reltol=1e-5
dc vdd 3.0 3.6 0.6
let vref_low_v = v(vref)[0]
let vref_high_v = v(vref)[1]
let line_signed_mv_per_v = 1e3 * (vref_high_v - vref_low_v) / 0.6
let line_mv_per_v = abs(line_signed_mv_per_v)
let line_temp_c = v(tnode)[0]
print line_temp_c vref_low_v vref_high_v line_signed_mv_per_v line_mv_per_v
let source_a_mpb1_v = v(vdd)[0] - v(x1.xa.g1)[0]
let source_a_mps3_v = v(vdd)[0] - v(x1.xa.c3)[0]
let source_a_mps4_v = v(vdd)[0] - v(x1.xa.c4)[0]
let source_a_mpv_v = v(vdd)[0] - v(x1.xa.vcn)[0]
let source_a_mpk_v = v(vdd)[0] - v(x1.xa.k)[0]
let source_a_mpsu2_v = v(vdd)[0] - v(x1.xa.su2)[0]
let source_a_mpi_v = v(vdd)[0] - v(ipt)[0]
let source_a_mpbl_v = v(vdd)[0] - v(x1.xa.j)[0]
let source_b_mpb1_v = v(vdd)[0] - v(x1.xb.g1)[0]
let source_b_mps3_v = v(vdd)[0] - v(x1.xb.c3)[0]
let source_b_mps4_v = v(vdd)[0] - v(x1.xb.c4)[0]
let source_b_mpv_v = v(vdd)[0] - v(x1.xb.vcn)[0]
let source_b_mpk_v = v(vdd)[0] - v(x1.xb.k)[0]
let source_b_mpsu2_v = v(vdd)[0] - v(x1.xb.su2)[0]
let source_b_mpbl_v = v(vdd)[0] - v(x1.xb.j)[0]
print source_a_mpb1_v source_a_mps3_v source_a_mps4_v source_a_mpv_v source_a_mpk_v source_a_mpsu2_v source_a_mpi_v source_a_mpbl_v source_b_mpb1_v source_b_mps3_v source_b_mps4_v source_b_mpv_v source_b_mpk_v source_b_mpsu2_v source_b_mpbl_v
.endc"}
