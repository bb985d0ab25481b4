# ANTRIM

ANTRIM is a Python library of matched layout primitives for the IHP SG13G2 process, drawn with klayout.db on its own device geometry, and the analog blocks of a 3.3 V sensor-interface chip that are built from them. Every primitive draws its cell and writes its own SPICE subcircuit from the same parameters, without reading the layout. The kit's PCells and fixed cells are never called, streamed or copied.

Release 1 is the primitives, release 2 a stacked, max-selected two-core bandgap reference, and release 3 an amplitude-regulated Pierce crystal oscillator. What is built today is listed below. Everything else is a row of `signoff/pending`.

## Running it

On a fresh machine with the tools below, the main job (set-up, every layout, netlist and bench deck, `signoff run` on each configuration, and the pending list) is

    make signoff

and the tests (set-up and pytest) are

    make test

Both create a virtual environment in `build/venv` with the Python packages of `pyproject.toml`.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| KLayout (Python module `klayout`, from PyPI) | drawing every cell with klayout.db |
| xschem, with the kit's xschemrc | testbench schematics, netlisted to ngspice decks |
| ngspice | every bench, run by `signoff` |
| Magic and Netgen | extraction and LVS inside `signoff` |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set | layer table, rules, models and the DRC deck |
| Python 3.11 or newer, make | build and tests |

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and is not a sign-off.

NumPy and SciPy are used by the hand analysis (analysis/).

## Layout

| Folder | Content |
|---|---|
| antrim/ | the library: layer table and rules, drawing helpers, netlist writer, devices, primitives, guard rings, and the centroid, finger, structure and kit-rule checks |
| benches/ | xschem testbenches and the symbols that they use; symbols.py writes the symbols of the rppd and mirror cells |
| blocks/bandgap/ | the bandgap's design rules; the two-core block on schematic (bandgap.sch with the trim cell trim.sch and the balance cell balance.sch, typed out by block.py) and its cores (core_a_tap.sch and core_b_tap.sch); the single cores (core_a.sch, core_b.sch, their loop-break and no-start-up variants, core_a_offset.sch with a source on each matched gate), typed out by core.py; and their symbols |
| analysis/ | the hand analysis (hand.py), the trim codes (codes.py) and the mismatch study (mismatch.py) with their generated tables (tables/); the bench runners of the single core (core_bench.py) and of the block (block_bench.py, switches.py, exit_transient.py, handover.py, tap_forcing.py, rejection.py, noise.py) and the second simulations (second.py), whose tables go to build/tables; ngspice.py and records.py, the services that they share |
| signoff/ | configurations, exact copies of the locked limits files, and the pending list |
| doc/ | reference pages and the design review table |
| tests/ | pytest, with cases/ (own inputs) and faults/ (patches of deliberate test bugs) |

## Cells

| Cell | Content |
|---|---|
| npn_unit_nx1 | one npn13G2 with Nx = 1, its own substrate ring, terminals lifted to Metal2 |
| npn_unit_nx2 | the same with Nx = 2 |
| npn_array_nx1 | 3 × 3 array of Nx = 1 units at 1:5 with three dummies, shared substrate rings |
| npn_array_nx1_gap1 | the same with 1 µm between the substrate rings |
| npn_array_nx2 | the same with Nx = 2 units |
| rppd_unit_w0p5_l86 | one rppd, w = 0.5 µm, l = 86 µm, with contact heads and its own substrate ring |
| rppd_unit_w1_l20 | the same with w = 1 µm, l = 20 µm |
| rppd_core | R1 of 2.5 units and R3 of 11 units interdigitated in one row, end dummies |
| rppd_divider | RT 10, RM 0.5 and RB 48 units in three rows, two taps, about 2.56 MΩ |
| rppd_odd | RA 3 and RB 2 units of w = 1 µm, l = 20 µm in one row |
| rppd_bal | balance trim of core B, groups B0 to B6 of 1 to 64 units and a fixed unit BF in series (w = 2 µm, l = 6.2 µm) in 8 rows of 16, a port at every group end |
| hv_nmos_w2_l20_ng1, hv_pmos_w2_l20_ng1 | one sg13_hv_nmos or sg13_hv_pmos, W = 2 µm, L = 20 µm, in its own substrate or n-well tie ring |
| hv_nmos_w1_l0p45_ng4, hv_pmos_w1_l0p4_ng4 | the same at the kit's least L, four fingers of 1 µm |
| mirror_n_w2_l20_1to2 | NMOS mirror of 2/20 units at 1:2, BAB in one row, end dummies |
| mirror_p_w2_l20_2to2 | PMOS mirror of 2/20 units at 2:2, AB over BA, well on VDD |
| mirror_n_w5_l20_2to2 | NMOS mirror of 5/20 units at 2:2, 200 µm² of gate per device |
| mirror_p_w2p5_l20_ng2_2to2_well | PMOS mirror of 2 × 2.5/20 units at 2:2, 200 µm² per device, n-well on a net of its own |
| diffpair_n_w2_l1, diffpair_p_w2_l2_ng2 | common-centroid pairs, ABBA over BAAB, end dummies |
| guard_p_npn_array_nx1, guard_p_rppd_odd, guard_p_mirror_n_w2_l20_1to2, guard_p_hv_pmos_w1_l0p4_ng4 | the named cell closed in a p+ substrate guard ring on VSS |
| guard_n_npn_unit_nx1, guard_n_rppd_core, guard_n_mirror_n_w5_l20_2to2, guard_n_hv_pmos_w2_l20_ng1 | the named cell closed in an n-well guard ring with n+ tap on VDD |

`make all` writes `build/gds/CELL.gds`, `build/netlist/CELL.spice`, `build/units/CELL.json` (which device each unit of an array belongs to) and `build/bench/BENCH.spice`. `make centroid` prints the centroid of every matched device of every array cell and their offsets, `make fingers` compares the fingers drawn in every MOS cell with the ng of its netlist, `make structure` fails on a missing or open ring or a missing dummy, and `make kitrules` prints the least margin of rules LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR. CI runs all four after the build. `make core` netlists both core schematics into build/netlist and runs the single-core benches core_tc, core_vce, core_loop, core_iptat, core_startup, core_control, the short form of core_mc and core_ramp (core_mc's 1 ms ramp at fast and 100 °C without mismatch) on them, then the mismatch study (core_offset and the threshold Monte Carlo of the unit devices), which must reproduce the committed budget tables, and the first 4 samples of the trimmed-TC series (core_trim) (doc/bandgap_core.rst). `make mc` runs core_mc's start-up over 40 mismatch samples with a 10 µs and a 1 ms ramp at −40, 27 and 100 °C (240 runs), core_iptat over 40 samples at tt and core_trim over 200 samples (trimmed by an ideal PTAT correction and by 16 codes at 8 mV, with the shares at 4 to 8 mV printed beside), `MC_JOBS` at a time (2 by default). `make block` runs the project's own checks of the two-core block on the schematic: the source-current check of both cores in the start-up bench, the control run without start-up, the on-resistance of the trim and balance switches and the leakage of every switch, with lone switches as the second simulation (analysis/switches.py), the exit from each test mode at every corner and at −40, 27 and 100 °C (analysis/exit_transient.py), the loop of both cores around the handover temperature (analysis/handover.py), each core's tap forced 200 mV high (analysis/tap_forcing.py), the voltage across the long-L sources at 3.0 V and 100 °C with the PSRR curve at tt and its 0.1 Hz point against the line slope (analysis/rejection.py), and the largest noise contributors at 1 Hz with the integrated noise against a hand estimate (analysis/noise.py) (doc/bandgap.rst). `make second` reruns the second simulations of the core page (the DC gain sweep and the lone-PMOS leakage deck), the loop-gain probe of the block and the exit from OFFA taken by measure statements, which reads make block's table (doc/bandgap.rst). The locked rows of the block (tc, vref_trimmed, tc_monte_carlo, line_regulation, psrr_10hz, vce_max, supply_current, the start-up rows and the noise stretch row) are judged on the schematic by `signoff run signoff/bandgap.toml` through the benches bandgap_tc, bandgap_vce, bandgap_supply, bandgap_startup, bandgap_line, bandgap_psrr and bandgap_noise, which benches/bandgap_benches.py types out. `make study` reruns the mismatch study and rewrites its tables in analysis/tables, and `make analysis` reruns the hand analysis and the trim codes (analysis/codes.py) and rewrites analysis/tables, the core and block schematics and the block's benches. The cells built are exactly those listed in `signoff/primitives.toml`, and the build stops when that list and the catalogue in `antrim/cells.py` differ. doc/npn.rst describes the npn cells, doc/rppd.rst the rppd cells, doc/mos.rst the MOS cells and the finger check, doc/rings.rst the guard rings, the structure check and the kit-rule script, and doc/centroid.rst the centroid script.
