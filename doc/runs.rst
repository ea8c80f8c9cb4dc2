Runs
====

Check times of the first two slices
-----------------------------------

``signoff run signoff/kumo.toml`` on ``kumo_inv_1`` and ``kumo_nand2_1``, on 8 cores, 2026-12-20. The
times are the wall times that ``build/signoff/kumo/report.json`` gives for each check. The whole run
took about 18 s of wall time and 70 s of CPU time.

.. list-table::
   :header-rows: 1

   * - check
     - wall time (s)
     - note
   * - ``drc``
     - 11.3
     - the kit's main and extra rules on each cell
   * - ``abutment``
     - 12.0
     - every pair and flip, with three kit cells
   * - ``logic``
     - 6.2
     - typical and slow corners at 1.2 V and 0.6 V, 200 ns a vector
   * - ``lvs``
     - 0.9
     -
   * - ``pex``
     - 0.9
     -
   * - ``lef``, ``original``, ``lock``
     - 0.2 each
     -
   * - ``rebuilt``
     - 0.0
     -

``liberty``, ``arcs`` and ``routed`` did not run, since there is no Liberty and no routed block yet
(``signoff/pending``). Leaf cells are cheap: DRC and abutment grow with the number of cells, and the
macro's arcs will dominate the budget.

Cell-quality bench in CI
------------------------

``.ci/run`` on a clean clone, on 8 cores, 2026-12-20, after the NAND4 and the NOR2 landed: 102 s of
``make check`` and 5.6 core-minutes in all, against 59 s and 2.0 core-minutes with two cells. The unit
tests took 46 s (266 tests). The extraction of our four cells and of the kit's four took 1.2 s and
1.3 s. ``make quality`` took 18 s and 2.2 core-minutes for 68 ngspice runs, most of them the NAND4s,
whose four inputs each take a transient and whose sixteen input states take one leakage run. The
``signoff`` step took 24 s and 2.4 core-minutes; its ``spec`` check runs the four quality benches again
(20 s), beside ``drc`` (8 s), ``abutment`` (11 s), ``logic`` (14 s) and ``faults`` (3 s).

After the generators came to write all or nothing and leakage came to count the input current
(2026-12-20), ``.ci/run`` on a clean clone on 8 cores took 262 s of ``make check`` and 13.2
core-minutes. The unit tests took 135 s (356 tests, 2.3 core-minutes), ``make quality`` 42.7 s (68
ngspice runs, 5.3 core-minutes) and the ``signoff`` step 50.5 s. A run of ``.ci/run`` on the commit
before this change, on the same machine that day, took 244 s: 118 s of unit tests (266 tests) and
46.8 s of ``make quality``. The quality step is therefore as long as before this change, and both runs
took longer than the record above. The unit tests are over the plan's first estimate of 1 min
(``budget:unit_tests`` on ``signoff/pending``). No single test dominates: the slowest are the
``make views`` run of ``tests/test_make.py`` that installs its own environment (23 s) and the sweep of
drawn widths against M1.d (20 s).

With two cells, after the 0.48 um unit landed, the extraction took 1.4 s and 1.5 s, ``make quality``
3.8 s (28 ngspice runs, 0.38 core-minutes), and the ``signoff`` step 6.9 s.

Generator limits
----------------

``make limits`` draws the variants listed in ``kumo/limits.py`` under names of their own, with
schematics and Verilog from the netlist generator and LEF from ``kumo.views.lef``, writes
``build/limits/kumo_limits.toml`` and runs ``signoff run build/limits/kumo_limits.toml --only
drc,lvs,abutment,logic,lef``. It is repeatable and not part of CI. The variants are not library cells.

On 2026-12-20, after the NAND4 and the NOR2 joined the stack family with each device folded on its
own, on 8 cores, the run took 58 s of wall time and 129 s of CPU time (44 s of it drawing the
variants, most of that the NAND4 with one finger a device, whose offset search spans a cell widened
for its landings). All five checks passed on all fifteen variants (lef 45 of 45 items, lvs 30 of 30,
drc 15 of 15, logic 61 of 61, abutment 1 of 1, which laid 500 of the 645 side-by-side junctions).

.. list-table::
   :header-rows: 1

   * - topology
     - widths (um), the table's where none is given
     - fingers
     - width (um)
   * - ``kumo_inv_1``
     - nA 0.3, pA 0.6 (the narrowest fingers)
     - 1
     - 1.44
   * - ``kumo_inv_1``
     - nA 0.62, pA 1.24 (the widest pMOS finger)
     - 1
     - 1.44
   * - ``kumo_inv_1``
     - nA 0.96, pA 2.48
     - 2
     - 1.92
   * - ``kumo_inv_1``
     - nA 1.44, pA 2.88 (two output columns on the bus)
     - 3
     - 2.40
   * - ``kumo_nand2_1``
     - 0.3 each (the narrowest)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - n 0.96, p 0.98 (the widest pMOS that leaves the upper pad track its poly contact, Cnt.e)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - n 0.96, p 0.985 (both pads on the lower track)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - n 0.96, p 1.24 (the widest rows)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - nA 1.92, nB 1.92 (the inner node strapped across three diffusions)
     - n 2, p 1
     - 2.88
   * - ``kumo_nand4f_1``
     - p 1.24 each (the widest pMOS row)
     - n 1 and 3, p 1
     - 5.76
   * - ``kumo_nand4f_1``
     - p 0.3 each (the narrowest pMOS)
     - n 1 and 3, p 1
     - 5.76
   * - ``kumo_nand4f_1``
     - n 0.96 each (the width set by the Metal2 tracks of the landings)
     - 1
     - 4.80
   * - ``kumo_nor2_1``
     - n 0.3 each (the narrowest nMOS)
     - n 1, p 2
     - 2.88
   * - ``kumo_nor2_1``
     - n 0.96, p 2.48 (the widest rows)
     - n 1, p 2
     - 2.88
   * - ``kumo_nor2_1``
     - p 1.24 each (one finger a device)
     - 1
     - 1.92

The record of the 0.5 um unit's variants, whose NAND2 drew one or two chain copies and failed M1.d on
its one-chain straps without their growth, was superseded by the run of eight variants after the
unit change, and that one by the run above.

On 2026-12-20 again, after the stack family's placement search became ranked and bounded and the
generators came to write all their files together, ``make limits`` passed the same five checks on the
same fifteen variants with the same item counts. It took 145 s of wall time and 5.2 core-minutes,
while a test run shared the cores, and 102 s of it was the drawing, 86 s of that the NAND4 with one
finger a device. Before the run, every variant was drawn with the old and the new search and the two
GDS files compared layer by layer: the XOR of every pair was empty.

Characterisation in CI
----------------------

``.ci/run`` on a clean clone of 215454c, on 8 cores, 2026-12-20, passed in 417 s of ``make check``
and 23.1 core-minutes. Another characterisation run shared the cores for part of it. ``make char``
took 95.8 s and 9.1 core-minutes for 60 ngspice runs, the unit tests 162 s (399 tests, 2.8
core-minutes) and the ``signoff`` step 61.9 s and 5.6 core-minutes, of which ``arcs`` took 32 s and
``logic`` 29 s of wall time in parallel with the other checks. The plan's estimate for
characterisation is 15 minutes on 8 cores, so it is well inside.

Sizer in CI
-----------

``.ci/run`` on a clean clone of 01c6bfe, on 8 cores, 2026-12-20, passed in 391 s of ``make check``
and 21.7 core-minutes, with ``SIGNOFF OPEN`` (only ``routed`` open) and 3 of 3 faults caught. The two
sizer runs of ``make sizes`` took 0.2 s and 0.1 s. The unit tests took 181 s and 3.5 core-minutes for
486 tests, of which the sizer's own 84 take about 5 s, most of it in the command-line cases.

Input checks in CI
------------------

``.ci/run`` on a clean clone of 7b49121, on 8 cores, 2026-12-20, passed in 419 s of ``make check``
and 27.1 core-minutes, with ``SIGNOFF OPEN`` (only ``routed`` open), ``rebuilt`` 21 of 21 items with
the sizes file among them, and 3 of 3 faults caught. The change refuses bad specifications, tables,
netlists and Liberty before anything is written, and bounds the characteriser's step by the ramp.
The step doubles the characterisation: ``make char`` took 125 s and 14.8 core-minutes against 95.8 s
and 9.1 in the record above, still inside the plan's 15 minutes. The unit tests took 169 s and 3.7
core-minutes for 719 tests, against 486 tests before the change, and stay over the plan's 1 min.
The ``signoff`` step took 52 s and 3.9 core-minutes.

Routed block in CI
------------------

``.ci/run`` on a clean clone of 7f0a80c, on 8 cores, 2026-12-20, passed in 451 s of ``make check``
and 25.2 core-minutes, and ``signoff run signoff/kumo.toml`` ended in ``SIGNOFF PASS``: ``routed``
passed 6 of 6 items with the four central cells in the block, beside ``rebuilt`` (22 items), ``arcs``,
``logic``, ``spec`` and 3 of 3 faults. ORFS on ``flow/kumo_wrap`` took 59.5 s of wall time and 1.3
core-minutes, against the plan's estimate of 8 minutes, and the OpenSTA report 0.8 s. The unit tests
took 161 s and 3.5 core-minutes for 746 tests.

Logical-effort study in CI
--------------------------

``.ci/run`` on a clean clone of 7a70bd0, on 8 cores, 2026-12-21, passed in 560 s of ``make check``
and 35.8 core-minutes, with ``SIGNOFF PASS`` and ``rebuilt`` holding the effort tables and their plots
(39 items). ``make study`` took 69.7 s of wall time and 8.8 core-minutes for the fits and the rings at
four corners, against the plan's 8 minutes for fits, ring and the eight designs together. The unit
tests took 188 s and 4.0 core-minutes for 813 tests and one listed miss (``study:fo4_predictor``).

Row slices in CI
----------------

``.ci/run`` on a clean clone of 0b02834, on 8 cores, 2026-12-21, passed in 557 s of ``make check`` and
33.6 core-minutes, with ``SIGNOFF PASS`` on the six library cells: ``liberty`` 133 items, ``arcs`` 287,
``logic`` 42, ``spec`` 8 (the ``wlcap`` rows of ``kumo_wlload`` among them), ``routed`` 8 with
``kumo_wldrv`` and ``kumo_wlload`` in the block, ``rebuilt`` 47 and 3 of 3 faults. The steps that
this change added or grew took:

.. list-table::
   :header-rows: 1

   * - step
     - wall (s)
     - core-minutes
   * - ``variants`` and their extraction
     - 8.9
     - 0.19
   * - ``quality`` with the wordline bench
     - 28.8
     - 3.28
   * - ``wlcap``
     - 2.1
     - 0.17
   * - ``char``, six cells
     - 95.2
     - 11.37
   * - ``entry``
     - 3.3
     - 0.19
   * - ``route``
     - 52.1
     - 1.17
   * - unit tests, 1101 and one listed miss
     - 215.8
     - 4.58
   * - ``signoff run signoff/kumo.toml``
     - 43.1
     - 3.79

Sizer gates as limit variants
-----------------------------

``make limits`` also draws the gates of the sizes files that the sizer writes for
``spec/kumo_dec4x16.toml`` at input limits of 5, 10 and 20 units, with address bit 3 lagging by 0, 1
and 2 FO4 (bits 0 to 2 at 0), under the ``note`` and the ``topology`` tables. That is 18 sizings. A gate
is drawn once for each topology and set of widths and named by ``variant_name``, as the other limit
variants are, so the driver stage appears as the plain ``kumo_inv_1`` at its sized widths. The 18 sizes
files are kept in ``sizes/`` of the output folder. The gates that the stack family refuses are listed in
``REFUSED`` in ``kumo/limits.py`` with the reason the generator gives. Those are left out of the signoff
configuration and written to ``refused.txt`` with their message and sizings. Any other refusal, or a
listed gate that draws, stops the run.

On 2026-12-21, on the working tree of this change after the odd finger count and the 16-strap planner
(below), we ran from the project root:

.. code-block:: sh

   .venv/bin/python -m kumo.limits --out /tmp/limits3
   signoff run /tmp/limits3/kumo_limits.toml --only drc,lvs,abutment,logic,lef -j 4

The run held 34 variants, the 15 limit variants and 19 sizer gates. 3 sizer gates were refused, so 31
variants went through signoff, and all five checks passed on all of them. Drawing took 57.5 s of wall
time. Signoff took 92.0 s of wall time and 6.1 core-minutes on 4 cores, with other runs sharing the
machine.

.. list-table::
   :header-rows: 1

   * - check
     - passed
     - failed
     - wall time (s)
   * - ``lef``
     - 93
     - 0
     - 0
   * - ``lvs``
     - 62
     - 0
     - 5
   * - ``drc``
     - 31
     - 0
     - 8
   * - ``abutment``
     - 1
     - 0
     - 25
   * - ``logic``
     - 125
     - 0
     - 91

Abutment laid 500 of the 2325 side-by-side junctions, against 500 of 645 with the limit variants
alone. The wall times are those of ``build/signoff/kumo_limits/report.json``. The checks run in
parallel, so ``logic`` sets the length of the run.

Under the ``note`` table the lag of bit 3 changes no gate. Every input of the NAND4 has the same g and
p there, and the first stage is held at the input limit. The sizer's gates, with the finger counts of
the sizes files, were:

.. list-table::
   :header-rows: 1

   * - gate
     - widths (um)
     - fingers
     - sizings (table, limit, lag)
     - result
   * - stage 1 ``kumo_inv_1``
     - nA 0.8, pA 1.6
     - n 1, p 2
     - both, 5, all
     - passed
   * - stage 1 ``kumo_inv_1``
     - nA 1.6, pA 3.195
     - n 2, p 3
     - both, 10, all
     - passed
   * - stage 1 ``kumo_inv_1``
     - nA 3.2, pA 6.39
     - n 4, p 6
     - both, 20, all
     - passed
   * - stage 2 ``kumo_nand4f_1``
     - nA 0.675, nB to nD 2.025, p 0.675
     - nA 1, nB to nD 3, p 1
     - note, 5, all
     - refused: the inner nodes cannot be strapped on two levels of each row
   * - stage 2 ``kumo_nand4f_1``
     - nA 1.07, nB and nC 3.225, nD 3.22, p 1.07
     - nA 2, nB and nC 5, nD 4, p 1
     - note, 10, all
     - refused: the inner nodes cannot be strapped on two levels of each row
   * - stage 2 ``kumo_nand4f_1``
     - nA 1.7, nB and nC 5.11, nD 5.1, p 1.7
     - nA 2, nB and nC 7, nD 6, p 2
     - note, 20, all
     - passed
   * - stage 2 ``kumo_nand4f_1``
     - nA 0.555, nB and nC 1.665, nD 1.67, p 0.555
     - nA 1, nB and nC 3, nD 2, p 1
     - topology, 5, 0
     - refused: the inner nodes cannot be strapped on two levels of each row
   * - stage 2 ``kumo_nand4f_1``
     - nA 0.75, nB to nD 2.25, p 0.75
     - nA 1, nB to nD 3, p 1
     - topology, 5, 1
     - passed
   * - stage 2 ``kumo_nand4f_1``
     - nA 0.885, nB to nD 2.655, p 0.885
     - nA 1, nB to nD 3, p 1
     - topology, 5, 2 and 10, 0
     - passed
   * - stage 2 ``kumo_nand4f_1``
     - nA 1.4, nB to nD 4.2, p 1.4
     - nA 2, nB to nD 5, p 2
     - topology, 10, 1 and 2, and 20, 0
     - passed
   * - stage 2 ``kumo_nand4f_1``
     - nA 2.235, nB to nD 6.685, p 2.23
     - nA 3, nB to nD 7, p 2
     - topology, 20, 1 and 2
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 2.28, pA 4.56
     - n 3, p 4
     - note, 5, all
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 2.865, pA 5.725
     - n 3, p 5
     - note, 10, all
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 3.62, pA 7.23
     - n 4, p 6
     - note, 20, all
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 2.07, pA 4.14
     - n 3, p 4
     - topology, 5, 0
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 2.4, pA 4.8
     - n 3, p 4
     - topology, 5, 1
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 2.61, pA 5.2
     - n 3, p 5
     - topology, 5, 2 and 10, 0
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 3.28, pA 6.57
     - n 4, p 6
     - topology, 10, 1 and 2, and 20, 0
     - passed
   * - stage 3 ``kumo_inv_1``
     - nA 4.125, pA 8.26
     - n 5, p 7
     - topology, 20, 1 and 2
     - passed

The first run of this kind (the same commands on the working tree at 8232732) refused 5 NAND4s. An
even finger count starts and ends a device on the same node, so an even device inside the nMOS chain
left no order that shares every diffusion (three gates), and the strap planner stopped at 12 straps
(two gates). Since then a device inside a chain takes one finger more where its count would be even,
in the PCells and the sizer alike, and the planner tries up to 16 straps. The sizes of
``spec/kumo_dec4x16.sizes.toml`` did not change.

Every gate still refused is a NAND4 whose nMOS fingers are narrower than about 0.69 um somewhere in
the chain. Such a row holds one contact level, so the straps of two inner nodes cannot pass each other.
They are 7 of the 18 sizings, the ``note`` table at 5 and 10 units and the ``topology`` table at 5 units
and no lag. The macro's own sizing, 10 units with a lag of 1 FO4 under ``topology``, draws. The
section below gives the refusals of the present sizings, which ``signoff/pending`` lists as
``limits:sizer_gates``.

Sizer gates after the address pins' wiring
------------------------------------------

The specification now keeps 2 of the 10 units of each address input for the pin's wiring, the last
stage of a sizes file is ``kumo_wldrv`` and is drawn with its clamp, and a strapped row of a stack
takes no finger under 0.69 um (``doc/sizer.rst``). On 2026-12-21, on the working tree of that change,
``make limits`` drew 40 variants, the 15 limit variants and 25 sizer gates. 5 were refused as
``REFUSED`` in ``kumo/limits.py`` lists them: three NAND4s of the 5-unit sizings, whose fingers are
0.69 to 0.72 um where they differ and which leave the strap planner no placement, and two drivers of
the 20-unit sizings (nA 3.48 and 4 um, pA 6.965 and 8 um), whose seven pMOS fingers stand beyond the
six nMOS and clamp fingers, so that A's gates lie on both sides of SLEEP's. The NAND4s that were
refused before are no longer sized, since the strapped rows raised their fingers. The other 35
variants went through ``signoff run build/limits/kumo_limits.toml --only drc,lvs,abutment,logic,lef``,
and all five checks passed: ``lef`` 105 items, ``lvs`` 70, ``drc`` 35, ``abutment`` 1 and ``logic`` 141
(the drivers with ``legal = "!SLEEP"``). The checks took 10, 33, 5, 1 and 65 s of wall time.

Macro check times
-----------------

The tiler's first output was the two-row macro ``kumo_dec4x16_two`` (a row with the buffer of
``A[0]`` and a row with fill, decoding words 0 and 8, the lines that no buffer of it drives taken as
ports). ``signoff run`` on it with ``drc``, ``lvs``, ``pex``, ``lef``, ``original`` and ``logic`` at
the four corners, 120 ns a vector, on 2026-12-21 with other runs sharing the machine, passed in 48.3 s
of wall time and 2.9 core-minutes: ``drc`` 7 s, ``lvs`` 1 s, ``pex`` 1 s, ``logic`` 48 s (9 items,
the four corners in parallel).

The 16 rows cost far more than eight times that, because ``logic`` walks every legal vector of nine
inputs (about 300 at 120 ns each, 36 us of transient a corner) on a netlist eight times as large.
``signoff run signoff/kumo_dec4x16.toml`` on the macro and its ungated copy, the same day, passed
``drc`` (9 s), ``lvs`` (2 s), ``pex`` (4 s), ``lef``, ``original``, ``rebuilt`` and ``logic`` (129
items) in 1655 s of wall time and 164 core-minutes, nearly all of it in the eight ``logic`` runs. A
run of the macro alone took 1292 s and 78.5 core-minutes for ``logic``. We take 30 minutes and
170 core-minutes as the macro's budget in CI until its Liberty lets the step follow each corner; it
is over the plan's 15 minutes for both sign-offs (``budget:macro_signoff``).

The four-sided abutment check (``make abutment``) ran eight arrangements through the kit's DRC in
102 s of wall time on three workers at a load near 9: the four with the neighbour's VSS on the
macro's row lines came out clean in DRC and in the metal trace, and the four with its VDD there (the
macro on a VDD row line) were caught.

Macro in CI
-----------

``.ci/run`` on a clean clone of 0900e9c, on 8 cores, 2026-12-21, passed in 2384 s of ``make check`` and
226 core-minutes. ``signoff run signoff/kumo.toml`` ended in ``SIGNOFF PASS`` (14 checks) and
``signoff run signoff/kumo_dec4x16.toml`` in ``SIGNOFF OPEN``: ``drc``, ``lvs``, ``pex``, ``lef``,
``original``, ``rebuilt`` and ``logic`` (129 items) passed on the macro and its ungated copy, and only
the four power-gating rows with a bound were open on ``signoff/pending``. The macro's steps took:

.. list-table::
   :header-rows: 1

   * - step
     - wall (s)
     - core-minutes
   * - ``tiler``, ``macro_views`` and ``block_lef``
     - 8.6
     - 0.18
   * - ``abutment``, eight arrangements
     - 29.6
     - 3.25
   * - ``signoff run signoff/kumo_dec4x16.toml``
     - 1652.0
     - 181.59
   * - unit tests, 1246 and one listed miss
     - 308.8
     - 6.52

The macro's sign-off is 69% of the run's wall time and 80% of its core-minutes
(``budget:macro_signoff``).

Slew index and address pins in CI
---------------------------------

``.ci/run`` on a clean clone of 8e9bc97, on 8 cores, 2026-12-21, passed in 2593 s of ``make check``
and 237 core-minutes. ``signoff run signoff/kumo.toml`` ended in ``SIGNOFF PASS`` (14 checks) and
``signoff run signoff/kumo_dec4x16.toml`` in ``SIGNOFF OPEN``, with ``logic`` (129 items) and the
other checks of the macro passed and only the four power-gating rows with a bound open. The steps
that this change moved took:

.. list-table::
   :header-rows: 1

   * - step
     - wall (s)
     - core-minutes
   * - ``char``, 13 slews by 7 loads
     - 196.6
     - 23.09
   * - ``extract_macro`` and ``address``
     - 102.2
     - 6.23
   * - unit tests, 1319 and one listed miss
     - 663.6
     - 30.15
   * - ``signoff run signoff/kumo_dec4x16.toml``
     - 1269.2
     - 149.95

The unit tests now hold ``tests/test_between.py`` (11,520 table middles at four corners) and
``tests/test_address.py`` (the extracted macro at four corners and the two cross-checks), which
account for most of their time (``budget:unit_tests``).

