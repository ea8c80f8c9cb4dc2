Characterisation
================

The Liberty of our six row cells comes from our own ngspice runs on the netlists that
``signoff extract`` writes into ``build/extracted/``, with wire resistance, and the kit's models of
each corner. ``make char`` runs ``kumo/char/nldm.py`` and writes one library per corner into
``build/lib/kumo_CORNER.lib``. The text is written by ``kumo/char/liberty.py`` and read back with
``liberty-parser`` before it is kept, and every table, area and leakage figure must read back as
written. ``lib/`` holds the committed copies, which ``signoff``'s ``rebuilt`` check compares with the
built ones.

Tables
------

Every arc has 7 by 7 tables of delay (50% of VDD on input and output), output slew (20% to 80%) and
internal energy. The input is a straight ramp, whose full swing takes the slew divided by 0.6. The
Liberty follows the kit's units: ns, pF, pJ for energy and pW for leakage.

The load index is the same at every corner: 1, 3, 7, 15, 32, 70 and 150 fF. The slew index scales
with the corner. Each run first measures the FO4 delay of ``kumo_inv_1`` at the corner, as the
quality bench does, and the slews are 0.3, 0.7, 1.5, 3.2, 6.8, 14.5 and 31 times that delay, rounded
to three figures. Geometric steps keep each table smooth enough for ``signoff``'s re-simulation
between and at its bends.

.. list-table:: Slew index of each corner, from ``make char`` on 2026-12-20
   :header-rows: 1

   * - corner
     - FO4 of ``kumo_inv_1`` (ns)
     - slews (ns)
   * - typ_1p20V_25C
     - 0.05998
     - 0.018 to 1.86
   * - slow_1p08V_125C
     - 0.09573
     - 0.0287 to 2.97
   * - typ_0p60V_25C
     - 0.6982
     - 0.209 to 21.6
   * - slow_0p54V_m40C
     - 11.25
     - 3.37 to 349

One ngspice process runs a whole table from its ``.control`` section, so the models are read once a
table. Each point takes two transients, one with the input rising and one with it falling. Each
transient starts from the operating point of its first state, because the inner node of a stack
settles there at rest. In the first version both edges ran in one transient, and the NOR2's
rising output from A at ``slow_1p08V_125C`` came out 8% fast against ``signoff``, because the node
between its series pMOS had not yet leaked up to its resting level.

The timebase of each transient follows an estimate of the output transition, taken from the corner's
FO4 delay and the point's load. The run lasts the ramp plus twelve such transitions. A point is
refused, and no library is written, when the output is not within 1% of VDD of its rail before and
after the edge, when its 50% crossing falls outside the transient, or when ngspice prints an error,
leaves out a figure or prints one that is not a number.

Every state of the other inputs that lets a pin through to the output is run, and the largest delay,
slew and energy of those states is kept at each point. Each input of the four central cells has exactly
one such state (the others high for the NANDs, low for the NOR2).

Two cells take exceptions. ``kumo_wldrv`` is tabled from A alone, with SLEEP low, since SLEEP is legal
only low (``legal = "!SLEEP"``) and its leakage states are the two with SLEEP low. SLEEP has a
capacitance and no arc. It is measured as charge over swing with A high, where WL stays low and the
clamp pulls the way the driver's nMOS does. ``signoff`` does not simulate that figure, because no legal
sequence moves SLEEP, so ``tests/test_sleep_capacitance.py`` holds it at every corner against the load's
WL capacitance scaled by gate width (0.82 to 0.88 of it). ``kumo_wlload`` is written as the kit writes
its cells without an output: area, leakage in both states and one input pin with its capacitance. The
load index reaches 150 fF, about twice the wordline of 32 loads (77 fF at the typical corner).

Time step
---------

The largest step of a transient is the smaller of two bounds:

- a fortieth of the estimated output transition, or of an eighth of the ramp where that is longer
  (``STEPS`` and ``RAMP_STEPS``), and
- a thirtieth of the ramp (``STEPS_IN_RAMP``).

A slow input can still give a fast output edge, so the first bound must not follow the ramp alone.
With a fortieth of the longer of the ramp and the transition, the NOR2's rising slew from A at
``slow_0p54V_m40C`` (163 ns input, 7 fF) came out 4.7% slow against ``signoff``. A fast input into a
slow output needs the second bound. Without it, the step at the fastest slew and the two largest
loads was 0.4 to 0.9 of the ramp, and the delays there came out fast by up to 2.5%.

We took the divisor of the ramp from runs of single table points against a converged reference, made
on 2026-12-20 with scratch scripts that are not part of the project. ``tests/test_nldm_steps.py``
repeats the first point of the table below in every test run. The
reference is the characteriser's own deck for the point with the step set to a tenth of the smaller of
the first bound and a fortieth of the ramp (0.87 ps at the first point of the table below). It does
not depend on ``STEPS_IN_RAMP`` and is at least ten times finer than the characteriser's step at every
point. At point 1, 6 of the NAND4's A at ``typ_0p60V_25C`` and the NOR2's B at ``slow_0p54V_m40C``,
halving that step and setting ``reltol`` to 1e-4 moved no delay or slew by more than 0.001%. A
twentieth of the ramp still left ``kumo_inv_1`` 0.21% fast at ``slow_0p54V_m40C`` (3.37 ns input,
7 fF), and a fortieth takes 18,351 steps at the slowest corner, close to the runner's limit of 20,000.
With a thirtieth, the longest transient takes 13,763 steps.

Over 69 points of the four corners, most of them in the first two rows, where the ramp bound acts,
every delay and slew now lies within 0.13% of the reference. The table holds the points named above
and the worst ones before and after the change. Rows (slews) and columns (loads) count from 1.

.. list-table:: Gap to the converged reference, delay and slew of either edge, whichever is larger
   :header-rows: 1

   * - arc
     - corner
     - point
     - delay, old step (%)
     - delay (%)
     - slew (%)
   * - ``kumo_nand4f_1`` A
     - typ_0p60V_25C
     - 1, 6
     - -1.17
     - -0.009
     - -0.001
   * - ``kumo_nand4f_1`` A
     - typ_0p60V_25C
     - 1, 7
     - -0.63
     - -0.004
     - -0.000
   * - ``kumo_nor2_1`` B
     - slow_0p54V_m40C
     - 1, 6
     - -1.45
     - -0.010
     - -0.000
   * - ``kumo_nor2_1`` B
     - slow_0p54V_m40C
     - 1, 7
     - -0.75
     - -0.005
     - +0.000
   * - ``kumo_inv_1`` A
     - slow_0p54V_m40C
     - 1, 6
     - -2.46
     - -0.023
     - -0.001
   * - ``kumo_inv_1`` A
     - slow_0p54V_m40C
     - 2, 4
     - -0.20
     - -0.110
     - -0.007
   * - ``kumo_nand4f_1`` D
     - slow_0p54V_m40C
     - 4, 6
     - -0.17
     - -0.121
     - -0.003
   * - ``kumo_nand2_1`` B
     - slow_1p08V_125C
     - 1, 7
     - -0.22
     - -0.002
     - +0.001
   * - ``kumo_inv_1`` A
     - typ_1p20V_25C
     - 1, 6
     - -0.29
     - -0.003
     - -0.001
   * - ``kumo_inv_1`` A
     - typ_0p60V_25C
     - 2, 2
     - -0.007
     - -0.007
     - +0.127

Most errors of the old step were fast. The NAND4's falling output from B, C and D at 70 and 150 fF in
rows 3 and 4 was slow by up to 0.15% instead, and the library's figures there now drop by as much.
The last row is untouched by the ramp bound and holds the largest gap of all.
``tests/test_nldm_steps.py`` runs the NAND4 point of the first row against a reference at a hundredth
of the ramp and holds both edges within 0.2%.

Energy, capacitance and leakage
-------------------------------

``rise_power`` and ``fall_power`` hold the energy drawn from VDD over the transient of that output
edge, less the leakage of the states before and after the edge and, on the rising edge, less the
C V^2 that charges the load. ``signoff`` compares the sum of the two with its own run. At fast input
slews the falling table is slightly negative (down to -0.57 fJ for ``kumo_inv_1`` at 1.2 V), since
the rising input pushes its Miller charge through the pMOS gate into VDD. The sum is positive
everywhere.

Each input's capacitance is the charge that the ramp delivers over the swing, taken as the mean over
the table for each edge. ``capacitance`` is the mean of the rising and falling figures. The charge is
integrated over the whole transient of the point, from its start, one output estimate before the ramp,
to its end, twelve output estimates after the ramp. The window therefore grows with the load, from
0.26 ns after the ramp at 1 fF to 11.4 ns at 150 fF at ``typ_1p20V_25C``.

The falling figure of a slow NAND4 input depends on that window, because the inner node of the stack
keeps creeping up long after the edge. We ran input D of ``kumo_nand4f_1`` at ``typ_1p20V_25C``
(0.192 ns, 15 fF, index point 4, 4) with the charge integrated up to several moments after the ramp,
with a scratch edit of the characteriser's deck on 2026-12-20:

.. list-table:: Input capacitance of D against the end of the charge window
   :header-rows: 1

   * - window ends after the ramp (ns)
     - fall (fF)
     - rise (fF)
   * - 0
     - 5.45
     - 6.32
   * - 0.2
     - 6.06
     - 6.51
   * - 1.3 (the characteriser's window)
     - 6.21
     - 6.51
   * - 39
     - 6.35
     - 6.51

The characteriser's window gives 6.31 fF at 150 fF (index point 7, 7) and 6.08 fF at 1 fF (index
point 1, 1). The library holds the mean over the table, 6.22 fF for the fall and 6.51 fF for the
rise.

Leakage is given for every input state. It counts the current from VDD and the current into the
inputs that are high, both times VDD, as the kit's Liberty does. ``cell_leakage_power`` is the mean
of the states.

Verilog
-------

``make verilog`` writes the functional models with a ``specify`` block whose delays are
``cell_rise`` and ``cell_fall`` of the typical Liberty at one table point for every cell: index
point 3, 3, which is an input slew of 0.09 ns and a load of 7 fF. The file names that point.

Checks
------

``signoff run signoff/kumo.toml`` in ``make check`` on 2026-12-20, on the tables of the present time
step, passed ``liberty`` (100 items), ``arcs`` (251 items) and ``logic`` (33 items) for the four cells
at all four corners. With the two row cells added (``.ci/run`` of 2026-12-21, ``doc/runs.rst``) it
passed ``liberty`` (133 items), ``arcs`` (287) and ``logic`` (42). The largest gap between a table and ``signoff``'s own run, read from its
report's four-figure values, was 0.31% for a delay (the NOR2's falling output from B at
typ_0p60V_25C, 10.1 ns, 7 fF) and 1.13% for a slew (the NAND4's falling output from A at
typ_0p60V_25C, 4.75 ns, 7 fF, a point between the table's index points). With the old step the
largest delay gap had been 1.25%. The planted faults were caught. ``nand4_swap`` exchanges the NAND4's
favoured input A and its slow input D in the topology table, and the re-simulated fall delay of A at
the typical corner missed the committed table by 13.3% (121.4 ps in Liberty against 140.1 ps).

Two figures that ``signoff`` does not re-simulate in this form are compared with a second simulation
in ``tests/test_nldm.py``:

- The leakage of ``kumo_nand2_1`` with both inputs high equals that of an operating point of the
  cell alone in that state within 1%. Every other state differs from it by more than 20%, so a
  swapped state would fail.
- The internal energy of a rise and a fall of ``kumo_inv_1`` at 18 ps and 15 fF lies between 1.0 and
  1.6 times C V^2 of its output node, whose capacitance comes from an AC run at each output level.
  The Miller charge of the input and a little short-circuit current make up the excess. The rising
  edge must hold at least 0.8 C V^2 and the falling edge less than 0.3, so a factor of 2 in the load's
  share or a swapped edge fails.

FO4 at each corner
------------------

``python -m kumo.char.quality --corners typ_1p20V_25C slow_1p08V_125C typ_0p60V_25C slow_0p54V_m40C
--cells kumo_inv_1 sg13g2_inv_1``, on the netlists of ``make extract``, 2026-12-20:

.. list-table::
   :header-rows: 1

   * - corner
     - ``kumo_inv_1`` FO4 (ps)
     - ``sg13g2_inv_1`` FO4 (ps)
   * - typ_1p20V_25C
     - 59.98
     - 56.84
   * - slow_1p08V_125C
     - 95.73
     - 89.77
   * - typ_0p60V_25C
     - 698.2
     - 628.9
   * - slow_0p54V_m40C
     - 11247
     - 9239

Each inverter drives four copies of itself, so the kit's inverter, whose input capacitance is 28%
larger, is loaded more heavily and drives harder.

Run time
--------

The ramp bound of the step raises the steps of a table, summed over its points, 2.2 times, and the CPU
time roughly doubles. ``python -m kumo.char.nldm --out /tmp/char/lib --runs /tmp/char/runs
--workers 4`` on the netlists of ``build/extracted/``, for all four corners and 60 ngspice runs on 8
cores shared with other jobs (2026-12-20), took 109.0 s of wall time and 418.9 s of CPU with the old
step and 230.5 s and 876.7 s with the present one. In ``make check`` on 8 cores (2026-12-20),
``make char`` took 101.5 s of wall time and 11.9 core-minutes, against 66.0 s and 7.3 core-minutes
with the old step in the same command that morning. ``signoff run --only arcs`` took 10.8 s of wall
time and 0.65 core-minutes, and ``--only logic`` 6.2 s and 0.31 core-minutes.
