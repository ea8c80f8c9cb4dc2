Measured logical effort
=======================

The sizer needs g and p of each input of our cells. We measure them on the netlists that
``signoff extract`` writes, with wire resistance, at all four corners, and set them beside the note's
catalogue and beside the same fit of the kit's nearest gates (Harris, Logical Effort: Designing for
Speed on the Back of an Envelope, sections "Delay in a Logic Gate" and "A Catalog of Gates").
``make study`` runs ``kumo/char/logical.py`` and writes the tables into ``build/results/``, and
``make views`` copies them to ``doc/results/``. ``signoff``'s ``rebuilt`` check holds the committed
tables equal to the rebuilt ones, and the figures are written to four significant figures so that a
rebuild gives the same bytes.

Method
------

Each input of each cell gets a chain of identical gates. An ideal ramp drives two shaping stages,
and the delay is read on the third stage, from its input at half of VDD to its output at half of
VDD, for a rising and a falling output. Every stage of the chain drives the same input of the next
stage and h - 1 further copies of that input, each of which drives four more, so that the Miller
charge of the load is real. The other inputs sit at the levels that let the input through. One
transient holds the six chains of h = 1 to 6. Identical copies on one node are one instance with
``m`` set to their count, which gives the same delays as separate copies to about 2e-6 at a fifth of
the run time (a test compares the two at h = 3).

The delays are fitted against h by least squares, d_abs = tau (g h + p), on the mean of both edges,
and on each edge alone. g is the slope over tau and p the intercept over tau, in the one tau of the
ring oscillator, so that a prediction in tau reproduces the fitted delays. The comparison with the
note's catalogue uses g / g_inv, the slope over the inverter's slope in the same table. A fit whose
RMS residual exceeds 2% of its mean delay stops the run. The largest residual at any corner is 1.26%
(``kumo_nor2_1`` B at typ_0p60V_25C).

Tau comes from a ring oscillator of 31 extracted ``kumo_inv_1``, each loaded by the next alone and
started by an initial condition. After one skipped edge, four periods are counted, and the run fails
if the first of them is more than 1% off their mean. tau = 1 / (4 x 31 x F). The inverter's slope is
the tau that would make g_inv equal to 1, and the two agree only where p_inv is 1.

.. list-table:: Ring oscillator of 31 ``kumo_inv_1`` and the inverter's fit, from ``doc/results/effort_tau.csv``
   :header-rows: 1

   * - corner
     - F (GHz)
     - tau (ps)
     - inverter's slope (ps)
     - p_inv
   * - typ_1p20V_25C
     - 0.6392
     - 12.62
     - 13.32
     - 0.8659
   * - slow_1p08V_125C
     - 0.3941
     - 20.46
     - 21.15
     - 0.8880
   * - typ_0p60V_25C
     - 0.05338
     - 151.1
     - 163.6
     - 0.8344
   * - slow_0p54V_m40C
     - 0.003298
     - 2445
     - 2756
     - 0.8022

Results
-------

The tables come from ``make study`` on 8 cores, 2026-12-21 (``python -m kumo.char.logical --out
build/results``, in ``doc/results/effort_CORNER.csv`` and ``effort_kit_CORNER.csv``). g and p are in
the ring's tau of the same corner, the kit's gates included. The note's catalogue gives our NAND4 4/3
on A and 8/3 on B to D, with the symmetric NAND4's 2 in parentheses.

.. list-table:: typ_1p20V_25C, tau = 12.62 ps
   :header-rows: 1

   * - cell and input
     - g
     - g / g_inv
     - p
     - note's g
     - note's p
     - kit's g / g_inv
     - kit's p
     - fit residual (%)
   * - ``kumo_inv_1`` A
     - 1.05
     - 1
     - 0.866
     - 1
     - 1
     - 1
     - 0.836
     - 1.15
   * - ``kumo_nand2_1`` A
     - 1.25
     - 1.19
     - 1.27
     - 4/3
     - 2
     - 1.36
     - 1.49
     - 1.16
   * - ``kumo_nand2_1`` B
     - 1.19
     - 1.12
     - 1.72
     - 4/3
     - 2
     - 1.3
     - 1.84
     - 0.51
   * - ``kumo_nand4f_1`` A
     - 1.32
     - 1.25
     - 2
     - 4/3 (2)
     - 4
     - 2.03
     - 3.14
     - 0.98
   * - ``kumo_nand4f_1`` B
     - 2.33
     - 2.21
     - 3.04
     - 8/3 (2)
     - 4
     - 1.89
     - 3.8
     - 0.16
   * - ``kumo_nand4f_1`` C
     - 2.26
     - 2.14
     - 3.95
     - 8/3 (2)
     - 4
     - 1.81
     - 4.26
     - 0.12
   * - ``kumo_nand4f_1`` D
     - 2.24
     - 2.12
     - 4.69
     - 8/3 (2)
     - 4
     - 1.78
     - 4.53
     - 0.50
   * - ``kumo_nor2_1`` A
     - 1.47
     - 1.39
     - 2.14
     - 5/3
     - 2
     - 1.47
     - 1.94
     - 0.44
   * - ``kumo_nor2_1`` B
     - 1.55
     - 1.47
     - 1.39
     - 5/3
     - 2
     - 1.51
     - 1.61
     - 1.15

.. list-table:: typ_0p60V_25C, tau = 151.1 ps
   :header-rows: 1

   * - cell and input
     - g
     - g / g_inv
     - p
     - note's g
     - note's p
     - kit's g / g_inv
     - kit's p
     - fit residual (%)
   * - ``kumo_inv_1`` A
     - 1.08
     - 1
     - 0.834
     - 1
     - 1
     - 1
     - 0.772
     - 1.16
   * - ``kumo_nand2_1`` A
     - 1.29
     - 1.19
     - 1.29
     - 4/3
     - 2
     - 1.56
     - 1.61
     - 1.11
   * - ``kumo_nand2_1`` B
     - 1.22
     - 1.13
     - 1.61
     - 4/3
     - 2
     - 1.5
     - 1.88
     - 0.52
   * - ``kumo_nand4f_1`` A
     - 1.34
     - 1.24
     - 2.07
     - 4/3 (2)
     - 4
     - 2.66
     - 4.04
     - 0.94
   * - ``kumo_nand4f_1`` B
     - 2.52
     - 2.32
     - 2.79
     - 8/3 (2)
     - 4
     - 2.44
     - 4.7
     - 0.49
   * - ``kumo_nand4f_1`` C
     - 2.4
     - 2.21
     - 3.4
     - 8/3 (2)
     - 4
     - 2.36
     - 5.11
     - 0.28
   * - ``kumo_nand4f_1`` D
     - 2.41
     - 2.23
     - 3.82
     - 8/3 (2)
     - 4
     - 2.33
     - 5.34
     - 0.12
   * - ``kumo_nor2_1`` A
     - 1.47
     - 1.36
     - 1.95
     - 5/3
     - 2
     - 1.42
     - 1.75
     - 0.37
   * - ``kumo_nor2_1`` B
     - 1.59
     - 1.47
     - 1.32
     - 5/3
     - 2
     - 1.47
     - 1.51
     - 1.26

The two slow corners are in the committed tables.

- The inverter's p is 0.80 to 0.89 at the four corners against the note's 1, and the kit's 0.68 to
  0.85. The NAND4's A, next to the output, has p = 2.0 against the note's 4, while D, at the far end of
  the stack, has 4.7 at 1.2 V.
- The favouring of A holds. At 1.2 V, A has g / g_inv = 1.25 and B to D 2.12 to 2.21, against 4/3
  and 8/3 in the note. The kit's NAND4 is nearly symmetric, 1.78 to 2.03 over its own inverter.
- At 0.6 V the kit's gates grow heavier over its inverter (NAND4 A from 2.03 to 2.66, NAND2 A from
  1.36 to 1.56), while ours stay within 5.3% of their 1.2 V figures.
- The NOR2's g / g_inv of 1.39 and 1.47 lies below the note's 5/3, as the kit's 1.47 and 1.51 do.

.. image:: pictures/effort_typ_1p20V_25C.svg

.. image:: pictures/effort_typ_0p60V_25C.svg

The plots of the two slow corners are ``doc/pictures/effort_slow_1p08V_125C.svg`` and
``doc/pictures/effort_slow_0p54V_m40C.svg``. ``make study`` draws them with ``kumo/views/plot.py``.

Checks
------

Two figures are held against a second calculation in ``tests/test_logical.py``:

- The ring's frequency against 1 / (2 N d), where d is the inverter's fitted delay at h = 1 (slope
  plus intercept, mean of both edges). F over that figure is 0.961, 0.961, 0.959 and 0.965 at the
  four corners, and the test holds the typical corner within 5%. A swapped edge or a factor of 2 in
  tau would miss by far more.
- The predictor, tau (4 g_inv + p_inv), gives the inverter's FO4 delay as 64.21 ps at the typical
  corner. The quality bench measured 59.98 ps (``doc/results/quality_typ_1p20V_25C.csv``), 7.1% less,
  and 698.2 ps against 780.5 ps at 0.6 V (11.8%). The test holds the two within 2% and is a listed
  miss (``study:fo4_predictor`` on ``signoff/pending``). At h = 4 the chain's loads are the quality
  bench's, but that bench drives the cell from one shaping stage fed by an ideal ramp. Its input edge
  is sharper than in a chain, so its FO4 is about 6% fast against a long FO4 chain (63.8 ps). With
  one shaping stage the fit chain reproduces 60.1 ps, but then the ring's check misses by 8%, since
  the ring is a real chain. We kept two shaping stages, which is what the sizer sees.

The fit code itself is tested on synthetic delays with a known g and p, on a case just past the 2%
limit and one just inside, on unequal rising and falling delays in both orders, and on failed, missing
and garbled figures, which stop the run and write no table.

Sizes on the measured tables
----------------------------

``make study`` ends by sizing the macro's specification (``spec/kumo_dec4x16.toml``, bit 3 one FO4
late, 2 of each input's 10 units kept for its wiring) under the measured tables beside its own
``topology`` table and the note's catalogue. The drives of the latest path's gates, in times the unit
cell, on the tables of ``doc/results/`` (2026-12-21):

.. list-table::
   :header-rows: 1

   * - stage
     - topology (the macro's sizes)
     - note
     - typ_1p20V_25C
     - slow_1p08V_125C
     - typ_0p60V_25C
     - slow_0p54V_m40C
   * - 1, address buffer
     - 2.67
     - 2.67
     - 2.53
     - 2.58
     - 2.46
     - 2.37
   * - 2, NAND4
     - 1.25
     - 0.961
     - 0.877
     - 0.894
     - 0.982
     - 1.17
   * - 3, driver
     - 6.32
     - 5.55
     - 5.16
     - 5.26
     - 5.39
     - 5.76
   * - D (tau of the table)
     - 25.5
     - 28.3
     - 25.0
     - 24.5
     - 25.1
     - 25.1
   * - latest bit
     - a3
     - a3
     - a0
     - a0
     - a3
     - a3

At 1.2 V the measured B to D inputs are heavier relative to A than in the topology table, so the
path from a0 through D, not the lagged a3, is latest, and the NAND4 and the driver come out smaller.
The macro is still sized from the ``topology`` table; the choice of table for the tiler comes with the
macro.

Run time
--------

``make study`` on 8 cores, 2026-12-21, took 103 s of wall time and 13.0 core-minutes for 80 ngspice
runs at the four corners: four FO4 probes, the inverter's chains, the rings, and 18 inputs of eight
cells a corner. The plots and the sizes take under a second.
