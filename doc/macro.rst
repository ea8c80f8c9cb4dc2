The macro
=========

``kumo_dec4x16`` is the 4:16 decoder of the register file as one hard block. It has 16 rows of
3.78 um, one word a row, so that it is as tall as the 16 wordlines that it drives (60.48 um). The
tiler (``kumo/tiler.py``, ``make macro``) reads ``spec/kumo_dec4x16.sizes.toml``, draws every slice
with our PCells and places them flat into one cell. Odd rows are mirrored about x, so that
neighbouring rows share a rail and both the top and the bottom edge are VSS rails. The floorplan
(``kumo/floorplan.py``) is shared by the tiler, the schematic and the Verilog model (``kumo/macro.py``),
and the schematic is written from the floorplan and the sizes, never from the layout.

Rows
----

.. list-table::
   :header-rows: 1

   * - column
     - slice
     - sites
     - contents
   * - header
     - ``kumo_hdr``
     - 5
     - pMOS, 4 fingers of 1.04 um, source and NWell on VDD, drain on VDDV, gate SLEEP; its top rail is VDD
   * - tap
     - ``kumo_tap``
     - 5
     - substrate tie, the PWell of NW.b1 between the header's well and the logic's, and the start of the
       logic's VDDV rail under the strap
   * - buffer
     - ``kumo_dec4x16_buffer`` in rows 0 to 7, ``kumo_fill`` in rows 8 to 15
     - 5
     - inverter, nMOS 2 x 0.64 um, pMOS 3 x 0.855 um
   * - NAND4
     - ``kumo_dec4x16_nand4``
     - 19
     - A 2 x 0.69 um, B and C 5 x 0.72 um, D 4 x 0.90 um, pMOS 1.20 um each
   * - driver
     - ``kumo_wldrv``
     - 8
     - the library's wordline driver with its SLEEP clamp
   * - end cap
     - ``kumo_endcap``
     - 5
     - no well, both rails 0.24 um short of the right edge

The header's Activ starts 0.11 um from the left edge and runs 0.05 um into the tap, and its well
encloses it by NW.c, so 1.80 um of PWell is left against the logic's well in the tap (NW.b1). The
address buffers sit in rows 0 to 7, the buffer of ``A[k]`` in row 2k and that of ``A_N[k]`` in row
2k + 1. A buffer inverts, so the buffer of ``A[k]`` drives the complement line of bit k.

Wiring
------

- The eight address lines run on Metal2 over the NAND4 column, each pair under the two Via1 landings
  of its NAND4 input (A takes bit 3, the late one, and B to D bits 2 to 0). A row's word is set by the
  four Via1 that it places, one on each pair, and by nothing else.
- Each buffer's input comes from its pin on Metal3, and its output reaches its line on Metal3.
- Each NAND4 output reaches the driver's input on Metal3, and each wordline leaves on Metal3 at the
  right edge at the row's centre.
- VDDV runs on a Metal2 strap 1.2 um wide over the tap, which takes every header's drain bus and every
  row's logic rail.
- SLEEP runs on Metal2 over the header column and over the clamp column of the drivers, joined on
  Metal3 in the top row, which holds no buffer, so that no address pin runs beside it.
- VDD and VSS are Metal4 stripes 1 um wide over the header and the end cap column, with via stacks
  down to the header's VDD rails and to every VSS rail.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer and edge
   * - ``A[3:0]``, ``A_N[3:0]``
     - input
     - Metal3, left edge, in the row of its buffer
   * - ``SLEEP``
     - input
     - Metal2, bottom edge
   * - ``WL[15:0]``
     - output
     - Metal3, right edge, at the centre of its row
   * - ``VDD``, ``VSS``
     - supply
     - Metal4 stripes

The ungated copy ``kumo_dec4x16_ungated`` has ``kumo_strap`` in place of each header, which puts VDD
on the drain bus, so VDDV is VDD, and the drivers' SLEEP is tied to VSS. It has no SLEEP pin.

The Verilog model gives ``WL[i]`` as the AND of the row's four address lines and ``!SLEEP``, where a
true line is ``~A_N[k]`` and a complement line ``~A[k]``. With ``A_N = ~A`` that is
``(A == i) & !SLEEP``. It has no ``specify`` block until the macro has its Liberty.

Area
----

The LEF SIZE is 22.56 x 60.48 um at the sizes of ``spec/kumo_dec4x16.sizes.toml`` (address bit 3 one
FO4 late). With all four bits at once the sizer gives a smaller NAND4 and driver, and the same tiler
gives 18.72 x 60.48 um. The kit-cell decoder that ORFS places for the same function holds 726 um2 of
cells (``doc/wrap.rst``).

.. list-table::
   :header-rows: 1

   * - sizes
     - width (um)
     - area (um2)
     - over the kit-cell decoder
   * - lag of 1 FO4 on bit 3 (specification)
     - 22.56
     - 1364.4
     - 1.88
   * - no lag
     - 18.72
     - 1132.2
     - 1.56

Both come from ``python -m kumo.tiler`` on this change (2026-12-21), with 2 of the 10 units of each
address input kept for its own wiring (see Address pins). The zero-lag sizes were written by
``python -m kumo.sizer`` on a copy of ``spec/kumo_dec4x16.toml`` with ``lag_fo4 = [0, 0, 0, 0]``, and
that macro was run through the kit's DRC deck only. The plan forecast 1.92 and 1.52 times. Of each
row, the header, tap and end cap take 15 of the 47 sites (7.2 um), which is the area price of standby.

Address pins
------------

Each true or complementary address input may drive 10 C_u, where C_u is a third of the input of
``kumo_inv_1``. The limit holds the pin as a user's driver sees it: the buffer's input and the pin's
route from the left edge. In the extraction the route holds 0.76 fF outside the buffer cell, and with
its coupling to the buffer's output and to a neighbouring pin, which swing the other way, it adds
about 1.0 fF to the pin at typ_1p20V_25C (1.3 C_u). The specification therefore keeps 2 of the 10
units for that wiring (``input_wire`` in ``spec/kumo_dec4x16.toml``), and the sizer sizes the path
from an 8-unit buffer, whose input is 6.15 fF (7.65 C_u) on its own.

``make address`` (``kumo/char/address.py``) extracts the macro and measures each pin's charge over
swing on the extracted netlist, with SLEEP low and 77 fF on every wordline. Every A pin rises and
every A_N pin falls on an ideal ramp of one FO4, which steps the address from word 0 to word 15 and
back, so that neighbouring pins of two bits move the opposite way. C_u is measured in the same way, on
``kumo_inv_1`` driving four copies of itself. ``tests/test_address.py`` holds every pin to 10 C_u at
the four corners. It also checks C_u against the Liberty input of ``kumo_inv_1`` within 3%, and
``A_N[3]`` at typ_1p20V_25C against the extracted buffer variant on the same ramp plus its route's
capacitance within 3%.

.. list-table:: Address pins of the extracted macro (``doc/results/address.csv``, 2026-12-21)
   :header-rows: 1

   * - corner
     - C_u (fF)
     - least pin (C_u)
     - most pin (C_u)
   * - typ_1p20V_25C
     - 0.804
     - 8.63 (``A[0]``)
     - 8.94 (``A_N[2]``)
   * - slow_1p08V_125C
     - 0.774
     - 8.67 (``A[0]``)
     - 8.98 (``A_N[2]``)
   * - typ_0p60V_25C
     - 0.755
     - 8.69 (``A[0]``)
     - 9.01 (``A_N[2]``)
   * - slow_0p54V_m40C
     - 0.721
     - 8.73 (``A[0]``)
     - 9.07 (``A_N[2]``)

``A[0]`` and ``A_N[3]`` sit in the outer buffer rows and have one neighbouring pin, and the others two.
The cold corner is the worst, since the route's capacitance does not shrink with the unit. The
macro's extraction took 3.5 s and the bench 97 s of wall time on 8 workers.

Checks
------

``signoff/kumo_dec4x16.toml`` holds both macros as cells with ``row = false``: ``drc``, ``lvs``,
``pex``, ``lef``, ``original``, ``rebuilt`` (the committed schematics, models and LEF in ``macro/``)
and ``logic`` at the four corners on every word, with the address pairs legal only when they differ.
Every vector lasts 120 ns, because SLEEP is part of the wordline function and standby entry takes
55.9 ns at ss, 0.54 V, -40 C with an ideal SLEEP edge (``doc/results/entry.csv``). Until the macro has its Liberty the step
cannot follow each corner, so the typical corners run as long as the cold one. The run times are in
``doc/runs.rst``.
