v {xschem version=3.4.7 file_version=1.2}
G {}
K {note="written by blocks/bandgap/core.py from analysis/tables/design.csv"}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 200 0 0 {name=p3 lab=VREF}
C {iopin.sym} -400 300 0 0 {name=p4 lab=IPTAT}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QN3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=e3}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QN3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=e3}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QN3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=c3}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=e3}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QN3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=c3}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=e3}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QN2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=e3}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=e3}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=e}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QN2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=e3}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=e}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QN2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=e}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QN2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=e}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QN4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QN4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QN4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QN4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QN4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QN4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l53 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2620 30 0 0 {name=l55 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QN4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l57 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2820 30 0 0 {name=l59 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2820 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QN4_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l61 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2980 0 0 0 {name=l62 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3020 30 0 0 {name=l63 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3020 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QN4_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l65 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3180 0 0 0 {name=l66 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3220 30 0 0 {name=l67 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3220 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=QN4_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=l69 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3380 0 0 0 {name=l70 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3420 30 0 0 {name=l71 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3420 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=QN4_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 0 {name=l73 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3580 0 0 0 {name=l74 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3620 30 0 0 {name=l75 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3620 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=QN4_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=l77 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3780 0 0 0 {name=l78 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3820 30 0 0 {name=l79 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3820 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QN4_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l81 sig_type=std_logic lab=c4}
C {lab_pin.sym} -20 200 0 0 {name=l82 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 20 230 0 0 {name=l83 sig_type=std_logic lab=e4}
C {lab_pin.sym} 20 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QN4_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l85 sig_type=std_logic lab=c4}
C {lab_pin.sym} 180 200 0 0 {name=l86 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 220 230 0 0 {name=l87 sig_type=std_logic lab=e4}
C {lab_pin.sym} 220 200 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QN4_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l89 sig_type=std_logic lab=c4}
C {lab_pin.sym} 380 200 0 0 {name=l90 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 420 230 0 0 {name=l91 sig_type=std_logic lab=e4}
C {lab_pin.sym} 420 200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QN4_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l93 sig_type=std_logic lab=c4}
C {lab_pin.sym} 580 200 0 0 {name=l94 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 620 230 0 0 {name=l95 sig_type=std_logic lab=e4}
C {lab_pin.sym} 620 200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QN4_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l97 sig_type=std_logic lab=c4}
C {lab_pin.sym} 780 200 0 0 {name=l98 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 820 230 0 0 {name=l99 sig_type=std_logic lab=e4}
C {lab_pin.sym} 820 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QN4_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l101 sig_type=std_logic lab=c4}
C {lab_pin.sym} 980 200 0 0 {name=l102 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1020 230 0 0 {name=l103 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1020 200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QN4_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 0 {name=l105 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1180 200 0 0 {name=l106 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1220 230 0 0 {name=l107 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1220 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QN4_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 0 {name=l109 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1380 200 0 0 {name=l110 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1420 230 0 0 {name=l111 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1420 200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QN1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 0 {name=l113 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1580 200 0 0 {name=l114 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1620 230 0 0 {name=l115 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1620 200 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QN1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 0 {name=l117 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1780 200 0 0 {name=l118 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1820 230 0 0 {name=l119 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1820 200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=QN1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 0 {name=l121 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1980 200 0 0 {name=l122 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2020 230 0 0 {name=l123 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2020 200 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=QN1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 170 0 0 {name=l125 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2180 200 0 0 {name=l126 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2220 230 0 0 {name=l127 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2220 200 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=QN1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 0 {name=l129 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2380 200 0 0 {name=l130 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2420 230 0 0 {name=l131 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2420 200 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 200 0 0 {name=QN1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 170 0 0 {name=l133 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2580 200 0 0 {name=l134 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2620 230 0 0 {name=l135 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2620 200 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 200 0 0 {name=QN1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 170 0 0 {name=l137 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2780 200 0 0 {name=l138 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2820 230 0 0 {name=l139 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2820 200 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 200 0 0 {name=QN1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 170 0 0 {name=l141 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2980 200 0 0 {name=l142 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3020 230 0 0 {name=l143 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3020 200 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=QN1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 170 0 0 {name=l145 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3180 200 0 0 {name=l146 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3220 230 0 0 {name=l147 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3220 200 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3400 200 0 0 {name=QN1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 170 0 0 {name=l149 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3380 200 0 0 {name=l150 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3420 230 0 0 {name=l151 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3420 200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 200 0 0 {name=QN1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 170 0 0 {name=l153 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3580 200 0 0 {name=l154 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3620 230 0 0 {name=l155 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3620 200 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3800 200 0 0 {name=QN1_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 170 0 0 {name=l157 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3780 200 0 0 {name=l158 sig_type=std_logic lab=e4}
C {lab_pin.sym} 3820 230 0 0 {name=l159 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3820 200 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QN1_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l161 sig_type=std_logic lab=e4}
C {lab_pin.sym} -20 400 0 0 {name=l162 sig_type=std_logic lab=e4}
C {lab_pin.sym} 20 430 0 0 {name=l163 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 400 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QN1_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l165 sig_type=std_logic lab=e4}
C {lab_pin.sym} 180 400 0 0 {name=l166 sig_type=std_logic lab=e4}
C {lab_pin.sym} 220 430 0 0 {name=l167 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 400 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QN1_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l169 sig_type=std_logic lab=e4}
C {lab_pin.sym} 380 400 0 0 {name=l170 sig_type=std_logic lab=e4}
C {lab_pin.sym} 420 430 0 0 {name=l171 sig_type=std_logic lab=e1}
C {lab_pin.sym} 420 400 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QN1_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 0 {name=l173 sig_type=std_logic lab=e4}
C {lab_pin.sym} 580 400 0 0 {name=l174 sig_type=std_logic lab=e4}
C {lab_pin.sym} 620 430 0 0 {name=l175 sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 400 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QN1_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 0 {name=l177 sig_type=std_logic lab=e4}
C {lab_pin.sym} 780 400 0 0 {name=l178 sig_type=std_logic lab=e4}
C {lab_pin.sym} 820 430 0 0 {name=l179 sig_type=std_logic lab=e1}
C {lab_pin.sym} 820 400 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QN1_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 370 0 0 {name=l181 sig_type=std_logic lab=e4}
C {lab_pin.sym} 980 400 0 0 {name=l182 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1020 430 0 0 {name=l183 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1020 400 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QN1_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l185 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1180 400 0 0 {name=l186 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1220 430 0 0 {name=l187 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 400 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QN1_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 370 0 0 {name=l189 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1380 400 0 0 {name=l190 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1420 430 0 0 {name=l191 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1420 400 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QL3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l193 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1580 400 0 0 {name=l194 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1620 430 0 0 {name=l195 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1620 400 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QL3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 0 {name=l197 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 400 0 0 {name=l198 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1820 430 0 0 {name=l199 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1820 400 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QL3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l201 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1980 400 0 0 {name=l202 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2020 430 0 0 {name=l203 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2020 400 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=QL3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 370 0 0 {name=l205 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2180 400 0 0 {name=l206 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2220 430 0 0 {name=l207 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2220 400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=QL3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 0 {name=l209 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2380 400 0 0 {name=l210 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2420 430 0 0 {name=l211 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2420 400 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 400 0 0 {name=QL3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 370 0 0 {name=l213 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2580 400 0 0 {name=l214 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2620 430 0 0 {name=l215 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2620 400 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 400 0 0 {name=QL3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 370 0 0 {name=l217 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2780 400 0 0 {name=l218 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2820 430 0 0 {name=l219 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 2820 400 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3000 400 0 0 {name=QL3_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 370 0 0 {name=l221 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2980 400 0 0 {name=l222 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3020 430 0 0 {name=l223 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3020 400 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 400 0 0 {name=QL3_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 370 0 0 {name=l225 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3180 400 0 0 {name=l226 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3220 430 0 0 {name=l227 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3220 400 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3400 400 0 0 {name=QL3_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 370 0 0 {name=l229 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3380 400 0 0 {name=l230 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3420 430 0 0 {name=l231 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3420 400 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 400 0 0 {name=QL3_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 370 0 0 {name=l233 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3580 400 0 0 {name=l234 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3620 430 0 0 {name=l235 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3620 400 0 0 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3800 400 0 0 {name=QL3_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 370 0 0 {name=l237 sig_type=std_logic lab=c3}
C {lab_pin.sym} 3780 400 0 0 {name=l238 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3820 430 0 0 {name=l239 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 3820 400 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QL3_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l241 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 600 0 0 {name=l242 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 20 630 0 0 {name=l243 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 20 600 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QL3_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 0 {name=l245 sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 600 0 0 {name=l246 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 220 630 0 0 {name=l247 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 220 600 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QL3_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 0 {name=l249 sig_type=std_logic lab=c3}
C {lab_pin.sym} 380 600 0 0 {name=l250 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 420 630 0 0 {name=l251 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 420 600 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QL3_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l253 sig_type=std_logic lab=c3}
C {lab_pin.sym} 580 600 0 0 {name=l254 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 620 630 0 0 {name=l255 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 620 600 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R1A w=5e-07 l=0.000111582 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l257 sig_type=std_logic lab=e1}
C {lab_pin.sym} 800 630 0 0 {name=l258 sig_type=std_logic lab=e1m}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R1B w=5e-07 l=0.000111582 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l259 sig_type=std_logic lab=e1m}
C {lab_pin.sym} 1000 630 0 0 {name=l260 sig_type=std_logic lab=e}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=5e-07 l=0.00109187 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l261 sig_type=std_logic lab=e}
C {lab_pin.sym} 1200 630 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R4 w=5e-07 l=0.000835926 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l263 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1400 630 0 0 {name=l264 sig_type=std_logic lab=v2bg}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R5 w=5e-07 l=0.00408641 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l265 sig_type=std_logic lab=v2bg}
C {lab_pin.sym} 1600 630 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QB1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 0 {name=l267 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1780 600 0 0 {name=l268 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1820 630 0 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QB5_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 0 {name=l271 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 1980 600 0 0 {name=l272 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2020 630 0 0 {name=l273 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 2020 600 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 600 0 0 {name=QB5_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 570 0 0 {name=l275 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2180 600 0 0 {name=l276 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2220 630 0 0 {name=l277 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 2220 600 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QB5_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 0 {name=l279 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2380 600 0 0 {name=l280 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2420 630 0 0 {name=l281 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 2420 600 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 600 0 0 {name=QB5_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 570 0 0 {name=l283 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2580 600 0 0 {name=l284 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2620 630 0 0 {name=l285 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 2620 600 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=QB5_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 570 0 0 {name=l287 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 2780 600 0 0 {name=l288 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 2820 630 0 0 {name=l289 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 2820 600 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RB w=5e-07 l=0.0003353 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l291 sig_type=std_logic lab=eb5}
C {lab_pin.sym} 3000 630 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 600 0 0 {name=MNB1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l293 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3180 600 0 0 {name=l294 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3220 630 0 0 {name=l295 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 3220 600 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 600 0 0 {name=MNB2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 570 0 0 {name=l297 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3380 600 0 0 {name=l298 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3420 630 0 0 {name=l299 sig_type=std_logic lab=nc5}
C {lab_pin.sym} 3420 600 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 600 0 0 {name=MPB1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 0 {name=l301 sig_type=std_logic lab=g1}
C {lab_pin.sym} 3580 600 0 0 {name=l302 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3620 570 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 600 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 600 0 0 {name=MPB2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 630 0 0 {name=l305 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3780 600 0 0 {name=l306 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3820 570 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 600 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPS3_1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l309 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 800 0 0 {name=l310 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 770 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MPS3_2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l313 sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 800 0 0 {name=l314 sig_type=std_logic lab=g2}
C {lab_pin.sym} 220 770 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPS3_3 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l317 sig_type=std_logic lab=c3}
C {lab_pin.sym} 380 800 0 0 {name=l318 sig_type=std_logic lab=g2}
C {lab_pin.sym} 420 770 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MPS3_4 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l321 sig_type=std_logic lab=c3}
C {lab_pin.sym} 580 800 0 0 {name=l322 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 770 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPS3_5 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l325 sig_type=std_logic lab=c3}
C {lab_pin.sym} 780 800 0 0 {name=l326 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 770 0 0 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MPS3_6 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 0 {name=l329 sig_type=std_logic lab=c3}
C {lab_pin.sym} 980 800 0 0 {name=l330 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1020 770 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPS4_1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l333 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1180 800 0 0 {name=l334 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 770 0 0 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MPS4_2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l337 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1380 800 0 0 {name=l338 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 770 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 800 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MPS4_3 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l341 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1580 800 0 0 {name=l342 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1620 770 0 0 {name=l343 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 800 0 0 {name=l344 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=MPS4_4 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l345 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1780 800 0 0 {name=l346 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1820 770 0 0 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 800 0 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPS4_5 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=l349 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1980 800 0 0 {name=l350 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2020 770 0 0 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 800 0 0 {name=l352 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 800 0 0 {name=MPS4_6 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l353 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2180 800 0 0 {name=l354 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2220 770 0 0 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 800 0 0 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MPC3 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l357 sig_type=std_logic lab=x}
C {lab_pin.sym} 2380 800 0 0 {name=l358 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2420 770 0 0 {name=l359 sig_type=std_logic lab=c3}
C {lab_pin.sym} 2420 800 0 0 {name=l360 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 800 0 0 {name=MPC4 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 830 0 0 {name=l361 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2580 800 0 0 {name=l362 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2620 770 0 0 {name=l363 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2620 800 0 0 {name=l364 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MNC3 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l365 sig_type=std_logic lab=x}
C {lab_pin.sym} 2780 800 0 0 {name=l366 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2820 830 0 0 {name=l367 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2820 800 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=MNC4 w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l369 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2980 800 0 0 {name=l370 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3020 830 0 0 {name=l371 sig_type=std_logic lab=m4}
C {lab_pin.sym} 3020 800 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=MNM3_1 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l373 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3180 800 0 0 {name=l374 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3220 830 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 800 0 0 {name=l376 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 800 0 0 {name=MNM3_2 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l377 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3380 800 0 0 {name=l378 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3420 830 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 800 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MNM3_3 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l381 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3580 800 0 0 {name=l382 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3620 830 0 0 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 800 0 0 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 800 0 0 {name=MNM3_4 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 770 0 0 {name=l385 sig_type=std_logic lab=m3}
C {lab_pin.sym} 3780 800 0 0 {name=l386 sig_type=std_logic lab=d4}
C {lab_pin.sym} 3820 830 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 800 0 0 {name=l388 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNM3_5 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l389 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 1000 0 0 {name=l390 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 1030 0 0 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MNM4_1 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l393 sig_type=std_logic lab=m4}
C {lab_pin.sym} 180 1000 0 0 {name=l394 sig_type=std_logic lab=d4}
C {lab_pin.sym} 220 1030 0 0 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l396 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNM4_2 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l397 sig_type=std_logic lab=m4}
C {lab_pin.sym} 380 1000 0 0 {name=l398 sig_type=std_logic lab=d4}
C {lab_pin.sym} 420 1030 0 0 {name=l399 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 0 {name=l400 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MNM4_3 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l401 sig_type=std_logic lab=m4}
C {lab_pin.sym} 580 1000 0 0 {name=l402 sig_type=std_logic lab=d4}
C {lab_pin.sym} 620 1030 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNM4_4 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l405 sig_type=std_logic lab=m4}
C {lab_pin.sym} 780 1000 0 0 {name=l406 sig_type=std_logic lab=d4}
C {lab_pin.sym} 820 1030 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MNM4_5 w=2u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l409 sig_type=std_logic lab=m4}
C {lab_pin.sym} 980 1000 0 0 {name=l410 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1020 1030 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPV_1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l413 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 1000 0 0 {name=l414 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 970 0 0 {name=l415 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l416 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MPV_2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l417 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1380 1000 0 0 {name=l418 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 970 0 0 {name=l419 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l420 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MPV_3 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l421 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1580 1000 0 0 {name=l422 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1620 970 0 0 {name=l423 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1000 0 0 {name=l424 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MNV_1 w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l425 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1780 1000 0 0 {name=l426 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 1030 0 0 {name=l427 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l428 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MNV_2 w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l429 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 1000 0 0 {name=l430 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2020 1030 0 0 {name=l431 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1000 0 0 {name=l432 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MNV_3 w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l433 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2180 1000 0 0 {name=l434 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2220 1030 0 0 {name=l435 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l436 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=MNK3 w=0.3u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l437 sig_type=std_logic lab=x}
C {lab_pin.sym} 2380 1000 0 0 {name=l438 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2420 1030 0 0 {name=l439 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1000 0 0 {name=l440 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1000 0 0 {name=MNK4 w=0.3u l=200u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l441 sig_type=std_logic lab=d4}
C {lab_pin.sym} 2580 1000 0 0 {name=l442 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 1030 0 0 {name=l443 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 1000 0 0 {name=l444 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1000 0 0 {name=MNCS w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l445 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2780 1000 0 0 {name=l446 sig_type=std_logic lab=x}
C {lab_pin.sym} 2820 1030 0 0 {name=l447 sig_type=std_logic lab=scs}
C {lab_pin.sym} 2820 1000 0 0 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=RCS w=5e-07 l=0.00393803 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l449 sig_type=std_logic lab=scs}
C {lab_pin.sym} 3000 1030 0 0 {name=l450 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1000 0 0 {name=MPD_1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1030 0 0 {name=l451 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3180 1000 0 0 {name=l452 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 970 0 0 {name=l453 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 1000 0 0 {name=l454 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 1000 0 0 {name=MPD_2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 1030 0 0 {name=l455 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3380 1000 0 0 {name=l456 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3420 970 0 0 {name=l457 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 1000 0 0 {name=l458 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1000 0 0 {name=MPD_3 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 0 {name=l459 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3580 1000 0 0 {name=l460 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3620 970 0 0 {name=l461 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1000 0 0 {name=l462 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 1000 0 0 {name=MPO_1 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 1030 0 0 {name=l463 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3780 1000 0 0 {name=l464 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3820 970 0 0 {name=l465 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 1000 0 0 {name=l466 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPO_2 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l467 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -20 1200 0 0 {name=l468 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1170 0 0 {name=l469 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l470 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MPO_3 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l471 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 180 1200 0 0 {name=l472 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 1170 0 0 {name=l473 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l474 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPO_4 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l475 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 1200 0 0 {name=l476 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 1170 0 0 {name=l477 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l478 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MPO_5 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l479 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 1200 0 0 {name=l480 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 1170 0 0 {name=l481 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1200 0 0 {name=l482 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPO_6 w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l483 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 780 1200 0 0 {name=l484 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 1170 0 0 {name=l485 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l486 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CX model=cap_cmim w=85e-6 l=85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l487 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 1230 0 0 {name=l488 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CE4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l489 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1200 1230 0 0 {name=l490 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MPI w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l491 sig_type=std_logic lab=IPTAT}
C {lab_pin.sym} 1380 1200 0 0 {name=l492 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 1170 0 0 {name=l493 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l494 sig_type=std_logic lab=VDD}
