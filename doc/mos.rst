hv MOS devices, long-L mirrors and differential pairs
=====================================================

The MOS cells of ANTRIM are drawn by ``antrim.mos`` on the kit's device layers for the 3.3 V transistors, sg13_hv_nmos and sg13_hv_pmos (SG13G2 Layout Rules, sections 5.7 and 5.8). Every cell is built from one unit transistor of one or more fingers, repeated in rows. The same rows, buses and risers serve a single device, a current mirror and a differential pair, so the three differ only in which device each unit belongs to.

Unit
----

A unit is one Activ rectangle w high with ng upright GatPoly fingers of length l across it. The diffusion between two fingers is 0.44 µm wide and the diffusion at each end 0.37 µm (a contact column, 0.14 µm from the gate, rule Cnt.f, and 0.07 µm from the Activ edge, rule Cnt.c). Even columns are sources and odd columns drains, counted from the left. Each column carries a Metal1 strip over its contacts. The fingers end 0.18 µm below the Activ (rule Gat.c) and join above it in a contacted GatPoly bar, which carries a Metal1 bar.

.. table:: unit parameters

   =========  =============================================================================
   Parameter  Description
   =========  =============================================================================
   kind       ``nmos`` (sg13_hv_nmos) or ``pmos`` (sg13_hv_pmos)
   w          width of one finger in µm, at least 0.30 (one contact with rule Cnt.c)
   l          gate length in µm, at least 0.45 for nmos (rule Gat.a3) and 0.40 for pmos (rule Gat.a4)
   fingers    number of fingers, a whole number of at least 1
   =========  =============================================================================

Every size is on the 5 nm grid. A unit is written as one instance ``<name> D G S B sg13_hv_<kind> w=<ng·w> l=<l> ng=<ng>``, so w is the total width, as the kit's model expects.

Rows, wiring and rings
----------------------

Units stand side by side in rows, 0.4 µm apart, all drawn the same way round. From the bottom up a row holds a Metal1 source bus, the Activ, one horizontal Metal2 track for each drain net of the row, the gate bar and one Metal2 track for each gate net. Source strips drop onto the bus, drain strips rise to their track through a Via1, and each unit's gate bar rises to its gate track by a Metal1 stub and a Via1 at the unit's centre. A dummy has every strip on the source bus and its Metal1 bar reaches over its end strips, so its gate, drain and source all sit on the source net.

To the right of the rows every net has a vertical Metal3 riser 0.5 µm wide, joined to each of its tracks by a Via2. The source bus reaches its riser through a Via1 and a Via2. A riser that carries a port runs 1 µm above the top row and carries the port's label.

The rows sit in a ring 0.8 µm outside the wiring: a p+ substrate ring for nmos and an n+ tie ring for pmos, each 0.5 µm wide with contacts and Metal1. For pmos an NWell encloses the tie ring by 0.62 µm (rule NW.e1) and a pSD rectangle encloses every Activ of the rows by 0.40 µm (rule pSD.i1). ThickGateOx covers the whole cell and reaches 0.62 µm beyond the ring. When the ring's net is the source net, the source bus of every row is tied to the ring by Metal1 on the left.

Device cells
------------

``MosDevice(kind, w, l, fingers)`` places one unit, without dummies, and names the cell ``hv_<kind>_w<w>_l<l>_ng<fingers>``.

.. table:: device cell ports

   ====  ======  ===============================================
   Port  Layer   Description
   ====  ======  ===============================================
   D     Metal3  drain
   G     Metal3  gate
   S     Metal3  source
   B     Metal1  body, the substrate ring (nmos) or tie ring (pmos)
   ====  ======  ===============================================

Current mirror
--------------

``Mirror(name, kind, w, l, ratio, pattern, fingers, source, well)`` draws a mirror of one input device, diode connected, and one output device. The ratio (m, n) counts unit transistors, m for the input and n for the output, and the pattern places them: one string per row, top row first, with A for an input unit and B for an output unit. Every row gets one dummy at each end. A pattern that is symmetric about its centre, or rows that cross (AB over BA), puts the two centroids on the same point.

.. table:: mirror parameters

   =========  ==========================================================================
   Parameter  Description
   =========  ==========================================================================
   ratio      (input units, output units), each a whole number of at least 1
   pattern    rows of A and B, top row first, all of one length, with m A and n B in all
   source     source net, ``VSS`` for nmos and ``VDD`` for pmos by default
   well       pmos only: the n-well net; the source net when not given
   =========  ==========================================================================

.. table:: mirror ports

   =====  ======  =============================================================
   Port   Layer   Description
   =====  ======  =============================================================
   IN     Metal3  input: drain and gate of the input units, gate of the output
   OUT    Metal3  output: drain of the output units
   S      Metal3  the source net (VSS or VDD, or as named)
   WELL   Metal1  the well net, a port only when it is not the source net
   =====  ======  =============================================================

A well of its own (DR4) is drawn as the tie ring on that net, and every unit, dummies included, has its body on it. An nmos mirror refuses a well, because its body is the substrate.

Differential pair
-----------------

``DiffPair(name, kind, w, l, fingers, tail, body)`` draws two rows, ABBA over BAAB, with a dummy at each row end. The two devices have the same centroid in both directions, whatever the unit size.

.. table:: differential pair ports

   ======  ======  ========================================================
   Port    Layer   Description
   ======  ======  ========================================================
   DA, DB  Metal3  drains of devices A and B
   GA, GB  Metal3  gates of devices A and B
   S       Metal3  common source (``tail``)
   body    Metal1  ``VSS`` for nmos, ``VDD`` for pmos, unless named
   ======  ======  ========================================================

A bad parameter (a size below the kit's minimum or off grid, a finger count that is not a whole number, a pattern whose units disagree with the ratio, a net that takes a port's name, a well on an nmos mirror) stops the generator with a ``ParameterError`` naming the cell and the parameter, and ``python -m antrim.build`` writes nothing for that cell.

Cells
-----

Sizes are the bounding boxes of the GDS that ``make all`` wrote at commit 8c21690. Areas are the figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c) on that build, where every cell below passed drc, lvs and pex and the run ended in SIGNOFF PASS. Gate area is w · l · ng summed over the units of one device.

.. table:: MOS cells

   ===============================  ====  ===============  ===  =====  ==============  ==============  ========
   Cell                             Kind  w × l µm         ng   Units  Gate µm²        Size µm         Area µm²
   ===============================  ====  ===============  ===  =====  ==============  ==============  ========
   hv_nmos_w2_l20_ng1               nmos  2 × 20           1    1      40              27.50 × 9.46    260.2
   hv_nmos_w1_l0p45_ng4             nmos  1 × 0.45         4    1      1.8             10.62 × 8.46    89.8
   hv_pmos_w2_l20_ng1               pmos  2 × 20           1    1      40              27.50 × 9.46    260.2
   hv_pmos_w1_l0p4_ng4              pmos  1 × 0.4          4    1      1.6             10.42 × 8.46    88.2
   mirror_n_w2_l20_1to2             nmos  2 × 20           1    1:2    40 : 80         112.06 × 10.06  1127.3
   mirror_p_w2_l20_2to2             pmos  2 × 20           1    2:2    80 : 80         90.92 × 15.74   1430.6
   mirror_n_w5_l20_2to2             nmos  5 × 20           1    2:2    200 : 200       90.92 × 21.74   1976.1
   mirror_p_w2p5_l20_ng2_2to2_well  pmos  2.5 × 20         2    2:2    200 : 200       172.68 × 16.74  2889.8
   diffpair_n_w2_l1                 nmos  2 × 1            1    4:4    8 : 8           20.80 × 16.94   352.3
   diffpair_p_w2_l2_ng2             pmos  2 × 2            2    4:4    32 : 32         41.44 × 16.94   701.8
   ===============================  ====  ===============  ===  =====  ==============  ==============  ========

The mirror patterns are BAB for mirror_n_w2_l20_1to2 and AB over BA for the other three. mirror_p_w2p5_l20_ng2_2to2_well has its well on a net of its own (WELL), and LVS passed with the body of every unit on that net. In a trial on an earlier 2 × 5/20 version of this mirror, one unit's body moved to VDD in the schematic failed LVS.

Results
-------

The bench ``mirror`` (benches/mirror.sch) drives the input of every mirror cell with a current source (1 µA for one or two 2/20 input units, 2.5 µA per input unit of 5/20 and 1.25 µA per input unit of 2 × 2.5/20) and holds the output at the input's drain voltage with a unity voltage-controlled source and a 0 V ammeter. It prints, for each mirror, ``error_<cell>``, the output current over the input current divided by n/m, less one, in percent, and ``ratio_error_pct``, its magnitude. The well of mirror_p_w2p5_l20_ng2_2to2_well is tied to VDD in the bench. The figures below are those of the extracted netlists (with wire resistance) in the signoff run at commit 8c21690, at 27 °C.

.. table:: mirror on the extracted netlists

   ===============================  ========  ==========  ==========  ==========  =======================
   Cell                             Input µA  tt error %  slow %      fast %      VGS or VSG tt/slow/fast
   ===============================  ========  ==========  ==========  ==========  =======================
   mirror_n_w2_l20_1to2             1         +0.0016     +0.0016     +0.0017     1.063 / 1.120 / 1.003 V
   mirror_p_w2_l20_2to2             1         +0.00004    +0.00004    +0.00004    1.265 / 1.328 / 1.202 V
   mirror_n_w5_l20_2to2             5         +0.0003     +0.0003     +0.0003     1.049 / 1.106 / 0.989 V
   mirror_p_w2p5_l20_ng2_2to2_well  2.5       +0.0000004  +0.0000002  +0.0000002  1.267 / 1.331 / 1.204 V
   ===============================  ========  ==========  ==========  ==========  =======================

The row mirror_ratio (1 % at most) is met at the three corners. With both drains at one voltage the error is left to the wiring, mostly the source bus, so these figures show that the layout adds no systematic error. They say nothing of random mismatch, which this bench does not simulate and which sets the real spread of a mirror (0.4 % at 1σ per core in the bandgap's budget, DR5). The pmos VSG is VDD less the printed input voltage (3.3, 3.0 and 3.6 V).

The measurement is tested in ``tests/test_mirror_bench.py``, which netlists the bench and runs it on stand-in cells (tests/cases/mirror_standin.spice) of a resistor and a current-controlled output: zero error with exact copies, each cell 1.1 % and 0.9 % off on either side of the row's limit in both senses, the input voltage against the stand-in's resistor, and no ``ratio_error_pct`` when a cell is missing.

Centroids
---------

``make centroid`` measures every mirror and differential pair on the channel regions (Activ and GatPoly overlap) of each unit, as described in doc/centroid.rst. At commit 8c21690 every one of them printed an offset of 0.0000 µm. The differential pair's centroid is compared in ``tests/test_mos.py`` with a hand calculation: for diffpair_n_w2_l1 both devices lie at x = 2.5 × 2.14 + 0.87 = 6.22 µm (column 2.5 of a 2.14 µm pitch, gate centre 0.87 µm into a unit) and y = 4.8375 µm, the mean of the two rows' gate centres, and the measured figures agree within 1e-6 µm. A one-row mirror drawn AB gives an offset of exactly one pitch, 21.14 µm for the 2/20 unit, in the same test file.

Finger count
------------

signoff's lvs merges parallel devices and compares W and L only, so a layout of four fingers passes against a schematic with ng=1 of the same total width (a trial run of hv_nmos_w1_l0p45_ng4 against ng=1 passed lvs). ``make fingers`` (``python -m antrim.fingers``) stands in: for every listed cell it counts the gates (Activ and GatPoly overlap) on each Activ island of the built GDS, compares the sorted counts with the ng of every sg13_hv_nmos and sg13_hv_pmos instance in the cell's netlist, and fails on any difference, a missing or unreadable file or an instance it cannot parse. CI runs it after the centroid script. The fault mos_one_finger_netlist, which writes every transistor with ng=1, passes lvs and is caught by this check (faults, signoff run at commit 8c21690). The row own:tool:lvs_finger_count of signoff/pending records the gap in signoff.
