Slices
======

Every leaf slice is drawn by our own PCells in ``kumo/slices/`` from the kit's raw layers, on the
template of the kit's CoreSite, so that our row cells abut the kit's cells and OpenROAD places them
in the kit's rows. The transistors of each slice are listed once, in ``kumo/topology.py``; the PCells
and the netlist generator both read that table, and the schematic is never taken from the layout.

Template
--------

The numbers below are the template that the generators draw (``kumo/slices/template.py``). Where a
number follows from a kit rule, the rule is named.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height (slice pitch, equal to the wordline pitch)
     - 3.78 um
   * - width
     - a multiple of 0.48 um
   * - rails
     - Metal1, 0.44 um wide, full width, centred on y = 0 (VSS) and y = 3.78 um (VDD, or VDDV in the
       gated macro)
   * - substrate tie
     - Activ 0.30 um tall under the VSS rail (Cnt.a plus twice Cnt.c), pSD 0.03 um around it (pSD.c1),
       one contact at the centre of every 0.48 um site
   * - NWell tie
     - Activ 0.30 um tall under the top rail, without pSD, contacts as above
   * - NWell
     - y = 1.75 um to 4.17 um, 0.24 um past the left and right edges
   * - pSD
     - y = 1.76 um to 3.60 um over the pMOS row and -0.18 um to 0.18 um over the substrate tie,
       0.07 um past the left and right edges
   * - nMOS row
     - y = 0.48 um (pSD.j, 0.30 um from the tie's pSD) to 1.44 um (NW.d), so no nMOS finger is wider
       than 0.96 um
   * - pMOS row
     - y = 2.06 um (NW.c) to 3.30 um (pSD.i, 0.30 um inside the pSD edge), so no pMOS finger is wider
       than 1.24 um
   * - gate pitch
     - 0.51 um across a contacted diffusion (Cnt.f on both sides of a contact)
   * - pins
     - Metal1, each offering a Via1 landing (0.21 um by 0.29 um) centred on a crossing of the Metal1
       tracks (0.42 um pitch in y from the cell's origin) and the Metal2 tracks (0.48 um pitch in x),
       every signal pin on a Metal2 track of its own
   * - input pads
     - Metal1 0.24 um tall on the tracks at y = 1.68 um and 2.10 um, between the rows, with the poly
       contact in the pad; at least 0.375 um long (M1.d). An input of ``kumo_nand4f_1`` offers a
       landing on two adjacent Metal2 tracks, 0.48 um apart, and a slice is at least as wide as its
       landings and the output need
   * - output
     - 0.21 um wide where it crosses between the rows, so that a Via1 lands on it; where the output
       leaves more than one diffusion, a bus on the track at y = 2.52 um over the pMOS Activ
   * - contacts
     - nMOS contacts end 0.05 um below the Metal1 that keeps M1.b from the lower pad track (top at
       1.33 um), pMOS contacts start as far above the upper one (2.45 um), and a VDD contact under the
       bus starts at 2.87 um
   * - inner-node straps
     - Metal1 as tall as a contact, on one of two levels of each row: the outer level next to the rail
       (a contact 0.07 um inside the Activ edge, Cnt.c) and the inner level 0.23 um further in, so that
       a supply's Metal1 ending 0.05 um past an outer contact keeps M1.b from it. With a 0.96 um row
       the nMOS levels are at 0.55 um and 0.94 um, the pMOS levels at 3.07 um and 2.68 um

The rows leave room for exactly two Metal1 tracks between them once both are full, so the output does
not cross between the rows except as 0.21 um verticals at the diffusions that carry it. The inner
strap level is drawn as far from the pads as the rules allow because a strap under a pad couples to
the input. In the ``make quality`` runs of this change (2026-12-20), input A of ``kumo_nand4f_1``
first carried 0.137 fF to the strap of ``n_1`` on an inner level at 1.17 um, and its wiring share was
16.1%. Keeping pads off other inputs' poly brought it to 15.2%, and the inner level at 0.94 um to
13.5%. The nMOS row
holds 0.96 um, which is why the unit is 0.48 um: every device of the central cells is then a whole
number of full fingers, except the unit inverter's own nMOS.

Every slice that the routed block uses is a row cell with these rails. The macro's end caps break this
rule on purpose at the macro's sides (see below).

Tap policy
----------

Every logic slice ties its own substrate under the VSS rail and its own NWell under the top rail, as
the kit's cells do. A row of slices therefore meets LU.a and LU.b (20 um) without tap cells. In the
gated macro the logic's NWell is tied to VDDV and collapses with it, so every leakage path of the logic
stays behind the header. ``kumo_tap`` will sit between the header and the logic of each row: its top
rail is broken and it holds 1.8 um of PWell (NW.b1) between the header's NWell on VDD and the logic's
NWell on VDDV. Wells on two nets must never merge.

Macro sides
-----------

The header stands at the macro's left edge, where its VDD rail, its VDD well and its VSS rail may meet
a kit neighbour's. Only ``kumo_tap`` breaks the top rail, so without an end cap the VDDV rail of every
logic row would run to the macro's right edge. A kit cell placed against that side would then join
VDDV to its VDD rail, or to its VSS rail in the other flip, and a DRC-only abutment test would not
see it (issue 9, case 1). The macro is therefore drawn as follows (``doc/macro.rst``).

- The end caps end both Metal1 rails 0.24 um inside the macro's right edge. M1.b alone would allow
  0.18 um, but the VSS rail of ``sg13g2_nor3_2`` runs 5 nm past its own boundary.
- Each end cap keeps the template's pSD strip over its VSS tie, reaching 0.07 um past its outer edge,
  because the tie of ``sg13g2_fill_1`` is too small for pSD.k unless it merges with its neighbour's.
- End caps are five sites (2.4 um) wide and have no NWell. The widest NWell overhang of a kit cell is
  0.30 um, which leaves 1.86 um of PWell against the 1.8 um of NW.b1.
- The macro has 16 rows, so both its top and its bottom edge are VSS rails. The LEF's SIZE and ORIGIN
  come from a prBoundary of 0 to 22.56 um by 0 to 60.48 um, which holds every shape of the macro
  except the halves of the edge rails, ties and pSD that a kit row shares, and the wells' overhang.
- The macro's origin sits on a VSS row line of the block. On a VDD row line the block's followpin
  would join VDD to the macro's VSS with no cell in between, and the kit's DRC would not mark it.
- The four-sided abutment test of the macro extracts metal only (Metal1 to Metal5 and the vias, no
  wells or substrate, since the kit's LVS deck joins every substrate tie through the PWell). A
  neighbour's VSS may join the macro's VSS and nothing else, and a neighbour's VDD may join only the
  header's VDD at the left edge.

The abutment test and the placement on a VSS row line are on ``signoff/pending`` until they are built.

Families
--------

``inverter``
   ``kumo_inv_N``, ``kumo_wldrv`` and ``kumo_wlload``: a row of fingers whose diffusions alternate
   between the supplies and the output. Each device is folded into the fewest fingers that fit its
   row, and the row with fewer fingers ends early, so the address buffer of the macro (nMOS 2 x
   0.80 um, pMOS 3 x 1.065 um) has one pMOS-only gate column at its right end. An nMOS clamp from the
   output to VSS continues the nMOS row after the inverter's own fingers, under the pMOS-only columns
   where there are any. Such a column holds two inputs: its poly is cut between the rows, the clamp's
   half reaches the clamp's pad and the upper half is joined to the nearest whole column of its input
   by a poly link 0.07 um under the pMOS Activ (Gat.d). The gates are joined by a poly band on the
   input pad's track, and with two output diffusions or more the bus joins them over the pMOS Activ.

``stack``
   NAND forms (series nMOS) and NOR forms (series pMOS). Each device is folded on its own, into the
   fewest fingers that fit its row, and the fingers of a device sit side by side and alternate
   between its two nodes. A chain therefore starts on the output and each device starts on the node
   that the one before it ends on. A device with an even count starts and ends on the same node, so
   the NOR2's pMOS read ``p_1``, B, Y, B, ``p_1``, A, VDD, A, ``p_1``. Such a device can stand only
   at an end of the chain, so a device inside it takes one finger more where its count would be
   even (the sizer folds by the same rule, ``finger_count`` in ``kumo/topology.py``). An inner node that recurs is
   contacted in every diffusion and joined by straps from each contact to the next. The parallel
   devices sit on gate columns of their own inputs, and a gate column may carry a device on one row
   only; the other row's diffusion then runs on under that gate, whose poly stops short of the
   Activ (Gat.d). Of the placements that can be joined, the routine keeps the one with the least
   output diffusion on the parallel row. The NAND2's pMOS therefore read VDD, Y, VDD, and the bus
   joins the shared drain to the nMOS output at the left end. A row may hold fingers of different
   widths, as the macro's NAND4 does (A 2 x 0.70 um, B to D 5 x 0.84 um each).

Where the fingers of a row differ in width they share the row's edge next to the rail, at the place
that the widest finger takes on its own. A diffusion between two widths is drawn at the narrower one,
and steps up to the wider one 0.07 um (Gat.d) from the narrower finger's poly, so that each gate sees
its own width on both sides. Its contacts stay within the narrower width. The strap levels are those of
the widest finger, and a row holds a strap only where its narrowest finger leaves room for it.

Both families hand their columns to one drawing routine (``draw_strip`` in ``template.py``). It first
checks that each row is one unbroken strip and chooses the level of every strap. A strap may not pass
over another net's contact on its own level, the supplies must reach their rail from the outer level
and the output the other row from the inner one, and straps of two nets on one level must not overlap.
The routine tries every choice of levels for at most 16 straps and keeps one with the fewest turns
between them. In
``kumo_nand4f_1`` the straps of ``n_1`` and ``n_3`` run on the inner level and that of ``n_2`` on the
outer one. In ``kumo_nor2_1`` the strap of ``p_1`` turns at its middle diffusion, from the outer level
over the output contact to the inner level under the VDD contact.

The routine then tries every Activ offset on a 10 nm step and, where no offset leaves room for the
pads, widens in 10 nm steps the diffusions where one input's gates give way to another's, the first
interior diffusion, the last, both, or all of them. Every widening that keeps the fewest sites is
tried before any that costs a site. For each
offset it places the input pads one at a time on the two tracks. Each pad goes where the poly and
Metal1 that it adds, and the length over which they run along another input's poly or Metal1, are
least, while it keeps the kit's spacings (Gat.b, Gat.d, Cnt.e, M1.b, all Euclidean). Beside a poly link,
a pad's poly contact may sit up to 0.04 um off its track inside the pad, which the driver's SLEEP pad
needs (0.01 um) to keep Gat.b from the link above it. A gate with a
device on one row is drawn as tall as it may grow while the pads are placed, so that no pad's poly
crosses it, and then cut back to its row and its own pad. The output is labelled on a Metal2 track
that no input uses. Of the offsets that draw, the routine keeps the one with the least pad wiring. The
unit NAND2 and ``kumo_nand4f_1`` need their first interior diffusion 0.05 um wider than the contacted
pitch, so that A's pad clears both the output vertical and B's gate.

Each PCell takes the width in um of each device, named by its row and input (``nA``, ``pB``), as a
list of texts such as ``nA=0.96``, and the table's sizes where none is given. The netlist generator
takes the same widths and folds them the same way, so the schematic always has the PCell's fingers,
and the fingers of a device share its two nets. These are refused:

- a width off the 5 nm grid, under 0.3 um, or over 24 um (50 units), and a finger count off the grid;
- a parallel device with more fingers than its input has gate columns;
- a chain that cannot share each diffusion, and inner nodes that cannot be strapped;
- ``widths`` that is not a list of ``KEY=WIDTH`` texts, and a key that names no device.

The widest device that the plan foresees is the wordline driver's pMOS, 6.06 um at z = 19.0, so the
24 um limit leaves a factor of nearly four. It is there to keep a mistyped width from running KLayout out of
memory (an inverter with a million fingers), and it is checked before any folding. The stack
family's search is bounded by count as well. It ranks at most 4096 placements of the parallel
devices by their output diffusion and plans at most the 64 best ranked, so that a wide stack is
refused at once rather than searched for minutes. A NAND4 with 4.8 um on B, C and D (five fingers
each, near the 1.46 times the unit that the plan expects at the specification's lag) took over five
minutes in the exhaustive search that this replaced and 12.6 s now, most of it in the pad search
(one run of ``stack.build`` on this machine, on 2026-12-20, with other runs sharing the cores). The
ranked search draws the four library cells and the fifteen limit variants exactly as before.

Every refusal begins with the slice, and with its widths once they have been read, for example
``kumo_nand2_1 at nA = 0.965, nB = 0.965, pA = 0.96, pB = 0.96 um: nA in 2 equal fingers is off the 5
nm grid``. Inside KLayout a refused variant is drawn empty, and KLayout prints the refusal after
``ERROR: TopologyError:``. ``tests/test_parameters.py`` holds a case at and just past each limit,
runs refusals through KLayout's own PCell call, and draws a spread of accepted widths and holds every
Metal1 island to M1.d.

Pin names and directions come from the topology table (``kumo.topology.Cell.pins``): the PCells
label the table's output net, the netlist generator writes it, and ``kumo.views.lef`` passes names,
directions and uses to Magic and checks the LEF that comes back against the table.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices (um)
     - size (um)
     - area (um2)
     - kit's nearest cell, area (um2)
   * - ``kumo_inv_1``
     - n 0.48, p 0.96
     - 1.44 x 3.78
     - 5.44
     - ``sg13g2_inv_1`` (n 0.74, p 1.12), 5.44
   * - ``kumo_nand2_1``
     - n 0.96 + 0.96 in series, p 0.96 per input, one finger each
     - 1.92 x 3.78
     - 7.26
     - ``sg13g2_nand2_1`` (n 0.74 in series, p 1.12), 7.26
   * - ``kumo_nand4f_1``
     - n A 0.96 next to Y, B, C and D 2.88 each as three 0.96 um fingers, in series; p 0.96 per input
     - 5.76 x 3.78
     - 21.77
     - ``sg13g2_nand4_1`` (n 0.74 in series, p 1.12), 10.89
   * - ``kumo_nor2_1``
     - n 0.48 per input; p B 1.92 next to Y and A 1.92, each as two 0.96 um fingers, in series
     - 2.88 x 3.78
     - 10.89
     - ``sg13g2_nor2_1`` (n 0.74, p 1.12 in series), 7.26
   * - ``kumo_wldrv``
     - inverter n 4 x 0.76, p 6 x 1.01; clamp n 2 x 0.96 from WL to VSS, gate SLEEP
     - 3.84 x 3.78
     - 14.52
     - ``sg13g2_inv_8`` (n 5.92, p 8.96), 18.14
   * - ``kumo_wlload``
     - n 0.48, p 0.96, gates on WL, drains joined on the inner node X
     - 1.44 x 3.78
     - 5.44
     - none

Our cells are sized to the unit inverter (nMOS 0.48 um, pMOS 0.96 um). A NAND2 of logical effort 4/3
pulls down as strongly as that inverter, so its series nMOS are twice the unit. The kit's NAND2 keeps
the inverter's nMOS width in series and pulls down half as strongly as its own inverter. The same
holds for the NAND4 and the NOR2. The series nMOS of ``kumo_nand4f_1`` (0.96 um next to Y, then three
devices of 2.88 um) pull down like one unit nMOS, while the four 0.74 um devices of
``sg13g2_nand4_1`` pull down like one of 0.185 um. The series pMOS of ``kumo_nor2_1`` pull up like one
unit pMOS (0.96 um), and those of ``sg13g2_nor2_1`` like one of 0.56 um. ``sg13g2_nor2_2`` is as large as ``kumo_nor2_1`` and drives more on
both rows, since its series pMOS are 2.24 um against our 1.92 um and its nMOS 1.48 um against the
unit's 0.48 um. The NAND4 needs 12 sites because every one of its eleven
nMOS diffusions is contacted; the kit has no NAND4 at our drive. Areas are the ``lvs`` figures of
``signoff run signoff/kumo.toml``.

Wordline driver and load
------------------------

``kumo_wldrv`` is the inverter at the driver size of ``spec/kumo_dec4x16.sizes.toml``, read from that
file by ``kumo/topology.py``, so that the macro's driver is the library cell. Its nMOS clamp holds WL
low in standby once the header has collapsed VDDV. On a solid rail the clamp only fights the pMOS, so
the cell is signed off with ``legal = "!SLEEP"`` and SLEEP has a capacitance in Liberty but no arc.

The clamp is two fingers of 0.96 um (1.92 um), the widest the nMOS row holds, under the two
pMOS-only gate columns, so it costs the cell no site. The width is set by standby entry at the cold
corner. A clamp of 0.5 um takes hundreds of nanoseconds there, and a third finger would cost a gate
column beyond the pMOS-only ones. The entry bench (``kumo/char/entry.py``, ``make entry``) drives the
selected row: the extracted driver with its VDD on VDDV, A held low, 32 extracted ``kumo_wlload`` on
WL with the specification's wire (none today), a header of 66.56 um (16 rows of four 1.04 um fingers)
and 0.6 pF on VDDV. It starts from the operating point with SLEEP low and measures SLEEP rising through
half of VDD to WL below 10% of VDD. SLEEP rises in 10 ps. A slower SLEEP edge at the macro's pin
lengthens entry, most at the cold corner.

.. csv-table:: Standby entry, from ``python -m kumo.char.entry --out build/results`` on this change
   (2026-12-21), ``doc/results/entry.csv``
   :header: corner, entry (ns)

   typ_1p20V_25C, 0.695
   slow_1p08V_125C, 1.062
   typ_0p60V_25C, 5.684
   slow_0p54V_m40C, 55.88

The cold corner takes 55.9 ns. The plan's schematic figure for a 2.0 um clamp was 41 ns there, but the
same bench on the plan's own schematic driver gives 55 ns at that corner and agrees with the plan
within 10% at the other three, so the macro's ``step_ns`` is to be taken from this table.

``kumo_wlload`` is the unit inverter's devices on the same rows as in ``kumo_inv_1``, with the drains
joined on an inner node that is not a port. The drain strap couples to WL as the inverter's output
couples to its input, so the load shows the same overlap capacitance. It has no logic, and ``signoff``
judges it by the ``wlcap`` bench (``kumo/char/wlcap.py``), which measures its WL capacitance and the
input capacitance of ``kumo_inv_1`` as the quality bench does (charge over swing, the same FO4 edge).
The ``[[spec]]`` rows hold each edge's ratio within 0.97 to 1.03 at every corner.

.. csv-table:: WL capacitance over the input of ``kumo_inv_1``, from ``python -m kumo.char.wlcap --out
   build/results`` on this change (2026-12-21), ``doc/results/wlcap.csv``
   :header: corner, load rise (fF), load fall (fF), ratio rise, ratio fall

   typ_1p20V_25C, 2.4124, 2.4126, 1.0000, 1.0001
   slow_1p08V_125C, 2.3229, 2.3227, 1.0001, 1.0000
   typ_0p60V_25C, 2.2642, 2.2646, 0.9999, 1.0001
   slow_0p54V_m40C, 2.1629, 2.1642, 1.0001, 1.0002

A gate-area estimate (1.44 um by 0.13 um at the oxide capacitance of the kit's model cards, overlaps
included) gives 3.15 fF against 2.87 fF from the bench on the schematic load, and
``tests/test_wlcap.py`` holds that ratio within 0.7 to 1.3.

Pictures of the slices, made by ``make pictures``, are in ``doc/pictures/``.

.. image:: pictures/kumo_nand4f_1.png
   :width: 60%

.. image:: pictures/kumo_nor2_1.png
   :width: 30%

.. image:: pictures/kumo_wldrv.png
   :width: 40%

Cell quality
------------

Each central slice is measured beside the kit's nearest cell on the netlists that ``signoff extract``
writes with wire resistance (``signoff/kumo.toml`` for ours, ``signoff/kit_cells.toml`` for the
kit's). The bench (``kumo/char/quality.py``) drives each input from a copy of the cell with fanout
four and loads the cell with four copies of itself, each loaded by four more. The other inputs sit at
their non-controlling level.

- Pin capacitance is the charge into the input over the swing, the mean of the rising and the falling
  edge.
- Wiring is the sum of every extracted capacitor on the input net and its pieces, coupling to other
  nets included whole.
- FO4 delay is taken at 50% of VDD, rise for the output rising, and a cell's FO4 is the mean of rise
  and fall on its slowest input.
- Leakage in each input state is the current drawn from VDD plus the current into the inputs that
  are high, at the DC operating point, which is how the kit's Liberty counts it. Each high input
  sits on a source of its own, so the CSV tables give both parts by state, and the document tables
  give the mean of the input part beside the mean of the whole.
- Area is the LEF SIZE.

The plan bounds two figures at ``typ_1p20V_25C``, as ``[[spec]]`` rows of ``signoff/kumo.toml`` that
``signoff`` judges on its own run of the bench: the FO4 delay times area of ``kumo_inv_1`` and
``kumo_nand2_1`` at most 1.1 times that of ``sg13g2_inv_1`` and ``sg13g2_nand2_1``, and every
input's wiring under 15% of its pin capacitance, on all four cells. ``signoff``'s ``max`` lets a value
equal to the bound pass, so the bench prints the judged figures to ten digits. The NOR2 and the NAND4
are reported beside the kit's without a delay-area bound (design review U1 and U2). The FO4 load of
an input is four copies of the cell on that input, so the slow inputs of ``kumo_nand4f_1``, with
twice the pin capacitance of A, drive twice the load.

The tables below are written by ``make quality`` (``python -m kumo.char.quality --out
build/results``) and copied to ``doc/results/`` by ``make views``; ``signoff``'s ``rebuilt`` check
holds them equal to a fresh run. These are from the run of 2026-12-20 on this change.

.. include:: results/quality_typ_1p20V_25C.rst

.. include:: results/quality_typ_0p60V_25C.rst

All four cells meet their bounds at 1.2 V. The NAND2 is faster than the kit's at the same area
because its series nMOS are 0.96 um against the kit's 0.74 um, its pMOS share one drain, and its
inputs carry less wiring. The inverter is 6% slower than the kit's in FO4 and has 22% less pin
capacitance, since its devices are the unit's (0.48 um and 0.96 um against 0.74 um and 1.12 um). Its
wiring is the kit's, so its wiring share is the higher of the two. At 0.6 V the inverter's delay-area
product is 11% over the kit's (1.110), which the plan does not bound.

``kumo_nand4f_1`` is 2.39 times the kit's NAND4 in FO4 delay times area, and ``kumo_nor2_1`` 1.59
times the kit's NOR2. Input A of the NAND4 has 86 ps of FO4 delay against the 134 to 138 ps of every
input of ``sg13g2_nand4_1``, which is what the favoured input is for. Its slow inputs take 152 to
165 ps into a load twice as large. Its wiring share is highest on A (0.135), whose pad reaches the
two Metal2 tracks right of the output vertical.

Counting the gate current of the high inputs changes the NAND4 most. Its B, C and D are 2.88 um
devices against the kit's 0.74 um, so with all four inputs high 331 pW of its 522 pW flows into the
inputs (1.2 V times the currents), and its mean over the sixteen states is 158 pW, against 62 pW from
VDD alone and the kit's 91.6 pW (``cell_leakage_power`` of ``sg13g2_nand4_1`` in the kit's typical
Liberty). The inverter, NAND2 and NOR2 rose by 7 to 25 pW in their mean. On the kit's own four cells
the bench now gives 73% to 95% of the Liberty figure of every state, where the VDD pin alone gave
21% to 86% (the NOR2 with both inputs high drew 13.9 pW from VDD, against the Liberty's 65.7 pW).
These figures come from the tables of 2026-12-20 below and from the previous commit's tables.

The second table of each corner measures ``kumo_wldrv`` beside ``sg13g2_inv_8`` on its wordline, 32
extracted ``kumo_wlload`` and the specification's wire (none), with SLEEP low. The input edge is
80 ps at 1.2 V and 750 ps at 0.6 V, about what the macro's sized NAND4 gives the driver in a schematic
run. These figures are reported, not bounded.

.. list-table:: ``kumo_wldrv`` over ``sg13g2_inv_8`` on the wordline (``make quality``, 2026-12-21)
   :header-rows: 1

   * - supply
     - WL rise, fall delay (ps)
     - kit's (ps)
     - WL rise, fall slew (ps)
     - kit's (ps)
     - delay times area, ours over the kit's
     - leakage (pA), kit's
   * - 1.2 V
     - 71.3, 74.5
     - 61.1, 56.9
     - 84.3, 78.3
     - 64.0, 47.3
     - 0.988
     - 263.2, 386.7
   * - 0.6 V
     - 734.3, 858.3
     - 664.6, 694.4
     - 346.1, 766.4
     - 252.7, 301.3
     - 0.938
     - 108.5, 147.6

Our driver is 20% smaller than the kit's inverter (14.52 against 18.14 um2) and has 40% less input
capacitance (14.2 against 23.8 fF at 1.2 V), so it is 10 to 31% slower on each edge and slightly
better in delay times area. The clamp takes 18.0% of the driver's device area but no site, and
1.24 fF of the driver's 7.70 fF on WL, which is 1.46% of the whole wordline at 1.2 V. By device
width ``sg13g2_inv_4`` (n 2.96 um, p 4.48 um) is nearer to our driver than ``sg13g2_inv_8``.

The NAND2 of the previous drawing, with the pMOS reading Y, VDD, Y, gave 82.0 ps on B and 0.974 times
the kit's product on the same bench.

The first landing's cells (0.5 um unit, the NAND2 as two chains of half-width devices) gave, on the
same bench in a scratch worktree of that commit: ``kumo_inv_1`` 2.55 fF, 0.376 fF of wiring (0.147),
FO4 61.1 ps, 1.075 times the kit's product; ``kumo_nand2_1`` 10.89 um2, input A 4.25 fF with
1.079 fF of wiring (0.254), FO4 98.8 ps, 1.76 times the kit's product.
