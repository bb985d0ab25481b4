# Bandgap reference

The bandgap is not built yet. This page holds the design rules that the block must follow when it is built, on top of the circuit of the project plan. The circuit is the stacked, max-selected two-core reference of "A 2.6 ppm/°C 2.5 V Piece-Wise Compensated Bandgap Reference with Low Beta Bipolar", section 3, on ANTRIM's npn13G2 arrays, rppd arrays and long-L hv mirrors. Every open item is a row of signoff/pending.

## Circuit in short

Each core (SBGRA, SBGRB) stacks two npn13G2 pairs at a 1:5 emitter ratio, with R1A+R1B in the 5-unit stack and R3 from node E to ground, so that V2BG = VBE3 + VBE2 + 2 I R3. A folded stage compares the two top collector currents. Each top collector is fed by a long-L PMOS source and held by a common-gate PMOS in an n-well of its own, tied to its source. The folded currents drain into a cascoded NMOS mirror whose output X drives an NMOS common-source device, a PMOS diode at VDD and the core's PMOS output device. Both output devices share VREF, so the core with the higher target holds it. One rppd string with two taps feeds V2BG back to both cores.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | 2.500 V after trim, into 5 pF and no DC load |
| TRIM[3:0] | input | trim code, VDD or VSS levels |
| IPTAT | output | PTAT current sourced from VDD, 250 nA at 27 °C, into a node at 0.5 to 1.5 V |

## Design rules from review

The rules below come from the second review of the plan (doc/design_review.rst, cases R2.1 to R2.4) and from the review of the changed plan that followed (R3.1 to R3.6). Each is binding on the first schematic.

**PMOS source bias.** The long-L PMOS sources of each core are biased from a replica of that core's own 1-unit collector current, so that the source current follows the collector current over temperature. The replica collector is held by a common-gate PMOS whose gate is on the core's top-emitter node, as in the folded stage, and its current is folded into an NMOS diode that is mirrored up to the PMOS sources. A constant bias is not allowed. A copy of the folded current is not allowed either, because the sources would then carry twice the difference of themselves and the collector current, a loop with a gain of 2 and no stable point. A replica unit whose collector drives a PMOS diode at VDD directly is not allowed, because its VCE then follows VDD (1.39 V at ff, 3.6 V, −40 °C). The replica and its start-up sense leg are counted in the supply budget, about 0.5 µA for both cores. The stack balance with the replica in place is settled by the hand analysis.

**IPTAT.** IPTAT is a further copy of core A's biased sources. Its own bench measures it at −40, 27 and 100 °C, into 0.5 V and 1.5 V, at every corner of the specification, and a check fails when IPTAT lies more than 5 % from the PTAT line through 0 K and its 27 °C value. A fault entry that replaces the replica bias with a constant current must fail that check.

**Start-up of each core.** Each core's start-up branch stops injecting on that core's own PMOS source current, or on the current of its bias replica. It never stops on a tap of the shared divider, and never on the R3 current, because a core with its sources off still carries 0.88 to 1.26 µA in R3 (base current of both stacks drawn through its divider tap), so R3 current does not show that a core is alive.

**Start-up bench.** The final value of VREF comes from an operating point at the same supply, temperature and trim code, taken in the same control block as the transient with no reset between them, so that both see the same mismatch draw. A run in which VREF does not end within 1 % of that value is voided, so the row fails instead of reporting a settling time shorter than the run. A voided run prints each core's PMOS source current at the operating point and at the end of the transient. Every run prints each core's PMOS source current at the end of the ramp, and a check fails when either is below half its nominal value.

**Start-up over mismatch and slow ramps.** The start-up is also run with mismatch samples and with a 1 ms supply ramp, at −40, 27 and 100 °C. These runs are judged by their own check, not by the settling row: at the end of each run both cores carry at least 0.2 µA in R3 and at least half their nominal PMOS source current. `make mc` runs 40 samples of each, and CI runs a short form.

**Trim steps over mismatch.** The trim range is the span from the 0.5 % to the 99.5 % quantile of VREF of the larger of two mismatched cores at the chosen k, widened by the ±25 mV spread of the corners. The 16 codes are centred on the mean of the larger core at that k (σ/√π, about +14 mV at k = 4), and every step is 8 mV or less. Where 16 codes cannot span the range at 8 mV, k is raised (the review estimated k ≈ 9), and the area row carries the cost. `make mc` prints the share of samples whose trimmed VREF at 27 °C lies within 2.495 to 2.505 V, beside the share above 25 ppm/°C, and fails when that share is below 99 %. A test fails on any step of the trim-study table above 8 mV.

**Start-up fault.** The fault that disables core B's start-up has two entries, one that must fail spec:weaker_core and one that must fail spec:vref_trimmed, because a dead core B can still carry more than 0.2 µA in R3.
