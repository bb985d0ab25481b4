v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -230 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -400 -170 0 0 {name=lvss lab=0}
C {core_a.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=lx10 sig_type=std_logic lab=vdd}
C {gnd.sym} -80 0 0 0 {name=lx11 lab=0}
C {lab_pin.sym} -80 20 0 0 {name=lx12 sig_type=std_logic lab=vref05}
C {lab_pin.sym} -80 40 0 0 {name=lx13 sig_type=std_logic lab=i05}
C {core_a.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 320 -20 0 0 {name=lx20 sig_type=std_logic lab=vdd}
C {gnd.sym} 320 0 0 0 {name=lx21 lab=0}
C {lab_pin.sym} 320 20 0 0 {name=lx22 sig_type=std_logic lab=vref15}
C {lab_pin.sym} 320 40 0 0 {name=lx23 sig_type=std_logic lab=i15}
C {code_shown.sym} -600 200 0 0 {name=control only_toplevel=false value="
* iptat into 0.5 V and into 1.5 V, read by ammeters
Vi05 i05 0 0.5
Vi15 i15 0 1.5
.control
set num_threads=1
* both sweeps start at 27 C, because an operating point at -40 C found no solution for a mismatch sample (seed 24)
dc temp 27 100 1
meas dc iptat_05_27 find i(Vi05) at=27
meas dc iptat_05_100 find i(Vi05) at=100
meas dc iptat_15_27 find i(Vi15) at=27
meas dc iptat_15_100 find i(Vi15) at=100
dc temp 27 -40 -1
meas dc iptat_05_m40 find i(Vi05) at=-40
meas dc iptat_15_m40 find i(Vi15) at=-40
print iptat_05_m40 iptat_05_27 iptat_05_100 iptat_15_m40 iptat_15_27 iptat_15_100
.endc
"}
