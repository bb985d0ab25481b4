v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by benches/bandgap_benches.py"}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {vsource.sym} -200 30 0 0 {name=Vg value=\{vdd\}}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=db}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 0 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} -200 60 0 0 {name=l10 sig_type=std_logic lab=0}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="* one trim switch unit and one balance switch on, each drain swept a few mV above its source at VSS
Vd d 0 0
Vdb db 0 0
.control
set num_threads=1
dc vd 0 0.004 0.001
let current = -i(vd)
let ron_unit_ohm = (v(d)[4] - v(d)[0]) / (current[4] - current[0])
print ron_unit_ohm
dc vdb 0 0.004 0.001
let current = -i(vdb)
let ron_balance_ohm = (v(db)[4] - v(db)[0]) / (current[4] - current[0])
print ron_balance_ohm
.endc"}
