npn13G2 unit and 3 x 3 array
=============================

The npn cells are the base of every ANTRIM bandgap core. The unit is one npn13G2 drawn by ``antrim.npn.NpnUnit`` with the layers and dimensions of the kit's device (SG13G2 Layout Rules, section 6.1), so the kit's DRC deck and signoff's LVS recognise it. Around the device the unit adds what a designer needs to place it: a contacted substrate ring, a Metal1 ring on it, and the base and collector lifted to Metal2 beside the emitter bar, so that every terminal can be reached from Metal3.

The array ``antrim.npn_array.NpnArray`` places nine units on a grid with shared substrate rings (rule npnG2.f allows them to overlap). The centre unit is the 1-unit device, five units around it form the 5-unit device, and three units are dummies with emitter, base and collector shorted to the substrate ring by Metal1.

Unit
----

.. table:: npn unit ports

   ====  =========  ==========================================
   Port  Layer      Description
   ====  =========  ==========================================
   C     Metal2     collector, pad over the collector bar
   B     Metal2     base, pad over the base bar
   E     Metal2     emitter bar
   VSS   Metal1     substrate ring, also the npn13G2 bulk node
   ====  =========  ==========================================

.. table:: npn unit parameters

   =========  =======  ==============================================================
   Parameter  Range    Description
   =========  =======  ==============================================================
   nx         1 to 10  emitters in a row, the range of the kit's npn13G2 model
   =========  =======  ==============================================================

The subcircuit is ``XQ1 C B E VSS npn13G2 Nx=<nx>``. Emitters sit on a 1.85 µm pitch. The emitter length is fixed at 0.9 µm (rule npn13G2.a).

Array
-----

The units are placed in this pattern, top row first (1 is the 1-unit device, 5 the 5-unit device, D a dummy)::

   5 5 D
   D 1 5
   5 D 5

The three dummies sit on one corner and on the two edges away from it, so their positions sum to zero about the centre. The five ring units then have their centroid exactly on the centre unit, which is the 1-unit device. Because every unit is drawn the same way round, this holds for the emitters as drawn, at any pitch.

Each unit column carries six vertical Metal3 tracks, one for each terminal of the two devices, in the order E1, C1, B1, B5, C5, E5. A track drops a Via2 onto the Metal2 pad of its own terminal in every unit of its device. Above the array the tracks end on six horizontal Metal2 buses, which carry the port labels. Every column has all six tracks, whether or not it holds a unit of that device, so the wiring over each unit is alike.

.. table:: npn array ports

   ====  =======  =================================
   Port  Layer    Description
   ====  =======  =================================
   C1    Metal2   collector of the 1-unit device
   B1    Metal2   base of the 1-unit device
   E1    Metal2   emitter of the 1-unit device
   C5    Metal2   collector of the 5-unit device
   B5    Metal2   base of the 5-unit device
   E5    Metal2   emitter of the 5-unit device
   VSS   Metal1   substrate, bulk of every unit and tie of the dummies
   ====  =======  =================================

.. table:: npn array parameters

   =========  ================================================================
   Parameter  Description
   =========  ================================================================
   nx         Nx of every unit, 1 to 10
   gap        space between the Activ of neighbouring substrate rings in µm,
              0 for shared rings or at least 0.21 µm (rule Act.b), on the 5 nm grid
   nets       other names for the seven ports, by terminal
   dummy_net  the net of the dummies, which must be the substrate port
   =========  ================================================================

With a gap, the p+ implant fills the space between the rings, and Metal1 bridges join the rings so that the substrate stays one net. The subcircuit repeats the unit nine times (XQC1 for the centre, XQR1 to XQR5 for the ring, XQD1 to XQD3 for the dummies), with no multiplier. LVS drops the shorted dummies on both sides.

A parameter out of range stops the generator with a ``ParameterError`` that names the cell and the parameter, and ``python -m antrim.build`` writes a cell's GDS and netlist together or not at all.

Cells
-----

Sizes are the bounding boxes of the GDS that ``make all`` wrote at commit 80e14cf. Areas are the figures of ``signoff run signoff/primitives.toml`` (signoff 1.6c) on the same build, where every cell below passed drc, lvs and pex.

.. table:: npn cells

   ==================  ==  ======  ================  =========
   Cell                nx  gap µm  Size µm           Area µm²
   ==================  ==  ======  ================  =========
   npn_unit_nx1        1   --      6.70 × 7.11       47.6
   npn_unit_nx2        2   --      8.55 × 7.11       60.8
   npn_array_nx1       1   0       18.30 × 23.08     422.4
   npn_array_nx1_gap1  1   1.0     21.30 × 26.08     555.5
   npn_array_nx2       2   0       23.85 × 23.08     550.5
   ==================  ==  ======  ================  =========

Results
-------

The bench ``npn_dvbe`` (benches/npn_dvbe.sch) feeds 1 µA from VDD into the diode-connected 1-unit device and 1 µA into the diode-connected 5-unit device of each array, and prints ``dvbe_mv`` for each. In the same run it reads nf from the model instance of the centre unit and prints the ideal value n·kT/q·ln 5 as ``dvbe_hand_mv``. It also runs both unit cells at 1 µA and prints the VBE of the Nx = 1 unit and the difference between Nx = 1 and Nx = 2 against n·kT/q·ln 2. The figures below come from the extracted netlists in that same run at commit 80e14cf, at 27 °C.

.. table:: npn_dvbe on the extracted netlists

   ======  ==============  ===================  ==================  ======================  ================  =====================
   Corner  nx1 dvbe mV     nx1_gap1 dvbe mV     nx2 dvbe mV         ideal n·kT/q·ln 5 mV    unit VBE mV       Nx1 − Nx2 (ideal) mV
   ======  ==============  ===================  ==================  ======================  ================  =====================
   tt      42.621          42.621               42.609              42.377                  665.3             18.361 (18.251)
   slow    42.630          42.630               42.614              42.377                  673.3             18.366 (18.251)
   fast    42.613          42.613               42.604              42.377                  659.2             18.356 (18.251)
   ======  ==============  ===================  ==================  ======================  ================  =====================

Every array meets the row npn_array_dvbe (41.0 to 43.0 mV) at the three corners. The simulated figure lies 0.23 to 0.25 mV (0.6 %) above the ideal value, which counts only the ideality factor of the collector current. Mismatch was not simulated in this bench. The kit's mismatch model gives every unit an area σ of 10 % whatever its Nx, so the spread of ΔVBE between dice is a matter for the bandgap's Monte Carlo row, not for this one.
