# Bandgap reference

The two-core block exists on schematic (bandgap.sch with its trim cell trim.sch and balance cell balance.sch, typed out by block.py, and the cores core_a_tap.sch and core_b_tap.sch, typed out by core.py, doc/bandgap.rst), and so does each core alone (core_a.sch and core_b.sch with their own dividers, with core_a_offset.sch for the mismatch study, doc/bandgap_core.rst). The layout is not drawn yet. This page holds the design rules that the block follows, on top of the circuit of the project plan. The circuit is the stacked, max-selected two-core reference of "A 2.6 ppm/°C 2.5 V Piece-Wise Compensated Bandgap Reference with Low Beta Bipolar", section 3, on ANTRIM's npn13G2 arrays, rppd arrays and long-L hv mirrors. Every open item is a row of signoff/pending.

## Circuit in short

Each core (SBGRA, SBGRB) stacks two npn13G2 pairs at a 1:5 emitter ratio, with R1A+R1B in the 5-unit stack and R3 from node E to ground, so that V2BG = VBE3 + VBE2 + 2 I R3. A folded stage compares the two top collector currents. Each top collector is fed by a long-L PMOS source and held by a common-gate PMOS in an n-well of its own, tied to its source, with both gates on QN4's emitter. The folded currents drain into a cascoded NMOS mirror whose output X drives an NMOS common-source device, a PMOS diode at VDD and the core's PMOS output device. Both output devices share VREF, so the core with the higher target holds it. One rppd string with two taps feeds V2BG back to both cores.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | 2.500 V after trim, into 5 pF and no DC load |
| TRIM[3:0] | input | level trim of both cores, VDD or VSS levels |
| BAL[6:0] | input | balance trim of core B against core A, VDD or VSS levels |
| OFFA, OFFB | input | test inputs, each holds one core's X at ground and so turns off its output device; VSS in use |
| IPTAT | output | PTAT current sourced from VDD, 250 nA at 27 °C, into a node at 0.5 to 1.5 V |

## Trim procedure

Both codes are chosen once, at 27 °C, on each core alone. VREF falls as either code rises.

1. With OFFB high, VREF is core A's. TRIM is the code whose reading is nearest 2.500 V.
2. With OFFA high and that TRIM, VREF is core B's. BAL is the code whose reading is nearest core A's. Core B is read at code 64, and the balance step of 1.499 mV (analysis/tables/trim_segments.csv) gives an estimate, which one more reading confirms when the two readings bracket core A's. Otherwise a bisection finds the least code at or below core A's reading, and that code or the one before, whichever is nearer, is taken.
3. Both test inputs go low.

At most one test input may be high at a time, because with both high the start-up legs hold VREF between about 1.6 and 2.0 V (design review BR6). VREF is read no earlier than 500 µs after power-up or after a test input changes. The exit bench settles within 1 % in 160 µs at worst, and a power-up with OFFA high took 189 µs in the review's run (BR1, BR6).

The tc bench runs exactly this procedure in one control block, and the line, psrr, noise and exit benches run it at 27 °C before they change to their own temperature.

**Balance trim.** BAL's groups of 1 to 64 units of a 2/6.2 µm rppd unit (836 Ω at 27 °C), and one fixed unit above them, stand between the bottom of core B's trim segments and VSS, so that BAL moves R23 alone and its switches see the full gate drive. Each group is shorted by one sg13_hv_nmos of 32 fingers of 10/0.6 µm, sized so that all seven switches on leave no more than 0.2 mV at VREF at any corner and temperature. The length of 0.6 µm rather than 0.45 µm cuts the leakage of an off switch at ff and 100 °C about 3.5 times for 37 % more on-resistance. Core B's R23 above the segments is shortened by the 64 units that stand in it at the centre code, so that a die without mismatch takes code 64. The array's own cell is rppd_bal (doc/rppd.rst).

**Test inputs.** OFFA and OFFB drive the gate of a 0.3/2 µm sg13_hv_nmos from X to VSS in core A and core B. X at ground is the state of a core that loses the max selection: the common-source device, the PMOS diode and the output device carry no current, and the common-gate devices stay saturated, so the collectors stay held. The switch leaks under 1 pA into X at ff and 100 °C, against the 50 pA of every core node. A 0.3/50 µm NMOS with its gate on VDD pulls each test input low when it is left open, and draws 3.5 µA at most when the input is driven high.

## Design rules from review

The rules below come from the second review of the plan (doc/design_review.rst, cases R2.1 to R2.4), from the five reviews of the changed plan that followed (R3.1 to R3.6, R4.1 to R4.7, R5.1 to R5.5, R6.1 to R6.6, R8.1 to R8.8 and R9.1 to R9.10 of the two-core block), from the first schematic (S1.1 to S1.7), from the mismatch review of the single core (MM1) and from the resized folded stage (S2.1 and S2.2). Each is binding.

**PMOS source bias.** The long-L PMOS sources of each core are biased from a PTAT bias cell of that core: a self-biased ΔVBE pair of npn13G2 units with an rppd resistor, mirrored up so that the sources carry about twice the core's collector current over temperature and resistor corner. The bias cell's mismatch moves both sources of a core together, which the folded stage rejects. A constant bias is not allowed. No bias may be derived from the core's own collector current. A copy of the folded current, and a replica unit read through a common-gate PMOS, both return the source current minus the collector current with a gain of 2, which has no stable point between a dead state and a runaway one (103 µA and VCE 1.47 V at ff, 3.6 V, −40 °C, review case R4.1). The 5-unit collector of the bias cell is held by an NMOS cascode whose gate sits on a diode-connected NMOS stacked on the 1-unit diode, so that no collector of the bias cell follows VDD. Without it that collector sits one PMOS VSG below VDD, at a VCE of 1.95 to 2.64 V, and the cell's current moves 9 % between 3.0 and 3.6 V (R5.1, R5.5). The bias-cell units are counted in the vce bench and in vce_peak_v like the core's. The bias cells of both cores are budgeted at 1.0 µA in all (250 nA per branch, third review), which put the design target at about 9 µA against the 12 µA limit. The cascode feeds, bleeders and start-up copies added since raise it. One core with its own divider and IPTAT draws 6.11 µA at tt, 3.3 V and 27 °C (trial operating point), so two cores sharing one divider and one IPTAT come to about 10.5 µA, and the supply bench must show the margin left (R7.4).

**IPTAT.** IPTAT is a copy of core A's bias-cell current, not of its sources, so that it does not move when core A loses the max selection. Its own bench measures it at −40, 27 and 100 °C, into 0.5 V and 1.5 V, at every corner of the specification, and `make mc` repeats it over the mismatch samples. A check fails when IPTAT lies more than 5 % from the PTAT line through 0 K and its 27 °C value. A fault entry that replaces the bias cell with a constant current must fail that check.

**Start-up of each core.** Each core's start-up branch has two legs. The bias cell has a zero-current state of its own, and the core's sources follow it, so the first leg injects into that core's bias cell and stops on the bias-cell current. With the sources running and VREF at 0 the collectors carry nothing, and below a V2BG of about 1.06 V the 0.4 % ratio error alone decides X (R5.2), so a core can sit with X at ground and its output off. The first leg pulls the gate of the bias cell's PMOS diode (or injects into the drain of the NMOS diode), never the npn diode node, which does not start the cascoded cell, and it stops on the current of a PMOS copy of the bias mirror. Its pull is limited to about 5 µA at the ff corner, because a stronger pull lifts the 5-unit collector of the bias cell past 1.2 V (R6.2, R6.3). The second leg therefore pulls the core's PMOS diode until the core's own divider tap passes about 1.5 V, and with the same current charges X, because X must stand near 2 V before the common-source device takes over and the folded stage can charge X only with the small difference of two starved collector currents (S1.7). Its pull-down feeds a PMOS diode with a bleeder of about 40 nA from the bias mirror, and both the pull on the PMOS diode and the charge into X are copies of that diode's current. The bleeder takes the pull-down's subthreshold leakage, so that the leg puts no more than 50 pA into X, the PMOS diode or the bias cell's gate at the operating point at every corner and temperature (S1.5). When the other core already holds that tap the second leg stops early, which does no harm because VREF is then up. The first leg releases at about a quarter of the bias-cell current, and QN4's emitter carries about 0.2 pF of MIM to ground. With a later release the bias cell overshoots to nearly five times its current at the end of the ramp, and the common-gate gates couple QN4's emitter 0.3 V above QN3's, which together put 1.43 V across QN3 (S1.6). Neither leg stops on the R3 current, because a core with its sources off still carries 0.88 to 1.26 µA in R3 (base current of both stacks drawn through its divider tap, R3.1).

**Start-up bench.** The final value of VREF comes from an operating point at the same supply, temperature and trim code, taken in the same control block as the transient with no reset between them, so that both see the same mismatch draw. A run in which VREF does not end within 1 % of that value is voided, so the row fails instead of reporting a settling time shorter than the run. Every run prints each core's bias-cell current and PMOS source current at the operating point and at the end of the transient. A check fails when either lies outside 0.7 to 1.3 times its nominal value, taken from a fixed table of the hand analysis for each corner and temperature and committed with the bench. The lower bound catches a dead cell, the upper one the runaway of a bias drawn from the collector current, and the band is more than 4σ of the bias cell's mismatch (6.8 % at 1σ, R5.4). A failure at the operating point voids the run. At the end of the ramp the bench prints weaker_core_ua, the R3 current of the core that carries less, and beside it weaker_collector_ua, the least collector current of any top-pair device in either core, each device's current being the sum over all of its npn13G2 instances (QN4 is 5k instances, each carrying a fifth of a k-th of the device, R6.1). Only the second shows a core whose sources are dead (R3.1). A control run with the start-up removed is committed with the bench. It must show the bias cell staying at zero at every corner and temperature of the start-up row, because a cell that starts by itself hides a broken start-up. It is judged on its transient alone, from the zero state, with no operating point and no voiding, and it passes when the bias-cell current at the end of the start-up row's 200 µs window is under 1 % of the table value. It lasts exactly that window, because the zero state starts on leakage within milliseconds at 100 °C (R6.4, R6.6). Where it does not stay at zero, the fault entries on the start-up are listed as misses with that reason.

**Start-up over mismatch and slow ramps.** The start-up is also run at 3.0 V with mismatch samples and with a 1 ms supply ramp, at −40, 27 and 100 °C. These runs are judged by the source-current check above, read at the end of each run, and on VREF, which must end within 1 % of the operating point and within the trim range about 2.500 V. They are not judged by the settling row, and a run with no result fails. Both series use the kit's mismatch sections at tt, and sample n of either series is drawn with seed n, so the slow ramp meets the same die as the fast one. `make mc` runs 40 samples of each. CI runs the first 4 mismatch samples and the first 1 ms ramp at 27 °C. Until the trim range is placed, the single core is judged on VREF against its own operating point only, and every top-pair collector must carry 0.2 µA or more at the end, which catches a core that stays stuck with VREF at 0 (R5.2) even when its operating point is stuck as well.

**Trim steps over mismatch.** The trim range is the span from the 0.5 % to the 99.5 % quantile of VREF of the larger of two mismatched cores at the chosen k, widened by the ±25 mV spread of the corners. The 16 codes are centred on the mean of the larger core at that k (σ/√π, about +14 mV at k = 4), and every step is 8 mV or less. Where 16 codes cannot span the range at 8 mV, k is raised (about 9 by the estimate of R4.3), and the area row carries the cost. `make mc` prints the share of samples whose trimmed VREF at 27 °C lies within 2.495 to 2.505 V, beside the share above 25 ppm/°C, and fails when that share is below 99 %. It also runs the line bench on its samples at 27 °C, because the ratio error of a mismatched die multiplies any supply dependence of the source current. A test fails on any step of the trim-study table above 8 mV.

**Start-up fault.** The fault that disables core B's start-up has four entries. The plan's entry must fail spec:weaker_core_collector, because a dead core B leaves its top-pair collectors without current. The entry against spec:weaker_core, which a dead core B is expected to pass with 0.88 to 1.26 µA of base current in its R3, is kept as a listed miss. The others must fail spec:vref_trimmed (R4.4 expected a dead core B to lift VREF by about 0.4 V; the start-up bench with core B's start-up disabled ends VREF 0.41 V lower to 0.16 V higher than its operating point, doc/bandgap.rst) and the start-up bench's source-current check, whose entry (bandgap_startup_b_disabled_source) runs on the schematic now.

**Node X and the NMOS mirror.** In the core that holds VREF, X must sit 0.2 V or more above the source node of the mirror's output cascode at every corner and temperature, or the cascode leaves saturation and the gain from V2BG to X falls far below the budget (R6.5). The core that loses the max selection is not judged on this rule (R7.5). Its X stops at 0.82 to 0.90 V, where the cascode leaves saturation, and MNCS still conducts there, so the losing core keeps driving part of VREF over most of the range (R9.2). The core uses a wide-swing cascode, its gates on three long unit diodes (0.5/20 µm) fed from the bias cell, and the loop bench fails a run in which X stands less than 0.2 V above the cascode's source node. X also sits only 68 to 90 mV under the edge where the common-gate device on QN3 leaves saturation at −40 °C (R8.3). A bound of X at least 0.25 V under QN3's collector in the core that holds VREF is proposed, and it is settled with the two-core loop, because the level of X follows the compensation. The long-L sources must keep 0.45 V or more across them at 3.0 V and 100 °C, where the common-gate gates on QN4's emitter put the collectors highest, because the line regulation of a mismatched pair of sources grows fast below it (R7.3). The line bench prints the voltage across each of them at 3.0 V, and `make block` fails a run at 100 °C in which one keeps less.

**Cascode bias.** The gate line of the mirror's cascodes and keepers (VCN) is fed by three unit copies of the bias mirror into three unit diodes, so that it follows the sources during the supply ramp. Fed by one unit it lagged by about 2 µs, and the mirror's input rose until QN4 saw 1.37 V (S1.6). The diodes' sources sit on an rppd equal to the mirror's degeneration (node VCR), so that the diodes see the cascodes' body bias and the cascodes keep the mirror devices out of triode.

**Latched state.** With both top collectors taking all the source current, no current reaches the NMOS mirror and X has no pull-down, so the core can latch with VREF at the supply (S1.1). Two equal keepers, on X and on the mirror input, pull both down by about 14 nA. They cancel in normal operation. Their gates are on VCN and their sources on VCR, so that their current does not follow the mirror's degeneration.

**Matched collectors.** QN3's collector carries 4k off npn13G2 units (16 at k = 4, collector on the collector, base and emitter on V2BG), so that both top collectors leak through the junction area of 5k units at any k (S1.2, R7.2), and both common-gate devices have their gates on QN4's emitter, so that both collectors and both source drains sit at one voltage (S1.3). Each imbalance alone moved core B's zero-TC point by 3 to 7 °C.

**Folded-stage mismatch.** The 27 °C trim is PTAT, and a threshold offset in the folded stage moves VREF by nearly the same amount at every temperature, because gm/I falls with temperature in strong inversion as in weak inversion (MM1). The trim turns such an error e into e(1 − T/T0), 1.3 ppm/°C per mV. The folded stage is therefore sized by the mismatch study (doc/bandgap_core.rst), whose budget table gives each matched group's share. Each long-L source is twelve 2/40 µm units, four times the gate area of six 2/20 µm units at the same W/L, because the sources keep only about 0.57 V at 3.0 V and 100 °C and can take neither a higher overdrive nor degeneration. Each side of the NMOS mirror carries 600 kΩ of rppd in its source (0.45 V at 27 °C, against 0.11 V of 1/(gm/I)), which cuts the mirror's share about six times. The degeneration's drop follows the folded current, source minus collector, which mismatch spreads by about 14 % at 1σ, and with 800 kΩ the mirror input of such a die rose to within about 0.45 V of QN4's emitter when hot, where the clamp below leaks (S2.2). A ratio error of those resistors is constant with temperature and so PTAT at VREF, and the trim removes it. A ratio error of the output divider is not PTAT (R8.6). Every unit is its own instance, because the kit draws the width and length of an instance once whatever its m (R8.5). `make mc` runs both single cores over 200 samples at tt and 3.0 V, trims each with the 16 codes, and fails when more than 1 % of them exceed 25 ppm/°C. `make core` fails when the committed budget table differs from a fresh run of the study.

**Start-up of the degenerated mirror.** While the tap lags during the supply ramp the collectors starve, so the folded stage carries the whole source current, twice the mirror's normal one, which the degenerated mirror sinks only with its input near 2 V. A PMOS clamp (PCL, 4/2 µm, source and well on the mirror input, gate on QN4's emitter) holds the input one VSG over QN4's emitter, and a 1 : 1 NMOS mirror of its current (NCD, NCX) takes the same current out of X, so that both top collectors stay held (S2.1, R8.1). A clamp on the input alone let X rise instead and put 1.25 V across QN3 at the 1 ms ramp and −40 °C. A weak sink (NCB) holds the clamp's diode at ground while PCL is off, because with that node left on a diode at femtoamperes 2 to 6 % of the operating points of the offset study's trial runs found no solution. Both clamp paths are off at the operating point and are judged with the start-up leakage (50 pA). Even so, in trial runs about 3 % of the operating points of the nominal core ended in NaN inside the npn13G2 model from the bench's nodeset, whatever the tolerance, so every bench of the core sets the nodes of leg 2 and of the clamp, and a runner that takes many operating points of one deck must be able to repeat a run from another start.

**Compensation.** X is the dominant pole. The common-source device carries 2 MΩ of rppd in its source and the PMOS diode is half the output device, so the gain from X to VREF is about 2. Both cores drive VREF around the handover temperature, and because the max selection is soft they share it over most of the range, so the two loops add and the loop gain nearly doubles (R7.1, R9.1). CX of the block's cores is therefore sized on the two-core loop: 120 × 120 µm of MIM at X (about 21.6 pF) keeps 45° or more into 5 pF at every corner, at the handover temperature, 3 °C either side, 27 °C, −40 °C and 100 °C (doc/bandgap.rst). The 85 × 85 µm that serves one core alone left about 37° there. The single-core schematics keep 85 × 85 µm, because with the larger CX one core alone settles too slowly after the 10 µs ramp (176 to 191 µs at fast_transistors_slow_passives, one run void, in a trial of make core with the larger CX), while two cores charge VREF together and settle within 155 µs. The capacitor on QN4's emitter lies inside the loop and costs about 1° at 0.2 pF and 8° at 2 pF, so it stays small. A plain common-source device gives about 60, which no buildable capacitor at X can compensate below VREF's own pole of about 13 kHz with 5 pF.
