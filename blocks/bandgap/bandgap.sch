v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by blocks/bandgap/block.py from analysis/tables/design.csv and trim_segments.csv"}
V {}
S {}
E {}
C {core_a_tap.sym} 1000 0 0 0 {name=xa}
C {core_b_tap.sym} 1000 400 0 0 {name=xb}
C {trim.sym} 1000 200 0 0 {name=xta}
C {trim.sym} 1000 600 0 0 {name=xtb}
C {balance.sym} 1000 800 0 0 {name=xbal}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R24 w=5e-07 l=0.000802066 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RM w=5e-07 l=3.35871e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R5 w=5e-07 l=0.00408641 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 20 860 20 {lab=VREF}
N 920 420 860 420 {lab=VREF}
N 860 420 860 20 {lab=VREF}
N 600 70 600 20 {lab=VREF}
N 600 20 860 20 {lab=VREF}
N 540 20 600 20 {lab=VREF}
C {iopin.sym} 540 20 0 0 {name=p1 lab=VREF}
N 600 130 600 150 {lab=V2BG_B}
N 600 150 600 170 {lab=V2BG_B}
N 600 150 760 150 {lab=V2BG_B}
N 760 150 760 440 {lab=V2BG_B}
N 760 440 920 440 {lab=V2BG_B}
N 600 230 600 250 {lab=V2BG_A}
N 600 250 600 270 {lab=V2BG_A}
N 600 250 700 250 {lab=V2BG_A}
N 700 250 700 60 {lab=V2BG_A}
N 700 60 920 60 {lab=V2BG_A}
C {lab_pin.sym} 760 150 0 0 {name=l1 sig_type=std_logic lab=V2BG_B}
C {lab_pin.sym} 700 250 0 0 {name=l2 sig_type=std_logic lab=V2BG_A}
N 600 330 600 360 {lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 920 80 880 80 {lab=R3T_A}
N 880 80 880 180 {lab=R3T_A}
N 880 180 920 180 {lab=R3T_A}
N 920 460 880 460 {lab=R3T_B}
N 880 460 880 580 {lab=R3T_B}
N 880 580 920 580 {lab=R3T_B}
C {lab_pin.sym} 880 180 0 0 {name=l4 sig_type=std_logic lab=R3T_A}
C {lab_pin.sym} 880 580 0 0 {name=l5 sig_type=std_logic lab=R3T_B}
C {lab_pin.sym} 920 200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l7 sig_type=std_logic lab=BALT}
C {lab_pin.sym} 920 780 0 0 {name=l8 sig_type=std_logic lab=BALT}
C {lab_pin.sym} 920 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 620 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -20 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 380 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 40 0 0 {name=l16 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 920 300 0 0 {name=l17 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 920 280 0 0 {name=l18 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 920 260 0 0 {name=l19 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 920 240 0 0 {name=l20 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 920 700 0 0 {name=l21 sig_type=std_logic lab=TRIM[0]}
C {lab_pin.sym} 920 680 0 0 {name=l22 sig_type=std_logic lab=TRIM[1]}
C {lab_pin.sym} 920 660 0 0 {name=l23 sig_type=std_logic lab=TRIM[2]}
C {lab_pin.sym} 920 640 0 0 {name=l24 sig_type=std_logic lab=TRIM[3]}
C {lab_pin.sym} 920 940 0 0 {name=l25 sig_type=std_logic lab=BAL[0]}
C {lab_pin.sym} 920 920 0 0 {name=l26 sig_type=std_logic lab=BAL[1]}
C {lab_pin.sym} 920 900 0 0 {name=l27 sig_type=std_logic lab=BAL[2]}
C {lab_pin.sym} 920 880 0 0 {name=l28 sig_type=std_logic lab=BAL[3]}
C {lab_pin.sym} 920 860 0 0 {name=l29 sig_type=std_logic lab=BAL[4]}
C {lab_pin.sym} 920 840 0 0 {name=l30 sig_type=std_logic lab=BAL[5]}
C {lab_pin.sym} 920 820 0 0 {name=l31 sig_type=std_logic lab=BAL[6]}
C {lab_pin.sym} 920 100 0 0 {name=l32 sig_type=std_logic lab=OFFA}
C {lab_pin.sym} 920 480 0 0 {name=l33 sig_type=std_logic lab=OFFB}
C {iopin.sym} 200 0 0 0 {name=p2 lab=VDD}
C {iopin.sym} 200 100 0 0 {name=p3 lab=VSS}
C {iopin.sym} 200 200 0 0 {name=p4 lab=IPTAT}
C {iopin.sym} 200 300 0 0 {name=p5 lab=TRIM[3:0]}
C {iopin.sym} 200 400 0 0 {name=p6 lab=BAL[6:0]}
C {iopin.sym} 200 500 0 0 {name=p7 lab=OFFA}
C {iopin.sym} 200 600 0 0 {name=p8 lab=OFFB}
