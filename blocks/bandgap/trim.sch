v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by blocks/bandgap/block.py from analysis/tables/design.csv and trim_segments.csv"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 100 0 0 {name=p2 lab=BOT}
C {iopin.sym} -400 200 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 300 0 0 {name=p4 lab=B3}
C {iopin.sym} -400 400 0 0 {name=p5 lab=B2}
C {iopin.sym} -400 500 0 0 {name=p6 lab=B1}
C {iopin.sym} -400 600 0 0 {name=p7 lab=B0}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS0_1 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=BOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSW0_1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=t0}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSW0_2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=t0}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSW0_3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=t0}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=B0}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MSW0_4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=t0}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MSW0_5 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=t0}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSW0_6 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MSW0_7 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1380 0 0 0 {name=l28 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MSW0_8 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1580 0 0 0 {name=l32 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1620 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RS1_1 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l35 sig_type=std_logic lab=t1_1}
C {lab_pin.sym} 1800 30 0 0 {name=l36 sig_type=std_logic lab=t0}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RS1_2 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2000 30 0 0 {name=l38 sig_type=std_logic lab=t1_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MSW1_1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l39 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2180 0 0 0 {name=l40 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2220 30 0 0 {name=l41 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2220 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MSW1_2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l43 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2380 0 0 0 {name=l44 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2420 30 0 0 {name=l45 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2420 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MSW1_3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l47 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2580 0 0 0 {name=l48 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2620 30 0 0 {name=l49 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2620 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MSW1_4 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l51 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2780 0 0 0 {name=l52 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2820 30 0 0 {name=l53 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2820 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RS2_1 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l55 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 3000 30 0 0 {name=l56 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RS2_2 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l57 sig_type=std_logic lab=t2_2}
C {lab_pin.sym} 3200 30 0 0 {name=l58 sig_type=std_logic lab=t2_1}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RS2_3 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l59 sig_type=std_logic lab=t2_3}
C {lab_pin.sym} 3400 30 0 0 {name=l60 sig_type=std_logic lab=t2_2}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RS2_4 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l61 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3600 30 0 0 {name=l62 sig_type=std_logic lab=t2_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 0 0 0 {name=MSW2_1 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l63 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3780 0 0 0 {name=l64 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3820 30 0 0 {name=l65 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3820 0 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSW2_2 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 200 0 0 {name=l68 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 230 0 0 {name=l69 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 200 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RS3_1 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l71 sig_type=std_logic lab=t3_1}
C {lab_pin.sym} 200 230 0 0 {name=l72 sig_type=std_logic lab=t2}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RS3_2 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l73 sig_type=std_logic lab=t3_2}
C {lab_pin.sym} 400 230 0 0 {name=l74 sig_type=std_logic lab=t3_1}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RS3_3 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l75 sig_type=std_logic lab=t3_3}
C {lab_pin.sym} 600 230 0 0 {name=l76 sig_type=std_logic lab=t3_2}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RS3_4 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l77 sig_type=std_logic lab=t3_4}
C {lab_pin.sym} 800 230 0 0 {name=l78 sig_type=std_logic lab=t3_3}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RS3_5 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l79 sig_type=std_logic lab=t3_5}
C {lab_pin.sym} 1000 230 0 0 {name=l80 sig_type=std_logic lab=t3_4}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RS3_6 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l81 sig_type=std_logic lab=t3_6}
C {lab_pin.sym} 1200 230 0 0 {name=l82 sig_type=std_logic lab=t3_5}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RS3_7 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l83 sig_type=std_logic lab=t3_7}
C {lab_pin.sym} 1400 230 0 0 {name=l84 sig_type=std_logic lab=t3_6}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RS3_8 w=5e-07 l=8.44578e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l85 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1600 230 0 0 {name=l86 sig_type=std_logic lab=t3_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MSW3 w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l87 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1780 200 0 0 {name=l88 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1820 230 0 0 {name=l89 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1820 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
