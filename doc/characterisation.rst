Characterisation
================

The Liberty of the four central slices comes from our own ngspice runs on the netlists that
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
FO4 delay and the point's load. The run lasts the ramp plus twelve such transitions. Its largest step
is a fortieth of that transition, or of an eighth of the ramp where the ramp is longer. A slow input
can still give a fast output edge, so the step must not follow the ramp alone. With a step of a
fortieth of the longer of the two, the NOR2's rising slew from A at ``slow_0p54V_m40C`` (163 ns input,
7 fF) came out 4.7% slow against ``signoff``. With the present step it lies within 0.1% of a run at a
fortieth of the transition throughout, and every table of the four corners lies within 1.5% of that
run (0.23 ps at the worst point). A point is refused, and no library
is written, when the output is not within 1% of VDD of its rail before and after the edge, when its
50% crossing falls outside the transient, or when ngspice prints an error, leaves out a figure or
prints one that is not a number.

Every state of the other inputs that lets a pin through to the output is run, and the largest delay,
slew and energy of those states is kept at each point. Each input of our four cells has exactly one
such state (the others high for the NANDs, low for the NOR2).

Energy, capacitance and leakage
-------------------------------

``rise_power`` and ``fall_power`` hold the energy drawn from VDD over the transient of that output
edge, less the leakage of the states before and after the edge and, on the rising edge, less the
C V^2 that charges the load. ``signoff`` compares the sum of the two with its own run. At fast input
slews the falling table is slightly negative (down to -0.57 fJ for ``kumo_inv_1`` at 1.2 V), since
the rising input pushes its Miller charge through the pMOS gate into VDD. The sum is positive
everywhere.

Each input's capacitance is the charge that the ramp delivers over the swing, taken as the mean over
the table for each edge. ``capacitance`` is the mean of the rising and falling figures.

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

``signoff run signoff/kumo.toml`` on 2026-12-20 passed ``liberty`` (100 items), ``arcs`` (251 items)
and ``logic`` (33 items) for the four cells at all four corners. The largest gap between a table and
``signoff``'s own run was 1.25% for a delay (the NAND4's rising output from B at slow_0p54V_m40C,
150 fF) and 1.13% for a slew. Both planted faults were caught.
``nand4_swap`` exchanges the NAND4's favoured input A and its slow input D in the topology table, and
the re-simulated fall delay of A at the typical corner missed the committed table by 13.4%
(121.3 ps in Liberty against 140.1 ps).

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

``make char`` on 8 cores (2026-12-20) took 75 s of wall time and 8.4 core-minutes for 60 ngspice
runs. Run one corner at a time with 4 workers, the corners took 2.51 (typ_1p20V_25C), 2.65
(slow_1p08V_125C), 2.58 (typ_0p60V_25C) and 2.40 (slow_0p54V_m40C) core-minutes. ``signoff run
--only arcs`` took 10.8 s of wall time and 0.65 core-minutes, and ``--only logic`` 6.2 s and 0.31
core-minutes.
