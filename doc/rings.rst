Guard rings and layout checks
=============================

A guard ring closes any ANTRIM cell in a contacted tie, either a p+ substrate ring or an n-well ring with an n+ tap. ``antrim.guard.Guarded`` takes a built primitive, keeps its layout and netlist as they are, and draws the ring around the primitive's outline. Because LVS drops shorted dummies and treats taps as wires, neither a missing ring nor a missing dummy shows in LVS, so two checks of the project's own read the built GDS: the structure check, which looks for every ring and dummy that a primitive says it drew, and the kit-rule script, which measures two of the kit's rules without the kit's deck.

Guard rings
-----------

Both rings are 0.5 µm wide and carry a row of contacts along each side, with Metal1 over the ring, 0.1 µm inside its edges. The p+ ring has pSD over it, 0.2 µm beyond the Activ on both sides, and its inner edge 1.0 µm outside the primitive's outline. That clears the primitive's own n-well by more than rule NW.f1 (0.62 µm) and its thick-oxide region by more than rule TGO.b (0.27 µm). The n-well ring has an n-well frame that encloses the n+ tap by 0.62 µm on both sides (rule NW.e1) and lies 2.0 µm outside the outline, more than the 1.8 µm of p-well that rule NW.b1 asks between wells of different nets.

.. table:: guard ring parameters

   =========  ===============================================================================
   Parameter  Description
   =========  ===============================================================================
   inner      the primitive to wrap, any cell of the catalogue
   kind       ``substrate`` (p+ ring) or ``nwell`` (n-well ring with n+ tap)
   net        the ring's net, labelled on its Metal1 on the left side
   name       cell name, ``guard_p_<inner>`` or ``guard_n_<inner>`` by default
   =========  ===============================================================================

The substrate ties of a primitive and a p+ ring around it are joined through the substrate, so the p+ ring takes the primitive's substrate net (VSS for npn, rppd and nmos cells) and any other net is refused. Around a primitive that ties no substrate (a pmos device or mirror) the p+ ring is a new port. An n-well ring is not wired to anything inside, so its net must not be a port of the primitive. The wrapped netlist holds the primitive's subcircuit, renamed ``<inner>_core``, and a top subcircuit with one instance of it and the ring's net as a port when it is a new one.

Every primitive of the catalogue has been wrapped in both rings in ``tests/test_structure.py``, which runs the structure check on each of the 40 cells. In a trial run of ``signoff run`` on the same 40 cells, drc and lvs passed on all of them. The cells below are those in the catalogue and in CI.

.. table:: guard ring cells

   ============================  =========  ===  =====================================  ===============  ========
   Cell                          Ring       Net  Ports                                  Size µm          Area µm²
   ============================  =========  ===  =====================================  ===============  ========
   guard_p_npn_array_nx1         substrate  VSS  C1 B1 E1 C5 B5 E5 VSS                  21.70 × 26.48    574.6
   guard_p_rppd_odd              substrate  VSS  RA_A RA_B RB_A RB_B VSS                20.80 × 30.89    642.6
   guard_p_mirror_n_w2_l20_1to2  substrate  VSS  IN OUT VSS                             115.46 × 13.46   1554.1
   guard_p_hv_pmos_w1_l0p4_ng4   substrate  VSS  D G S B VSS                            13.82 × 11.86    163.9
   guard_n_npn_unit_nx1          nwell      VDD  C B E VSS VDD                          14.18 × 14.59    206.9
   guard_n_rppd_core             nwell      VDD  P E G VSS VDD                          28.18 × 101.48   2859.6
   guard_n_mirror_n_w5_l20_2to2  nwell      VDD  IN OUT VSS VDD                         98.40 × 29.21    2874.8
   guard_n_hv_pmos_w2_l20_ng1    nwell      VDD  D G S B VDD                            34.98 × 16.94    592.6
   ============================  =========  ===  =====================================  ===============  ========

Sizes are the bounding boxes of the GDS that ``make all`` wrote at commit b560f6e, and areas the figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c) in ``.ci/run`` on a clean clone of that commit, where all eight passed drc, lvs and pex and the run ended in SIGNOFF PASS.

Structure check
---------------

``make structure`` (``python -m antrim.structure signoff/primitives.toml --build build``) reads, for every listed cell, the GDS and the unit description ``build/units/CELL.json`` that the primitive writes beside it. Besides the units of doc/centroid.rst, the description now lists the cell's rings: the own ring of every npn unit, rppd cell and MOS cell, and the guard ring of a wrapped cell. A ring is given by its outer box, its width and the layers that must cover it, each with an inset from the ring's edges (0.1 µm for Metal1).

.. table:: what the structure check requires

   ===========  =============================================================================
   Part         Requirement
   ===========  =============================================================================
   p+ ring      Activ, pSD and Metal1 each cover the whole band of the ring, less the inset
   n-well ring  Activ, NWell and Metal1 each cover the whole band, less the inset
   any ring     at least one contact lies in the band
   unit         the unit's marker layer (EmWind, PolyRes, or Activ and GatPoly) has a shape
                inside the unit's box, for a dummy as for a device unit
   ===========  =============================================================================

A band that holds none of a layer gives ``ring NAME is missing``. A band that is covered in part gives ``ring NAME is open on LAYER at (x, y)``, with the centre of the gap, so a gap of one grid step is found. A unit without its marker gives ``dummy N at (x, y) is missing`` or ``unit of DEVICE N at (x, y) is missing``. Every fault of every cell is printed, and the command exits with status 1. A missing or unreadable GDS or description, a top cell of another name, or a description without rings, with a ring kind it does not know, or with a ring that lacks one of its required layers fails as well. The npn arrays' own rings are checked unit by unit, which holds where neighbouring rings are shared.

The tests in ``tests/test_structure.py`` cover a closed ring that passes and the same ring with a 5 nm gap in its Activ, and gaps in Metal1, pSD and NWell. They delete a whole ring, or only its contacts, delete the dummy at the left or the right end of an rppd array and of a mirror, and delete both dummies in either order. They also feed a missing unit, a missing, truncated or renamed GDS, and a garbled description.

Two [[fault]] entries of ``signoff/primitives.toml`` run the check as their command. Each applies a patch of tests/faults/ to a copy of the project and rebuilds the layouts.

.. table:: structure faults

   ==================  =======================================================  ==========================================================
   Fault               Patch                                                    Printed by make structure
   ==================  =======================================================  ==========================================================
   guard_ring_deleted  the p+ guard ring is left out of every wrapped layout    guard_p_npn_array_nx1: ring guard is missing
   dummy_deleted       the left dummy of every MOS row is not drawn             mirror_n_w2_l20_1to2: dummy 0 at (10.370, 1.700) is missing
   ==================  =======================================================  ==========================================================

Both were caught in the signoff run at commit b560f6e (faults, 4 of 4). In a trial with the dummy patch applied, lvs still passed on all 28 cells, which is the reason for the check.

Kit-rule script
---------------

``make kitrules`` (``python -m antrim.kitrules signoff/primitives.toml --build build``) measures two groups of the kit's rules (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2) on every listed cell with klayout.db, without the kit's DRC deck, and prints the smallest margin of each rule over all cells.

.. table:: rules measured

   ======  ====================  ===========================================  ================
   Rule    Layers                Applies where                                Limit
   ======  ====================  ===========================================  ================
   LU.b    Activ, pSD, Cont      every part of an N+ area outside a well      at most 20 µm to
                                                                              the nearest tie
   M1.e    Metal1                a line wider than 0.30 µm, run above 1 µm    space 0.22 µm
   M1.f    Metal1                width and run both above 10 µm               space 0.60 µm
   Mn.e    Metal2 to Metal5      a line wider than 0.39 µm, run above 1 µm    space 0.24 µm
   Mn.f    Metal2 to Metal5      width and run both above 10 µm               space 0.60 µm
   TM2.bR  TopMetal2             a line wider than 5 µm, run above 50 µm      space 5.0 µm
   ======  ====================  ===========================================  ================

For LU.b the N+ area is Activ outside pSD, nSD.block, NWell and PWell.block, and a substrate tie is Activ under pSD, outside NWell and PWell.block, that touches a contact. The distance is Euclidean. The ties are grown by a regular 512-sided polygon whose flats face the axes, so a distance along an axis is exact and one on a diagonal reads at most 0.4 nm short, and the largest distance that leaves N+ uncovered is found by bisection to 1 nm. The margin is 20 µm less that distance. An N+ area in a cell without a tie is a violation. This is stricter than the kit's deck, which flags an N+ shape only when no part of it comes within an octagon-grown 20 µm of a tie.

For the spacing rules, "wider" and "more" are strict, as in the rule text. The wide part of a line is what remains after the merged metal is shrunk and regrown by half the width bound, so a line of exactly the bound drops out. Facing edge pairs up to the rule's space plus 1 µm are taken from a projection space check, space and notch alike, and a pair counts when the wide part of either edge faces the other over more than the run bound. The margin is the pair's space less the rule's space. Only Manhattan metal is decided, and a metal edge at any other angle fails the script.

The script exits with status 1 on a negative margin (naming the rule, cell, layer and place), a missing or unreadable GDS, a top cell of another name, a database unit other than 1 nm, or a crash. The table at commit b560f6e, on the 28 cells then listed:

.. table:: make kitrules at commit b560f6e

   ======  ========  ==============  ============================  ======
   Rule    Limit µm  Least margin    Cell                          Layer
   ======  ========  ==============  ============================  ======
   LU.b    20.000    +10.680         mirror_n_w5_l20_2to2          --
   M1.e    0.220     +0.680          hv_nmos_w2_l20_ng1            Metal1
   M1.f    0.600     not applicable
   Mn.e    0.240     +0.000          npn_unit_nx1                  Metal2
   Mn.f    0.600     not applicable
   TM2.bR  5.000     not applicable
   ======  ========  ==============  ============================  ======

The Mn.e margin of zero is met: a 1.555 µm wide Metal2 pad of the npn unit lies exactly 0.24 µm from its neighbours over 4.4 µm. No cell draws a line wide enough for M1.f, Mn.f or TM2.bR.

``tests/test_kitrules.py`` draws every case of tests/cases/kitrules.toml, whose comments give each expected margin worked by hand. For LU.b the cases put the far N+ edge 19.99 and 20.01 µm from a tie, the far corner on a diagonal (19.990 and 20.004 µm) and at 22.5° (19.987 and 20.003 µm), where an octagon would misjudge it, and cover an uncontacted tie, N+ in a well or under a block, no tie at all, and two ties and two N+ areas at unequal distances in both orders. For each spacing rule the width and the run lie one grid step on each side of their bounds and the space one step under and at the limit, Mn.e is repeated on Metal3, Metal4 and Metal5, and two pairs of unequal margin are given in both orders. A 45-degree edge, a missing, truncated or renamed GDS, and a whole configuration are tested as well.
