Design review
=============

This table keeps every finding against the plan of the bandgap, with the case that fails, its severity, the fix taken into the plan, and the test or run that covers it. A finding whose test does not exist yet is carried by a row of signoff/pending, named in the last column.

First review (DR1 to DR9)
-------------------------

The first review of the plan found nine faults. The plan carries every fix. The bandgap is not built yet, so most covering tests wait for it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The folded node drags the top collectors towards VDD
     - With the output gate driven from X, the core that does not hold VREF pulls its collector to about VDD − 0.1 V, so VCE(QN4) reaches 1.54 V at 3.0 V and 2.14 V at 3.6 V (core B, −40 °C), and the losing output still sources 0.7 to 4.5 µA
     - high
     - X never drives the output gate. A cascoded NMOS mirror holds X at one VGS, and X drives a common-source device into a PMOS diode that the output device mirrors
     - vce bench and startup bench VCE rows on the schematic (signoff run signoff/bandgap.toml) and the tap-forcing study (make block). ``make mc`` vce samples of the block are not written (own:study:make_mc)
   * - DR2
     - Line regulation and PSRR rest on one stage without the gain
     - The core's transconductance is 0.82 µS, so 1 nA of folded-stage error moves VREF by 1.46 mV. A plain NMOS mirror gives 15 nA/V, about 8 mV/V and −42 dB against 2 mV/V and −55 dB
     - high
     - Output gate referred to VDD, cascoded mirror, V2BG-to-X gain times divider ratio of at least 1000 at ff and 100 °C, start-up leak of 50 pA or less
     - the line and psrr benches of signoff/bandgap.toml at every corner, line at −40, 27 and 100 °C, on the schematic until the layout exists (bandgap:spec:line_regulation, bandgap:spec:psrr_10hz). core_loop measures the gain budget on one core (make core)
   * - DR3
     - npn mismatch is larger than a 4-bit trim at fixed steps can cover
     - One 3 × 3 array per pair gives σ ≈ 50 mV of VREF per core. A range of ±130 mV over 16 codes gives 15 to 17 mV steps and up to 8.7 mV of trimmed error
     - high
     - k arrays per device (k = 4 to start), codes placed by the trim study, ``make mc`` on 500 samples with at most 1 % above 25 ppm/°C
     - tc bench at five corners, the Monte Carlo row, ``make mc``. None exists yet (bandgap:spec:vref_trimmed, bandgap:spec:tc_monte_carlo, own:study:trim, own:study:make_mc). The npn array that k multiplies is built and passes drc, lvs and pex (npn_array_nx1)
   * - DR4
     - Common-gate PMOS body effect
     - With the well on VDD, VSG rises by 0.56 V at 3.6 V, and VCE reaches 1.36 V at tt and about 1.5 V at slow
     - medium
     - Each common-gate PMOS has an n-well of its own tied to its source. The mirror and ring primitives take a well net
     - LVS of mirror_p_w2p5_l20_ng2_2to2_well, whose well is on a net of its own (signoff run of signoff/primitives.toml, doc/mos.rst), and core_vce on one core (make core). The bandgap's vce bench waits for the bandgap (bandgap:spec:vce_max)
   * - DR5
     - Weak-inversion mismatch in the folded stage is not PTAT
     - A 1/10 µm source pair has σ ≈ 1.6 %, which leaves about 23 ppm/°C at 1σ after the 27 °C trim
     - medium
     - Current-ratio error σ of 0.4 % or less per core, about 200 µm² of gate per device in moderate or strong inversion
     - mirror_ratio row on the extracted mirrors, met, which measures the layout's systematic error and not mismatch (doc/mos.rst). The trim study with +1 % on one source and the Monte Carlo row are not written (own:study:trim, bandgap:spec:tc_monte_carlo)
   * - DR6
     - The TC row cannot tell one core from two
     - A single trimmed core gives 13.7 to 16.7 ppm/°C, so a dead core B still passes at slow
     - medium
     - Binding row on the weaker core's R3 current at the end of start-up (0.2 µA), a fault that disables core B's start-up, and the R3 fault kept as a listed miss where it stays within 15 ppm/°C
     - weaker_core row and its fault, R3 fault at five corners. None exists yet (bandgap:spec:weaker_core, own:fault:bandgap_startup_b_disabled, own:fault:bandgap_r3_longer)
   * - DR7
     - Base current through R4 when hot
     - IB·R4 reaches 2.5 mV at hbt wcs and 100 °C, which bows VREF by about 1.5 mV after trim
     - low
     - The bow after trim at hbt wcs is carried in the TC budget, at most 1.5 mV
     - hand analysis of IB·R4 (make analysis, doc/bandgap_core.rst: 0.95 mV after trim at hbt wcs). The schematic tc run at slow with the base current from the string and from an ideal source waits for the bandgap's tc bench (bandgap:spec:tc)
   * - DR8
     - The crystal model pulls 372 ppm high
     - Lm = 7.86 kH with Cm = 3.0 fF gives 32 780.2 Hz at 9 pF
     - low
     - Lm = 7.8659 kH, which pulls to 32 767.9 Hz
     - oscillator bench, release 3 (``xosc:*``)
   * - DR9
     - The CI budget leaves nothing for install, build and tests
     - The four bench and check stages of the first plan took 53 of the 60 minutes
     - low
     - CI planned for 45 minutes with a line for every stage
     - .ci/run prints the wall time of every stage (install, tests, build, each signoff run)

Second review (R2.1 to R2.4)
----------------------------

A second reading of the plan against the specification found four more cases. Nothing was simulated for them, because the blocks they concern are not built. Each held for the plan as it stood, so each fix is now a design rule of the bandgap (blocks/bandgap/README.md, "Design rules from review") and an open row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The start-up row cannot fail when the run ends at its own limit
     - The transient ends at 200 µs and settling is judged against its last sample. A slow core at 2.2 V and still rising 1 mV/µs has been within 22 mV of that sample since 178 µs and passes, although it reaches 1 % of 2.5 V only near 475 µs
     - high
     - The final value comes from an operating point at the same supply, temperature and trim code, and a run that does not end within 1 % of it is voided
     - core_startup on one core, which voids a run that does not end within 1 % of its operating point (make core). The bandgap's startup bench waits for the bandgap (bandgap:spec:startup)
   * - R2.2
     - The first core to start switches off the other core's start-up
     - VSTOFF, a tap of the shared divider, shows that VREF is up, not that both cores run. Core A starts alone, VREF rises and core B's injection ends with its sources at zero, and nothing restarts it. The planned bench has one 10 µs ramp and no mismatch, so both cores start together
     - high
     - Each core's injection ends on that core's own current. Start-up runs with mismatch and with a slow ramp are added
     - core_mc with mismatch and slow ramps on one core (make mc, short form in make core). The weaker_core row and the fault on core B's start-up wait for the bandgap (bandgap:spec:weaker_core)
   * - R2.3
     - Mismatched dice can miss the ±5 mV output limit with no check to show it
     - With k = 4 one core still spreads σ ≈ 25 mV, so many dice use the outer codes. A 14 mV step there leaves 7 mV of error (2.507 V against 2.505 V) while the PTAT residue adds only about 9 ppm/°C, so the Monte Carlo TC row still passes. The VREF row runs without mismatch
     - medium
     - Every trim step 8 mV or less over the whole mismatch range, raising k where needed, and ``make mc`` prints the share of samples within 2.495 to 2.505 V
     - trim study and ``make mc``, not written (own:bandgap:trim_step_over_mismatch, own:bandgap:mc_vref_yield)
   * - R2.4
     - Nothing defines the PMOS source bias, and no bench measures IPTAT
     - The folded stage compares two equal sources, so their common current cancels and any bias passes every row. A constant 1.5 µA bias leaves IPTAT flat at 250 nA, where a PTAT current is about 194 nA at −40 °C and 311 nA at 100 °C, and the oscillator of release 3 loses about 20 % of its gm when hot
     - medium
     - A bias branch copies the core's own PTAT current and is counted in the supply budget. An IPTAT bench runs at −40, 27 and 100 °C, into 0.5 V and 1.5 V, at every corner
     - core_iptat at every corner (make core) and over 40 mismatch samples (make mc)

Review of the changed plan
--------------------------

The four rules above change the plan, so the changed plan was given, with the specification, to a reviewer who had no part in it and did not see the cases above.
The reviewer worked each case by hand, with short ngspice runs of the kit's models at one corner, and with a small numpy script for the trim range. Two caveats apply to those runs: the dead-core decks used plain resistors, not rppd, and a wcs resistor corner was approximated by scaling the resistors up 10 %. The decks were scratch files of the review and are not part of the project. Every fix below went into blocks/bandgap/README.md, and the replica bias of R3.2 was later replaced after R4.1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - R3 current does not show that a core is alive
     - With core B's PMOS sources off, both stacks draw their emitter current as base current through tap B, and R3 of the dead core carries 0.88, 1.05 and 1.26 µA at −40, 27 and 100 °C (3.0 V, run). A live core with resistors 10 % high carries 1.07 µA at −40 °C, so no threshold on R3 separates the states. The weaker_core row (0.2 µA) passes the dead core, and VREF sits at 2.89 V (3.0 V) or 3.11 V (3.6 V)
     - high
     - Start-up senses each core's PMOS source current or its bias replica, never R3. Every start-up run prints each core's PMOS source current, with a check at half its nominal value. The core-B start-up fault gets a second entry that must fail spec:vref_trimmed. The weaker_core row of the locked specification cannot see this state, which stays a known limit of that row
     - core_startup prints and checks the bias-cell and source currents of one core (make core). Both fault entries wait for the bandgap (own:fault:bandgap_startup_b_disabled, own:fault:bandgap_startup_b_disabled_vref)
   * - R3.2
     - The PMOS bias rule did not name where the copy is taken, and each obvious tap fails
     - A copy of the folded current gives the sources twice (I_source − I_C), a loop with a gain of 2 and no stable point (hand). A replica unit whose collector drives a PMOS diode at VDD runs at VCE = 1.39, 1.32 and 1.23 V at ff, 3.6 V, −40, 27 and 100 °C (run), above the 1.2 V row. A separate ΔVBE/R cell has a zero state of its own
     - high
     - The tap was named as a replica of the 1-unit collector current, held by a common-gate PMOS. R4.1 showed that this replica has no stable point, and a per-core PTAT bias cell replaced it
     - hand analysis (make analysis) and core_vce on one core (make core). The bandgap's vce bench waits for the bandgap (bandgap:spec:vce_max)
   * - R3.3
     - The operating point that sets the final value can be another die or another state
     - ngspice draws mismatch again after a reset (one unit's VBE moved from 662.4 to 667.9 mV, run). An operating point from a separate run is a new die, and two k = 4 dice differ by about 35 mV (1σ), so about 48 % of mismatch runs would be voided (hand). Source stepping may also land in the dead-core state
     - medium
     - Operating point and transient in one control block with no reset. A voided run prints each core's PMOS source current at the operating point and at the end
     - core_startup and core_mc take the operating point and the transient in one control block (make core, make mc)
   * - R3.4
     - The added start-up runs had no row, and a slow ramp counted in settle_us fails by construction
     - With a 1 ms ramp VDD reaches 3.0 V only at 1 000 µs, against the 200 µs row. If those runs feed nothing, a core that stays dead only on a mismatch sample or a slow ramp passes
     - medium
     - The mismatch and slow-ramp runs have their own check (both cores at least 0.2 µA in R3 and half their nominal source current), run by ``make mc`` with 40 samples and by a short form in CI
     - core_mc on one core (make mc, short form in make core)
   * - R3.5
     - The trim range rule depended on the draw, ignored the corner offset and used the k = 1 centre
     - At k = 4, 16 codes at 8 mV cover 130 mV, while 500-sample sets span 125 mV (median) to 140 mV (90th percentile), and 34 % exceed 130 mV (numpy). The plan's +28 mV centre is the k = 1 figure, +14 mV at k = 4. With a −25 mV corner offset, 10.0 % of dice miss ±5 mV with the +28 mV centre and 2.2 % with +14 mV
     - medium
     - Range from the 0.5 % and 99.5 % quantiles of the larger core at the chosen k, widened by the ±25 mV corner spread, centred on σ/√π. k is raised where 16 codes at 8 mV cannot span it (k ≈ 9 estimated) and the area row carries the cost. ``make mc`` fails below 99 % VREF yield
     - trim study and ``make mc``, not written (own:bandgap:trim_step_over_mismatch, own:bandgap:mc_vref_yield, own:study:trim)
   * - R3.6
     - The IPTAT rule and the trim-step rule had no check that can fail
     - A constant PMOS bias, or a trim table with a 12 mV step at the ends of the range, passes every row of the locked specification
     - medium
     - A test fails on any trim step above 8 mV, a check fails on IPTAT more than 5 % from its PTAT line, and a fault entry with a constant bias must fail that check
     - the IPTAT check of core_iptat (make core) and the fault bandgap_constant_bias of signoff/bandgap.toml, which it catches (signoff run). The trim-step test waits for the trim study (own:bandgap:trim_step_over_mismatch)

The reviewer also found the following to hold. With R1 = 111 kΩ, core B balances at V2BG = 2.0785 V and core A at 2.0632 V, both with 1.54 µA in R3 at 27 °C (run), near the plan's 2.08 V. IPTAT stays within 5 % of its PTAT line from the rppd temperature coefficients alone (hand). The budget table sums to 7.95 µA, and about 8.5 µA with the replicas and sense legs (hand). In the dead-source state the top devices sit at a VCE of about 7 mV (run).

Review of the rules after R3
----------------------------

The rules that answered R3.1 to R3.6 were given, with the specification and the plan, to a second reviewer who had seen none of the earlier cases. Runs were at tt and at ff, bcs, 3.6 V, −40 °C, without mismatch, in scratch decks of the review that are not part of the project. Every fix below is now a rule in blocks/bandgap/README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The replica bias loop has a loop gain of 2, so its only stable states are dead and runaway
     - The replica's common-gate PMOS has its source on the collector, so its diode gets the feed minus the collector current. Open loop the return is 2.0 (Ifeed − 0.747 µA) (run, tt). Closed, a 10 nA kick takes it from 2.22 µA to 56 µA at VCE 1.31 V, the opposite kick to 0.6 nA. At ff, bcs, 3.6 V, −40 °C the operating point lands at 103 µA and VCE 1.47 V (run)
     - high
     - The sources are biased from a per-core self-biased PTAT cell (ΔVBE pair with an rppd resistor). No bias is derived from the core's own collector current
     - the bias cell of the core schematic, the hand analysis's bias table, core_vce and core_startup on one core (make analysis, make core). The bandgap's vce bench waits for the bandgap (bandgap:spec:vce_max)
   * - R4.2
     - A replica cannot fit its 0.5 µA budget
     - A 1-unit replica carries I, 0.75 µA per core. At its balanced point it draws 2.22 µA per core, which takes the total from 7.95 to about 12.4 µA, above the 12 µA row (hand and run)
     - high
     - The replica is dropped. The two bias cells are budgeted at 1.0 µA, for a target of about 9 µA
     - supply bench, not written (bandgap:spec:supply_current)
   * - R4.3
     - The replica's emitter return was not fixed, and each choice changes the core
     - Tied to QN3's emitter, QN2 carries 2I and the PTAT voltage becomes VT ln 50 = 101.1 mV. Returned into node E, R3 carries 3I and its own 10 % area mismatch adds about 30 mV/√k at VREF, so the trim needs k ≈ 12 instead of 9 (hand)
     - medium
     - Moot with the replica dropped. The bias cell's mismatch moves both sources of a core together and cancels in the folded stage
     - trim study, not written (own:study:trim)
   * - R4.4
     - The start-up fault entry that must fail spec:weaker_core can never fail
     - A dead core carries 0.88 to 1.26 µA in R3 against the 0.2 µA row. TC would not catch it either, because core A alone gives about 7.5 ppm/°C at tt (hand). The vref_trimmed entry does fail, by about 0.4 V
     - medium
     - The plan's entry is kept and listed as an expected miss, never swapped. Entries that must fail spec:vref_trimmed and the source-current check are added
     - fault entry bandgap_startup_b_disabled_source of signoff/bandgap.toml, run by the faults check of ``signoff run`` on the schematic; its trial run shows VREF of a dead core B moving by −0.41 to +0.16 V at the end of the window rather than rising by 0.4 V (doc/bandgap.rst). The entries against spec:weaker_core, weaker_core_collector and vref_trimmed wait for the layout (own:fault:bandgap_startup_b_disabled, own:fault:bandgap_startup_b_disabled_collector, own:fault:bandgap_startup_b_disabled_vref)
   * - R4.5
     - The half-nominal source-current check was not decidable and was read at the wrong time
     - Against the run's own operating point a dead point passes, since zero is not below half of zero. Read at the end of the 10 µs ramp it fails a core that is below VREF ≈ 2.05 V at 10 µs but settles at 60 µs (hand)
     - medium
     - Nominal values from a fixed table of the hand analysis per corner and temperature, read at the end of the run and at the operating point, where a failure voids the run
     - the source-current check of core_startup and core_mc against analysis/tables/bias_currents.csv (make core, make mc)
   * - R4.6
     - The R3 clause of the mismatch and slow-ramp start-up runs was vacuous
     - A dead core always carries more than 0.2 µA in R3. The supply of those runs and their CI share were not given
     - low
     - The R3 clause is dropped. The runs are at 3.0 V, and CI runs 4 mismatch samples and one 1 ms ramp at 27 °C
     - core_mc on one core (make mc, short form in make core)
   * - R4.7
     - IPTAT leaves PTAT when core A does not hold VREF
     - On a k = 4 die where core A loses by 1σ (35 mV), its QN3 current rises by about 60 nA, 8 % of I, and no row covers IPTAT over mismatch (hand)
     - low
     - IPTAT is copied from core A's bias cell, and ``make mc`` repeats the IPTAT check over its samples
     - core_iptat, copied from core A's bias cell, over 40 mismatch samples (make mc). The case in which core A loses the max selection waits for the two-core bandgap (own:bandgap:cell)

The second reviewer also found the following to hold. At its balanced point the replica's common-gate device kept VCE at 0.715 V (run, tt). An hv NMOS cascode with its gate on VREF saturates a replica (VCE 0.02 to 0.13 V over five corner and temperature cases, run), so it was not taken. A constant-current IPTAT misses the 5 % line by +29 % at −40 °C and −20 % at 100 °C, so its fault entry can fail (hand). The trim arithmetic of R3.5 is consistent, and k ≈ 9 closes with 1.4 mV to spare (hand). The reviewer did not estimate the area at k = 9. From the area of npn_array_nx1 in the signoff run of doc/npn.rst (422.4 µm²) and two arrays per k per core, k = 9 takes 36 arrays, about 15 200 µm², and k = 12 about 20 300 µm², against the 75 000 µm² stretch row (hand, arrays only).

Review of the rules after R4
----------------------------

The rules that answered R4.1 to R4.7 went to a third reviewer who had seen none of the earlier cases. The reviewer modelled the bias cell as a 1-unit diode, a 5-unit device with about 166 kΩ of rppd (w = 0.5 µm, l = 320 µm) in its emitter, and a 1:1 hv PMOS mirror (2/10 µm), with and without an NMOS cascode, in short runs at the kit's corner sections with one thread and seed 1, in scratch decks of the review that are not part of the project. Every fix below went into blocks/bandgap/README.md. These last changes have not had a review of their own, which was a row of signoff/pending (own:review:rules_after_r5) until the fourth review below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The 5-unit collector of the bias cell sits one PMOS VSG below VDD
     - VCE of the 5-unit device is 2.58 to 2.64 V at ff, bcs, 3.6 V and 1.95 to 2.01 V at 3.0 V (runs), above the 1.2 V rows and the model's 1.6 V
     - high
     - An NMOS cascode, its gate on a diode NMOS stacked on the 1-unit diode, holds the collector (VCE 0.47 to 0.69 V at ff, bcs, 3.6 V, run). The bias-cell units join the vce bench and vce_peak_v
     - core_vce counts the bias-cell units of one core (make core). The bandgap's vce bench waits for the bandgap (bandgap:spec:vce_max)
   * - R5.2
     - A start-up that stops on the bias-cell current leaves a stuck state with VREF at 0
     - With the sources running and VREF at 0 both folded currents are 1.5 µA, and below a V2BG of about 1.06 V only the 0.4 % ratio error (6 nA) decides X. On even odds per core X goes to ground and stays, so about a quarter of dice have both cores stuck, while the source-current check sees nominal currents (hand)
     - high
     - A second start-up leg pulls the core's PMOS diode until its own tap passes about 1.5 V. The mismatch and slow-ramp runs are also judged on VREF
     - core_startup and core_mc on one core (make core, make mc)
   * - R5.3
     - The plain bias cell starts by itself in the models, so two start-up fault entries cannot fail
     - With no start-up and VDD ramped from 0 in 10 µs or 1 ms, the plain cell ends at 207 to 343 nA at −40, 27 and 100 °C (runs). The cascoded cell stays below 40 fA under the same ramp (run)
     - medium
     - A control run with the start-up removed, committed with the bench, must show the cell staying at zero at every corner and temperature, or the fault entries are listed as misses
     - core_control on one core (make core)
   * - R5.4
     - The source-current check was one-sided
     - It passes the runaway state (103 µA) that the rules themselves name. The bias-cell spread is only 6.8 % at 1σ (hand)
     - medium
     - The check fails outside 0.7 to 1.3 times the table value
     - the source-current check of core_startup and core_mc, with the cases 0.69, 0.71, 1.29 and 1.31 in tests/test_core_bench.py (make core, make mc, make test)
   * - R5.5
     - The plain cell's current moves 9 % from 3.0 to 3.6 V
     - 270 to 295 nA at tt, 27 °C (run). Through the 0.4 % ratio error that is 0.8 mV at VREF, 1.3 mV/V against the 2 mV/V row, so a 2σ die fails line regulation while the corner rows pass (hand)
     - low
     - The cascode of R5.1 removes it (262 nA at both supplies, run), and ``make mc`` runs the line bench on its samples
     - line bench and ``make mc``, not written (bandgap:spec:line_regulation, own:study:make_mc)

The third reviewer also found the following to hold. The source and collector currents are both set in rppd, so their ratio follows neither resistor corner nor temperature (1.230 against a sheet ratio of 1.222 from ff, bcs, 3.6 V to ss, wcs, 3.0 V, run), and at 3σ of the cell's mismatch the sources still carry 1.6 times the collector current. A common shift of the sources leaves 0.6 mV at VREF at 1σ, which is PTAT and trimmed out. The plain cell lies within −1.3 % and +2.2 % of the PTAT line and the cascoded cell within 0.3 %, while a constant current misses it by −22 % and +24 %, so the IPTAT fault entry can fail. The cell's own loop has a DC gain of 0.38 (hand), so it has one live point and no oscillation, and its zero state is real (0.14 pA in a cascoded operating point at −40 °C, run). The two cells draw 1.0 µA in all, with about 640 squares of rppd each.

Locked rows added after review
------------------------------

Case R3.1 left the locked specification with no row that shows a dead core. The locked file has since gained a row for it, and the plan and blocks/bandgap/README.md name it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No locked row fails when one core is dead
     - With core B's PMOS sources off, its R3 still carries 0.88, 1.05 and 1.26 µA at −40, 27 and 100 °C as base current of both stacks (R3.1, run at 3.0 V), so it passes the 0.2 µA weaker_core row. Core A alone gives about 7.5 ppm/°C at tt (R4.4, hand), so the TC row passes at some corners and the max selection hides core B
     - high
     - The locked row weaker_core_collector requires at least 0.2 µA in the least collector of any top-pair npn13G2 in either core at the end of the start-up run, at −40, 27 and 100 °C. The startup bench prints weaker_collector_ua beside weaker_core_ua, and the fault that disables core B's start-up gains an entry against the new row, while its entry against weaker_core stays a listed miss
     - startup bench in ``signoff run signoff/bandgap.toml`` at the three temperatures, and the fault entry, not written (bandgap:spec:weaker_core_collector, own:fault:bandgap_startup_b_disabled_collector)

Review of the rules after R5
----------------------------

The rules that answered R5.1 to R5.5, and the plan with the locked row weaker_core_collector, went to a fourth reviewer who saw only the specification, the plan and the rules. The reviewer ran short ngspice decks of the bias cell alone, the core stacks alone and the folded-stage mirror alone, with sizes of its own choosing (bias cell 2/20 µm PMOS and 2/10 µm NMOS with 175 kΩ of rppd, k = 4, mirror and common-source device 10/20 µm), in scratch decks of the review that are not part of the project, and did not build a full bandgap. Every fix below went into blocks/bandgap/README.md. These changes had no review of their own (own:review:rules_after_r6) until the fifth review below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - weaker_collector_ua fails a healthy die when it is read per npn13G2 instance
     - With k = 4 every QN4 instance carries I/20: 38 nA at tt 27 °C, 27 nA at slow −40 °C, 53 nA at fast 100 °C (run), under the 0.2 µA row, and QN3's instances carry 190 nA at tt 27 °C
     - high
     - The figure is the least of the summed collector currents of QN3 and of QN4 in each core, every instance of a device added. Device totals are 538 nA or more (slow, −40 °C, run)
     - weaker_collector_ua of core_startup and core_mc, each device summed over its instances (make core, make mc). The locked row and its fault entry wait for the bandgap (bandgap:spec:weaker_core_collector, own:fault:bandgap_startup_b_disabled_collector)
   * - R6.2
     - Injecting into the npn diode node does not start the cascoded bias cell
     - 1 µA held into the 1-unit diode node left the PMOS current at 1.7 fA (slow, −40 °C), 1.1 fA (tt, 27 °C) and 2.9 pA (fast, 100 °C), with the cascode gate at 0.1 V (run). A 1 µA, 1 µs pulse into the NMOS diode's drain started the cell at all nine cases (171 to 334 nA, run)
     - medium
     - Leg 1 pulls the bias cell's PMOS diode gate, or injects into the NMOS diode's drain, and stops on the current of a PMOS copy of the mirror, never on the npn branch
     - core_startup and core_control on one core (make core). The core schematic pulls the PMOS diode gate and senses a PMOS copy
   * - R6.3
     - Leg 1's strength is not bounded, and a strong pull lifts the bias cell's 5-unit collector
     - Largest VCE of the 5-unit device for a 1 µs pulse at slow −40 °C: 0.86 V at 1 µA, 1.13 V at 5 µA, 1.33 V at 10 µA, 1.60 V at 20 µA (run)
     - medium
     - Leg 1 is limited to about 5 µA, taken at the ff corner
     - vce_peak_v of core_startup on one core (make core). The locked row waits for the bandgap (bandgap:spec:vce_startup). The core schematic's MNST1 is 0.3/50 µm
   * - R6.4
     - The control run with the start-up removed cannot pass, because the start-up bench's void rules reject it
     - An op without start-up finds the live cell at slow 100 °C, tt 100 °C, fast 27 and 100 °C and the dead cell elsewhere (run). A dead op fails the source-current check and voids the run, and a live op with a dead ramp misses VREF by more than 1 % and voids it (reasoned)
     - medium
     - The control run is judged on its transient alone, from the zero state, with no op and no voiding. It passes when the bias-cell current at the end of the start-up row's 200 µs window is under 1 % of the table value
     - core_control (make core)
   * - R6.5
     - With X at about one NMOS VGS the output cascode of the NMOS mirror leaves saturation, and the gain budget fails
     - The mirror's output resistance is 2.9e10 Ω with X at 1.0 V but 9.7e7 Ω at 0.5 V (fast, 100 °C, run). A common-source device of the mirror's size puts X at 0.48 V there, so the gain from V2BG to X times 1.2 is about 95 against 1000 (hand)
     - medium
     - X is held 0.2 V or more above the cascode's source node at every corner, by a wide-swing cascode or a common-source device with a larger VGS. The core schematic biases the cascodes from a 0.5/20 µm diode (VCN near 1.1 V, the cascode sources near 0.3 V, X 0.48 to 0.72 V over the corners in the schematic DC sweeps), which the loop bench must confirm
     - the headroom of X over the output cascode's source in core_loop, 0.2 V or more in every run of one core (make core). The two-core case is judged by analysis.handover in make block
   * - R6.6
     - The bias cell's zero state is not stable and starts on leakage within milliseconds
     - Without start-up the PMOS current grows from 1.35 pA at 0.37 ms to 4 nA at 1.34 ms (fast, 100 °C, 3.6 V, run). It stays under 1 pA for the first 300 µs at every corner
     - low
     - The control run lasts exactly the start-up row's window. Leg 1 is shown by the 10 µs ramps only, and a 1 ms ramp at fast 100 °C is checked for a solver abort
     - core_control, and core_ramp, the 1 ms ramp at fast and 100 °C on the nominal models, where a run without result fails (make core)

The fourth reviewer also found the following to hold (runs on the review's own sizes): the cascoded bias cell moves under 0.1 % between 3.0 and 3.6 V at every corner and temperature, its VCE stays at 0.47 to 0.69 V, and it keeps 1.28 V across the PMOS mirror output at slow −40 °C and 3.0 V. Leg 2's stop near 1.5 V works: the core's own difference current exceeds 3σ of the 0.4 % ratio error above a tap of 1.26 V at worst (hbt wcs, res bcs, −40 °C), and at 1.5 V it is 125 nA or more against 13 to 25 nA needed, so a threshold from 1.3 to 1.9 V serves. VT ln 5/R gives the bias current within 2 % of the run, and the 0.7 to 1.3 band is 4.4σ of the cell's 6.8 %.

Findings of the first schematic
-------------------------------

Bringing up one core on the schematic (doc/bandgap_core.rst) found seven cases that the plan and the reviews did not name, each in a run of the project's own benches. Each is fixed in the core schematic and in blocks/bandgap/README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1.1
     - The core has a latched state with X high and VREF at the supply
     - A DC sweep of the first schematic at ss, wcs, wcs, 3.0 V found VREF at 2.99 V with X at 2.2 to 3.2 V at several temperatures. With both top collectors taking the whole source current, no current reaches the NMOS mirror and nothing pulls X down
     - high
     - Two equal keepers (0.3/200 µm NMOS, about 14 nA) on X and on the mirror input. They cancel in normal operation and pull X down in the latched state
     - core_vce DC sweeps at every corner, core_tc at tt, and core_startup from the zero state at every corner (make core)
   * - S1.2
     - The top collectors leak through junction areas of 1 : 5
     - Core B's zero-TC point lay 9.8 °C from the analysis (74.8 against 65 °C) and the collector currents differed by 0.019 % at −40 °C and 0.054 % at 100 °C (core_tc and a collector-current run, tt)
     - medium
     - 16 off npn13G2 units (collector on QN3's collector, base and emitter on V2BG) give both collectors the area of 20 units
     - core_tc (make core)
   * - S1.3
     - The sources of the two collectors run at different drain voltages
     - With each common-gate device on its own top emitter the collectors were 43 mV apart, which left 0.005 to 0.011 % between the source currents and core B's zero-TC point at 71.9 °C (core_tc, tt)
     - medium
     - Both common-gate gates on QN4's emitter, so both collectors sit at one voltage (core B's zero-TC point 68.2 °C, within the 5 °C of the check, core_tc at commit 3e54a9c)
     - core_tc (make core)
   * - S1.4
     - A plain common-source device at X leaves the loop without phase margin into 5 pF
     - With the gain from X to VREF at about 60 (hand), a trial loop run at tt put the crossing at 280 kHz with 1° of margin into 5 pF and 17° with no load, because VREF's pole with 5 pF lies near 13 kHz
     - high
     - 2 MΩ of rppd in the common-source device's source, the PMOS diode made half the output device, and 85 × 85 µm of MIM at X: 47.1° at worst over every corner, temperature and load (make core at commit 19a8091), and 46.2° with CE4 of S1.6 (make core at commit 1f5992f)
     - core_loop (make core)
   * - S1.5
     - With the PMOS diode three times larger, leg 2 no longer lifts VREF past its stop point
     - At slow and −40 °C the core stayed at VREF = 1.0 V with the top collectors at picoamperes (core_startup trial run), because leg 2 could not sink the diode's current
     - high
     - Leg 2's pull-down widened to 1/10 µm on a 0.5/20 µm diode. Its leakage into the PMOS diode was then 159 pA at ff and 100 °C (trial op), over the plan's 50 pA, and a longer diode (0.3/60 µm) gave 56 pA but no start-up at slow and −40 °C. The pull-down now feeds a PMOS diode with a bleeder of about 40 nA from the bias mirror, and the leg acts through copies of that diode's current, so its leakage is the copies' own off current: 28.8 pA into the PMOS diode at ff and 100 °C, the largest of every corner and temperature
     - core_startup, leakage row (make core)
   * - S1.6
     - QN3's VCE peaks above 1.2 V at the end of the supply ramp
     - When the sources run and V2BG is still low, the whole source current flows through the common-gate device (VSG near 1.2 V at −40 °C) and QN4's emitter stands 0.3 V above QN3's: 1.43 V at slow and −40 °C (core_startup). Trial runs at that corner traced it to three causes. Leg 1 let go only when the bias cell carried about 830 nA, nearly five times its 176 nA, so the sources ran at 5 µA. The gates of both common-gate devices coupled QN4's emitter up by 0.3 V, which nothing pulls down while V2BG is low. The cascode line VCN lagged the sources by about 2 µs, so the mirror's input and QN4's collector rose to 1.37 V. Wider common-gate devices (1.52 V) were tried first and not kept
     - high
     - Leg 1's release device made four units (release near a quarter of the cell current), 0.2 pF of MIM from QN4's emitter to ground, VCN fed by three units into three diodes: 1.096 V at worst over every corner and temperature (make core at commit d694c5d). A 2 pF emitter capacitor gave 1.05 V but took 8° of phase margin, and 0.2 pF takes about 1°
     - core_startup (make core)
   * - S1.7
     - The core settles slowly after leg 2 stops
     - Leg 2 lifted VREF through the PMOS diode while X stayed near 0.4 V. X has to reach about 2 V before the common-source device takes over, and the folded stage charges CX only with the difference of two starved collector currents, so VREF sat near 1.95 V for 60 µs at slow and −40 °C and settled at 197 µs, and at fast_transistors_slow_passives and −40 °C it had not settled at 200 µs (core_startup)
     - high
     - Leg 2 also charges X, with twice its diode current: settling 87 to 134 µs over every corner and temperature (make core at commit d694c5d). Charging X alone, without the pull on the PMOS diode, left VREF at 0 for 20 µs and overshot to 2.78 V (trial run)
     - core_startup (make core)

Review of the rules after R6 and the first schematic
----------------------------------------------------

The rules that answered R6.1 to R6.6 and S1.1 to S1.7 went, with the specification, to a fifth reviewer who saw neither the schematic nor the benches nor any earlier case. The reviewer drew minimal circuits of its own from the kit's devices with sizes of its own choosing (common-gate PMOS 2/1 µm, common-source NMOS 1/2 µm, sources 2/20 and 6/20 µm, bias cell 2/20 µm PMOS, 2/4 µm NMOS and 0.5/320 µm rppd) and ran them in scratch decks of the review, one thread each and without mismatch. Where a finding names a figure of the core itself, the figure comes from the core's own operating point at commit d694c5d.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - At the handover temperature both cores drive VREF, and the loop gain nearly doubles
     - The 2 MΩ source resistor keeps each core's gain from X to VREF almost the same when the load is shared (2.30 at half share against 2.37 alone), so the loop gain rises 1.94 times, the crossing moves from 12 to 18.3 kHz against VREF's pole near 13 kHz, and the phase margin falls to about 33° (hand)
     - high
     - The compensation rule now holds for one core alone only, and CX is sized on the two-core loop at the handover temperature. About 20 pF per core (116 × 116 µm) gives 45° there (hand)
     - analysis.handover in make block, which sized CX at 120 × 120 µm (R9.1)
   * - R7.2
     - 16 off units balance the top collectors' leakage only at k = 4
     - At 100 °C one off unit leaks 8.56 pA (collector at 2.6 V, base and emitter at 2.45 V, hbt typ and wcs, run). At k = 9, QN3's side would carry 9 + 16 units against 45, and 20 units leave 171 pA out of balance
     - medium
     - The rule names 4k off units. The core already draws (5 − 1)·k of them
     - tests/test_core_schematic.py counts the units on both top collectors (make test)
   * - R7.3
     - The plan has no headroom rule for the long-L sources
     - With both common-gate gates on QN4's emitter the collectors sit highest when hot: 2.47 V at ss, 3.0 V, 100 °C with the reviewer's sizes, which leaves 0.53 V across a 2/20 µm source that needs 0.73 V for 98 % of its current at 1.5 µA (run), and with 1 to 1.5 % source mismatch the line error reaches 1.8 to 2.7 mV/V against 2 mV/V (hand)
     - medium
     - A rule of 0.45 V or more across the sources at 3.0 V and 100 °C. The core's sources are six 2/20 µm units a side, and they keep 0.60 V at slow and 0.57 V at slow_transistors_fast_passives, 100 °C (core's operating point)
     - the line bench prints the voltage across every long-L source at 3.0 V, and analysis.rejection in make block fails a run at 100 °C with less than 0.45 V (tests/test_rejection.py)
   * - R7.4
     - The parts added since the third review use up most of the supply margin
     - Cascode feeds (six units in the reviewer's count), bleeders and start-up copies bring the reviewer's estimate to 10.6 to 11.6 µA against 12 µA (hand). The core draws 6.11 µA at tt, 3.3 V and 27 °C with its own divider and IPTAT (operating point), so two cores sharing one divider and one IPTAT come to about 10.5 µA (hand)
     - medium
     - None in the circuit yet. The README gives the figure, and the supply bench must show the margin
     - supply bench of the bandgap, not written (bandgap:spec:supply_current)
   * - R7.5
     - The 0.2 V rule at X cannot hold in the core that loses the max selection
     - That core carries no output current, so X sits under the common-source device's threshold (0.62 to 0.80 V, run) and the folded stage pulls it down further. As written the loop check fails in every run of the two-core reference
     - low
     - The rule applies to the core that holds VREF, and the losing core is not judged on it
     - analysis.handover in make block judges X in the core that carries more of VREF. The losing core does not fall as far as this row expected (R9.2)

The fifth reviewer also found the following to hold, on its own sizes. The top pair keeps a VCE of 0.92 V at slow and −40 °C, and X has about 0.45 V of margin under the top collectors (run and hand). At k = 4 the trim range needs 75.5 and 80.6 mV on either side of the mean against 64 mV from 16 codes of 8 mV, and at k = 9 it needs 58.7 and 62.1 mV, which fit (hand). A minimal bias cell stays within −0.45 % of its PTAT line, its 5-unit collector at 0.46 to 0.70 V, and without start-up it stays at 0.06 to 7.3 pA after 200 µs at 27 and 100 °C, −40 °C not run. A 2/2 µm PMOS copy with its gate at VDD leaks about 7 pA at ff, 3.6 V and 100 °C and gives 1.83 µA when on, while a 10/1 µm copy leaks 63 pA, so the copies of leg 2 must stay small (run). An emitter capacitor of 0.2 pF costs about 0.8° by the 8° the core lost at 2 pF (hand). The reviewer also noted that R6.5 named one long diode for the cascode line while S1.6 named three units, and the rule now names three long unit diodes.

Mismatch of the single core (MM1)
---------------------------------

At the review after release 2 step 2 the two single-core schematics (core_a.sch and core_b.sch at commit 25c11aa) were run outside the project with the kit's mismatch sections, 100 samples of both cores with every section and 60 samples with one kind of section at a time, at tt and 3.0 V, each curve trimmed by an ideal shared PTAT correction. The finding was written up with the plan. The mismatch study of release 2 step 3 (doc/bandgap_core.rst, "Mismatch of the folded stage") reproduces its offset figures in the project's own bench: 2 mV on MPS3 moves VREF by −22.66, −22.54 and −22.10 mV at −40, 27 and 100 °C, and on MNM3 by −20.93, −22.22 and −22.47 mV (``make study`` at commit 46eb495).

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MM1
     - Folded-stage MOS mismatch is not PTAT, and the Monte Carlo row fails about four times in five
     - A threshold offset on the sources or the NMOS mirror moves VREF by nearly the same amount at −40, 27 and 100 °C, so the 27 °C PTAT trim turns it into bow. With the MOS alone one core spread by σ = 9.3 mV, and 10 of 100 samples of both cores exceeded 25 ppm/°C after an ideal trim (review runs). The project's series gave 14.5 % with an ideal trim and 16.5 % with 16 codes of 8 mV, worst 44.5 ppm/°C (trimmed-TC series of make mc, 200 samples, at commit 46eb495)
     - high
     - The sources became twelve 2/40 µm units a side (four times the gate area at the same W/L and overdrive), and each side of the NMOS mirror and the VCN diodes sit on 600 kΩ of rppd (0.45 V at 27 °C). The MOS part of one core's σ fell from 8.89 to 2.58 mV and its trimmed TC at 1σ from 10.6 to 3.5 ppm/°C (make study at commits 46eb495 and 22d146c), and the series gives the shares of doc/bandgap_core.rst
     - make study (budget, in make core), the trimmed-TC series (first 4 samples in make core, 200 in make mc), and the Monte Carlo row on the block (bandgap:spec:tc_monte_carlo)

Schematic of the resized folded stage (S2.1 and S2.2)
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2.1
     - The degenerated mirror cannot sink the whole source current while the collectors starve
     - During the supply ramp the tap lags, so the folded stage carries the whole source current, twice the mirror's normal one. The degenerated mirror input needs about 2 V for that, and it rose to 3.1 V and dragged QN4's collector to a VCE of 2.7 V (core_startup at tt and 27 °C, and every corner, on the resized stage before any clamp, not committed). A clamp on the mirror input alone (commit 19d5de9) met core_startup, but it took the input's current away from the mirror, so X rose instead and QN3's VCE passed 1.2 V in 35 of 40 mismatch samples of the 1 ms ramp at −40 °C, at most 1.25 V (make mc at commit 19d5de9)
     - high
     - PCL (4/2 µm PMOS, source and well on the mirror input, gate on QN4's emitter) holds the input one VSG over QN4's emitter, and NCD and NCX (2/2 µm) mirror PCL's current out of X, so that both sides are relieved alike (R8.1). Both are off at the operating point (10 pA at most, judged with the start-up leakage)
     - core_startup and the start-up series of make mc (VCE peak, leak_d4_pa and leak_xc_pa)
   * - S2.2
     - With 800 kΩ of degeneration the clamp leaks when hot in a die whose folded current is high
     - The drop of the degeneration follows the folded current, source minus collector, which mismatch spreads by about 14 % at 1σ. In such a die the mirror input stood 0.45 V above QN4's emitter at 100 °C (2.11 against 1.67 V, seed 8), MPCL conducted below threshold, and its current, returned from X, lifted core B's VREF by 30 mV from 40 to 100 °C. 4 % of 200 samples then exceeded 25 ppm/°C with an ideal trim and 7 % with the codes, worst 96.9 ppm/°C (trimmed-TC series of make mc at commit 83fdc51)
     - high
     - 600 kΩ (0.45 V at 27 °C) under each side of the mirror and the VCN diodes. The five worst samples of that run then gave 14.7 to 22.8 ppm/°C with an ideal trim (trial run of those seeds on the same dies). The mirror's share rises from 0.99 to 1.26 mV
     - trimmed-TC series (first 4 samples in make core, 200 in make mc)

Review of the resized folded stage (R8.1 to R8.8)
-------------------------------------------------

The changed plan of the core (the folded stage with twelve 2/40 µm source units, the degenerated NMOS mirror and VCN diodes, the keepers on VCR and the mirror-input clamp, the mismatch budget and the trim) and the rules R7.1 to R7.5 went, with the specification, to a sixth reviewer who saw neither the schematic nor the benches nor any earlier case. The reviewer built its own model of core A on the plan's sizes, with the bias cell replaced by an ideal PTAT current into MPB2 and without the start-up legs or IPTAT, and ran it in scratch decks of the review, one thread each and with fixed seeds. Every figure below is the reviewer's, from a run unless marked hand.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8.1
     - QN3 has no clamp, so its collector follows X whenever the tap lags X
     - With the collectors starved MPC3 pushes the whole folded current into X, MPC3 leaves saturation and QN3's collector follows X. A 10 µs ramp without start-up legs put QN3's VCE at 1.60 V at tt and 27 °C, 1.62 V at slow and −40 °C and 1.53 V at fast and 100 °C. The project's own runs showed the same at the 1 ms ramp with the legs in place (S2.1)
     - high
     - NCD and NCX return the mirror-input clamp's current from X (S2.1). VCE peaks at 0.84 to 1.11 V in core_startup (make core at commit 22d146c) and at 1.013 V at most in the 1 ms series at −40 °C (make mc at commit b9e0ad6)
     - core_startup and the start-up series of make mc
   * - R8.2
     - The 0.1 to 10 Hz noise is about 3.5 times the 12 µV rms stretch row, nearly all of it source flicker
     - Closed loop at tt, 3.3 V and 27 °C: 41.5 µV rms, of which MPS3 and MPS4 give 28.6 µV each and MNM3 and MNM4 4.8 µV each. The degeneration rppd adds under 1.4 µV. With the old six 2/20 µm sources the total was 82 µV
     - medium
     - None yet. The source sensitivity (11 mV per mV) sets it, and about twelve times the present source gate area would be needed by area alone (hand). The noise bench measures it on the block, and analysis.noise in make block lists the largest contributors at 1 Hz
     - the noise bench of signoff/bandgap.toml (stretch row) and analysis.noise in make block, still missed (own:bandgap:noise)
   * - R8.3
     - X sits close to the saturation edge of MPC3 when cold
     - X is 0.5 µA through 2 MΩ plus MNCS's VGS, 1.85 to 2.09 V, and at −40 °C it stands only 68 to 90 mV under the edge where MPC3 leaves saturation at every corner. The output also has little spare current (VREF falls 15 mV with 500 nA of DC load at slow and −40 °C)
     - medium
     - Not changed in this step, because the level of X is tied to the compensation, which the two-core loop sizes again (R7.1). A bound of X at least 0.25 V under QN3's collector in the core that holds VREF is proposed
     - own:bandgap:x_below_collector
   * - R8.4
     - The 8 mV step and the top of the code range are not in the TC budget
     - Up to ±4 mV of PTAT residual is left after the code, ±5.3 ppm/°C of box TC (hand). The codes span −46 to +74 mV about nominal, and with one core's σ of 28 mV about 0.5 % of dies need more than +78 mV (hand)
     - medium
     - The trimmed-TC series judges every sample with the 16 real codes, so the residual and the range are in its share. Range and step are set by the trim study of release 2 step 6
     - trimmed-TC series of make mc; own:bandgap:trim_step_over_mismatch
   * - R8.5
     - The budget holds only with each source unit its own instance, and it leaves out the kit's width and mobility terms
     - With each source as one m = 12 instance the MOS-only σ of VREF was 5.3 mV against 2.87 mV with twelve instances (30 samples each). The keeper's current σ is 1.07 %, mostly from 3 nm on a 0.3 µm width, 0.34 mV of PTAT error against the budget's 0.12 mV
     - low
     - Every unit is its own instance in core.py, and the layout will draw them so. The budget table carries threshold terms only, and the trimmed-TC series carries every term of the kit's mismatch sections
     - tests/test_mismatch.py (a unit with m or ng other than 1 fails the study); the trimmed-TC series
   * - R8.6
     - A ratio error of the divider is constant at VREF, not PTAT
     - +0.1 % on R4 moves VREF by 0.41 mV at every temperature, while +0.1 % on R3 or on a degeneration resistor moves it by a PTAT amount (0.70 to 1.15 mV and 0.97 to 1.53 mV from −40 to 100 °C). σ(R4/R5) of about 0.10 % leaves 0.55 ppm/°C at 1σ after trim (hand)
     - low
     - The statement is corrected in doc/bandgap_core.rst, and the term is carried by the trimmed-TC series
     - trimmed-TC series of make mc
   * - R8.7
     - The mirror-input clamp holds QN4 under 1.2 V only up to about 3.5 times the nominal source current
     - With the tap at 0 V QN4's VCE reaches 1.21 to 1.28 V at four times nominal (slow −40 °C, tt 27 °C, fast 100 °C), because MPC4 and PCL act in series like one 4/4 µm device. Not shown in a transient
     - low
     - The start-up bench judges the VCE peak and the bias and source currents at the end. The bias cell's peak during the ramp is not printed
     - core_startup (VCE peak at every corner and temperature)
   * - R8.8
     - The larger sources triple the load on the bias gate and slow start-up
     - About 7 pF on the bias gate against 2.3 pF before, about 7 µs more slewing after leg 1 releases (hand). Settling without leg 1 was 124 to 147 µs
     - low
     - None needed: with the legs in place the core settles in 90 to 135 µs at every corner and temperature (make core at commit 22d146c)
     - core_startup

The sixth reviewer also found the following to hold, on the plan's sizes. X stands 0.715 V or more above M3 (R7.5), MPC4 keeps 0.555 V beyond its saturation voltage, the mirror devices 0.144 V, and the sources 0.579 V across them at 3.0 V and 100 °C (R7.3). The normal VCE is 0.919 V at most, the mirror input sits within −0.12 to +0.04 V of QN4's emitter, and PCL leaks 3.4 pA at most. The sensitivities of the budget match the reviewer's runs (1 mV on MNM3 gives 1.41 mV at VREF, flat over temperature, and gmb/gm = 0.256 reproduces the attenuation of 7.7). The loop keeps 45.7 to 47.6° into 5 pF, and removing the degeneration moves it by only 1°. The resistor terms of the core and the degeneration are PTAT at VREF within 0.02 mV.

Review of the two-core block (R9.1 to R9.10)
--------------------------------------------

The requirements of release 2 step 4 and the plan of the block went, with the specification, the design rules, the block's netlist and the bench decks at every corner, to a seventh reviewer who had no part in the block. The reviewer ran copies of the decks with control blocks of its own, one thread each, in scratch folders of the review that are not part of the project. It measured loop gain with a double-injection probe between VREF and the top of R24, through which every loop of both cores passes, after checking the probe on a circuit with a known loop gain, and confirmed the result with a 1 mV step in the loop at VREF. Each core ran at the code that its tc run chose at 27 °C (tt 6, slow 8, fast 5, slow_transistors_fast_passives 9, fast_transistors_slow_passives 3). Every figure in the failing-case column and in the paragraph after the table is the reviewer's, from the block as it stood with CX at 85 × 85 µm and two MPJX units.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9.1
     - Phase margin at the handover temperature is under 45°
     - Both outputs carry equal current at 23.5 °C (24.5 °C at slow_transistors_fast_passives). With 5 pF the margin is 36.8° (fast) to 37.5°, the crossing 16 to 20 kHz, and a step at tt and 24 °C overshoots by 39.5 %. With CX at 120 × 120 µm the probe gave 48.7° (tt) and 48.4° (fast)
     - high
     - CX is 120 × 120 µm in both cores. The two-core loop then keeps 48.1° or more at every corner (doc/bandgap.rst). The bench had given 36.6 to 37.7° at 85 × 85 µm, within 0.3° of the probe's figures
     - analysis.handover in make block (bench bandgap_loop)
   * - R9.2
     - The max selection is soft
     - Both outputs carry more than 50 nA from −22.5 °C (fast) to −1 °C (slow) upwards, all the way to 100 °C. Above about 26 °C the losing core A still sources 140 to 330 nA (328 nA at fast and 100 °C, X_A at 0.896 V). The losing X stops at 0.82 to 0.90 V, where MNC3 and MNM3 over RM3 leave saturation, and MNCS still conducts there, because the two targets differ by only 1 to 2 mV at the taps
     - high
     - Not fixed. The loop is compensated for two active cores at every temperature (R9.1, R9.3). A dead zone at the PMOS diode or a lower floor for X is proposed and not simulated. README rule R7.5 now states the soft selection
     - own:bandgap:soft_max_selection
   * - R9.3
     - The margin is low with one core holding VREF at the ends of the range
     - With CX at 85 × 85 µm, 38.1 to 39.1° at 100 °C, where core A still drives 207 to 328 nA, and 41.6° (fast) to 44.5° (tt) at −40 °C. A step at tt and −40 °C overshoots by 33 %. The probe gave 54.2° at fast and −40 °C with CX at 120 × 120 µm
     - high
     - CX as in R9.1, and the handover bench runs at −40, 27 and 100 °C as well as around the handover. It gives 49.4 to 51.2° at 100 °C and 53.9 to 60.1° at −40 °C
     - analysis.handover in make block
   * - R9.4
     - A forced core still sources more than 50 nA when hot
     - Tap forced 200 mV above target by a series source, dc temp −40 to 100 °C: 71.9 nA (core B) and 65.0 nA (core A) at fast and 100 °C, 59.2 and 53.9 nA at fast_transistors_slow_passives, 43.4 nA at tt. X sits at 0.49 to 0.50 V
     - high
     - Not fixed. The project's study gives 63.4 and 67.9 nA at fast and 51.4 and 55.0 nA at fast_transistors_slow_passives, 100 °C. A smaller MNCS (1/16 µm gave 21 nA in a trial run) raises X in the core that holds VREF (R9.8). A bleeder of about 100 nA into the PMOS diode is proposed
     - analysis.tap_forcing in make block; own:bandgap:tap_forcing_study
   * - R9.5
     - One gate break cannot show the two-core loop
     - Breaking core A's gate alone at tt and 24 °C gives −3.3 dB at 1 Hz and a crossing at 1.2 Hz, and at −40 °C 51.0° where the probe gives 44.5°
     - medium
     - The handover bench breaks both gates at once and sums T_A + T_B, which is the return ratio at VREF when the product term T_A T_B − L_AB L_BA vanishes. The runner checks that term at every crossing (under 1e-9 of T in every run). Its figures at 85 × 85 µm agree with the probe's within 0.3° (R9.1). ``make second`` repeats the check with a probe of the project's own at VREF (49.45° against 49.44° at fast and 100 °C)
     - analysis.handover in make block (tests/test_handover.py holds the product-term check either side of 1 %)
   * - R9.6
     - VCE during start-up has under 10 % margin
     - vce_peak_v 1.106 V for QN3 of core B at slow_transistors_fast_passives and −40 °C (at 11.1 µs), 1.105 V at slow and −40 °C. A restart with the 10 µs ramp after a power-off puts the leakage units on QN3's collector, and at slow QN3 itself, above 1.2 V at −40 °C, because the cores' nodes still hold charge
     - medium
     - None yet. The mismatch series and the 1 ms ramp of the block are still to run (make mc)
     - bandgap:spec:vce_startup, missed on the schematic after a power-off; own:study:make_mc
   * - R9.7
     - The trim step has almost no margin at one corner
     - Worst step at 27 °C 7.988 mV (slow_transistors_fast_passives), 0.15 % under 8 mV. At 100 °C a step is 9.93 mV
     - medium
     - None yet. A step designed near 7.5 mV (segment unit about 4.15 kΩ) with the range recovered by k or a fifth bit is proposed for the trim study. The code is chosen at 27 °C, where the row applies
     - tests/test_codes.py (hand step); own:bandgap:trim_step_over_mismatch
   * - R9.8
     - The proposed bound of X at least 0.25 V under QN3's collector fails everywhere when cold
     - At −40 °C the margin is 0.186 V (slow_transistors_fast_passives, 3.0 V) to 0.235 V, in the core that holds VREF
     - medium
     - Not settled. Lowering X (a smaller RCS) needs more CX again
     - own:bandgap:x_below_collector
   * - R9.9
     - VREF overshoots during start-up
     - VREF peaks at 2.611 to 2.707 V (2.707 V at slow_transistors_fast_passives and 100 °C), and at 200 µs it is still 2 to 3 mV short of its operating point, because the losing core's X is still at 1.25 V against 0.53 V at the operating point (tt, −40 °C)
     - low
     - No row limits it. doc/bandgap.rst names it for the crystal oscillator's input
     - none
   * - R9.10
     - The decks lean on values that signoff supplies
     - The tc decks stop with "Undefined parameter [tc_mc_limit]" when run alone, and the trim bits of the start-up decks follow the parameter vdd, so they sit at full supply from t = 0 while VDD ramps
     - low
     - tc_mc_limit is a corner parameter of the specification, which signoff and the project's runners supply. The trim bits now follow the supply node v(vdd), so they ramp with VDD
     - bandgap_startup and bandgap_control decks (make block)

The seventh reviewer also found the following to hold. VREF passes the handover smoothly, its lowest point at tt 2.498526 V at 23.5 °C with a dip of about 0.04 mV and no step. The box TC after trim is 1.9 to 11.3 ppm/°C. With no load the handover margin is 85.6 to 86.4°. In a forced core the largest VCE is 0.883 V, the collectors stay held (c4 − e4 between 0.69 and 0.77 V) and the least top collector current is 0.60 µA. The trim switches stand at 0.616 % of their group at worst (slow_transistors_fast_passives, 100 °C) and 0.483 % at fast and 100 °C. Core A's off switches leak 367 pA at fast, 100 °C and code 0, which moves VREF by −4 µV against a run with the switches removed. The block starts at every corner at −40, 27 and 100 °C in 86.5 to 115.9 µs, with 1.055 µA or more in the weaker core's R3 and 0.526 µA or more in the least top collector, and no core ends dead or latched. With MNST1 and MNST2 removed both bias cells stay under 0.41 pA at 200 µs. The largest DC VCE is 0.921 V, X stands 0.493 V or more above MNC3's source in the core that holds VREF, the long-L sources keep 0.576 V or more at 3.0 V and 100 °C, and the block draws 10.44 µA at tt and 27 °C. The reviewer did not run mismatch, the 1 ms ramp, line, PSRR, noise, a downward temperature sweep for hysteresis, or the step test at corners other than tt.

Mismatch of the two cores and the balance trim (MM2, AR1, BT1 to BT5)
---------------------------------------------------------------------

At the review after release 2 step 3 both single-core schematics at commit 1b98310 were run outside the project, 200 mismatch samples of both cores with every mismatch section at tt and 3.0 V (seeds 5001 to 5200, which no project run uses), and both cores at the five corners without mismatch. VREF of the block was taken as the larger of the two curves. The findings went into the plan's Trim section, and the change of the plan then went to a reviewer who had no part in it, read the requirements, the whole plan and MM2, and worked cases through the balance trim by hand (BT1 to BT5). Every figure in the failing-case column is from those runs and that review. Release 2 step 6 built the fixes into the block.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MM2
     - A trim shared by both cores restores the level but not the balance
     - At 27 °C the two cores of one die differ by σ = 40.7 mV (0.5 % to 99.5 %: −101 to +97 mV), nearly all of it the npn13G2's PTAT error. With an ideal shared PTAT trim the trimmed TC has a median of 15.2 ppm/°C (2 of 200 above 25, worst 29.1), and with 8 mV codes 8 of 200 lie above 25. With each core brought to 2.500 V on its own the median is 4.1 ppm/°C and the worst 10.9
     - ordinary
     - A balance code BAL[6:0] moves core B alone, PTAT, at the grounded end of R23, and is chosen at 27 °C with TRIM[3:0] (doc/bandgap.rst, section Trim procedure). The range and step wait for the trim study (own:bandgap:balance_range)
     - the tc bench, which chooses both codes in every run, and tc_monte_carlo over 40 samples; the trim study and make mc over 500 samples (own:study:trim, own:study:make_mc)
   * - AR1
     - The area budget of 0.05 mm² does not hold for the resized core
     - Counted from the netlists of commit 1b98310, the devices of both cores and one shared divider take about 66 000 µm², and about 0.09 mm² with routing, above the 0.075 mm² stretch row
     - budgets
     - The layout places both MIM capacitors over circuitry and reports the area of each group. The balance array adds 5 417 µm² (rppd_bal in signoff run signoff/primitives.toml, doc/rppd.rst) and its seven switches 2 240 µm of gate width
     - bandgap.area_um2 on the block's layout (own:bandgap:area)
   * - BT1
     - The knee rule leaves core B above core A
     - With a sharp max the first code whose rise reaches half a 1.5 mV step leaves core B 0.75 to 2.25 mV above core A, and about 6 % of dies pass 2.505 V
     - ordinary
     - Superseded by BT2. Each core is read alone, and BAL is the code that puts core B nearest core A's reading
     - tests/test_choose_codes.py (the nearer of two codes, unequal steps in both orders)
   * - BT2
     - Core B takes tens of milliseconds to take over at the knee
     - Below the knee core B's X sits at ground and climbs across CX on the folded-stage difference alone, 0.51 nA at 0.75 mV over core A, so VREF starts to move after 26 to 39 ms
     - modes, budgets
     - Test inputs OFFA and OFFB hold one core's X at ground, so that the other core is read alone with its loop closed. Leaving a test mode is judged by its own bench
     - the exit bench in make block (own:bandgap:test_mode_exit) and its second check in make second
   * - BT3
     - TRIM on one core needs a wider range than the larger-core rule gives
     - At k = 4 core A spreads by σ 29.6 mV, and its 0.5 % to 99.5 % quantiles with the ±25 mV of the corners need about ±95 mV against ±64 mV from 16 codes of 8 mV
     - budgets
     - TRIM's range is set on core A's own spread by the trim study, which raises k until 16 codes of 8 mV cover it
     - the trim study (own:study:trim, own:bandgap:trim_step_over_mismatch)
   * - BT4
     - A linear search over BAL multiplies the tc bench
     - 16 TRIM points, a point per BAL code up to the knee and 29 temperatures make up to 173 solutions a run
     - budgets
     - BAL follows from core B's reading at the centre code and the designed step, and one more reading confirms it. Where the two readings do not bracket core A, a bisection takes over
     - tests/test_choose_codes.py (a step off its design falls back to the bisection)
   * - BT5
     - A 1.5 mV step of BAL is a fiftieth of the rppd unit
     - VREF moves about 1.8 mV per kΩ of R23, so a step is 0.83 kΩ, and a short piece of the 0.5 µm unit carries heads of about 17 % of the step
     - budgets
     - BAL's groups are a second rppd array of a 2/6.2 µm unit of 836 Ω, whose heads are 4 % of a step, with a step row of its own (bal_array_steps). Its group ratios miss the 0.5 % of rppd_array_ratio (own:primitives:bal_ratio)
     - signoff run signoff/primitives.toml (rppd_bal, drc, lvs and bal_array_steps at tt, slow and fast)

Review of the balance trim and the test inputs (BR1 to BR6)
-----------------------------------------------------------

The requirements, the plan's Trim section and the schematic of release 2 step 6 (the balance cell, the trim cell on top of it in core B, the test-input switch NOFF in both cores, the benches and the code choice) went to an eighth reviewer who had no part in the step. The reviewer ran copies of the block's decks in scratch folders of the review that are not part of the project, one thread each, on the version of commit 99d48fe whose balance search was a plain bisection (the estimate and its confirmation came in the same commit), and reasoned about the rest. Every figure in the failing-case column is the reviewer's, from a run unless marked hand.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 8 30 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR1
     - Leaving a test mode overshoots VREF by about 4 % when hot
     - At tt, 3.3 V and 100 °C, VREF rises 3.99 % after OFFA drops and 3.91 % after OFFB drops, and is last outside 1 % after 138 and 124 µs. At 70 °C the rise is 2.62 %. With OFFA high core B's X stands at 1.937 V against 1.572 V with both inputs low, because the losing core still sources a large share. Released, core A's mirror is out of saturation, so X charges on PC3's whole current at about 25 mV/µs, MNCS turns on, and core B's X can fall only at 1.6 to 3 mV/µs. The reviewer's runs at the other corners at 100 °C stayed within 0.19 %, which the exit bench of make block does not reproduce (section Leaving a test mode of doc/bandgap.rst gives 3.1 to 4.8 % at every corner)
     - modes
     - Not fixed. The bound of 200 µs is met at every corner, and the exit bench prints the peak error beside the late error. The overshoot follows the losing core's share (R9.2, own:bandgap:soft_max_selection). blocks/bandgap/README.md asks the tester to read VREF no earlier than 500 µs after a test input changes. The exit over mismatch samples waits for make mc (own:study:make_mc)
     - the exit bench in make block (own:bandgap:test_mode_exit) and its second check in make second
   * - BR2
     - BAL cannot span the spread between the cores
     - Code 0 moves core B by +95.9 mV and code 127 by −94.4 mV against −97 to +101 mV from MM2, which leaves about 1.8 % of dies unbalanced at σ = 40.7 mV (hand). 127 steps of at most 1.5 mV reach 190.5 mV against 198 mV, and analysis/codes.py checks the step and not the span
     - budgets
     - Not fixed. The trim study sets bits, step and span at its k, and the span check comes with it
     - own:bandgap:balance_range, own:study:trim
   * - BR3
     - A die beyond the range of BAL or TRIM is trimmed without a flag
     - Beyond either end the search takes code 0 or 127 (TRIM 0 or 15), and nothing marks it (reading of the procedure)
     - ordinary
     - The tc bench and every bench that chooses the codes print bal_at_end and trim_at_end, 1 when the code is an end code and its reading is more than half a step from its target. Counting them over samples waits for make mc
     - tests/test_choose_codes.py (0.7 and 0.8 mV past the last and the first balance code, 3.5 and 4.5 mV past either trim end)
   * - BR4
     - The switch bench reads core B's trim switches in their easiest state
     - With BAL at 127 the balance cell lifts the trim switches' sources by about 1 mV, with BAL at 0 by about 0.2 V. Read at BAL 0, the worst share rises from 0.507 to 0.545 % at slow and 100 °C and from 0.483 to 0.506 % at fast and 100 °C
     - budgets
     - The switch bench reads core B's trim switches on at balance code 0
     - analysis.switches in make block
   * - BR5
     - The balance unit does not track R1 over temperature
     - The ratio of the 2/6.2 µm balance unit to R1's 0.5 µm rppd drifts −0.33 % from 27 to 100 °C and +0.29 % down to −40 °C (about −44 ppm/K), and −0.36 % and +0.44 % at res wcs and bcs (run of the two resistors alone). At code 0 the 107 kΩ of balance units move core B by −0.63 mV at 100 °C and +0.56 mV at −40 °C (hand), outside every budget
     - budgets
     - Not fixed. The trim study weighs a longer unit against the area, and make mc shows the dies at far codes
     - own:bandgap:balance_tempco
   * - BR6
     - The test inputs have no defined state, and both inputs high do not settle
     - OFFA and OFFB only drove NOFF's gate, so an open input floated. With both inputs high VREF swings between 1.56 and 1.95 V for the whole 1 ms run at tt and 27 °C, because leg 2 of each core's start-up pulls its PMOS diode through NQ, which NOFF does not stop. A power-up with OFFA high is last outside 1 % at 188.7 µs, with VREF up to 2.524 V
     - modes
     - Each core's test input has a pull-down of 0.3/50 µm to VSS with its gate on VDD (NOFFP), 3.5 µA when driven high at ff, 3.6 V and −40 °C. blocks/bandgap/README.md states that at most one test input may be high and that VREF is read no earlier than 500 µs after power-up or after a test input changes. Neither case has a bench
     - tests/test_block_schematic.py (the pull-down in both cores); own:review:balance_trim for the cases without a bench

The eighth reviewer also found the following to hold. The trim switches stand at 0.48 to 0.55 % of their group at slow and fast and 100 °C in both cores. Each balance switch gives 6.6 to 8.5 Ω, and the seven together 0.114 to 0.121 mV at VREF against 0.2 mV. At fast and 100 °C no off switch leaks more than 231 pA, a few µV at VREF, and NOFF leaks at most 0.9 pA into X. No VCE exceeds 0.92 V in any exit run. All five corners take BAL 64 with a residual of 0.7 mV or less and TRIM 3 to 9. By reasoning, the search takes the nearer code on monotone readings, ties included, and ends the run on a missing or garbled reading. The switches grow the carry step from 63 to 64 by about 5 %, so every step stays monotone, the highest balance switch source stays under 0.1 V, and a core held off keeps its tap within about 80 mV of its target, inside the 200 mV of the tap-forcing study.
