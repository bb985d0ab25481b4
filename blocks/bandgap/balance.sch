v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by blocks/bandgap/block.py from analysis/tables/design.csv and trim_segments.csv"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 200 0 0 {name=p3 lab=B6}
C {iopin.sym} -400 300 0 0 {name=p4 lab=B5}
C {iopin.sym} -400 400 0 0 {name=p5 lab=B4}
C {iopin.sym} -400 500 0 0 {name=p6 lab=B3}
C {iopin.sym} -400 600 0 0 {name=p7 lab=B2}
C {iopin.sym} -400 700 0 0 {name=p8 lab=B1}
C {iopin.sym} -400 800 0 0 {name=p9 lab=B0}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB0_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSB0 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB1_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=n2_1}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB1_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=n2_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSB1 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB2_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=n3_1}
C {lab_pin.sym} 1000 30 0 0 {name=l16 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB2_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=n3_2}
C {lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=n3_1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB2_3 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l19 sig_type=std_logic lab=n3_3}
C {lab_pin.sym} 1400 30 0 0 {name=l20 sig_type=std_logic lab=n3_2}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB2_4 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l21 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1600 30 0 0 {name=l22 sig_type=std_logic lab=n3_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MSB2 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1820 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RB3_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l27 sig_type=std_logic lab=n4_1}
C {lab_pin.sym} 2000 30 0 0 {name=l28 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RB3_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l29 sig_type=std_logic lab=n4_2}
C {lab_pin.sym} 2200 30 0 0 {name=l30 sig_type=std_logic lab=n4_1}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RB3_3 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l31 sig_type=std_logic lab=n4_3}
C {lab_pin.sym} 2400 30 0 0 {name=l32 sig_type=std_logic lab=n4_2}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RB3_4 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l33 sig_type=std_logic lab=n4_4}
C {lab_pin.sym} 2600 30 0 0 {name=l34 sig_type=std_logic lab=n4_3}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RB3_5 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l35 sig_type=std_logic lab=n4_5}
C {lab_pin.sym} 2800 30 0 0 {name=l36 sig_type=std_logic lab=n4_4}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RB3_6 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l37 sig_type=std_logic lab=n4_6}
C {lab_pin.sym} 3000 30 0 0 {name=l38 sig_type=std_logic lab=n4_5}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RB3_7 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l39 sig_type=std_logic lab=n4_7}
C {lab_pin.sym} 3200 30 0 0 {name=l40 sig_type=std_logic lab=n4_6}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RB3_8 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l41 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3400 30 0 0 {name=l42 sig_type=std_logic lab=n4_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MSB3 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l43 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3580 0 0 0 {name=l44 sig_type=std_logic lab=B3}
C {lab_pin.sym} 3620 30 0 0 {name=l45 sig_type=std_logic lab=n3}
C {lab_pin.sym} 3620 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=RB4_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 0 0 {name=l47 sig_type=std_logic lab=n5_1}
C {lab_pin.sym} 3800 30 0 0 {name=l48 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB4_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l49 sig_type=std_logic lab=n5_2}
C {lab_pin.sym} 0 230 0 0 {name=l50 sig_type=std_logic lab=n5_1}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RB4_3 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l51 sig_type=std_logic lab=n5_3}
C {lab_pin.sym} 200 230 0 0 {name=l52 sig_type=std_logic lab=n5_2}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RB4_4 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l53 sig_type=std_logic lab=n5_4}
C {lab_pin.sym} 400 230 0 0 {name=l54 sig_type=std_logic lab=n5_3}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RB4_5 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l55 sig_type=std_logic lab=n5_5}
C {lab_pin.sym} 600 230 0 0 {name=l56 sig_type=std_logic lab=n5_4}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RB4_6 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l57 sig_type=std_logic lab=n5_6}
C {lab_pin.sym} 800 230 0 0 {name=l58 sig_type=std_logic lab=n5_5}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RB4_7 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l59 sig_type=std_logic lab=n5_7}
C {lab_pin.sym} 1000 230 0 0 {name=l60 sig_type=std_logic lab=n5_6}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RB4_8 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l61 sig_type=std_logic lab=n5_8}
C {lab_pin.sym} 1200 230 0 0 {name=l62 sig_type=std_logic lab=n5_7}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RB4_9 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l63 sig_type=std_logic lab=n5_9}
C {lab_pin.sym} 1400 230 0 0 {name=l64 sig_type=std_logic lab=n5_8}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RB4_10 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l65 sig_type=std_logic lab=n5_10}
C {lab_pin.sym} 1600 230 0 0 {name=l66 sig_type=std_logic lab=n5_9}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RB4_11 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l67 sig_type=std_logic lab=n5_11}
C {lab_pin.sym} 1800 230 0 0 {name=l68 sig_type=std_logic lab=n5_10}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RB4_12 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l69 sig_type=std_logic lab=n5_12}
C {lab_pin.sym} 2000 230 0 0 {name=l70 sig_type=std_logic lab=n5_11}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RB4_13 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l71 sig_type=std_logic lab=n5_13}
C {lab_pin.sym} 2200 230 0 0 {name=l72 sig_type=std_logic lab=n5_12}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RB4_14 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l73 sig_type=std_logic lab=n5_14}
C {lab_pin.sym} 2400 230 0 0 {name=l74 sig_type=std_logic lab=n5_13}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RB4_15 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l75 sig_type=std_logic lab=n5_15}
C {lab_pin.sym} 2600 230 0 0 {name=l76 sig_type=std_logic lab=n5_14}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RB4_16 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l77 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2800 230 0 0 {name=l78 sig_type=std_logic lab=n5_15}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MSB4 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l79 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2980 200 0 0 {name=l80 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3020 230 0 0 {name=l81 sig_type=std_logic lab=n4}
C {lab_pin.sym} 3020 200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=RB5_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 170 0 0 {name=l83 sig_type=std_logic lab=n6_1}
C {lab_pin.sym} 3200 230 0 0 {name=l84 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RB5_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 170 0 0 {name=l85 sig_type=std_logic lab=n6_2}
C {lab_pin.sym} 3400 230 0 0 {name=l86 sig_type=std_logic lab=n6_1}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RB5_3 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l87 sig_type=std_logic lab=n6_3}
C {lab_pin.sym} 3600 230 0 0 {name=l88 sig_type=std_logic lab=n6_2}
C {sg13g2_pr/rppd.sym} 3800 200 0 0 {name=RB5_4 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 170 0 0 {name=l89 sig_type=std_logic lab=n6_4}
C {lab_pin.sym} 3800 230 0 0 {name=l90 sig_type=std_logic lab=n6_3}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB5_5 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l91 sig_type=std_logic lab=n6_5}
C {lab_pin.sym} 0 430 0 0 {name=l92 sig_type=std_logic lab=n6_4}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB5_6 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l93 sig_type=std_logic lab=n6_6}
C {lab_pin.sym} 200 430 0 0 {name=l94 sig_type=std_logic lab=n6_5}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RB5_7 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l95 sig_type=std_logic lab=n6_7}
C {lab_pin.sym} 400 430 0 0 {name=l96 sig_type=std_logic lab=n6_6}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RB5_8 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l97 sig_type=std_logic lab=n6_8}
C {lab_pin.sym} 600 430 0 0 {name=l98 sig_type=std_logic lab=n6_7}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RB5_9 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l99 sig_type=std_logic lab=n6_9}
C {lab_pin.sym} 800 430 0 0 {name=l100 sig_type=std_logic lab=n6_8}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RB5_10 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l101 sig_type=std_logic lab=n6_10}
C {lab_pin.sym} 1000 430 0 0 {name=l102 sig_type=std_logic lab=n6_9}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB5_11 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l103 sig_type=std_logic lab=n6_11}
C {lab_pin.sym} 1200 430 0 0 {name=l104 sig_type=std_logic lab=n6_10}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RB5_12 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l105 sig_type=std_logic lab=n6_12}
C {lab_pin.sym} 1400 430 0 0 {name=l106 sig_type=std_logic lab=n6_11}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RB5_13 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l107 sig_type=std_logic lab=n6_13}
C {lab_pin.sym} 1600 430 0 0 {name=l108 sig_type=std_logic lab=n6_12}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RB5_14 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l109 sig_type=std_logic lab=n6_14}
C {lab_pin.sym} 1800 430 0 0 {name=l110 sig_type=std_logic lab=n6_13}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RB5_15 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l111 sig_type=std_logic lab=n6_15}
C {lab_pin.sym} 2000 430 0 0 {name=l112 sig_type=std_logic lab=n6_14}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RB5_16 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l113 sig_type=std_logic lab=n6_16}
C {lab_pin.sym} 2200 430 0 0 {name=l114 sig_type=std_logic lab=n6_15}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RB5_17 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l115 sig_type=std_logic lab=n6_17}
C {lab_pin.sym} 2400 430 0 0 {name=l116 sig_type=std_logic lab=n6_16}
C {sg13g2_pr/rppd.sym} 2600 400 0 0 {name=RB5_18 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l117 sig_type=std_logic lab=n6_18}
C {lab_pin.sym} 2600 430 0 0 {name=l118 sig_type=std_logic lab=n6_17}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RB5_19 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l119 sig_type=std_logic lab=n6_19}
C {lab_pin.sym} 2800 430 0 0 {name=l120 sig_type=std_logic lab=n6_18}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=RB5_20 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l121 sig_type=std_logic lab=n6_20}
C {lab_pin.sym} 3000 430 0 0 {name=l122 sig_type=std_logic lab=n6_19}
C {sg13g2_pr/rppd.sym} 3200 400 0 0 {name=RB5_21 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l123 sig_type=std_logic lab=n6_21}
C {lab_pin.sym} 3200 430 0 0 {name=l124 sig_type=std_logic lab=n6_20}
C {sg13g2_pr/rppd.sym} 3400 400 0 0 {name=RB5_22 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 370 0 0 {name=l125 sig_type=std_logic lab=n6_22}
C {lab_pin.sym} 3400 430 0 0 {name=l126 sig_type=std_logic lab=n6_21}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RB5_23 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l127 sig_type=std_logic lab=n6_23}
C {lab_pin.sym} 3600 430 0 0 {name=l128 sig_type=std_logic lab=n6_22}
C {sg13g2_pr/rppd.sym} 3800 400 0 0 {name=RB5_24 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 370 0 0 {name=l129 sig_type=std_logic lab=n6_24}
C {lab_pin.sym} 3800 430 0 0 {name=l130 sig_type=std_logic lab=n6_23}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB5_25 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l131 sig_type=std_logic lab=n6_25}
C {lab_pin.sym} 0 630 0 0 {name=l132 sig_type=std_logic lab=n6_24}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RB5_26 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l133 sig_type=std_logic lab=n6_26}
C {lab_pin.sym} 200 630 0 0 {name=l134 sig_type=std_logic lab=n6_25}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RB5_27 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l135 sig_type=std_logic lab=n6_27}
C {lab_pin.sym} 400 630 0 0 {name=l136 sig_type=std_logic lab=n6_26}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RB5_28 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l137 sig_type=std_logic lab=n6_28}
C {lab_pin.sym} 600 630 0 0 {name=l138 sig_type=std_logic lab=n6_27}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RB5_29 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l139 sig_type=std_logic lab=n6_29}
C {lab_pin.sym} 800 630 0 0 {name=l140 sig_type=std_logic lab=n6_28}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RB5_30 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l141 sig_type=std_logic lab=n6_30}
C {lab_pin.sym} 1000 630 0 0 {name=l142 sig_type=std_logic lab=n6_29}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RB5_31 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l143 sig_type=std_logic lab=n6_31}
C {lab_pin.sym} 1200 630 0 0 {name=l144 sig_type=std_logic lab=n6_30}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB5_32 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l145 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1400 630 0 0 {name=l146 sig_type=std_logic lab=n6_31}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MSB5 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l147 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1580 600 0 0 {name=l148 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1620 630 0 0 {name=l149 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1620 600 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RB6_1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l151 sig_type=std_logic lab=n7_1}
C {lab_pin.sym} 1800 630 0 0 {name=l152 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RB6_2 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l153 sig_type=std_logic lab=n7_2}
C {lab_pin.sym} 2000 630 0 0 {name=l154 sig_type=std_logic lab=n7_1}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RB6_3 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 570 0 0 {name=l155 sig_type=std_logic lab=n7_3}
C {lab_pin.sym} 2200 630 0 0 {name=l156 sig_type=std_logic lab=n7_2}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RB6_4 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l157 sig_type=std_logic lab=n7_4}
C {lab_pin.sym} 2400 630 0 0 {name=l158 sig_type=std_logic lab=n7_3}
C {sg13g2_pr/rppd.sym} 2600 600 0 0 {name=RB6_5 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 570 0 0 {name=l159 sig_type=std_logic lab=n7_5}
C {lab_pin.sym} 2600 630 0 0 {name=l160 sig_type=std_logic lab=n7_4}
C {sg13g2_pr/rppd.sym} 2800 600 0 0 {name=RB6_6 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l161 sig_type=std_logic lab=n7_6}
C {lab_pin.sym} 2800 630 0 0 {name=l162 sig_type=std_logic lab=n7_5}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RB6_7 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l163 sig_type=std_logic lab=n7_7}
C {lab_pin.sym} 3000 630 0 0 {name=l164 sig_type=std_logic lab=n7_6}
C {sg13g2_pr/rppd.sym} 3200 600 0 0 {name=RB6_8 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 570 0 0 {name=l165 sig_type=std_logic lab=n7_8}
C {lab_pin.sym} 3200 630 0 0 {name=l166 sig_type=std_logic lab=n7_7}
C {sg13g2_pr/rppd.sym} 3400 600 0 0 {name=RB6_9 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 570 0 0 {name=l167 sig_type=std_logic lab=n7_9}
C {lab_pin.sym} 3400 630 0 0 {name=l168 sig_type=std_logic lab=n7_8}
C {sg13g2_pr/rppd.sym} 3600 600 0 0 {name=RB6_10 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 570 0 0 {name=l169 sig_type=std_logic lab=n7_10}
C {lab_pin.sym} 3600 630 0 0 {name=l170 sig_type=std_logic lab=n7_9}
C {sg13g2_pr/rppd.sym} 3800 600 0 0 {name=RB6_11 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 570 0 0 {name=l171 sig_type=std_logic lab=n7_11}
C {lab_pin.sym} 3800 630 0 0 {name=l172 sig_type=std_logic lab=n7_10}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RB6_12 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l173 sig_type=std_logic lab=n7_12}
C {lab_pin.sym} 0 830 0 0 {name=l174 sig_type=std_logic lab=n7_11}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RB6_13 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l175 sig_type=std_logic lab=n7_13}
C {lab_pin.sym} 200 830 0 0 {name=l176 sig_type=std_logic lab=n7_12}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RB6_14 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l177 sig_type=std_logic lab=n7_14}
C {lab_pin.sym} 400 830 0 0 {name=l178 sig_type=std_logic lab=n7_13}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RB6_15 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l179 sig_type=std_logic lab=n7_15}
C {lab_pin.sym} 600 830 0 0 {name=l180 sig_type=std_logic lab=n7_14}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RB6_16 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l181 sig_type=std_logic lab=n7_16}
C {lab_pin.sym} 800 830 0 0 {name=l182 sig_type=std_logic lab=n7_15}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RB6_17 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l183 sig_type=std_logic lab=n7_17}
C {lab_pin.sym} 1000 830 0 0 {name=l184 sig_type=std_logic lab=n7_16}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RB6_18 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l185 sig_type=std_logic lab=n7_18}
C {lab_pin.sym} 1200 830 0 0 {name=l186 sig_type=std_logic lab=n7_17}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RB6_19 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l187 sig_type=std_logic lab=n7_19}
C {lab_pin.sym} 1400 830 0 0 {name=l188 sig_type=std_logic lab=n7_18}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RB6_20 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l189 sig_type=std_logic lab=n7_20}
C {lab_pin.sym} 1600 830 0 0 {name=l190 sig_type=std_logic lab=n7_19}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RB6_21 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l191 sig_type=std_logic lab=n7_21}
C {lab_pin.sym} 1800 830 0 0 {name=l192 sig_type=std_logic lab=n7_20}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=RB6_22 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l193 sig_type=std_logic lab=n7_22}
C {lab_pin.sym} 2000 830 0 0 {name=l194 sig_type=std_logic lab=n7_21}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=RB6_23 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l195 sig_type=std_logic lab=n7_23}
C {lab_pin.sym} 2200 830 0 0 {name=l196 sig_type=std_logic lab=n7_22}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RB6_24 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l197 sig_type=std_logic lab=n7_24}
C {lab_pin.sym} 2400 830 0 0 {name=l198 sig_type=std_logic lab=n7_23}
C {sg13g2_pr/rppd.sym} 2600 800 0 0 {name=RB6_25 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 770 0 0 {name=l199 sig_type=std_logic lab=n7_25}
C {lab_pin.sym} 2600 830 0 0 {name=l200 sig_type=std_logic lab=n7_24}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RB6_26 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l201 sig_type=std_logic lab=n7_26}
C {lab_pin.sym} 2800 830 0 0 {name=l202 sig_type=std_logic lab=n7_25}
C {sg13g2_pr/rppd.sym} 3000 800 0 0 {name=RB6_27 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 770 0 0 {name=l203 sig_type=std_logic lab=n7_27}
C {lab_pin.sym} 3000 830 0 0 {name=l204 sig_type=std_logic lab=n7_26}
C {sg13g2_pr/rppd.sym} 3200 800 0 0 {name=RB6_28 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 770 0 0 {name=l205 sig_type=std_logic lab=n7_28}
C {lab_pin.sym} 3200 830 0 0 {name=l206 sig_type=std_logic lab=n7_27}
C {sg13g2_pr/rppd.sym} 3400 800 0 0 {name=RB6_29 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 770 0 0 {name=l207 sig_type=std_logic lab=n7_29}
C {lab_pin.sym} 3400 830 0 0 {name=l208 sig_type=std_logic lab=n7_28}
C {sg13g2_pr/rppd.sym} 3600 800 0 0 {name=RB6_30 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 770 0 0 {name=l209 sig_type=std_logic lab=n7_30}
C {lab_pin.sym} 3600 830 0 0 {name=l210 sig_type=std_logic lab=n7_29}
C {sg13g2_pr/rppd.sym} 3800 800 0 0 {name=RB6_31 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 770 0 0 {name=l211 sig_type=std_logic lab=n7_31}
C {lab_pin.sym} 3800 830 0 0 {name=l212 sig_type=std_logic lab=n7_30}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB6_32 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l213 sig_type=std_logic lab=n7_32}
C {lab_pin.sym} 0 1030 0 0 {name=l214 sig_type=std_logic lab=n7_31}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RB6_33 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l215 sig_type=std_logic lab=n7_33}
C {lab_pin.sym} 200 1030 0 0 {name=l216 sig_type=std_logic lab=n7_32}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RB6_34 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l217 sig_type=std_logic lab=n7_34}
C {lab_pin.sym} 400 1030 0 0 {name=l218 sig_type=std_logic lab=n7_33}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RB6_35 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l219 sig_type=std_logic lab=n7_35}
C {lab_pin.sym} 600 1030 0 0 {name=l220 sig_type=std_logic lab=n7_34}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RB6_36 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l221 sig_type=std_logic lab=n7_36}
C {lab_pin.sym} 800 1030 0 0 {name=l222 sig_type=std_logic lab=n7_35}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=RB6_37 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l223 sig_type=std_logic lab=n7_37}
C {lab_pin.sym} 1000 1030 0 0 {name=l224 sig_type=std_logic lab=n7_36}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RB6_38 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l225 sig_type=std_logic lab=n7_38}
C {lab_pin.sym} 1200 1030 0 0 {name=l226 sig_type=std_logic lab=n7_37}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RB6_39 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l227 sig_type=std_logic lab=n7_39}
C {lab_pin.sym} 1400 1030 0 0 {name=l228 sig_type=std_logic lab=n7_38}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RB6_40 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l229 sig_type=std_logic lab=n7_40}
C {lab_pin.sym} 1600 1030 0 0 {name=l230 sig_type=std_logic lab=n7_39}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RB6_41 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l231 sig_type=std_logic lab=n7_41}
C {lab_pin.sym} 1800 1030 0 0 {name=l232 sig_type=std_logic lab=n7_40}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RB6_42 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l233 sig_type=std_logic lab=n7_42}
C {lab_pin.sym} 2000 1030 0 0 {name=l234 sig_type=std_logic lab=n7_41}
C {sg13g2_pr/rppd.sym} 2200 1000 0 0 {name=RB6_43 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 970 0 0 {name=l235 sig_type=std_logic lab=n7_43}
C {lab_pin.sym} 2200 1030 0 0 {name=l236 sig_type=std_logic lab=n7_42}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RB6_44 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l237 sig_type=std_logic lab=n7_44}
C {lab_pin.sym} 2400 1030 0 0 {name=l238 sig_type=std_logic lab=n7_43}
C {sg13g2_pr/rppd.sym} 2600 1000 0 0 {name=RB6_45 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 970 0 0 {name=l239 sig_type=std_logic lab=n7_45}
C {lab_pin.sym} 2600 1030 0 0 {name=l240 sig_type=std_logic lab=n7_44}
C {sg13g2_pr/rppd.sym} 2800 1000 0 0 {name=RB6_46 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l241 sig_type=std_logic lab=n7_46}
C {lab_pin.sym} 2800 1030 0 0 {name=l242 sig_type=std_logic lab=n7_45}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=RB6_47 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l243 sig_type=std_logic lab=n7_47}
C {lab_pin.sym} 3000 1030 0 0 {name=l244 sig_type=std_logic lab=n7_46}
C {sg13g2_pr/rppd.sym} 3200 1000 0 0 {name=RB6_48 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 970 0 0 {name=l245 sig_type=std_logic lab=n7_48}
C {lab_pin.sym} 3200 1030 0 0 {name=l246 sig_type=std_logic lab=n7_47}
C {sg13g2_pr/rppd.sym} 3400 1000 0 0 {name=RB6_49 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 970 0 0 {name=l247 sig_type=std_logic lab=n7_49}
C {lab_pin.sym} 3400 1030 0 0 {name=l248 sig_type=std_logic lab=n7_48}
C {sg13g2_pr/rppd.sym} 3600 1000 0 0 {name=RB6_50 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 970 0 0 {name=l249 sig_type=std_logic lab=n7_50}
C {lab_pin.sym} 3600 1030 0 0 {name=l250 sig_type=std_logic lab=n7_49}
C {sg13g2_pr/rppd.sym} 3800 1000 0 0 {name=RB6_51 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 970 0 0 {name=l251 sig_type=std_logic lab=n7_51}
C {lab_pin.sym} 3800 1030 0 0 {name=l252 sig_type=std_logic lab=n7_50}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RB6_52 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l253 sig_type=std_logic lab=n7_52}
C {lab_pin.sym} 0 1230 0 0 {name=l254 sig_type=std_logic lab=n7_51}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RB6_53 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l255 sig_type=std_logic lab=n7_53}
C {lab_pin.sym} 200 1230 0 0 {name=l256 sig_type=std_logic lab=n7_52}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RB6_54 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l257 sig_type=std_logic lab=n7_54}
C {lab_pin.sym} 400 1230 0 0 {name=l258 sig_type=std_logic lab=n7_53}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RB6_55 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l259 sig_type=std_logic lab=n7_55}
C {lab_pin.sym} 600 1230 0 0 {name=l260 sig_type=std_logic lab=n7_54}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RB6_56 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l261 sig_type=std_logic lab=n7_56}
C {lab_pin.sym} 800 1230 0 0 {name=l262 sig_type=std_logic lab=n7_55}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=RB6_57 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l263 sig_type=std_logic lab=n7_57}
C {lab_pin.sym} 1000 1230 0 0 {name=l264 sig_type=std_logic lab=n7_56}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RB6_58 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l265 sig_type=std_logic lab=n7_58}
C {lab_pin.sym} 1200 1230 0 0 {name=l266 sig_type=std_logic lab=n7_57}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RB6_59 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l267 sig_type=std_logic lab=n7_59}
C {lab_pin.sym} 1400 1230 0 0 {name=l268 sig_type=std_logic lab=n7_58}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RB6_60 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l269 sig_type=std_logic lab=n7_60}
C {lab_pin.sym} 1600 1230 0 0 {name=l270 sig_type=std_logic lab=n7_59}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RB6_61 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l271 sig_type=std_logic lab=n7_61}
C {lab_pin.sym} 1800 1230 0 0 {name=l272 sig_type=std_logic lab=n7_60}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RB6_62 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l273 sig_type=std_logic lab=n7_62}
C {lab_pin.sym} 2000 1230 0 0 {name=l274 sig_type=std_logic lab=n7_61}
C {sg13g2_pr/rppd.sym} 2200 1200 0 0 {name=RB6_63 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l275 sig_type=std_logic lab=n7_63}
C {lab_pin.sym} 2200 1230 0 0 {name=l276 sig_type=std_logic lab=n7_62}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RB6_64 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l277 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2400 1230 0 0 {name=l278 sig_type=std_logic lab=n7_63}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=MSB6 w=320u l=0.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l279 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2580 1200 0 0 {name=l280 sig_type=std_logic lab=B6}
C {lab_pin.sym} 2620 1230 0 0 {name=l281 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2620 1200 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=RBF1 w=2e-06 l=6.2e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l283 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2800 1230 0 0 {name=l284 sig_type=std_logic lab=n7}
