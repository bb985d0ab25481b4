Centroid script
===============

``python -m antrim.centroid`` measures, on the built GDS of every array cell, the centroid of each matched device and the offset between every pair of them. It reads the drawn shapes, not the generator's placement, so a unit that is drawn out of place or on the wrong layer shows in the figures.

.. code-block:: text

   python -m antrim.centroid signoff/primitives.toml --build build
   make centroid

The command takes the cells listed in a signoff configuration and measures those whose primitive names two or more matched devices. ``make centroid`` builds the layouts first and runs it on ``signoff/primitives.toml``, and ``.ci/run`` calls it after the build, so its table is printed in every CI run. It exits with status 1, and prints no table, on the first error.

Unit description
----------------

For every array, ``python -m antrim.build`` writes ``build/units/CELL.json`` beside the GDS, from the same primitive object that drew the cell.

.. table:: unit description

   ========  ==========================================================================
   Key       Description
   ========  ==========================================================================
   cell      top cell name of the GDS
   layer     the layer whose shapes mark a unit (EmWind for npn, PolyRes for rppd), or a
             list of layers whose overlap marks it (Activ and GatPoly, the channel, for MOS)
   matched   the devices whose centroids are compared, two or more, each once
   units     one entry per unit: ``device`` (a matched device or ``dummy``), ``weight``
             and ``box`` ([x1, y1, x2, y2] in µm, the unit's place in the top cell)
   ========  ==========================================================================

The weight of a unit is its share of the device's value. A unit in series, and every npn unit, has weight 1. Each unit of an rppd parallel pair has weight 0.25, because a change δR in one of the two units changes the pair's resistance by δR/4. A linear gradient across the array then shifts a device's value in proportion to its weighted centroid. Dummies have weight 0.

Method
------

The shapes of the description's layer in the top cell, with every instance flattened, are merged into polygons. For a list of layers the overlap of all of them is taken. Each polygon must lie wholly inside exactly one unit box. The area and first moments of each polygon are computed by the shoelace formula, holes subtracted, and summed per unit, so each unit has a centroid of its own drawn shapes. The centroid of a device is the weighted mean of its units' centroids, and for every pair of matched devices (first, second in the order of ``matched``) the script prints dx and dy (second minus first) and their magnitude as the offset. The worst pair of a cell is the one with the largest offset.

The script fails, naming the file and the unit, when

- the GDS or the description is missing or cannot be read,
- the GDS has more than one top cell, or a top cell of another name,
- the description lacks a key, names a layer that is not in the layer table, or matches fewer than two devices,
- a unit belongs to no matched device and is not a dummy, a device unit has a weight of zero or less, a dummy has a weight, or a box is empty,
- a matched device has no unit,
- the layer has no shapes, a polygon lies in no unit box or in two, or a unit box holds no shape.

Results
-------

``make centroid`` at commit 65fa982, before the MOS cells were added. The mirrors and differential pairs, measured at commit 8c21690, are in doc/mos.rst, and every one of them printed an offset of 0.0000 µm.

.. table:: centroids in µm

   ==================  ======  ======  =======
   Cell                Device  x       y
   ==================  ======  ======  =======
   npn_array_nx1       Q1      5.8000  6.2100
   npn_array_nx1       Q5      5.8000  6.2100
   npn_array_nx1_gap1  Q1      7.3000  7.7100
   npn_array_nx1_gap1  Q5      7.3000  7.7100
   npn_array_nx2       Q1      8.5750  6.2100
   npn_array_nx2       Q5      8.5750  6.2100
   rppd_core           R1      6.4100  45.4000
   rppd_core           R3      6.4318  45.4000
   rppd_divider        RT      8.6500  136.1300
   rppd_divider        RM      8.6500  136.1300
   rppd_divider        RB      8.6500  136.1300
   rppd_odd            RA      4.4000  12.4000
   rppd_odd            RB      4.4000  12.4000
   ==================  ======  ======  =======

.. table:: worst offset of each array

   ==================  ==========  ==========
   Cell                Pair        Offset µm
   ==================  ==========  ==========
   npn_array_nx1       Q1-Q5       0.0000
   npn_array_nx1_gap1  Q1-Q5       0.0000
   npn_array_nx2       Q1-Q5       0.0000
   rppd_core           R1-R3       0.0218
   rppd_divider        RT-RM       0.0000
   rppd_odd            RA-RB       0.0000
   ==================  ==========  ==========

The three pairs of rppd_divider all print 0.0000, and the first of them is named as the worst. The one offset of rppd_core follows from its single row of 15 units on a 0.8 µm pitch. R1 has series units in columns 2 and 12 and its pair in columns 10 and 11 (weight 0.25 each), a weighted mean of 7.7 columns. R3 has its 11 units in columns 1, 3 to 9 and 13 to 15, a mean of 85/11 columns. The difference, (85/11 − 7.7) × 0.8 µm = 0.0218 µm, is the figure printed. The hand analysis may pick another pattern when it sets the unit counts.

The balance array rppd_bal, added later, gives B1 to B6 on one centroid at (20.5500, 45.5050) µm, B0 5.8296 µm below it and BF 5.8296 µm above, so that its worst pair is B0-BF at 11.6591 µm (``make centroid`` in .ci/run at commit 7fd11e8, doc/rppd.rst).

Tests
-----

``tests/test_centroid.py`` holds the cases below. The hand-worked lopsided case (tests/cases/centroid_lopsided.toml) has an L-shaped unit, a unit with a hole, a half-unit pair and a dummy, with its centroids and its offset of 4.058567 µm worked in the file's comments.

.. table:: centroid tests

   ===============================  ====================================================================
   Case                             Expected
   ===============================  ====================================================================
   lopsided, hand-worked            centroids and offset within 2e-6 µm of the hand figures
   npn 3 × 3 array                  Q1 and Q5 centroids on the centre emitter's centre, offset 0
   rppd_core                        offset equal to the pattern calculation above
   three devices, three orders      the pair with the largest offset is reported, wherever it stands
   matched order swapped            dx and dy change sign
   shape on a box edge              passes, and fails one dbu outside the box
   shape in two boxes, no shape     fails
   unit of no device, bad weights   fails
   one matched device               fails
   matched device without a unit    fails
   missing, garbled or text GDS     fails
   wrong top cell                   fails
   missing or garbled description   fails
   layer without shapes             fails
   empty or unknown layer list      fails
   two-layer overlap                each unit's centroid is that of the overlap only
   command line                     prints every array; fails when a description is missing
   ===============================  ====================================================================
