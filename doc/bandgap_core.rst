Bandgap core: hand analysis and schematic
=========================================

One core of the bandgap is drawn at transistor level and sized from a hand analysis that runs on the kit's own models. The analysis (``analysis/hand.py``) sweeps npn13G2 units and the rppd unit in ngspice at every corner of the bandgap's specification, and from those sweeps computes the resistor ratios, the output divider, the base-current error and the bias currents. ``blocks/bandgap/core.py`` reads its design table and types out the two core schematics, core_a.sch (zero TC at −5 °C) and core_b.sch (65 °C), which differ only in R3 and the divider. ``make analysis`` reruns both and rewrites the committed tables and schematics, which say that they are generated.

Circuit of one core
-------------------

.. table:: devices of one core as drawn

   =========================  =====================================================  ==========================
   Group                      Devices                                                Size
   =========================  =====================================================  ==========================
   top pair                   QN3 (4 units), QN4 (20 units), bases on V2BG           npn13G2, Nx = 1 each
   bottom pair                QN2 (4 units) under QN3, QN1 (20 units) under QN4,     npn13G2, Nx = 1 each
                              diode connected
   leakage units              16 units, collector on QN3's collector, base and       npn13G2, Nx = 1 each
                              emitter on V2BG
   resistors                  R1A, R1B, R3, R4, R5, one rppd each                    w = 0.5 µm
   bias cell                  QB1 (1 unit), QB5 (5 units) with RB, NMOS diode MNB1   2/4 µm NMOS, 2/20 µm PMOS
                              on QB1, cascode MNB2 on QB5, PMOS mirror MPB1, MPB2
   sources                    MPS3, MPS4, twelve 2/40 µm units each, gates on the    12 × 80 µm² each
                              bias cell's PMOS diode
   common-gate devices        MPC3, MPC4, each in a well tied to its source, both    4/2 µm
                              gates on QN4's emitter
   NMOS mirror                MNM3, MNM4, five 2/20 µm units each, each side's       200 µm² each, RM3 and RM4
                              sources on an rppd (RM3, RM4), cascodes MNC3, MNC4     800 kΩ (0.6 V at 27 °C)
                              (2/2 µm) on VCN, fed by three 2/20 µm copies of the
                              bias mirror (MPV) into three 0.5/20 µm diodes (MNV)
                              whose sources sit on RV (node VCR)                     RV 800 kΩ
   keepers                    MNK3 on X, MNK4 on the mirror input, gates on VCN,     0.3/200 µm, about 14 nA
                              sources on VCR
   mirror-input clamp         MPCL, source and well on the mirror input, gate on     MPCL 4/2 µm, MNCD and
                              QN4's emitter, into the diode MNCD, whose copy MNCX    MNCX 2/2 µm
                              takes the same current out of X
   output                     MNCS (2/4 µm) on X with 2 MΩ of rppd in its source,    CX: MIM 85 × 85 µm on X
                              PMOS diode MPD (three 2/2 µm units), output MPO (six
                              2/2 µm units)
   emitter capacitor          CE4 from QN4's emitter to ground                       MIM 12 × 12 µm, 0.2 pF
   IPTAT                      MPI (2/20 µm), a copy of the bias cell's branch        one unit, like MPB1
   start-up leg 1             MNST1 (0.3/50 µm) pulls the bias cell's PMOS diode     pull-up MPSU1 gate on VREF,
                              until the PMOS copy MPK, through MNSD1 (four 2/4 µm    release near a quarter of
                              units), turns it off                                   the cell current
   start-up leg 2             MNST2 (1/10 µm, on a 0.5/20 µm diode), on while the    pull-up MPSU2 from the bias
                              tap is under the threshold of MNSD2 on a diode, feeds  mirror, bleeder MPBL
                              the PMOS diode MPJ (2/2 µm). MPJX (two 2/2 µm units)   (0.3/20 µm), about 40 nA
                              charges X, and MPJY, MNQD and MNQ pull MPD
   =========================  =====================================================  ==========================

Six parts were added while the schematic was brought up, each for a case found in a run (design review, S1.1 to S1.7).

- The keepers hold X low when both top collectors take all the source current. Without them a DC sweep at the slow corner (ss, wcs, wcs, 3.0 V) found a latched state with X near 2.9 V and VREF at the supply. The two keepers are equal, so in normal operation they cancel.
- The leakage units give QN3's collector the same junction area as QN4's 20 units. Without them the collector currents differed by 0.019 % at −40 °C and 0.054 % at 100 °C, which moved core B's zero-TC point by about 10 °C.
- Both common-gate devices have their gate on QN4's emitter. With each on its own top emitter the two collectors, and so the two source drains, were 43 mV apart, and the sources' output resistance left a 0.012 % current error.
- Leg 2 charges X as well as pulling MPD, and acts through a PMOS diode with a bleeder, so that its off-state leakage goes to the bleeder and not into the core. The parts of the start-up section below follow from it.
- CE4 on QN4's emitter, the three VCN feeds and the four-unit release device of leg 1 keep every npn13G2 under 1.2 V during the supply ramp.

The mismatch study of release 2 step 3 resized the folded stage: the sources took four times the gate area at the same W/L, the NMOS mirror and the VCN diodes took 0.6 V of rppd degeneration, and the keepers moved onto VCR. The degenerated mirror cannot sink the whole source current while the collectors starve during the supply ramp, which added the clamp and its copy into X (design review, S2.1 and R8.1). The section "Mismatch of the folded stage" gives the study and its results.

The bias cell has its own NMOS cascode as the design rules ask, and its 5-unit collector sits near 0.63 V at tt. Trim and the shared divider of the two-core reference are not drawn yet.

The loop is compensated at X, which is the dominant pole. With X on a plain common-source device the gain from X to VREF is about 60 (hand), and a trial run of the loop at tt put the unity-gain frequency at 280 kHz with 1° of phase margin into 5 pF, because VREF's own pole (2.5 MΩ of divider with 5 pF) lies near 13 kHz. No capacitor at X of a buildable size brings a gain of 60 below that pole. The 2 MΩ in MNCS's source and the 1 : 2 ratio of MPD to MPO bring the gain from X to VREF to about 2 (hand), and CX (85 × 85 µm of MIM, about 11 pF) then puts the crossing near 12 kHz with 46° or more. The source resistor also raises X to about 1.9 V, which keeps the mirror's output cascode well in saturation. This choice costs start-up time, because X has to charge across CX, and leg 2 charges it for that reason.

Hand analysis
-------------

The sweep runs a PTAT current (0.75 µA at 27 °C) through a diode-connected 1-unit device (four Nx = 1 units) and a 5-unit device (twenty units), and 250 nA through a single unit and five units for the bias cell, from −40 to 100 °C in 5 °C steps. With equal collector currents I in the two stacks

    I (R1A + R1B) = 2 ΔVBE,   V2BG = 2 VBE + 4 ΔVBE · R3/(R1A + R1B)

and VREF = V2BG (1 + R4/R5) + IB R4, where IB is the base current of the top pair drawn through R4 (equation 8 of "A 2.6 ppm/°C 2.5 V Piece-Wise Compensated Bandgap Reference with Low Beta Bipolar"). R1A + R1B is set for 0.75 µA at 27 °C. For each core the ratio R3/(R1A + R1B) is solved so that dVREF/dT = 0 at its zero-TC point, and R4/R5 so that VREF is 2.500 V there, on a string of 2.5 MΩ. The stack current follows the rppd's temperature coefficient, and VBE is corrected from the swept PTAT current to that current by the model's own ideality.

.. table:: design values at tt (make analysis at commit 3e54a9c)

   ===============================================  ============  ============
   Quantity                                         Core A        Core B
   ===============================================  ============  ============
   zero-TC point                                    −5 °C         65 °C
   R1A + R1B                                        113.607 kΩ    113.607 kΩ
   R3/(R1A + R1B)                                   4.88195       4.98231
   same, base current left out                      4.89480       4.99724
   R3                                               554.62 kΩ     566.03 kΩ
   V2BG at the zero-TC point                        2.07469 V     2.09132 V
   V2BG at 27 °C                                    2.07397 V     2.09107 V
   R4/R5                                            0.204616      0.194717
   R4                                               424.65 kΩ     407.45 kΩ
   R5                                               2075.35 kΩ    2092.55 kΩ
   VREF peak to peak, −40 to 100 °C                 5.64 mV       5.55 mV
   ===============================================  ============  ============

R1A + R1B is 2.59 units of the 43.812 kΩ rppd unit (w = 0.5 µm, l = 86 µm). In the schematic each resistor is one rppd of the length that gives its value at 27 °C. The arrays of the layout will round them to half units, and the trim, not yet placed, takes up the rest.

In the same run the larger of the two curves has a peak to peak of 0.69 mV, which is the typical-corner figure of the plan (2 ppm/°C), before trim and mismatch.

Equation 6 of the paper, as printed, gives R3/(R1A + R1B) = (q/kT0)(VBE(T0) − VG0)/(2 ln N), which is negative, because dVBE/dT is negative. The derivation from equations 3 to 5 gives (q/kT0)(VG0 − VBE(T0))/(2 ln N) to first order, and with the η term of equation 3 kept, (q/kT0)(VG0 − VBE(T0) + (η − 1)kT0/q)/(2 ln N). The analysis uses neither closed form. It solves the swept VBE numerically, and prints the closed forms beside it with VG0 and η fitted to the swept VBE. The fit is poor (VG0 = 0.98 V, η = 4.1), because the model's VBE does not follow equation 3 over this range, so the closed forms miss the swept ratio by 13 % and 7 %.

.. table:: equation 6 against the swept ratio (make analysis at commit 3e54a9c)

   =====  ======  ==========  ===========  ========  ======
   Core   T0      As printed  First order  With η    Swept
   =====  ======  ==========  ===========  ========  ======
   A      −5 °C   −4.250      4.250        5.209     4.882
   B      65 °C   −4.462      4.462        5.433     4.982
   =====  ======  ==========  ===========  ========  ======

In the same run the base current of the top pair through R4 adds 1.11 mV to VREF of core A at tt and 27 °C, and 1.90 mV at hbt wcs. After a PTAT trim at 27 °C, which removes a PTAT error exactly, what is left is largest at 100 °C: 0.95 mV for core A and 0.91 mV for core B at hbt wcs (slow, and slow transistors with fast passives), 0.54 mV at tt and 0.30 mV at hbt bcs. That is within the plan's 1.5 mV at hbt wcs.

.. table:: bias-cell and PMOS source currents, the fixed table of the start-up check, nA (make analysis at commit 3e54a9c)

   ===============================  ===========  ===========  ===========
   Corner                           −40 °C       27 °C        100 °C
   ===============================  ===========  ===========  ===========
   tt                               193.8, 1163  250.0, 1500  310.2, 1861
   slow                             176.3, 1058  227.4, 1364  282.1, 1693
   fast                             215.3, 1292  277.7, 1666  344.5, 2067
   slow_transistors_fast_passives   215.3, 1292  277.7, 1666  344.6, 2068
   fast_transistors_slow_passives   176.3, 1058  227.3, 1364  282.1, 1692
   ===============================  ===========  ===========  ===========

Each cell gives the bias-cell branch current and the source current (six times it). The bias resistor is 170.4 kΩ, set for 250 nA at tt and 27 °C. The table is analysis/tables/bias_currents.csv. The full sweep is analysis/tables/vbe.csv, with VBE, ΔVBE, the current gain and the rppd unit at every corner and temperature (at tt, ΔVBE is 32.7 mV at −40 °C and 53.6 mV at 100 °C, and the current gain of the 1-unit device falls from 1056 to 441).

``tests/test_analysis.py`` checks the analysis against a synthetic model whose zero-TC ratio has a closed form, and covers each bound of the sweep check, the bow, the design values and the bias table, as well as missing or garbled ngspice output.

Benches on the schematic
------------------------

``make core`` netlists the benches core_tc and core_vce (benches/) with both cores, runs them through ``python -m analysis.core_bench`` at the corners of signoff/bandgap.limits.toml, and checks the figures. CI runs it after the build. A figure that misses fails the command unless signoff/pending lists it.

core_tc runs core A alone and core B alone from −40 to 100 °C in 1 °C steps at tt and finds each zero-TC point where dVREF/dT crosses zero. The check asks for the zero-TC point within 5 °C of the analysis and V2BG at 27 °C within 1 %. This is the analysis's one comparison with a second simulation.

.. table:: core_tc at tt (make core CORE_BENCHES="tc vce" at commit 81ba5f6)

   ========================  ==========  ==========  ==========  ======
   Quantity                  Schematic   Analysis    Difference  Limit
   ========================  ==========  ==========  ==========  ======
   core A zero-TC point      −5.53 °C    −5 °C       −0.53 °C    5 °C
   core B zero-TC point      66.00 °C    65 °C       +1.00 °C    5 °C
   core A V2BG at 27 °C      2.07353 V   2.07397 V   −0.021 %    1 %
   core B V2BG at 27 °C      2.09063 V   2.09107 V   −0.021 %    1 %
   ========================  ==========  ==========  ==========  ======

Before the leakage units and the shared common-gate node, the same bench put core B's zero-TC point at 74.8 °C and then at 71.9 °C, and with them at 68.2 °C (commit 3e54a9c, before the compensation of this page). At commit 19a8091, before the start-up changes of commit d694c5d, it gave −5.52 °C and 65.90 °C; the commits between were not run one by one, so the 0.1 °C move of core B is not assigned to one change. What remains at the hot end is a collector-current error that still grows from 0.002 % at −40 °C to 0.012 % at 100 °C, which the analysis does not model.

core_vce sweeps both cores from −40 to 100 °C in 5 °C steps at 3.0 and 3.6 V, and measures the VCE of every npn13G2 of the stacks and of the bias cell from its terminal voltages.

.. table:: core_vce, largest and least VCE of any npn13G2 (make core CORE_BENCHES="tc vce" at commit 81ba5f6, the same figures as at 19a8091)

   ===============================  ==========  ==========  ===============================
   Corner                           Largest V   Least V     Row 1.2 V, design target 0.95 V
   ===============================  ==========  ==========  ===============================
   tt                               0.860       0.457       met
   slow                             0.907       0.464       met
   fast                             0.814       0.453       met
   slow_transistors_fast_passives   0.922       0.471       met
   fast_transistors_slow_passives   0.799       0.447       met
   ===============================  ==========  ==========  ===============================

The least VCE is that of a bottom diode, which is its VBE. At tt the bench's bottom diodes are compared with the swept VBE at −40 and 100 °C and agree within 0.07 mV, against a 2 mV bound of the check (``tests/test_core_bench.py`` holds the cases either side of each bound).

The DC sweeps above start from the first temperature and follow the solution. Every bench run also carries ``.option rshunt=1e13``, because isolated operating points at ss and 100 °C did not converge without it in trial runs. The shunt draws 0.25 pA at 2.5 V.

Loop
----

core_loop breaks each core's loop at the gate of MNCS (core_a_loop.sch and core_b_loop.sch, typed out by core.py with that gate on a port of its own), feeds the gate's DC through 1e15 H from X and injects 1 V AC through 1 F. The loop gain is −v(X)/v(gate). Both cores run with 5 pF and with nothing on VREF, at every corner and at −40, 27 and 100 °C. The check asks for 45° of phase margin everywhere, for X to stand 0.2 V or more above the source node of the mirror's output cascode MNC3 in the operating point of every run (R6.5), and for the gain from V2BG to X times VREF/V2BG to be 1000 or more at ff and 100 °C.

.. table:: core_loop, least phase margin of both cores and both loads, and least height of X over MNC3's source (make core CORE_BENCHES=loop at commit 1f5992f; margins, crossings and gains the same as at cf5ef8c)

   ===============================  =======  ========  ==========  ==============  ============================  ==========
   Corner                           −40 °C   27 °C     100 °C      Crossing        Gain V2BG to X × VREF/V2BG    X headroom
   ===============================  =======  ========  ==========  ==============  ============================  ==========
   tt                               46.5°    46.7°     47.0°       11.6–12.2 kHz   5968 to 8492                  1.555 V
   slow                             47.1°    47.4°     47.8°       10.4–11.0 kHz   4593 to 6950                  1.627 V
   fast                             46.2°    46.4°     46.6°       13.0–13.6 kHz   7370 to 9084                  1.487 V
   slow_transistors_fast_passives   47.2°    47.6°     48.0°       12.7–13.3 kHz   4796 to 7007                  1.623 V
   fast_transistors_slow_passives   46.7°    46.8°     47.1°       10.6–11.1 kHz   6597 to 7941                  1.497 V
   ===============================  =======  ========  ==========  ==============  ============================  ==========

The least margin is always the case with 5 pF. Without load the margin is near 88°. CE4 lies inside the loop and costs about 1° against the run at commit 19a8091. The DC loop gain is 75 to 81 dB, and the gain from V2BG to X times VREF/V2BG is 9084 at ff and 100 °C against the budget of 1000. The gain is measured at 0.1 Hz, where CX (147 GΩ) is about 15 times X's own resistance. The first form of the bench fed the DC through 1 GH, whose 0.63 GΩ at 0.1 Hz loaded X and held that figure near 594, a miss that the pending list carried until the bench was corrected.

A second simulation, in a scratch deck that is not part of the project (written up in commit cf5ef8c), checks the figure at ff and 100 °C. With the loop of core A opened and the gate of MNCS held by a DC source swept in 20 µV steps through X's operating point, X moves 7000 to 7500 times as far as V2BG, against 7720 from the AC run. The gain falls off fast away from the operating point, to about 1600 with X 0.26 V above it.

The headroom of X is least at 100 °C and greatest at −40 °C at every corner. At tt and 27 °C it is 1.66 V, which an operating point of that run's tt, 27 °C deck with the node voltages printed splits as 1.00 V across the 2 MΩ source resistor plus 0.97 V of MNCS's VGS, less the 0.31 V at MNC3's source. By hand the resistor carries MPD's current, half of MPO's 1.0 µA into the 2.5 MΩ divider, so 0.5 µA × 2 MΩ = 1.00 V, and the operating point gives 1.001 V.

IPTAT
-----

core_iptat runs core A with IPTAT into 0.5 V and into 1.5 V from −40 to 100 °C at every corner. The check asks that IPTAT at −40 and at 100 °C lie within 5 % of the line through 0 K and its own 27 °C value. At tt and 27 °C the bench is compared with the analysis's bias-cell current (250 nA), within the same 5 %.

.. table:: core_iptat into 0.5 V, nA (make core CORE_BENCHES=iptat at commit 42f25e7, the same figures as at d694c5d)

   ===============================  =======  =======  =======  ===================
   Corner                           −40 °C   27 °C    100 °C   Worst off the line
   ===============================  =======  =======  =======  ===================
   tt                               193.8    249.5    309.2    −0.34 %
   slow                             175.8    226.1    279.8    −0.45 %
   fast                             215.7    277.9    344.5    −0.28 %
   slow_transistors_fast_passives   214.8    276.3    341.9    −0.45 %
   fast_transistors_slow_passives   176.3    227.2    281.7    −0.27 %
   ===============================  =======  =======  =======  ===================

Into 1.5 V the currents are 0.1 % lower and the deviations the same within 0.01 %. At tt and 27 °C the bench gives 249.5 nA (0.5 V) and 249.4 nA (1.5 V) against 250.0 nA from the analysis. The fault entry bandgap_constant_bias of signoff/bandgap.toml feeds the bias cell's PMOS diode from 8.8 MΩ of rppd instead of the PTAT branch, and the IPTAT check fails on it in ``signoff run`` (faults check).

``make mc`` repeats the bench at tt over 40 mismatch samples (``.option seed=n``, n = 1 to 40, with the kit's mismatch sections), each sample two independent copies of core A, one into 0.5 V and one into 1.5 V. The temperature sweep runs from 27 °C up to 100 °C and then from 27 °C down to −40 °C, because a sweep that starts at −40 °C found no operating point for sample 24. A sample that prints no result fails both of its rows.

.. table:: core_iptat over 40 mismatch samples at tt (make mc at commit 42f25e7)

   ======  =========  ===========================  =========================
   Load    Not met    IPTAT at 27 °C, nA           Worst off the line
   ======  =========  ===========================  =========================
   0.5 V   0 of 40    221.4 to 283.2, mean 247.4   −0.64 %
   1.5 V   0 of 40    214.3 to 280.8, mean 245.6   −0.58 %
   ======  =========  ===========================  =========================

Mismatch moves IPTAT's size by about ±13 % over the 40 samples but not its shape: every sample stays within 0.21 to 0.64 % below its own PTAT line. No row of the specification limits IPTAT's absolute value.

The spread is compared with a hand calculation. The bias cell's loop sets VBE(QB1) = VBE(QB5) + I·RB, with QB1 one unit and QB5 five units, each unit its own instance and its own draw of the kit's npn area factor (σ 10 % per unit). The logarithm of the area ratio then has σ = sqrt(0.1² + 0.1²/5) = 0.110, and I·RB = 250 nA × 170.4 kΩ = 42.6 mV against VT = 25.9 mV at 27 °C, so the npn units give σ(IPTAT)/IPTAT = 0.110 × 25.9/42.6 = 6.65 %. The MPB1:MPB2 ratio (0.71 mV of threshold each at gm/Id near 4 /V) adds about 0.25 %, MPI's copy of MPB2 about 0.4 % and RB about 0.12 %; the NMOS cascode moves only QB5's collector voltage. In quadrature that is 6.7 %.

.. table:: σ of IPTAT at 27 °C over the mismatch samples (the IPTAT command of make mc, run alone at commit 81ba5f6; least, largest and mean as in the table above from 42f25e7)

   ===========  ========  ==========  ========  =====
   Copies       Mean, nA  σ, nA       σ/mean    Hand
   ===========  ========  ==========  ========  =====
   0.5 V, 40    247.4     15.7        6.3 %
   1.5 V, 40    245.6     18.3        7.5 %
   all 80       246.5     17.0        6.9 %     6.7 %
   ===========  ========  ==========  ========  =====

With 80 copies the measured σ itself is uncertain by about 8 % of its value (1/sqrt(2 × 79)), so 6.9 % and 6.7 % agree, and a factor of 2 in the area draw would show as 13 % or 3.4 %.

Start-up
--------

core_startup runs core A with 5 pF on VREF and IPTAT into 1 V. In one control block it takes the operating point at the corner's supply, then a transient of 200 µs from zero with the supply ramped from 0 V in 10 µs. It prints the settling time to within 1 % of the operating point, weaker_collector_ua (the smaller of QN3's and QN4's collector currents, each summed over all of the device's instances), weaker_core_ua (the R3 current), vce_peak_v (every npn13G2 of the core, leakage units and bias cell included), the bias-cell and source currents at the operating point and at the end, and the drain currents of the start-up devices that reach X (MPJX), the PMOS diode (MNQ) and the bias cell's gate (MNST1) at the operating point. The check voids a run whose operating point fails the source-current check or whose VREF does not end within 1 % of the operating point, and otherwise asks for settling within 200 µs, both currents at least 0.2 µA, a VCE peak of 1.2 V at most, both currents within 0.7 to 1.3 times the table of the hand analysis at the end, and 50 pA at most from the start-up into any of the three nodes.

.. table:: core_startup (make core at commit d694c5d)

   ===============================  ======  =========  ============  ==========  =============  ======
   Corner                           Temp    Settle µs  Collector µA  VCE peak V  Leakage pA     Status
   ===============================  ======  =========  ============  ==========  =============  ======
   tt                               −40 °C  98.3       0.580         1.042       0.0003 (MPD)   met
   tt                               27 °C   96.3       0.747         0.987       0.20 (MPD)     met
   tt                               100 °C  118.3      0.927         0.908       6.2 (MPD)      met
   slow                             −40 °C  105.2      0.527         1.093       0.0001 (MPD)   met
   slow                             27 °C   105.2      0.679         1.036       0.008 (X)      met
   slow                             100 °C  103.7      0.842         0.955       3.2 (X)        met
   fast                             −40 °C  94.8       0.645         0.993       1.7 (MPD)      met
   fast                             27 °C   108.3      0.832         0.938       6.2 (MPD)      met
   fast                             100 °C  110.9      1.032         0.861       28.8 (MPD)     met
   slow_transistors_fast_passives   −40 °C  88.2       0.645         1.096       0.0001 (MPD)   met
   slow_transistors_fast_passives   27 °C   88.0       0.830         1.040       0.008 (X)      met
   slow_transistors_fast_passives   100 °C  87.3       1.029         0.961       3.2 (X)        met
   fast_transistors_slow_passives   −40 °C  119.2      0.529         0.974       0.35 (MPD)     met
   fast_transistors_slow_passives   27 °C   134.0      0.681         0.917       1.9 (MPD)      met
   fast_transistors_slow_passives   100 °C  133.7      0.844         0.836       15.2 (MPD)     met
   ===============================  ======  =========  ============  ==========  =============  ======

The core starts at every corner and temperature, and the bias-cell and source currents lie within 0.989 to 1.0005 of the table at the operating point and at the end. The leakage column gives the largest of the three start-up currents and the node that it reaches. At the operating point MPJ carries no current, so J sits just below VDD (0.5 mV at fast and 100 °C) and the copies MPJX and MPJY conduct only their off current. At fast and 100 °C the 28.8 pA into MPD is MPJY's off current repeated by MNQD and MNQ. A lone 2/2 µm PMOS at ff and 100 °C with the same terminal voltages (VSG 0.5 mV, drain at 0.151 V, second simulation in a scratch deck that is not part of the project, written up in commit cf5ef8c) conducts 28.0 pA.

The VCE peak falls near the end of the supply ramp, when the sources already run and V2BG is still low, so that the common-gate devices carry the whole source current. Before the fixes of S1.6 it reached 1.43 V at slow and −40 °C. The bench sets the nodes of leg 2 (J at VDD, the gate of MNQ at 0) as a nodeset for the operating point, because at slow_transistors_fast_passives and 27 °C the operating point found no solution without it and ngspice fell back to a state with VDD at 0.

core_control runs the same ramp on core_a_nostart.sch, which leaves out both start-up legs, with no operating point. At the end of the 200 µs window the bias-cell current stays under 1e-6 of its table value at every corner and temperature (0.33 pA at fast and 100 °C, the largest, make core at commit d694c5d), against the 1 % of the check, so the start-up is what starts the cell.

Start-up over mismatch and slow ramps
-------------------------------------

core_mc runs the start-up of core A at tt and 3.0 V with the kit's mismatch sections (mos_tt_mismatch, hbt_typ_mismatch, res_typ_mismatch, cap_typ_mismatch), in two series: the 10 µs ramp of core_startup with a 200 µs run, and a 1 ms ramp with a 1.2 ms run. Sample n of either series is drawn with ``.option seed=n``, so that both series see the same die. Each run takes its operating point first and is judged on the bias-cell and source currents at the end (0.7 to 1.3 times the table at tt), on VREF at the end within 1 % of its own operating point, and on every top-pair collector carrying 0.2 µA or more at the end. A run that prints no result fails. The deck runs with gear integration and tightened tolerances (``abstol=1e-14 reltol=1e-4``), because a time step too small near 8 µs, where the sources start, stopped 8 of the 240 runs with gear and the absolute tolerance alone. ``make core`` runs the first 4 samples of the 10 µs series and the first sample of the 1 ms series at 27 °C, and ``make mc`` runs 40 of each at −40, 27 and 100 °C.

.. table:: core_mc, 40 samples a series (make mc at commit cf5ef8c)

   ======  ======  ==========  ============  ====================  ==========  ==========  ==========
   Ramp    Temp    Not met     Collector µA  Source ratio          VREF mean   VREF σ      VCE peak V
   ======  ======  ==========  ============  ====================  ==========  ==========  ==========
   10 µs   −40 °C  0 of 40     0.537         0.885 to 1.130        2.5028 V    22.8 mV     1.042
   10 µs   27 °C   0 of 40     0.692         0.883 to 1.129        2.5040 V    29.2 mV     0.986
   10 µs   100 °C  0 of 40     0.857         0.882 to 1.127        2.5001 V    36.3 mV     0.910
   1 ms    −40 °C  0 of 40     0.537         0.885 to 1.130        2.5036 V    22.8 mV     1.002
   1 ms    27 °C   0 of 40     0.692         0.883 to 1.129        2.5049 V    29.2 mV     0.962
   1 ms    100 °C  0 of 40     0.858         0.882 to 1.127        2.5011 V    36.3 mV     0.936
   ======  ======  ==========  ============  ====================  ==========  ==========  ==========

Every one of the 240 runs meets the check. The collector column is the least top-pair collector current of the series, and the source ratio the range of the bias-cell and source currents against the table. VREF ends within 0.043 % of its operating point in every run. The VCE peak is printed and not judged here, because the locked row is judged on core_startup. The clause on the trim range about 2.500 V waits for the trim study (own:bandgap:startup_trim_range).

The spread of VREF comes mostly from the npn13G2 units. The kit's mismatch section gives every unit an area factor with σ = 10 %, so a 4-unit device varies by 5 % and a 20-unit device by 2.2 %. Carried through V2BG = VBE3 + VBE2 + 2·I·R3 with I set by the two ΔVBE over R1, and times VREF/V2BG = 1.205, this gives σ = 27.1 mV at 27 °C (hand), against 29.2 mV over the 40 samples, whose own uncertainty is about 11 %. The hand figure scales with absolute temperature to 21.0 mV at −40 °C and 33.7 mV at 100 °C, against 22.8 and 36.3 mV.

core_ramp runs the deck of core_mc once more with the 1 ms ramp and a 1.2 ms run, at fast and 100 °C on the nominal models and the corner's 3.6 V, because there the bias cell's zero state starts on leakage within milliseconds (R6.6). It is judged like a mismatch run, against the fast row of the table, and a run that prints no result fails. ``make core`` runs it.

.. table:: core_ramp at fast and 100 °C (make core CORE_BENCHES=ramp at commit 2e39e96)

   ==========  ==========  ============  ===================  ===================  ==========  ======
   VREF op     VREF end    Collector µA  Bias cell, of table  Sources, of table    VCE peak V  Status
   ==========  ==========  ============  ===================  ===================  ==========  ======
   2.48279 V   2.48279 V   1.032         0.998                0.998                0.867       met
   ==========  ==========  ============  ===================  ===================  ==========  ======

VREF ends 17 mV under 2.5 V at this corner and temperature. The untrimmed spread over corners is the trim study's to take up (own:study:trim).

Not done in this step: trim, the two-core reference and any layout.
