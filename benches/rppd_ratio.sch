v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rppd_core.sym} 0 0 0 0 {name=x1 cell=rppd_core}
C {lab_pin.sym} -60 -30 0 0 {name=l1a sig_type=std_logic lab=pc}
C {lab_pin.sym} -60 -10 0 0 {name=l1b sig_type=std_logic lab=ec}
C {gnd.sym} -60 10 0 0 {name=l1c lab=0}
C {gnd.sym} -60 30 0 0 {name=l1d lab=0}
C {isource.sym} -200 -100 0 0 {name=I1 value=1.5u}
C {lab_pin.sym} -200 -130 0 0 {name=l1e sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -70 0 0 {name=l1f sig_type=std_logic lab=pc}
C {rppd_divider.sym} 500 0 0 0 {name=x2 cell=rppd_divider}
C {lab_pin.sym} 440 -40 0 0 {name=l2a sig_type=std_logic lab=dt}
C {lab_pin.sym} 440 -20 0 0 {name=l2b sig_type=std_logic lab=db}
C {lab_pin.sym} 440 0 0 0 {name=l2c sig_type=std_logic lab=da}
C {gnd.sym} 440 20 0 0 {name=l2d lab=0}
C {gnd.sym} 440 40 0 0 {name=l2e lab=0}
C {vsource.sym} 300 -100 0 0 {name=Vtop value=2.5}
C {lab_pin.sym} 300 -130 0 0 {name=l2f sig_type=std_logic lab=dt}
C {gnd.sym} 300 -70 0 0 {name=l2g lab=0}
C {rppd_two.sym} 1000 0 0 0 {name=x3 cell=rppd_odd}
C {lab_pin.sym} 940 -40 0 0 {name=l3a sig_type=std_logic lab=oa}
C {lab_pin.sym} 940 -20 0 0 {name=l3b sig_type=std_logic lab=om}
C {lab_pin.sym} 940 0 0 0 {name=l3c sig_type=std_logic lab=om}
C {gnd.sym} 940 20 0 0 {name=l3d lab=0}
C {gnd.sym} 940 40 0 0 {name=l3e lab=0}
C {isource.sym} 800 -100 0 0 {name=I3 value=20u}
C {lab_pin.sym} 800 -130 0 0 {name=l3f sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -70 0 0 {name=l3g sig_type=std_logic lab=oa}
C {rppd_unit.sym} 1500 0 0 0 {name=x4 cell=rppd_unit_w0p5_l86}
C {lab_pin.sym} 1440 -20 0 0 {name=l4a sig_type=std_logic lab=u1}
C {gnd.sym} 1440 0 0 0 {name=l4b lab=0}
C {gnd.sym} 1440 20 0 0 {name=l4c lab=0}
C {isource.sym} 1300 -100 0 0 {name=I4 value=10u}
C {lab_pin.sym} 1300 -130 0 0 {name=l4d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -70 0 0 {name=l4e sig_type=std_logic lab=u1}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=R6 w=0.5e-6 l=86e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l6a sig_type=std_logic lab=u1r}
C {gnd.sym} 1500 330 0 0 {name=l6b lab=0}
C {isource.sym} 1300 200 0 0 {name=I6 value=10u}
C {lab_pin.sym} 1300 170 0 0 {name=l6c sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 230 0 0 {name=l6d sig_type=std_logic lab=u1r}
C {rppd_unit.sym} 2000 0 0 0 {name=x5 cell=rppd_unit_w1_l20}
C {lab_pin.sym} 1940 -20 0 0 {name=l5a sig_type=std_logic lab=u2}
C {gnd.sym} 1940 0 0 0 {name=l5b lab=0}
C {gnd.sym} 1940 20 0 0 {name=l5c lab=0}
C {isource.sym} 1800 -100 0 0 {name=I5 value=50u}
C {lab_pin.sym} 1800 -130 0 0 {name=l5d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 -70 0 0 {name=l5e sig_type=std_logic lab=u2}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R7 w=1e-6 l=20e-6 model=rppd body=0 spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l7a sig_type=std_logic lab=u2r}
C {gnd.sym} 2000 330 0 0 {name=l7b lab=0}
C {isource.sym} 1800 200 0 0 {name=I7 value=50u}
C {lab_pin.sym} 1800 170 0 0 {name=l7c sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 230 0 0 {name=l7d sig_type=std_logic lab=u2r}
C {rppd_bal.sym} 2500 0 0 0 {name=x8 cell=rppd_bal}
C {gnd.sym} 2440 -90 0 0 {name=l8a lab=0}
C {lab_pin.sym} 2440 -70 0 0 {name=l8b sig_type=std_logic lab=bal1}
C {lab_pin.sym} 2440 -50 0 0 {name=l8c sig_type=std_logic lab=bal2}
C {lab_pin.sym} 2440 -30 0 0 {name=l8d sig_type=std_logic lab=bal3}
C {lab_pin.sym} 2440 -10 0 0 {name=l8e sig_type=std_logic lab=bal4}
C {lab_pin.sym} 2440 10 0 0 {name=l8f sig_type=std_logic lab=bal5}
C {lab_pin.sym} 2440 30 0 0 {name=l8g sig_type=std_logic lab=bal6}
C {lab_pin.sym} 2440 50 0 0 {name=l8h sig_type=std_logic lab=bal7}
C {lab_pin.sym} 2440 70 0 0 {name=l8i sig_type=std_logic lab=baltop}
C {gnd.sym} 2440 90 0 0 {name=l8j lab=0}
C {isource.sym} 2300 -100 0 0 {name=I8 value=10u}
C {lab_pin.sym} 2300 -130 0 0 {name=l8k sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -70 0 0 {name=l8l sig_type=std_logic lab=baltop}
C {vsource.sym} -500 -100 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -500 -130 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {gnd.sym} -500 -70 0 0 {name=lvss lab=0}
C {code_shown.sym} -300 250 0 0 {name=control only_toplevel=false value="
.control
set num_threads=1
op
let expect_core_r1_r3 = 2.5 / 11
let error_core_r1_r3 = 100 * ((v(pc) - v(ec)) / v(ec) / expect_core_r1_r3 - 1)
print error_core_r1_r3
let ratio_error_pct = abs(error_core_r1_r3)
print ratio_error_pct
let expect_divider_rt_rb = 10 / 48
let expect_divider_rm_rb = 0.5 / 48
let expect_divider_rt_rm = 10 / 0.5
let error_divider_rt_rb = 100 * ((v(dt) - v(db)) / v(da) / expect_divider_rt_rb - 1)
let error_divider_rm_rb = 100 * ((v(db) - v(da)) / v(da) / expect_divider_rm_rb - 1)
let error_divider_rt_rm = 100 * ((v(dt) - v(db)) / (v(db) - v(da)) / expect_divider_rt_rm - 1)
print error_divider_rt_rb error_divider_rm_rb error_divider_rt_rm
let worst = abs(error_divider_rt_rb)
let next = abs(error_divider_rm_rb)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(error_divider_rt_rm)
let ratio_error_pct = (worst + next + abs(worst - next)) / 2
print ratio_error_pct
let expect_odd_ra_rb = 3 / 2
let error_odd_ra_rb = 100 * ((v(oa) - v(om)) / v(om) / expect_odd_ra_rb - 1)
print error_odd_ra_rb
let ratio_error_pct = abs(error_odd_ra_rb)
print ratio_error_pct
let r_unit_w0p5_l86_kohm = v(u1) / 10e-6 / 1000
let r_kit_w0p5_l86_kohm = v(u1r) / 10e-6 / 1000
let r_unit_w1_l20_kohm = v(u2) / 50e-6 / 1000
let r_kit_w1_l20_kohm = v(u2r) / 50e-6 / 1000
print r_unit_w0p5_l86_kohm r_kit_w0p5_l86_kohm r_unit_w1_l20_kohm r_kit_w1_l20_kohm
let bal_r0_ohm = v(bal1) / 10e-6
let bal_r1_ohm = (v(bal2) - v(bal1)) / 10e-6
let bal_r2_ohm = (v(bal3) - v(bal2)) / 10e-6
let bal_r3_ohm = (v(bal4) - v(bal3)) / 10e-6
let bal_r4_ohm = (v(bal5) - v(bal4)) / 10e-6
let bal_r5_ohm = (v(bal6) - v(bal5)) / 10e-6
let bal_r6_ohm = (v(bal7) - v(bal6)) / 10e-6
print bal_r0_ohm bal_r1_ohm bal_r2_ohm bal_r3_ohm bal_r4_ohm bal_r5_ohm bal_r6_ohm
let bal_mean_step_ohm = (bal_r0_ohm + bal_r1_ohm + bal_r2_ohm + bal_r3_ohm + bal_r4_ohm + bal_r5_ohm + bal_r6_ohm) / 127
let bal_step0_ohm = bal_r0_ohm
let below = bal_r0_ohm
let bal_step1_ohm = bal_r1_ohm - below
let below = below + bal_r1_ohm
let bal_step2_ohm = bal_r2_ohm - below
let below = below + bal_r2_ohm
let bal_step3_ohm = bal_r3_ohm - below
let below = below + bal_r3_ohm
let bal_step4_ohm = bal_r4_ohm - below
let below = below + bal_r4_ohm
let bal_step5_ohm = bal_r5_ohm - below
let below = below + bal_r5_ohm
let bal_step6_ohm = bal_r6_ohm - below
print bal_step0_ohm bal_step1_ohm bal_step2_ohm bal_step3_ohm bal_step4_ohm bal_step5_ohm bal_step6_ohm bal_mean_step_ohm
let worst = abs(bal_step0_ohm / bal_mean_step_ohm - 1)
let next = abs(bal_step1_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_step2_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_step3_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_step4_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_step5_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_step6_ohm / bal_mean_step_ohm - 1)
let worst = (worst + next + abs(worst - next)) / 2
let bal_dnl_lsb = worst
print bal_dnl_lsb
let bal_error_b0_pct = 100 * (bal_r0_ohm / bal_mean_step_ohm - 1)
let bal_error_b1_pct = 100 * (bal_r1_ohm / (2 * bal_mean_step_ohm) - 1)
let bal_error_b2_pct = 100 * (bal_r2_ohm / (4 * bal_mean_step_ohm) - 1)
let bal_error_b3_pct = 100 * (bal_r3_ohm / (8 * bal_mean_step_ohm) - 1)
let bal_error_b4_pct = 100 * (bal_r4_ohm / (16 * bal_mean_step_ohm) - 1)
let bal_error_b5_pct = 100 * (bal_r5_ohm / (32 * bal_mean_step_ohm) - 1)
let bal_error_b6_pct = 100 * (bal_r6_ohm / (64 * bal_mean_step_ohm) - 1)
print bal_error_b0_pct bal_error_b1_pct bal_error_b2_pct bal_error_b3_pct bal_error_b4_pct bal_error_b5_pct bal_error_b6_pct
let worst = abs(bal_error_b0_pct)
let next = abs(bal_error_b1_pct)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_error_b2_pct)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_error_b3_pct)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_error_b4_pct)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_error_b5_pct)
let worst = (worst + next + abs(worst - next)) / 2
let next = abs(bal_error_b6_pct)
let worst = (worst + next + abs(worst - next)) / 2
let bal_ratio_error_pct = worst
print bal_ratio_error_pct
.endc
"}
