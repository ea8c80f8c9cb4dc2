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

Every arc has tables of 13 slews by 7 loads of delay (50% of VDD on input and output), output slew (20% to 80%) and
internal energy. The input is a straight ramp, whose full swing takes the slew divided by 0.6. The
Liberty follows the kit's units: ns, pF, pJ for energy and pW for leakage.

The load index is the same at every corner: 1, 3, 7, 15, 32, 70 and 150 fF. The slew index scales
with the corner. Each run first measures the FO4 delay of ``kumo_inv_1`` at the corner, as the
quality bench does, and the slews are 0.3, 0.46, 0.7, 1.0, 1.5, 2.2, 3.2, 4.7, 6.8, 10, 14.5, 21 and
31 times that delay, rounded to three figures.

OpenSTA reads a table between its index points by bilinear interpolation, so the index must be fine
enough that the interpolated figure also lies within 5% or 2 ps of ngspice. The delay bends most in
the slew direction, at large input slews into small loads (the NOR2's rising output from B at
typ_1p20V_25C falls from 51 to 17 ps between 0.87 and 1.86 ns at 1 fF), and the slew of the slowest
corner bends along the diagonal of the table. Slew steps of about 1.46 hold every table. With steps
of 2.1, 51 of 5,760 table middles missed, the worst by 6.8% (the NOR2's rising delay from B at
typ_1p20V_25C, 1.365 ns and 2 fF, 55.96 ps in the table against 60.04 ps), and every miss of a delay
was on the optimistic side.

``python -m kumo.char.between`` re-simulates every delay and slew table of the five timed cells
between its index points, with the library's ramp and lumped load, and compares ngspice with the
interpolation of the committed tables. ``--at centre`` takes the middle of each table cell,
``--at slew`` the middle of each slew interval on every load point, and ``--at load`` the middle of
each load interval on every slew point. ``tests/test_between.py`` runs the centres at all four
corners and fails on any point outside 5% or 2 ps. On the committed tables (runs of 2026-12-21):

.. list-table:: Largest error between the index points, as a share of its allowance
   :header-rows: 1

   * - points
     - count
     - worst share
     - worst point
   * - centres
     - 11,520
     - 0.82
     - ``kumo_inv_1`` rise_transition from A at slow_0p54V_m40C, 199.5 ns and 51 fF, +4.1%
   * - slew middles
     - 13,440
     - 0.39
     - ``kumo_nor2_1`` cell_rise from B at slow_1p08V_125C, 2.49 ns and 1 fF, -2.0%
   * - load middles
     - 12,480
     - 0.67
     - ``kumo_inv_1`` rise_transition from A at slow_0p54V_m40C, 236 ns and 51 fF, +3.4%

The driver was resized after these runs (``doc/macro.rst``, Address pins), and its new tables were run
again with ``--cells kumo_wldrv``: their worst shares are 0.68 at the centres, 0.37 at the slew middles
and 0.54 at the load middles.

.. list-table:: Slew index of each corner, from ``make char`` on 2026-12-21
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
WL capacitance scaled by gate width (0.81 to 0.87 of it). ``kumo_wlload`` is written as the kit writes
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

The characteriser's window gives 6.31 fF at 150 fF (index point 13, 7) and 6.08 fF at 1 fF (index
point 1, 1). The library holds the mean over the table, 6.22 fF for the fall and 6.51 fF for the
rise.

Leakage is given for every input state. It counts the current from VDD and the current into the
inputs that are high, both times VDD, as the kit's Liberty does. ``cell_leakage_power`` is the mean
of the states.

Verilog
-------

``make verilog`` writes the functional models with a ``specify`` block whose delays are
``cell_rise`` and ``cell_fall`` of the typical Liberty at one table point for every cell: index
point 5, 3, which is an input slew of 0.09 ns and a load of 7 fF. The file names that point.

Checks
------

``signoff run signoff/kumo.toml --only liberty,arcs,logic`` on the tables of the 13-point slew index
and the driver of the present sizes file (2026-12-21) passed ``liberty`` (133 items), ``arcs`` (287)
and ``logic`` (42) for the six cells at all four corners. The largest gap between a table and
``signoff``'s own run, read from its report's four-figure values, was 0.35% for a delay and 1.11% for
a slew, both on the driver's falling output at typ_0p60V_25C (6.98 ns, 15 fF).
The planted faults were caught. ``nand4_swap`` exchanges the NAND4's favoured input A and its slow
input D in the topology table, and the re-simulated fall delay of A at the typical corner missed the
committed table by 13.3% (121.4 ps in Liberty against 140.1 ps).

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

``make char WORKERS=8`` on 8 cores (2026-12-21), 80 ngspice runs for the six cells at four corners,
took 227.5 s of wall time and 1616 s of CPU with the 13-point slew index, against 120.8 s and 864 s
with the 7-point index on the same netlists that morning. ``tests/test_between.py`` re-simulates
11,520 points in 40 runs and took 153 s of wall time and 1075 s of CPU with ``KUMO_WORKERS=8``.
