Routed block
============

``flow/kumo_wrap`` is an ORFS design on the ``ihp-sg13g2`` platform in which OpenROAD places and
routes our four central cells beside the kit's own. Four kit flip-flops hold a 4-bit address, and
four kit inverters (``sg13g2_inv_1``) make its complement. Three 4:16 decoders sit side by side on
those eight lines:

.. list-table::
   :header-rows: 1

   * - outputs
     - decoder
     - cells
   * - ``wl_nand4``
     - the note's INV;NAND4;INV, bit 3 on the favoured input A of every NAND4
     - 8 ``kumo_inv_1`` address buffers, 16 ``kumo_nand4f_1``, 16 ``kumo_inv_1`` drivers
   * - ``wl_nand2``
     - the note's NAND2;INV;NAND2;INV, words 8 to 15 as a NOR2 of the two active-low predecoded lines
     - 16 ``kumo_nand2_1``, 14 ``kumo_inv_1``, 8 ``kumo_nor2_1``
   * - ``wl_kit``
     - ``16'b1 << a``, synthesised by Yosys
     - kit cells

``python -m kumo.wrap --out FILE`` writes the structural Verilog of our two decoders
(``flow/kumo_wrap/kumo_decoders.v``) from the designs of the sizer. Every gate of a word's tree that
computes the same function of the same address lines is one instance shared by the words, so the
address buffers, the predecoders and their inverters appear once. All our cells are at their unit
size. ``signoff``'s ``rebuilt`` check holds the committed file equal to a fresh one.

Flow
----

``make route`` runs ``scripts/route.sh``, which starts ORFS in its own run folder, ``build/flow``,
with ``NUM_CORES`` set from ``WORKERS``, and copies the final database, GDS, netlist, SDC and
parasitics into ``build/block``. ``[routed]`` in ``signoff/kumo.toml`` points at the database and
the GDS there. Every wordline leaves on 10 fF in the SDC, at a clock of 2 ns.

Our LEF, built GDS and Liberty are added to the platform's. Several settings are needed to keep our
cells as they are drawn:

- ``keep.tcl`` runs before the floorplan. It joins the supply pins with ``global_connect`` and only
  then marks our instances ``dont_touch``, because the platform's PDN script skips ``dont_touch``
  instances and would leave their supplies open.
- The nets on our cells are ``dont_touch`` too. Without this, repair splits an address line between
  buffers and stops with RSZ-3006 at a kept load.
- Our cells are on ``DONT_USE_CELLS``, since Yosys otherwise maps part of the kit-cell decoder onto
  them.
- Timing-driven global placement is off (``GPL_TIMING_DRIVEN = 0``) for the same RSZ-3006.
- The tracks follow the technology LEF's pitches, 0.48 um in x and 0.42 um in y, on which our pins
  are drawn, and the global router's layer adjustment is 0.3.
- Ports are not buffered, so each decoder drives its own outputs.

The GDS that this ORFS writes carries the pins on datatype 2 and their labels on datatype 25 of
each metal, so ``signoff`` reads it as it is, and no pin shapes are copied from datatype 16.

A test reads ``build/block/6_final.v`` and fails when any instance of our decoders is missing or
has another master, or when one of the four cells is not used.

Results
-------

``make check`` on 8 cores, 2026-12-20: the flow took 64 s of wall time and 1.4 core-minutes, and
``signoff run`` passed ``routed`` (each of the four cells used as now drawn, LVS of 1,086 devices,
the kit's DRC without a violation). ``python -m kumo.wrap --block build/block --report
build/results/wrap.csv`` reads the routed block in OpenROAD at two corners, each with the kit's and
our Liberty of that corner and the flow's parasitics, and writes ``doc/results/wrap.csv``. A
decoder's cells are its fan-in cone less the registers and the cells that another decoder shares,
so the four complement inverters count for none. Its delay is the worst, over its wordlines and
both edges, from the address register's output to the wordline port.

.. list-table:: Decoders of the routed block, from ``doc/results/wrap.csv``
   :header-rows: 1

   * - decoder
     - cells
     - cell area (um2)
     - placed area (um2)
     - delay, typ 1.2 V (ns)
     - delay, slow 1.08 V (ns)
     - leakage, typ (pW)
     - leakage, slow (pW)
   * - INV;NAND4;INV
     - 40
     - 479.0
     - 1257.4
     - 0.652
     - 1.058
     - 3833
     - 12664
   * - NAND2;INV;NAND2;INV with NOR2
     - 38
     - 279.4
     - 816.5
     - 0.426
     - 0.687
     - 2468
     - 13463
   * - kit cells
     - 22
     - 239.5
     - 283.0
     - 0.338
     - 0.541
     - 2850
     - 12081

.. list-table:: Our decoders over the kit-cell decoder, same run
   :header-rows: 1

   * - decoder
     - cell area
     - delay, typ
     - delay, slow
     - leakage, typ
     - leakage, slow
   * - INV;NAND4;INV
     - 2.00
     - 1.93
     - 1.96
     - 1.34
     - 1.05
   * - NAND2;INV;NAND2;INV with NOR2
     - 1.17
     - 1.26
     - 1.27
     - 0.87
     - 1.11

The ratios are reported and are not pass marks. Our decoders are built from unit cells at the
note's stage counts, while Yosys and the resizer give the kit's decoder 22 cells, NOR3s and NOR4s
among them and some at twice the drive. The INV;NAND4;INV decoder spends 73% of its area on sixteen
NAND4s of 21.8 um2, whose slow inputs take three fingers each so that the series stack drives like
the unit inverter. The placed area is the bounding box of a decoder's cells and depends on how the placer
mixed the three decoders, so it is no measure of density.

.. image:: pictures/kumo_wrap.png
   :width: 450

The picture is of the GDS that ``make pictures`` draws from ``build/block`` in the kit's colours.
