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

The rules below come from the second review of the plan (doc/design_review.rst, cases R2.1 to R2.4). Each is binding on the first schematic.

**PMOS source bias.** The long-L PMOS sources of each core are biased by a branch that copies that core's own PTAT current, so that the source current follows the collector current over temperature. A constant bias is not allowed. The bias branch is counted in the supply budget. IPTAT is a further copy of core A's biased sources, and its own bench measures it at −40, 27 and 100 °C, into 0.5 V and 1.5 V, at every corner of the specification. IPTAT must be PTAT to within 5 % of the line through 0 K and its 27 °C value.

**Start-up of each core.** Each core's start-up branch stops injecting on a measure of that core's own current (its PMOS source or its R3 current), never on a tap of the shared divider. The start-up bench adds runs with mismatch samples and runs with a supply ramp slower than the 10 µs of the row, and reads the R3 current of both cores at the end of each.

**Start-up settling.** The start-up bench takes the final value of VREF from an operating point at the same supply, temperature and trim code, not from the last sample of the transient. A run in which VREF does not end within 1 % of that value is voided, so the row fails instead of reporting a settling time shorter than the run.

**Trim steps over mismatch.** Every step of the 16 trim codes is 8 mV or less over the whole range that the Monte Carlo spread of the chosen k reaches, not only across the corner spread. Where 16 codes cannot span that range at 8 mV, k is raised. `make mc` prints the share of samples whose trimmed VREF at 27 °C lies within 2.495 to 2.505 V, beside the share above 25 ppm/°C.
