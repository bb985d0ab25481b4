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
C {core_a_offset.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=lx10 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=lx11 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=lx12 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 40 0 0 {name=lx13 sig_type=std_logic lab=ipt}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* gate offsets of the matched devices of core A: the runner sets one of off_* to 2 mV in each run and reads VREF
* at -40, 27 and 100 C; each offset run starts from the base run's node voltages
.param off_mps3=0 off_mps4=0 off_mnm3=0 off_mnm4=0 off_mnc3=0 off_mnc4=0 off_mpc3=0 off_mpc4=0
.param off_mnk3=0 off_mnk4=0 off_mpb1=0 off_mpb2=0 off_mnb1=0 off_mnb2=0 off_mpv=0 off_mnv=0
* leg 2 and the clamp's diode off, as in core_startup
.nodeset v(x1.j)=\{vdd\} v(x1.nq)=0 v(x1.cl)=0
.control
set num_threads=1
op
let gm_mps3_unit = @n.x1.xmps3_1.nsg13_hv_pmos[gm]
let gm_mnm3_unit = @n.x1.xmnm3_1.nsg13_hv_nmos[gm]
let gmb_mnm3_unit = @n.x1.xmnm3_1.nsg13_hv_nmos[gmb]
let ids_mnm3_unit = @n.x1.xmnm3_1.nsg13_hv_nmos[ids]
let v_n3 = v(x1.n3)
echo \\"gm_mps3_unit = $&gm_mps3_unit\\"
echo \\"gm_mnm3_unit = $&gm_mnm3_unit\\"
echo \\"gmb_mnm3_unit = $&gmb_mnm3_unit\\"
echo \\"ids_mnm3_unit = $&ids_mnm3_unit\\"
echo \\"v_n3 = $&v_n3\\"
* node voltages of the base run, which the runner gives the offset runs as a nodeset
print v(vref) v(x1.v2bg) v(x1.e) v(x1.e1) v(x1.e1m) v(x1.e3) v(x1.e4) v(x1.c3) v(x1.c4) v(x1.x) v(x1.d4) v(x1.m3) v(x1.m4)
print v(x1.n3) v(x1.n4) v(x1.vcn) v(x1.vcr) v(x1.cl) v(x1.g1) v(x1.g2) v(x1.nb1) v(x1.nc5) v(x1.eb5) v(x1.pd) v(x1.scs)
print v(x1.j) v(x1.nq) v(x1.k) v(x1.su1) v(x1.su2) v(x1.s2) v(x1.s3)
* both sweeps start at 27 C and step by 1 C, which keeps every run on the core's operating point; VREF is printed in uV
* from 2.5 V, so that the printed digits resolve 1 nV
dc temp 27 100 1
let warm = 1e6 * (v(vref)[0] - 2.5)
let hot = 1e6 * (v(vref)[73] - 2.5)
echo \\"vref_27_uv = $&warm\\"
echo \\"vref_100_uv = $&hot\\"
dc temp 27 -40 -1
let cold = 1e6 * (v(vref)[67] - 2.5)
echo \\"vref_m40_uv = $&cold\\"
.endc
"}
