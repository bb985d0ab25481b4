Bandgap reference: two-core block
=================================

The bandgap block places the two cores of doc/bandgap_core.rst on one output. Core A (zero TC near −5 °C) and core B (near 65 °C) each drive VREF through their own PMOS output device, so the core whose target is higher holds VREF, and the block's output is the larger of the two curves. Both cores take their feedback from one rppd divider with two taps, both trim together on a 4-bit code that shortens R3 and R23 at their grounded ends, a 7-bit balance code shortens R23 alone, and IPTAT comes from core A's bias cell. Two test inputs each hold one core's output device off, so that each core can be read alone when the codes are chosen. The block exists on the schematic only. Its layout, and with it every row on the extracted netlist, waits for a later step.

``blocks/bandgap/block.py`` types out the block (bandgap.sch), the trim cell (trim.sch), the balance cell (balance.sch) and their symbols from the design table of the hand analysis and the segment table of ``analysis/codes.py``. ``blocks/bandgap/core.py`` types out the two cores in the form that the block uses (core_a_tap.sch and core_b_tap.sch), each without its own divider, with its tap on the port V2BG, the grounded end of its R3 on the port R3T and its test input on the port OFF. ``make analysis`` regenerates all of them, and ``make all`` netlists the block to build/netlist/bandgap.spice, which signoff/bandgap.toml names as the schematic of the cell bandgap.

Ports
-----

.. table:: ports of bandgap

   =========  =========  ==========================================================================
   Port       Direction  Description
   =========  =========  ==========================================================================
   VDD        supply     3.0 to 3.6 V
   VSS        supply     ground and substrate
   VREF       output     2.500 V after trim, into 5 pF and no DC load
   IPTAT      output     PTAT current from VDD, 250 nA at 27 °C, into a node at 0.5 to 1.5 V
   TRIM[3:0]  input      level trim of both cores, VDD or VSS levels
   BAL[6:0]   input      balance trim of core B against core A, VDD or VSS levels
   OFFA       input      test input, high turns off core A's output device, VSS in use
   OFFB       input      test input, high turns off core B's output device, VSS in use
   =========  =========  ==========================================================================

Top level
---------

.. table:: instances of bandgap

   ========  =========================================  ===========================================
   Instance  Cell                                       Connection
   ========  =========================================  ===========================================
   xa        core_a_tap                                 VREF, IPTAT, tap V2BG_A, R3's end on R3T_A, OFFA
   xb        core_b_tap                                 VREF, tap V2BG_B, R23's end on R3T_B, OFFB
   xta       trim                                       R3T_A to VSS, gates on TRIM[3:0]
   xtb       trim                                       R3T_B to BALT, gates on TRIM[3:0]
   xbal      balance                                    BALT to VSS, gates on BAL[6:0]
   XR24      rppd, 407.454 kΩ                           VREF to V2BG_B
   XRM       rppd, 17.195 kΩ                            V2BG_B to V2BG_A
   XR5       rppd, 2075.35 kΩ                           V2BG_A to VSS
   ========  =========================================  ===========================================

Core A's divider is R4 = R24 + RM over R5, which gives R4/R5 = 0.2046, and core B's is R24 over R25 = RM + R5, which gives 0.1947, as the design table asks. The string draws 1.0 µA from VREF. Every resistor is drawn in rppd of 0.5 µm width, and its length follows from the unit of 43.812 kΩ at 27 °C.

Trim
----

Each trim cell holds 15 equal rppd segments of 4.427 kΩ from its port BOT up to R3's end, grouped 1, 2, 4 and 8 from BOT. BOT is VSS in core A and the top of the balance cell in core B. Bit n shorts its group with sg13_hv_nmos switches of 10/0.45 µm, 8, 4, 2 and 1 units for bits 0 to 3, so that each switch's on-resistance stands at the same share of the group that it shorts. A high bit removes its group from R3, which lowers the PTAT current and so VREF, by 8 mV a code on core A's slope of 1.807 mV/kΩ. Core B's slope (1.792 mV/kΩ) gives 7.93 mV a code. ``python -m analysis.codes`` writes the code table (analysis/tables/trim_codes.csv) and the segment table from the design table. tests/test_codes.py fails on a step above 8 mV.

.. table:: trim codes at 27 °C, hand (analysis/tables/trim_codes.csv)

   ====  ====  ============  ============  =====================
   Code  Bits  R3 (kΩ)       R23 (kΩ)      VREF from nominal (mV)
   ====  ====  ============  ============  =====================
   0     0000  580.082       591.694       +46
   5     0101  557.945       569.556       +6
   6     0110  553.517       565.129       −2
   10    1010  535.807       547.419       −34
   15    1111  513.670       525.282       −74
   ====  ====  ============  ============  =====================

The range of +46 to −74 mV and the 8 mV step are those that the mismatch study of the core chose. The trim study confirms them over 500 samples.

The balance cell holds groups of 1, 2, 4 .. 64 units of a 2/6.2 µm rppd unit of 836.2 Ω at 27 °C from VSS up, and one fixed unit above them to its port TOP, which is the bottom of core B's trim cell. Bit n shorts its group with one sg13_hv_nmos of 32 fingers of 10/0.6 µm. A high bit removes its group from R23, so core B falls by 1.499 mV a code on its slope of 1.792 mV/kΩ, and BAL moves core B alone. Core B's R23 above the segments is 53.5 kΩ shorter than without the balance cell, the 64 units that stand in R23 at code 64, so that a die without mismatch takes code 64, and the R23 column of the trim codes counts them. The balance unit is the kit's rppd value for 2/6.2 µm, scaled by the measured unit of the hand analysis, and tests/test_codes.py fails on a balance step above 1.5 mV. The primitive cell rppd_bal draws the same units (doc/rppd.rst).

.. table:: balance codes at 27 °C, hand (analysis/tables/balance_codes.csv)

   ====  =======  ============  ========================
   Code  Bits     Balance (kΩ)  Core B from nominal (mV)
   ====  =======  ============  ========================
   0     0000000  107.033       +95.91
   32    0100000  80.275        +47.95
   63    0111111  54.353        +1.50
   64    1000000  53.517        0
   65    1000001  52.680        −1.50
   96    1100000  26.758        −47.95
   127   1111111  0.836         −94.41
   ====  =======  ============  ========================

The range of +95.9 to −94.4 mV is short of the −101 to +97 mV between the cores that design review MM2 found at k = 4, and the trim study sets range and step (own:bandgap:balance_range).

Trim procedure
--------------

Both codes are chosen once, at 27 °C, with each core read alone. A core's test input drives the gate of NOFF, a 0.3/2 µm sg13_hv_nmos from X to VSS, which holds X at ground. That is the state of a core that loses the max selection, so its output device carries no current, its collectors stay held, and the other core drives VREF with its loop closed. NOFFP, 0.3/50 µm with its gate on VDD, pulls an open test input low and draws 3.5 µA at most when the input is driven high (trial run at ff, 3.6 V and −40 °C). At most one test input may be high, because with both high the start-up legs hold VREF between about 1.6 and 2.0 V (design review BR6).

1. With OFFB high, VREF is core A's. A DC sweep of the trim code takes all 16 codes, and TRIM is the code whose reading is nearest 2.500 V.
2. With OFFA high and that TRIM, VREF is core B's. Core B is read at code 64, and the designed step of 1.499 mV gives an estimate of the code nearest core A's reading. One reading beside the estimate confirms it when the two readings bracket core A's, and the nearer of the two is taken. Otherwise a bisection finds the least code whose reading is at or below core A's, and that code or the one before, whichever is nearer, is taken.
3. Both test inputs go low.

Each reading is an operating point of its own. A reading that is missing, or outside 0.5 to 3.6 V, ends the run with no figure printed. The plan writes the procedure with VREF rising with the code. In the block VREF falls as either code rises, because a high bit shorts its group, and the procedure is the same. tests/test_choose_codes.py runs the tc bench on a stand-in block whose cores follow the codes by set steps (tests/cases/bandgap_codes_standin.spice) and asks for the hand answer: code 64 on a nominal die, the last and the first code with core A just inside and just past their reach, the nearer of two unequal steps in both orders, the bisection when the real step is two thirds of the designed one, and no figure when a reading is garbled or has no solution.

.. table:: codes chosen at 27 °C and each core's reading (signoff run signoff/bandgap.toml in .ci/run at commit 7fd11e8)

   ==============================  ====  ==========  ===  ==========  ==========  ==========
   Corner                          TRIM  Core A (V)  BAL  Core B (V)  B − A (mV)  VREF (V)
   ==============================  ====  ==========  ===  ==========  ==========  ==========
   tt                              6     2.49839     64   2.49864     +0.25       2.49866
   slow                            8     2.49707     64   2.49697     −0.10       2.49708
   fast                            5     2.49749     64   2.49819     +0.70       2.49821
   slow_transistors_fast_passives  9     2.50185     64   2.50248     +0.63       2.50249
   fast_transistors_slow_passives  3     2.50052     64   2.50042     −0.10       2.50054
   ==============================  ====  ==========  ===  ==========  ==========  ==========

VREF is the reading with both test inputs low. A die without mismatch takes code 64 at every corner, with the cores within 0.7 mV, about half a balance step. The corners move core B with core A, so BAL only balances the mismatch. The readings are printed to six digits, the resolution of the control block's variables, 10 µV at 2.5 V.

Switches
--------

bandgap_switch runs the block with each core alone, every trim and balance switch off and then on, and prints the voltage across each group and the R3 current of the core in both states. ``python -m analysis.switches`` takes each switch's on-resistance from those readings. A trim switch must stay under 1 % of the group that it shorts, and the seven balance switches on together must move VREF by less than 0.2 mV, the voltage across the groups times the gain from core B's tap to VREF. A last operating point in use, with every switch off, gives the leakage of every switch, and at fast and 100 °C the switches of the test inputs must leak under 50 pA into X. The check runs at every corner and at −40, 27 and 100 °C.

.. table:: switches, worst of −40, 27 and 100 °C, every worst at 100 °C (make block in .ci/run at commit 7fd11e8)

   ==============================  ============  =========  =========  ==========  ==========  ======
   Corner                          Trim, worst   Balance    Balance    Test-input  Largest     Status
                                   share         bit 0 (Ω)  error      leakage     switch
                                                            (mV)       (pA)        leakage
                                                                                   (pA)
   ==============================  ============  =========  =========  ==========  ==========  ======
   tt                              0.520 % (B3)  7.50       0.117      0.351       73.5        met
   slow                            0.545 % (B3)  8.53       0.121      0.146       24.6        met
   fast                            0.506 % (B3)  6.59       0.114      0.905       231.1       met
   slow_transistors_fast_passives  0.663 % (B3)  8.53       0.147      0.146       24.6        met
   fast_transistors_slow_passives  0.473 % (B3)  7.38       0.104      0.905       231.3       met
   ==============================  ============  =========  =========  ==========  ==========  ======

Limits: a trim switch under 1 % of its group, the seven balance switches under 0.2 mV at VREF, and a test-input switch under 50 pA into X at fast and 100 °C. The worst trim switch is bit 3 of core B at every corner, read at balance code 0, where the balance cell lifts its source by about 0.2 V (design review BR4). The largest leakage is the balance switch of bit 4, 231 pA at fast and 100 °C. Through their own groups the off switches of the balance cell move VREF by about 14 µV there (hand, from the printed currents and the group resistances).

The check compares its figures with lone switches at tt and 27 °C (switch_unit, second simulation). Bit 3 of core A's trim gives 139.5 Ω against 139.6 Ω for a lone 10/0.45 µm unit, bit 0 of the balance 5.810 Ω against 5.813 Ω for a lone 32-finger switch, and the balance error 0.07279 mV against 0.07297 mV for seven lone switches carrying core B's R3 current through the gain from its tap to VREF. Each must agree within 10 %. tests/test_switches.py holds the limits just inside and just past, the worst trim switch in either core first, the test-input leakage in both orders and at the one corner where it is judged, and garbled readings.

Leaving a test mode
-------------------

The exit bench chooses both codes at 27 °C as tc does. Then, at −40, 27 and 100 °C, it takes an operating point with both test inputs low and a transient from OFFA high that drops it at 10 µs, and the same for OFFB. ``python -m analysis.exit_transient`` asks VREF to stay within 1 % of that operating point from 200 µs after the drop to the end of the run at 410 µs, and every VCE of both cores and both bias cells within 1.2 V throughout (own:bandgap:test_mode_exit).

.. table:: exit from a test mode, worst of −40, 27 and 100 °C and of OFFA and OFFB (make block in .ci/run at commit 7fd11e8)

   ==============================  ======  ==========  ==========  ==========  ===========  ======
   Corner                          Codes   Peak        Last above  Error from  VCE peak     Status
                                   TRIM,   error       1 % (µs)    200 µs on   (V)
                                   BAL     (%)                     (%)
   ==============================  ======  ==========  ==========  ==========  ===========  ======
   tt                              6, 64   3.99        138.0       0.592       0.859        met
   slow                            8, 64   3.24        137.9       0.609       0.906        met
   fast                            5, 64   4.78        132.5       0.555       0.813        met
   slow_transistors_fast_passives  9, 64   3.19        114.5       0.476       0.921        met
   fast_transistors_slow_passives  3, 64   4.77        160.1       0.724       0.798        met
   ==============================  ======  ==========  ==========  ==========  ===========  ======

Limits: VREF within 1 % from 200 µs after the drop, and VCE at most 1.2 V. Every worst error and settling time is at 100 °C after OFFA drops. At −40 °C VREF never leaves 0.19 % of its final value, and at 27 °C it rises 0.61 to 1.53 %.

VREF rises after a test input drops, although the core that is left on already stands at its target. The core that was held off has its X at ground, where its mirror's output cascode is out of saturation, so on release X charges on the whole current of the common-gate device, at 25 to 35 mV/µs, and the common-source device starts to conduct within about 10 µs of the drop (a trial run of the exit deck at tt and 100 °C with X and the PMOS diodes written out, and design review BR1). The core that held VREF can lower its own X only at its folded-stage difference current into CX, a few mV/µs, so the output current of the released core charges VREF until the two loops settle. The overshoot follows the share that the losing core keeps in use, which the soft max selection sets (own:bandgap:soft_max_selection), and it is largest when hot. The bound of 200 µs is met with 40 µs to spare at fast_transistors_slow_passives, and the review of the step names the overshoot (design review BR1).

``make second`` takes the exit from OFFA at fast and 100 °C again in a run of its own (bench exit_check), with the figures taken by measure statements rather than by vector arithmetic, and compares them with make block's table. Settling gives 132.54 µs against 132.53 µs, the error from 200 µs on 0.5545 % in both, and the VCE peak 0.7520 V in both (make second in .ci/run at commit 7fd11e8), and each must agree within 10 %. The comparison cannot tell a settling time read from the start of the run, 10 µs longer, from one read from the drop. tests/test_exit_transient.py holds both limits just inside, at and just past, each temperature and input, and garbled or missing figures, and tests/test_second.py the comparison either side of 10 %, a factor of 2, a missing row and a missing measure.

Compensation
------------

Each core's loop is compensated at X, as doc/bandgap_core.rst describes. In the block both output devices drive VREF around the handover temperature, and as found below they share it over most of the range, so the two loops add. With 85 × 85 µm of MIM at X, the size that served one core alone, the sum kept only 36.6 to 37.7° into 5 pF at the handover temperature (trial runs of make block with 85 × 85 µm during this step, whose logs were not kept). The cores of the block therefore carry 120 × 120 µm, about 21.6 pF each, which brings the crossing at the handover from 16 to 20 kHz down to 10 to 13 kHz. The larger CX lengthens the block's start-up by about 20 to 40 µs, inside the 200 µs row (section Start-up and control run). The single-core schematics of doc/bandgap_core.rst keep 85 × 85 µm, because one core alone with the larger CX settled in up to 191 µs at fast_transistors_slow_passives and did not settle within 200 µs at −40 °C (a trial run of make core with 120 × 120 µm during this step, whose log was not kept).

bandgap_loop holds both cores with 5 pF on VREF. ``python -m analysis.handover`` first sweeps the temperature from −40 to 100 °C in steps of 1 °C and finds the one temperature where both output devices carry the same current. It then breaks each core's loop at the gate of MNCS (1e15 H from X, 1 F from an AC source), injects at core A with core B's gate at AC ground and then at core B, and sums the two return ratios, T = T_A + T_B. With both gates broken the return ratio of the whole loop is T_A + T_B − (T_A T_B − L_AB L_BA), and the last term vanishes because the two loops meet at VREF alone. The runner checks that term at the crossing and fails a run in which it exceeds 1 % of T. The runs are at the handover temperature, 3 °C either side, 27 °C, −40 °C and 100 °C, each with 5 pF and with no load. The check asks for 45° or more and, in the core that carries more of the output, for X to stand 0.2 V or more above the source of the mirror's output cascode MNC3 (R6.5).

.. table:: two-core loop, least margin of each corner (make block in .ci/run at commit 7fd11e8)

   ==============================  =========  ===============  =============  =============  ============  ======
   Corner                          Handover   Least margin     at             Crossing       Margin, 0 pF  Status
   ==============================  =========  ===============  =============  =============  ============  ======
   tt                              22.3 °C    48.5°            22.3 °C        11.5 kHz       87.8°         met
   slow                            29.5 °C    49.4°            29.5 °C        10.3 kHz       88.2°         met
   fast                            15.2 °C    48.1°            15.2 °C        12.8 kHz       87.8°         met
   slow_transistors_fast_passives  19.7 °C    49.5°            19.7 °C        12.5 kHz       88.2°         met
   fast_transistors_slow_passives  24.5 °C    48.6°            24.5 °C        10.5 kHz       88.1°         met
   ==============================  =========  ===============  =============  =============  ============  ======

The least margin is always at the handover temperature with 5 pF. Away from it the margin rises, to 49.5 to 51.2° at 100 °C, where core A still sources 0.22 to 0.32 µA, and to 53.3 to 60.1° at −40 °C, where core B carries under 15 nA and core A's loop acts alone. X of the core that carries more stands 0.485 V or more above MNC3's source, and the product term stays under 1e-10 of T in every run. With the balance cell the handover temperature moved by −6.7 to +5.0 °C against commit df40974, which had the same codes: the 53.5 kΩ of balance units that stand in R23 at code 64 follow temperature and corner unlike the 0.5 µm rppd they replace (design review BR5).

``make second`` checks the margin by a second simulation on the closed block. A voltage source between VREF and the top of R24 and a current source into R24's top inject in turn (Middlebrook's method), and the return ratio follows as T = (Tv·Ti − 1)/(Tv + Ti + 2). At fast and 100 °C with 5 pF the probe gives 49.48° at 12.29 kHz against 49.47° at 12.29 kHz from the two broken gates (make second in .ci/run at commit 7fd11e8), and the check asks the two to agree within 5 %. tests/test_second.py runs the probe on a loop of known return ratio, a gain of −100 between two RC loads, and asks for its crossing within 1 % and its margin within 0.2°.

Benches
-------

Every bench is an xschem testbench (benches/bandgap_*.sch, typed out by benches/bandgap_benches.py) with VREF into 5 pF and IPTAT into 1 V. The balance code comes from a source Vbal through seven B-sources and the test inputs from two state sources through two more, each at the supply node or at VSS. The trim code comes from a source Vcode through four B-sources, each bit at the supply node or at VSS at a whole code, so that the bits ramp with the supply. Between two codes the bits move together over the middle half of the step, so that a DC sweep of Vcode passes from one code to the next in small changes. A sweep with hard steps between codes lost the operating point in 2 of 40 mismatch samples of an early trial.

.. table:: benches of the block

   ===============  =============================================================================================
   Bench            Method
   ===============  =============================================================================================
   tc               both codes chosen at 27 °C as section Trim procedure gives, an operating point with both
                    test inputs low, then ``dc temp -40 100 5``. Prints tc_ppm (box method), vref_27_v,
                    tc_within_mc_limit, trim_code, bal_code, both cores' readings and their difference
   vce              both codes 0 and 15, VCE of every npn13G2 group of both cores and both bias cells, the
                    largest as vce_max_v. signoff runs it at 3.0 and 3.6 V and at −40, 27 and 100 °C
   supply           operating point, idd_ua and the current of each branch of both cores
   startup          operating point, then a 10 µs supply ramp from 0 V and ``tran`` to 200 µs at code 7. Prints
                    settle_us, weaker_core_ua and weaker_collector_ua only when VREF ends within 1 % of the
                    operating point, and vce_peak_v always
   control          the startup bench netlisted with both cores' start-up legs removed, no operating point
   switch           each core alone with every switch off and on, then every switch off in use (section
                    Switches)
   switch_unit      one trim switch unit and one balance switch alone (section Switches)
   exit             both codes at 27 °C, then the exit from OFFA and from OFFB at −40, 27 and 100 °C
                    (section Leaving a test mode)
   exit_check       the exit from OFFA at one temperature with the figures taken by measure statements
   loop             both cores, loops broken by analysis.handover (section Compensation)
   tap              one operating point of both cores, taps, output and R3 currents and VCE of every npn13G2
   line             both codes chosen at 27 °C as in tc, then ``dc`` of VDD from 3.0 to 3.6 V in one step at the
                    run's temperature with reltol 1e-5. Prints line_mv_per_v from the two end points and the
                    voltage across every long-L source at 3.0 V
   psrr             both codes chosen at 27 °C, then ``ac dec 20 0.1 1meg`` with 1 V on VDD, which the trim bits
                    follow. Prints psrr_10hz_db and psrr_0p1hz_db and writes the curve
   noise            both codes chosen at 27 °C, then ``noise`` at VREF with VDD as input: the density from 0.1 Hz
                    to 1 kHz, the integral from 0.1 to 10 Hz (noise_uvrms) and every generator at 1 Hz
   ===============  =============================================================================================

tc, vce, supply, startup, line, psrr and noise are the [[bench]] entries of signoff/bandgap.toml, which runs each at every corner of the specification and at the temperatures and supplies that the rows ask for. line, psrr and noise choose both codes at 27 °C whatever the run's temperature: a B-source holds the circuit temperature (temper), the bench reads it from a first operating point, sets 27 °C for the choice and then returns to it, and line prints the temperature of its supply sweep so that the runner can check the return. ``make block`` runs the project's own checks on startup, control, switch, exit, loop and tap at every corner and at −40, 27 and 100 °C, on line at every corner at 100 °C and at tt and 27 °C, and on psrr and noise at tt and 27 °C.

Results on the schematic
------------------------

.. table:: rows of the specification on the schematic (signoff run signoff/bandgap.toml in .ci/run at commit 7fd11e8)

   ==============================  ========  ======  ==========  ===========  ==========  =========  ==========
   Corner                          TC        Codes   VREF 27 °C  VCE max      Settle      Weaker     VCE peak
                                   (ppm/°C)  TRIM,   (V)         (V)          (µs)        collector  (V)
                                             BAL                                          (µA)
   ==============================  ========  ======  ==========  ===========  ==========  =========  ==========
   tt                              3.12      6, 64   2.4987      0.859        135.9       0.581      1.059
   slow                            3.23      8, 64   2.4971      0.906        136.9       0.528      1.103
   fast                            2.47      5, 64   2.4982      0.813        125.6       0.644      1.009
   slow_transistors_fast_passives  11.65     9, 64   2.5025      0.921        115.3       0.642      1.105
   fast_transistors_slow_passives  2.62      3, 64   2.5005      0.798        154.0       0.525      0.994
   ==============================  ========  ======  ==========  ===========  ==========  =========  ==========

Limits: TC at most 15 ppm/°C, VREF at 27 °C within 2.495 to 2.505 V, VCE at most 1.2 V, settling at most 200 µs, weaker collector and weaker core at least 0.2 µA. VCE max is the largest over 3.0 and 3.6 V and −40, 27 and 100 °C. Settle, weaker collector and VCE peak come from a start with every node at 0 V and are the worst over −40, 27 and 100 °C. The weaker core's R3 current is 1.052 µA or more at every corner (fast_transistors_slow_passives, −40 °C). Every row is met on the schematic from a start with every node at 0 V. vce_startup is missed when the supply returns after a power-off (signoff/pending). Each row stays in signoff/pending because the layout does not exist.

The 40 mismatch samples of tc_monte_carlo run at tt and 3.0 V with the kit's mismatch sections, and each takes both codes on its own cores. 39 of the 40 meet 25 ppm/°C after trim, a share of 0.975 against the row's 0.95. The trimmed TC has a median of 4.35 ppm/°C, and apart from one die every sample lies within 1.89 to 12.58 ppm/°C. The codes chosen run from 0 to 15 for TRIM and from 5 to 127 for BAL, and every sample but one leaves its cores within 0.79 mV at 27 °C. Sample 24 lies beyond both ranges: TRIM stops at code 0 and BAL at code 127, both flagged, core B stays 11.56 mV above core A, VREF at 27 °C is 2.4611 V and the TC 36.0 ppm/°C. Its cores differ by more than BAL spans and its core A lies more than TRIM's range below nominal, which the trim study sets (own:bandgap:balance_range, own:bandgap:trim_step_over_mismatch, design review BT3 and BR2). Before the balance trim the same row gave 38 of 40 with a median of 15.1 ppm/°C (.ci/run at commit df40974). The two sets of samples are not the same dies, because the added devices change the order of the mismatch draw.

Supply current
--------------

At tt, 3.3 V and 27 °C the block draws 10.44 µA, 1.56 µA under the 12 µA row. The supply bench adds the branches below, and their sum agrees with the supply source within 0.2 nA.

.. table:: supply current by branch, tt, 27 °C (signoff run signoff/bandgap.toml in .ci/run at commit 7fd11e8)

   ===============================================  ===========  ===========
   Branch                                           Core A (µA)  Core B (µA)
   ===============================================  ===========  ===========
   bias cell, MPB1 and MPB2                         0.499        0.499
   sources MPS3 and MPS4                            2.971        2.971
   PMOS diode MPD                                   0.101        0.399
   output device MPO                                0.202        0.799
   VCN feeds MPV                                    0.748        0.748
   keepers                                          0.071        0.071
   start-up legs                                    0.057        0.057
   IPTAT                                            0.249        −
   ===============================================  ===========  ===========

The two output devices carry 1.001 µA, of which the divider takes 2.4986 V over 2500.0 kΩ, 0.999 µA (hand), and the bases of the top pairs the rest.

Line regulation and PSRR
------------------------

The output device's gate is referred to VDD through the PMOS diode, so a supply step reaches VREF only through what the folded stage and the bias cell let through, divided by the loop gain. Every row of line regulation and PSRR is met on the schematic with a wide margin.

.. table:: line regulation and PSRR on the schematic (signoff run signoff/bandgap.toml in .ci/run at commit 7fd11e8)

   ==============================  ==========  ==========  ==========  ============
   Corner                          Line,       Line,       Line,       PSRR, 10 Hz
                                   −40 °C      27 °C       100 °C      (dB)
                                   (mV/V)      (mV/V)      (mV/V)
   ==============================  ==========  ==========  ==========  ============
   tt                              0.0106      0.0311      0.0576      −88.46
   slow                            0.0150      0.0374      0.0815      −84.43
   fast                            0.0103      0.0272      0.0437      −87.59
   slow_transistors_fast_passives  0.0205      0.0578      0.1107      −81.44
   fast_transistors_slow_passives  0.0045      0.0091      0.0140      −90.09
   ==============================  ==========  ==========  ==========  ============

Limits: at most 2 mV/V between 3.0 and 3.6 V, and at most −55 dB at 10 Hz. VREF falls as the supply rises in all 15 line runs (line_signed_mv_per_v in the runs' logs). The slope is largest at slow_transistors_fast_passives, where the sources keep the least voltage across them, and it is largest when hot at every corner. Against commit 97fefae, before the balance cell, the slopes at 27 and 100 °C grew by up to 0.018 mV/V, and PSRR at 10 Hz rose by up to 3.0 dB at four corners and fell by 1.7 dB at fast_transistors_slow_passives. The cause was not run apart.

The line bench also prints the voltage across every long-L PMOS source of both cores at 3.0 V: MPB1, MPS3, MPS4, MPV, MPK and MPSU2 of each core and MPI of core A. ``python -m analysis.rejection`` runs it at every corner at 100 °C, where the common-gate gates on QN4's emitter put the collectors highest, and fails a run in which any of them keeps less than 0.45 V (rule R7.3). MPBL is printed and not judged. It is the bleeder of leg 2's PMOS diode, which takes the pull-down's leakage and holds the diode's node j at VDD, so it stands in triode with well under 1 mV across it at the operating point.

.. table:: least voltage across a long-L source, 3.0 V and 100 °C (make block in .ci/run at commit 7fd11e8)

   ==============================  ===========  ==========  ======
   Corner                          Least (V)    Device      Status
   ==============================  ===========  ==========  ======
   tt                              0.631        B MPS3      met
   slow                            0.600        B MPS3      met
   fast                            0.667        B MPS3      met
   slow_transistors_fast_passives  0.576        B MPS3      met
   fast_transistors_slow_passives  0.681        B MPS3      met
   ==============================  ===========  ==========  ======

The same runner takes the PSRR curve at tt and 27 °C.

.. table:: PSRR at tt and 27 °C (make block in .ci/run at commit 7fd11e8)

   ==========  ==========
   Frequency   PSRR (dB)
   ==========  ==========
   0.1 Hz      −90.30
   1 Hz        −90.27
   10 Hz       −88.46
   100 Hz      −73.43
   1 kHz       −53.50
   10 kHz      −31.33
   100 kHz     −37.27
   1 MHz       −37.52
   ==========  ==========

PSRR first rises above −55 dB at 842 Hz, as the loop gain falls towards its crossing (10 to 13 kHz at the handover temperature, section Compensation), and stays between −31 and −38 dB from 10 kHz to 1 MHz.

The runner compares PSRR at 0.1 Hz with the line slope by a second simulation. At tt and 27 °C the psrr bench gives −90.296 dB at 0.1 Hz, and the line bench gives 0.031112 mV/V between 3.0 and 3.6 V, which is −90.142 dB, 0.15 dB apart (make block in .ci/run at commit 7fd11e8). The check fails when the two differ by more than 1 dB. tests/test_rejection.py (make test) runs both benches and the noise bench on a stand-in block whose VREF follows VDD by 1 mV/V through 1 MΩ: the line bench gives 1.000 mV/V, the psrr bench −60.00 dB at 0.1 and 10 Hz and −63.01 dB at the 31.8 kHz corner of 1 MΩ and 5 pF, and the noise bench the 4kTR of 1 MΩ over 9.9 Hz, 0.405 µV rms.

Noise
-----

The output noise from 0.1 to 10 Hz is the flicker noise of the folded stage's sources, and it misses the 12 µV rms stretch row by 3.2 to 3.5 times.

.. table:: output noise, 0.1 to 10 Hz (signoff run signoff/bandgap.toml in .ci/run at commit 7fd11e8)

   ==============================  ===========
   Corner                          µV rms
   ==============================  ===========
   tt                              41.89
   slow                            38.37
   fast                            41.43
   slow_transistors_fast_passives  41.48
   fast_transistors_slow_passives  38.06
   ==============================  ===========

``python -m analysis.noise`` runs the noise bench at tt and 27 °C, reads every generator at 1 Hz, adds the generators of each device and the devices of each matched group, and lists the five largest. It fails when the devices do not add up to the total density within 1 %.

.. table:: largest noise contributors at 1 Hz, tt and 27 °C (make block in .ci/run at commit 7fd11e8)

   ====  ===========================  =====  ===============  ==============
   Rank  Group                        Units  Density          Share of power
                                             (nV/√Hz)
   ====  ===========================  =====  ===============  ==============
   1     core B, MPS3                 12     13 377           46.9 %
   2     core B, MPS4                 12     13 377           46.9 %
   3     core B, MNM3                 5      2 849            2.1 %
   4     core B, MNM4                 5      2 849            2.1 %
   5     core B, QN3                  4      1 333            0.5 %
   ====  ===========================  =====  ===============  ==============

At 27 °C core B holds VREF, and its two source groups give 94 % of the noise power. Core A's groups are not among the five largest, although core A still sources a fifth of VREF's current. Its X stands where its mirror's output cascode has left saturation (section Findings), so its folded stage has little gain to VREF. That is taken as the reason and was not run apart. Below the handover temperature core A holds VREF, and its sources can be expected to take the place of core B's. The bench runs at 27 °C only and does not show that.

The runner compares the integrated figure with a hand estimate. The density at 1 Hz, less the white floor, is taken as flicker noise and integrated as 1/f over the band, S(1 Hz)·ln 100, and the floor, the least density from 10 Hz to 1 kHz, is integrated over 9.9 Hz. At tt the density is 19.53 µV/√Hz at 1 Hz and the floor 0.912 µV/√Hz at 1 kHz, which gives 41.95 µV rms against 41.89 µV rms from the noise analysis, a ratio of 0.9985 (make block in .ci/run at commit 7fd11e8). The check asks for the two to agree within 10 %. The flicker density of the models need not fall exactly as 1/f, but over two decades centred on 1 Hz in log frequency a small departure changes the integral little.

Flicker noise of the sources falls with their gate area. The 12 µV rms row needs about 12 times less noise power, so about 12 times the present gate area of MPS3 and MPS4 at the same W/L (design review R8.2). Each core's sources hold 24 units of 2/40 µm, 1920 µm² of gate, and twelve times that in both cores adds about 42 000 µm² of gate alone against the 75 000 µm² area row (hand). The row is a stretch row and stays listed with its figure (own:bandgap:noise).

Start-up and control run
------------------------

The startup bench at every corner and at −40, 27 and 100 °C, judged by ``python -m analysis.block_bench startup``, also asks the bias and source currents of both cores at the end of the ramp to lie within 0.7 to 1.3 times the table of the hand analysis. They lie within 0.985 to 1.000. The control run removes both cores' start-up legs, and ``python -m analysis.block_bench control`` asks each bias cell's current at the end to stay under 1 % of its table value.

.. table:: start-up, worst of −40, 27 and 100 °C (make block in .ci/run at commit 7fd11e8)

   ==============================  ==========  =========  ==========  ============  ===========================
   Corner                          Settle      Weaker     Weaker      Source/table  Control run, larger bias
                                   (µs)        core (µA)  collector   (least)       cell at 200 µs (nA)
                                                          (µA)
   ==============================  ==========  =========  ==========  ============  ===========================
   tt                              135.9       1.163      0.581       0.990         0.00006
   slow                            136.9       1.057      0.528       0.985         0.00002
   fast                            125.6       1.290      0.644       0.993         0.00015
   slow_transistors_fast_passives  115.3       1.288      0.642       0.985         0.00002
   fast_transistors_slow_passives  154.0       1.052      0.525       0.991         0.00012
   ==============================  ==========  =========  ==========  ============  ===========================

The fault entry bandgap_startup_b_disabled_source of signoff/bandgap.toml plants tests/faults/bandgap_startup_b_disabled.patch, which puts the gates of core B's NST1 and NST2 on VSS, and asks the start-up check to fail. In the trial run (``signoff run signoff/bandgap.toml --only faults`` on a clone of df40974 with this entry and its patch added) it failed at all 15 runs: 13 void, with VREF ending between 2.111 and 2.642 V against operating points of 2.462 to 2.524 V, and 2 misses (slow and fast at −40 °C), where VREF ends within 1 % of its operating point but the check fails at the end. In every run the least of the four currents (bias cell and source of each core) ends under 2e-6 of its table value. VREF of a dead core B thus moves by −0.41 to +0.16 V at the end of the window, and does not always rise as R4.4 of the review expected.

Tap forcing
-----------

``python -m analysis.tap_forcing`` takes an operating point of the block (bench tap) and reads both taps, then raises one core's V2BG pin to 200 mV above its tap in a copy of the deck. A B-source between the tap and the pin carries a share of the step, and a DC sweep of the share from 0 to 1 takes the operating point from the free block to the forced one, because an operating point taken afresh with the pin on a source ended in NaN inside the npn13G2 model. The check asks the forced core's output under 50 nA, every npn13G2 of both cores at 1.2 V or less and the other core within 1 % of the free VREF, at every corner and at −40, 27 and 100 °C.

.. table:: forced core, the larger output of the two forced runs (make block in .ci/run at commit 7fd11e8)

   ==============================  ========  ========  ========  ===========  ============  ======
   Corner                          −40 °C    27 °C     100 °C    VCE max      VREF shift    Status
                                   (nA)      (nA)      (nA)      (V)          (mV)
   ==============================  ========  ========  ========  ===========  ============  ======
   tt                              0.006     0.323     40.9      0.859        −5.08         met
   slow                            0.005     0.090     22.5      0.906        −4.46         met
   fast                            0.010     1.26      67.9      0.813        −5.82         miss
   slow_transistors_fast_passives  0.005     0.102     25.8      0.921        −5.03         met
   fast_transistors_slow_passives  0.006     1.02      55.0      0.798        −5.06         miss
   ==============================  ========  ========  ========  ===========  ============  ======

VCE max covers every npn13G2 of both cores at all three temperatures, and the VREF shift is the largest move from the free run, which the other core allows as it takes VREF alone.

At −40 and 27 °C the forced core is off, and no VCE comes near the limit at any temperature. At 100 °C it still sources 20 to 68 nA, and at fast and at fast_transistors_slow_passives that misses the 50 nA of the plan (own:bandgap:tap_forcing_study). X of the forced core falls to about 0.48 V, where the mirror's output cascode leaves saturation, and at ff and 100 °C MNCS still conducts about 28 nA there through its 2 MΩ, which MPD and MPO repeat twice. In a trial run of the fast, 100 °C deck with core A forced, MNCS at 1/16 µm gave 21 nA against 63 nA at 2/4 µm, but it raises X of the core that holds VREF, where X already stands close to QN3's collector (own:bandgap:x_below_collector).

The R3 current of a forced core is compared with a hand figure: twice the design's stack current plus the 200 mV step over R3, 2 × 0.75 µA + 0.2 V / 554.6 kΩ = 1.861 µA for core A at tt and 27 °C. The bench gives 1.836 µA (−1.3 %) for core A and 1.829 µA against 1.853 µA (−1.3 %) for core B, and the check asks for 10 %. The estimate leaves out the rise of the two VBE with the current, about 20 mV of the step.

Findings
--------

The max selection is soft. The losing core does not turn off as the plan expects. Its X stops at 0.82 to 0.90 V, where the mirror's output cascode leaves saturation, and MNCS still conducts there, because the two targets differ by only 1 to 2 mV at the taps. At tt and 27 °C core A still sources 0.204 µA of the 1.001 µA, and over most of the range both cores drive VREF. VREF is set by both loops and stays on the larger curve, so the TC rows are met, but the loop must be compensated for two cores everywhere (section Compensation), and the off state of a core is not reached without a tap excess of about 200 mV (own:bandgap:soft_max_selection, design review R9.2).

The TC at slow_transistors_fast_passives is 11.65 ppm/°C (11.25 ppm/°C before the balance trim), well above the 1.9 to 4.9 ppm/°C that the two single-core schematics gave at commit 25c11aa with an ideal trim. Both zero-TC points move up by about 40 °C at that corner: core A's curve rises from −40 to 20 °C and core B's up to 100 °C. The supply does not cause it (11.18 ppm/°C at 3.3 V and 11.13 ppm/°C at 3.6 V in trial runs of the tc deck). The cause is not found yet, and the row is met with 3.35 ppm/°C to spare (own:bandgap:tc_stfp_departure).

During the start-up ramp VREF overshoots to 2.61 to 2.71 V, at worst at slow_transistors_fast_passives and 100 °C, and at 200 µs it is still 2 to 3 mV short of its operating point, because the losing core's X is still high (design review R9.9). No row limits the overshoot. The crystal oscillator of release 3 must accept it.
