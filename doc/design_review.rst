Design review
=============

The plan was reviewed before any slice was drawn, by reviewers who were given the requirements alone
and who worked concrete cases with arithmetic and short ngspice runs. Each finding below is stated in
our own words, with the fix that the plan took and the test or run that covers it. A row whose part is
not built yet names its row on ``signoff/pending``. Later reviews of changes to the plan are added at
the end, with their source.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 1
     - With A low and SLEEP high on a solid rail, the 0.5 um clamp of the wordline driver loses to the
       driver's pMOS (WL near 1.14 V, 0.19 mA at the typical corner). The leaf then fails ``logic``,
       and the ungated copy in standby draws so much that any header meets the 0.25 ratio.
     - high
     - The leaf is signed off with ``legal = "!SLEEP"``; SLEEP is carried by the macro, where VDDV
       collapses first. The ungated copy ties SLEEP low and is measured at the same address. A bench
       whose wordlines are not within 10% of a rail fails. The ``entry`` bench bounds how long the
       selected wordline stays up after SLEEP rises.
     - ``logic`` of ``kumo_wldrv`` with ``legal = "!SLEEP"`` in ``signoff run signoff/kumo.toml``; the
       selected row's entry bench (``make entry``, ``doc/results/entry.csv``); ``logic`` of the macro
       and of the ungated copy with SLEEP at four corners. Not built yet:
       ``kumo_dec4x16:spec:standby_ratio``, ``kumo_dec4x16:spec:standby_wordlines``, ``bench:entry_time``
   * - 2
     - On the rail template the header's top rail is the logic's VDDV rail. A header NWell tied to it
       forward-biases the header's source junction by about 1.1 V in standby; a header rail on VDD
       shorts VDD to VDDV.
     - high
     - ``kumo_tap`` breaks the Metal1 top rail and the NWell (1.8 um of PWell, NW.b1). The header's
       rail and NWell are on VDD and its drain reaches VDDV on the Metal2 strap. The current into the
       header's NWell is reported in standby.
     - DRC and LVS of the macro in ``signoff run signoff/kumo_dec4x16.toml``, with ``kumo_tap`` and
       ``kumo_hdr``; not built yet: ``bench:standby_nwell``
   * - 3
     - The header was sized for one wordline, but the buffer row shares VDDV: a step from 0111 to 1000
       charges four address lines of 54 units each, and VDDV droops 15% at the slow 1.08 V corner with
       12 um of header.
     - high
     - MOS decoupling behind the header in an added decap row. Header and decap are sized together on
       all-four-bits steps in both directions at all four corners; the 0.25 ratio stays binding.
     - not built yet: ``kumo_dec4x16:spec:gating_penalty``, ``kumo_dec4x16:spec:gating_droop``; the
       plan later dropped the decap row (U6, V4)
   * - 4
     - The fault that exchanges the NAND4's favoured and slow inputs is not caught: in the schematic
       alone LVS fails instead, and with a rebuilt Liberty ``arcs`` passes. With the clean Liberty kept,
       the two inputs differ by 29% at 2 fF but under 5% beyond about 100 fF.
     - medium
     - The patch edits the shared topology table, so layout and schematic agree; the fault's build
       re-extracts but keeps the committed Liberty. The leaf load index starts at 10 fF or less. The
       ``[[fault]]`` entry names a delay item; a catch by pin capacitance alone is a listed miss.
     - the ``faults`` check of ``signoff run signoff/kumo.toml``: ``tests/faults/nand4_swap.patch`` fails
       ``arcs:kumo_nand4f_1/typ_1p20V_25C/delay/A-Y/fall`` (``doc/characterisation.rst``)
   * - 5
     - Standby entry takes milliseconds at ss, 0.54 V and -40 C. A bench that raises SLEEP and waits
       microseconds reads the discharge current, about 10^4 times the leakage, and fails the ratio on
       a clean design.
     - medium
     - Standby and wake benches start from the DC operating point with SLEEP high; one long transient
       at that corner checks the operating point. The datasheet states the entry time.
     - not built yet: ``kumo_dec4x16:spec:standby_ratio``, ``bench:wake_time``
   * - 6
     - CI cannot finish in 60 minutes: the first budget needed about 300 core-minutes for
       characterisation, study and sign-off, and a per-arc characterisation of the macro about 490.
     - high
     - The budget is kept in core-minutes and counts ``signoff``'s own simulations. The macro is
       characterised by a few long transients per table point. Every ``signoff`` check is timed on the
       central slices, and a two-row macro is timed before the macro's budget is fixed.
     - ``.ci/run`` prints the wall time and core-minutes of each step; the check times of the first two
       slices are in ``doc/runs.rst``; the macro's timing is ``budget:macro_timing``
   * - 7
     - The study bench loaded every branch with B - 1 copies, so the NAND2 designs were overloaded and
       the ranking matched the note in one position of eight.
     - medium
     - Each stage carries b - 1 copies for its own branching (1 and 3 for the NAND2 designs, 7 for the
       NAND4 ones), and a shaping inverter drives the 10-unit input.
     - the branching of each stage is in ``kumo/designs.py``, held to B = 8 by
       ``tests/test_effort.py::test_branching_multiplies_to_eight``; the path bench is not built yet
       (``study:R7_ranking``)
   * - 8
     - The routed block used no NAND2 and no NOR2, so ``routed`` fails, and the twin decoder needed
       sized cells without LEF or Liberty.
     - high
     - The block adds the NAND2;INV;NAND2;INV decoder with a NOR2 second level from our cells, with
       ``dont_touch``. Every slice the block uses is a library cell with all its views.
     - the ``routed`` check of ``signoff run signoff/kumo.toml`` on ``flow/kumo_wrap`` (``doc/wrap.rst``);
       the macro joins the block later (``flow:kumo_wrap``)
   * - 9
     - With 17 rows and alternate flips the macro's top edge was a VDDV rail, so an abutting kit row
       shorted its rail to VDDV or broke NW.b1; the right end cap needed 2.28 um for NW.b1.
     - high
     - 18 rows (a decap row on top), so both edges are VSS. End caps at least 2.4 um wide. The LEF's
       SIZE covers the whole layout. The plan later kept 16 rows with VSS on both edges and no decap.
     - ``make abutment`` (``kumo/abutment.py``, ``tests/test_abutment.py``): kit rows against all four
       sides of the 16-row macro through the kit's DRC and a metal-only trace, on every run of
       ``make check``
   * - 10
     - Tau from the ring oscillator was mixed with g taken as a slope over the inverter's slope; on the
       kit's inverter a predicted FO4 delay came out 21% low.
     - medium
     - g = slope / tau and p = intercept / tau in the ring's tau; the catalogue comparison uses
       g / g_inv. A test checks the inverter's own FO4 delay within 2%.
     - ``tests/test_logical.py``, predictor against the quality bench's FO4; a listed miss at 7.1%
       (``study:fo4_predictor``), since that bench drives the cell with a sharper edge than a chain
   * - 11
     - Issue 9, case 1: only ``kumo_tap`` breaks the top rail, so the logic's VDDV rail reaches the
       macro's right edge and the header's VDD rail its left edge. A kit cell placed against a side
       joins VDDV to VDD (SLEEP can no longer collapse VDDV) or, in the other flip, VDD to VSS. The
       abutment test ran DRC only, which takes touching rails as merged metal.
     - high
     - The macro's end caps end both Metal1 rails inside the left and right edges; the four-sided
       abutment test adds a check that VDD, VDDV and VSS stay separate (``doc/slices.rst``, "Macro
       sides"). The review of this change below set the distance and the form of the check.
     - ``make abutment``, whose planted faults in ``tests/test_abutment.py`` (a neighbour's VDD rail
       reaching the end cap's VDDV rail, a neighbour's VSS meeting VDDV) fail;
       ``tests/test_tiler.py::test_the_end_cap_keeps_its_rails_inside_the_right_edge``

The change of row 11 was given, with the requirements alone, to a fresh reviewer, who built a two-row
stand-in of the macro from kit cells in a scratch folder, placed kit cells against every side and
corner in both flips (672 placements of the 84 kit cells against the left and right sides), and ran the
kit's DRC and a Metal1 and a substrate-aware connectivity trace on each case. The stand-in used kit
cells for the header and the logic, so the rows below hold for the plan, not yet for our slices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - 12
     - The top and bottom edges still rest on row parity. Where the macro sits on a row line on which
       the block runs a VDD followpin and no cell, the followpin joins VDD to the macro's VSS rail, and
       the kit's DRC passes. With a kit cell of the other flip there, DRC does mark it.
     - high
     - The macro's origin sits on a VSS row line, so that both edges meet VSS; the wrapper's flow
       places it so, and the connectivity test holds the case.
     - ``make abutment`` requires every arrangement with a neighbour's VDD on the macro's row lines to be
       caught (the metal trace joins the neighbour's VDD to the macro's VSS); the wrapper's placement
       is not built yet (``wrap:vss_row_line``)
   * - 13
     - The connectivity check as first written could not pass. Kit cells above and below in the
       matching flip share the macro's VSS rail on purpose, and the kit's LVS deck joins every
       substrate tie through the PWell, so even a side neighbour with no metal contact extracts onto
       the macro's VSS.
     - medium
     - The check traces metal only (Metal1 to Metal5 and vias) and states the joins it allows: a
       neighbour's VSS may meet the macro's VSS at the top and bottom edges only, and no neighbour's VDD
       may meet VDDV or VSS.
     - ``kumo/abutment.py`` traces Metal1 to Metal5 and the vias; a neighbour's VSS may join the macro's
       VSS on any side, and a neighbour's VDD only the header's VDD at the left edge
   * - 14
     - A pull-back of 0.18 um fails M1.b against ``sg13g2_nor3_2``, whose VSS rail runs to 4.325 um,
       5 nm past its boundary (0.175 um of space on either side of the macro). M1.e does not apply,
       since facing rail ends run in parallel for 0.44 um only.
     - medium
     - The rails end 0.24 um inside the sides; the reviewer's run with 0.24 um passed against that cell.
     - ``make abutment``, whose rows place ``sg13g2_nor3_2`` with its overhanging rail against the end
       caps
   * - 15
     - With the rails pulled back and no NWell or pSD in the end caps, a SIZE taken from the whole
       layout shrinks to the rails (11.64 um instead of 12.0 um in the stand-in), and a kit cell
       abutting that box touches the rails again; in y the layout is 68.48 um, not a multiple of
       3.78 um.
     - medium
     - SIZE and ORIGIN come from a prBoundary of 0 to W by 0 to 68.04 um, as in the kit's own cells
       (0 to 60.48 um with 16 rows).
     - ``tests/test_tiler.py::test_the_lef_size_is_sixteen_rows_and_the_prboundary``
   * - 16
     - The substrate tie of ``sg13g2_fill_1`` has 0.223 um2 of pSD and meets pSD.k (0.25 um2) only by
       merging with its neighbour's. Against a bare end cap it fails.
     - low
     - The end cap keeps the template's pSD strip over its VSS tie, 0.07 um past its outer edge.
     - ``make abutment``, with ``sg13g2_fill_1`` among the cells against the end caps

The reviewer also noted that an end cap of 2.4 um leaves 1.86 um of PWell against the widest NWell
overhang of a kit cell (0.30 um, ``sg13g2_slgcp_1``), a margin of 0.06 um, and asked whether the
header ties its own NWell. The plan's slice table already ties the header's NWell to VDD inside the
slice, so no row was added for that question.

Review of the unit change
-------------------------

The first two slices were drawn on a 0.5 um unit, and the NAND2 then needed two chains of half-width
devices. The plan moved to a 0.48 um unit, per-device widths and a cell-quality bound. The shared
design review of that change, by one reviewer given the requirements and the whole plan, found rows
U1 to U5 (its FO4 figures are from schematic netlists at tt, 1.2 V, 25 C). Row U6 came from the
power-gating sweep of the same review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - U1
     - A delay-area bound of 1.1 times the kit's cannot hold for the NOR2. Its 1.92 um series pMOS take
       four gate columns and at least five sites (9.07 um2 against 7.26 um2) at the kit's FO4 delay, so
       only a weaker NOR2 would pass.
     - high
     - The bound binds ``kumo_inv_1`` and ``kumo_nand2_1`` alone. The NOR2's and the NAND4's figures
       are reported beside the kit's, and no cell is made weaker to meet it.
     - the ``[[spec]]`` rows ``kumo_inv_1_fo4_area_ratio`` and ``kumo_nand2_1_fo4_area_ratio`` in
       ``signoff/kumo.toml``. As drawn, ``kumo_nor2_1`` takes six sites (every pMOS diffusion is
       contacted, as in ``sg13g2_nor2_2``) and its product is 1.59 times the kit's, reported in
       ``doc/results/quality_typ_1p20V_25C.rst``
   * - U2
     - The same holds for the NAND4: ten nMOS gate columns need at least eight sites, and its slow
       inputs are no faster than the kit's, so its product is at least 1.36 times the kit's.
     - high
     - as U1
     - as U1. As drawn, ``kumo_nand4f_1`` takes twelve sites (all eleven nMOS diffusions contacted) and
       its product is 2.39 times the kit's, reported in ``doc/results/quality_typ_1p20V_25C.rst``
   * - U3
     - A NAND4 input with one Via1 landing cannot program the macro. Words 5 (0101) and 10 (1010) need
       every input on the other line of its pair, and identical cells under one line decode one word.
     - high
     - The macro's NAND4 offers a landing under both lines of each pair (0.48 um apart), and that
       wiring counts against the 15% bound.
     - ``test_every_input_offers_a_landing_on_each_of_its_tracks`` in ``tests/test_template.py``; the
       ``[[spec]]`` row ``kumo_nand4f_1_wiring_share`` (0.135 on A); the macro's LVS and its ``logic`` on
       all 16 words, each row's word set by its four Via1 (``tests/test_tiler.py``)
   * - U4
     - With both device rows full, only the Metal1 tracks at 1.68 um and 2.10 um fit between the rows.
       An output bus between the rows leaves none for the inputs, and the one-finger NAND2 was refused
       for want of two strap tracks.
     - medium
     - The output bus runs on the track at 2.52 um over the pMOS Activ, below the VDD contacts, and
       the inputs take short pads on the two tracks between the rows. Pads on one track keep M1.b
       along it.
     - ``tests/test_template.py`` (bus, pads, one Metal2 track per pin); the drawn checks of
       ``kumo_nand2_1`` in ``signoff run signoff/kumo.toml``; ``make limits`` on eight variants, up
       to a 1.24 um pMOS with both pads on one track (``doc/runs.rst``)
   * - U5
     - With one scale per PCell, z = 18 units gives pMOS fingers off the 5 nm grid, and at z = 17.9 the
       two devices round to different scales, so no common scale draws them.
     - medium
     - The PCells take the width of each device in um, and the netlist generator takes the same
       widths. A width off the grid, under 0.3 um or wider than the family can fold is refused,
       naming the device. The sizer rounds each device to whole fingers and clamps at 0.3 um.
     - ``tests/test_parameters.py`` and ``tests/test_netlist.py``. Both families fold each device on
       its own (``test_each_device_is_folded_on_its_own`` draws the driver at z = 17.9,
       ``test_stack_family_folds_each_device_on_its_own``), and ``tests/test_sizes_gates.py`` draws
       every gate of ``spec/kumo_dec4x16.sizes.toml``. The sizer rounds each device on its own and
       clamps at 0.3 um (``tests/test_sizer.py::test_sizes_file_is_written``)
   * - U6
     - One shared header cannot meet both power-gating targets. The delay penalty reaches 1.10 only
       near 50 um of header, while the standby ratio passes 0.25 only below about 30 um at the hot
       slow corner and 32 um at tt, 0.6 V. Decap and a longer header channel do not help.
     - high
     - The power-gating issue starts with a topology study of at least three designs at all four
       corners on one bench and keeps the closest. Both targets stand; a row that no design meets is
       kept as ``out_of_reach`` with the records of the three attempts.
     - not built yet: ``kumo_dec4x16:spec:standby_ratio``, ``kumo_dec4x16:spec:gating_penalty``

Review of the macro floorplan
-----------------------------

After the four central slices landed, the floorplan was redrawn for area: the address buffers moved
into the word rows, the buffer and decap rows went, and the macro kept 16 rows with VSS on both edges.
Two reviewers, given the requirements and the changed plan, worked it through, the first with
schematic ngspice runs of the whole decoder at the plan's sizes, the second with arithmetic, the kit's
rule values and the insets of 84 kit cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - U7
     - With the logic's NWell on VDD, every logic P+ junction is reverse-biased by VDD - VDDV in
       standby, 37 nA at ss, 1.08 V, 125 C against 45 nA for the whole ungated decoder, so no header
       width meets the standby ratio.
     - high
     - The logic's NWell stays on VDDV, tied in every logic slice. ``kumo_tap`` keeps the NW.b1 gap
       between the header's well and the logic's, and the header stands at the left edge.
     - the macro's DRC and LVS in ``signoff run signoff/kumo_dec4x16.toml``, and
       ``tests/test_tiler.py::test_the_tap_keeps_nw_b1_between_the_header_well_and_the_logic_well``
       (1.80 um); the ``standby`` bench is not built yet (``kumo_dec4x16:spec:standby_ratio``)
   * - U8
     - A four-site header slot holds three contacted fingers, 30 um in all, and the delay penalty at
       30 um is 1.17 at tt, 1.2 V.
     - medium
     - A header slice in every row, restated by U11.
     - as U11
   * - U10
     - The area forecast took the unit NAND4 and the note's z; at the specification's lag the row is
       47 to 48 sites and about 1.9 times the kit-cell decoder.
     - medium
     - The area price comes from the sizer's widths at the specification's lag, and both figures are
       stated.
     - ``doc/macro.rst``: 1.88 times at the lag and 1.56 times without it, from the LEF SIZE
   * - U11
     - The header slot had no margin: 3 x 1.04 um in 16 rows is exactly the sweep's 50 um, and the
       spread header acts like 40 to 43 um.
     - medium
     - A header of up to five sites (four fingers, 66.56 um in all) and a VDDV strap at least 1 um wide;
       the header is to be sized on the extracted macro.
     - the header is drawn at four fingers of 1.04 um in five sites and the strap at 1.2 um
       (``kumo/slices/edge.py``, ``kumo/tiler.py``); the ``gating`` bench is not built yet
       (``kumo_dec4x16:spec:gating_penalty``)
   * - U12
     - A five-site tap cannot hold a VDDV NWell tie beside the gap.
     - low
     - ``kumo_tap`` holds the gap and a substrate tie only; every logic slice ties its own well.
     - the macro's DRC and LVS
   * - U13
     - An empty buffer column in rows 8 to 15 breaks the VDDV and VSS rails, the top edge's VSS rail
       included.
     - low
     - ``kumo_fill`` carries the rails and ties in that column.
     - the macro's DRC and LVS

Review of the row slices
------------------------

Before the wordline driver and load were drawn, the plan gained per-device folding with stack rows of
mixed finger widths, ``kumo_wldrv`` at the macro's driver size as a library row cell, the address
buffer and the sized NAND4 as variants that the macro carries, and a stated capacitance bench for
``kumo_wlload``. One reviewer, given the requirements and the changed plan, worked it through with
arithmetic on the sizes file, the kit's rule values and cell insets, and four short schematic ngspice
benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - V1
     - Standby entry at the cold corner is not a few nanoseconds. With a 0.5 um clamp the selected
       row takes 368 ns from SLEEP rising to WL below 10% of VDD at ss, 0.54 V, -40 C, so a macro run
       with the library's 200 ns step would fail ``logic`` on a clean design.
     - medium
     - The clamp is sized for entry at the cold corner and the entry time is stated at every corner.
       We drew 1.92 um (two fingers of the widest nMOS the row holds, under the pMOS-only columns);
       the macro's ``step_ns`` is to come from the cold corner's entry time.
     - ``make entry`` (``kumo/char/entry.py``, ``tests/test_entry.py``) on the extracted driver and
       loads: 0.71, 1.08, 5.79 and 56.6 ns (``doc/results/entry.csv``, ``doc/slices.rst``). The
       macro's ``logic`` at four corners comes with the macro issue
   * - V2
     - The 10-unit address buffer does not fit a four-site column beside the tap: its three
       contacted pMOS fingers and the header's NWell leave 0.14 to 0.17 um between Activs against
       0.21 um of Act.b.
     - low
     - The buffer column and ``kumo_fill`` are five sites.
     - the buffer is drawn at five sites (``tests/test_sizes_gates.py``), and the macro's LEF area beside
       the sizes file is in ``doc/macro.rst`` (47 sites, 1364.4 um2)
   * - V3
     - A common finger width would cost the lagged NAND4 three gate columns (20 against 17), not two,
       or make A 20% wider than sized.
     - low
     - Each device is folded by its own count and a stack row may hold fingers of different widths.
     - ``tests/test_sizes_gates.py`` draws every gate of ``spec/kumo_dec4x16.sizes.toml`` at the fewest
       sites (the NAND4 in 20) and compares the finger widths and counts of its schematic and of its
       extracted netlist with the sizes file; ``make limits`` draws the gates of 18 sizings
       (``doc/runs.rst``)
   * - V4
     - ``doc/slices.rst`` and ``signoff/pending`` still describe an 18-row macro and a decap slice, and
       ``signoff``'s ``lef`` check accepts a block SIZE larger than its layout.
     - low
     - Both are corrected with the macro, and a test holds the macro LEF's SIZE to its prBoundary and
       to 16 x 3.78 um.
     - ``tests/test_tiler.py::test_the_lef_size_is_sixteen_rows_and_the_prboundary`` and the pin tests
       beside it; ``doc/slices.rst`` and ``signoff/pending`` describe 16 rows and no decap slice

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - W1
     - With seven slew points, interpolated delays missed ngspice by up to 6.8%, optimistically,
       between index points.
     - high
     - Thirteen slew points, in steps of about 1.46.
     - ``tests/test_between.py``, every table's centres at four corners
   * - W2
     - The address pins presented 10.3 to 11.7 C_u, because the buffers took the whole input limit
       and SLEEP's join ran beside ``A[0]``.
     - high
     - 2 units kept for each pin's wiring; SLEEP joined in the top row.
     - ``tests/test_address.py``, every pin at four corners
