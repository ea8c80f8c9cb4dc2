Routed block
============

``flow/kumo_wrap`` is an ORFS design on the ``ihp-sg13g2`` platform in which OpenROAD places and
routes our six row cells beside the kit's own. Four kit flip-flops hold a 4-bit address, and four
kit inverters (``sg13g2_inv_1``) make its complement. Three 4:16 decoders sit side by side on those
eight lines:

.. list-table::
   :header-rows: 1

   * - outputs
     - decoder
     - cells
   * - ``wl_nand4``
     - the note's INV;NAND4;INV, bit 3 on the favoured input A of every NAND4, each word driven by
       the wordline driver
     - 8 ``kumo_inv_1`` address buffers, 16 ``kumo_nand4f_1``, 16 ``kumo_wldrv``, one ``sg13g2_tielo``
       on SLEEP, and 32 ``kumo_wlload`` on ``wl_nand4[0]``
   * - ``wl_nand2``
     - the note's NAND2;INV;NAND2;INV, words 8 to 15 as a NOR2 of the two active-low predecoded lines
     - 16 ``kumo_nand2_1``, 14 ``kumo_inv_1``, 8 ``kumo_nor2_1``
   * - ``wl_kit``
     - ``16'b1 << a``, synthesised by Yosys
     - kit cells

``python -m kumo.wrap --out FILE`` writes the structural Verilog of our two decoders
(``flow/kumo_wrap/kumo_decoders.v``) from the designs of the sizer. Every gate of a word's tree that
computes the same function of the same address lines is one instance shared by the words, so the
address buffers, the predecoders and their inverters appear once. Apart from the wordline driver,
all our cells are at their unit size. ``signoff``'s ``rebuilt`` check holds the committed file equal
to a fresh one.

The SLEEP inputs of the sixteen drivers share one kit tie cell that holds them low, because on a
solid VDD the clamp would only fight the driver's pMOS. Word 0 of ``wl_nand4`` carries 32
``kumo_wlload``, one bit's load each, so that its delay is timed on the gates of a real row. The
placer puts them where it likes, since none is fixed. Yosys removes a cell that drives nothing, so the
generator marks the loads ``keep``.

Flow
----

``make route`` runs ``scripts/route.sh``, which starts ORFS in its own run folder, ``build/flow``,
with ``NUM_CORES`` set from ``WORKERS``, and copies the final database, GDS, netlist, SDC and
parasitics into ``build/block``. ``[routed]`` in ``signoff/kumo.toml`` points at the database and
the GDS there. Every wordline leaves on 10 fF in the SDC, at a clock of 2 ns, except
``wl_nand4[0]``. Its 32 loads are the bits that the 10 fF stands in for on the other wordlines, so
its port carries no load of its own and the load is not counted twice.

Our LEF, built GDS and Liberty are added to the platform's. Several settings are needed to keep our
cells as they are drawn:

- ``keep.tcl`` runs before the floorplan. It joins the supply pins with ``global_connect`` and only
  then marks our instances ``dont_touch``, because the platform's PDN script skips ``dont_touch``
  instances and would leave their supplies open. The loads get their VDD and VSS this way.
- The nets on our cells are ``dont_touch`` too. Without this, repair splits an address line between
  buffers and stops with RSZ-3006 at a kept load.
- The tie cell on SLEEP is ``dont_touch`` as well, so that no repair step resizes, buffers or
  replaces it.
- Our cells are on ``DONT_USE_CELLS``, since Yosys otherwise maps part of the kit-cell decoder onto
  them.
- Timing-driven global placement is off (``GPL_TIMING_DRIVEN = 0``) for the same RSZ-3006.
- The tracks follow the technology LEF's pitches, 0.48 um in x and 0.42 um in y, on which our pins
  are drawn, and the global router's layer adjustment is 0.3.
- Ports are not buffered, so each decoder drives its own outputs.

The GDS that this ORFS writes carries the pins on datatype 2 and their labels on datatype 25 of
each metal, so ``signoff`` reads it as it is, and no pin shapes are copied from datatype 16.

A test reads ``build/block/6_final.v`` and fails when any instance of our decoders, the tie or one
of the 32 loads is missing, has another master or sits on other nets than in the generated netlist,
when the block holds an instance under a decoder that the netlist lacks, or when one of our six
cells is not used. Another reads ``build/block/6_final.sdc`` and fails unless ``wl_nand4[0]`` alone
leaves without the 10 fF.

Results
-------

``scripts/route.sh 4``, 2026-12-21: the flow took 60 s of wall time and 1.3 core-minutes, and
``signoff run signoff/kumo.toml --only routed`` passed ``routed`` (each of the six cells used as now
drawn, LVS of 1,420 devices, the kit's DRC without a violation). ``python -m kumo.wrap --block
build/block --report build/results/wrap.csv`` reads the routed block in OpenROAD at two corners,
each with the kit's and our Liberty of that corner and the flow's parasitics, and writes the table
that ``make views`` copies to ``doc/results/wrap.csv``. A decoder's cells are its fan-in cone less
the registers and the cells that another decoder shares, so the four complement inverters count for
none. The tie on SLEEP has no timing arc, so it is added to the cone of the drivers it holds. A
decoder's delay is the worst, over its wordlines that carry the SDC load and both edges, from the
address register's output to the wordline port. The row of ``wl_nand4[0]`` gives that wordline's
delay on the same terms, and its cells, area and leakage are those of its 32 loads.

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
   * - INV;NAND4;INV, words 1 to 15 on 10 fF
     - 41
     - 631.4
     - 1117.7
     - 0.646
     - 1.044
     - 8590
     - 40150
   * - INV;NAND4;INV, word 0 on 32 ``kumo_wlload``
     - 32
     - 174.2
     - 419.1
     - 0.675
     - 1.069
     - 915
     - 3044
   * - NAND2;INV;NAND2;INV with NOR2
     - 38
     - 279.4
     - 558.8
     - 0.408
     - 0.658
     - 2468
     - 13460
   * - kit cells
     - 22
     - 239.5
     - 698.5
     - 0.331
     - 0.530
     - 2850
     - 12080

Word 0 is 29 ps slower than the worst of the other fifteen at typ and 25 ps slower at slow. OpenSTA
puts 89.1 fF on its net, 77.2 fF of load pins and 11.9 fF of wire, against 12.1 fF on
``wl_nand4[5]``, and the driver's stage takes 116 ps into the former and 61 ps into the latter at
typ (``report_net`` and ``report_checks`` on ``build/block``). The rest of word 0's path is faster
than that of word 5, so the difference in the table is smaller than that of the driver's stage.

.. list-table:: Our decoders over the kit-cell decoder, same run
   :header-rows: 1

   * - decoder
     - cell area
     - delay, typ
     - delay, slow
     - leakage, typ
     - leakage, slow
   * - INV;NAND4;INV
     - 2.64
     - 1.95
     - 1.97
     - 3.01
     - 3.32
   * - NAND2;INV;NAND2;INV with NOR2
     - 1.17
     - 1.23
     - 1.24
     - 0.87
     - 1.11

The ratios are reported and are not pass marks. Our decoders are built from unit cells at the
note's stage counts, while Yosys and the resizer give the kit's decoder 22 cells, NOR3s and NOR4s
among them and some at twice the drive. The INV;NAND4;INV decoder spends 55% of its area on sixteen
NAND4s of 21.8 um2, whose slow inputs take three fingers each so that the series stack drives like
the unit inverter, and 37% on the sixteen drivers of 14.5 um2, which also give 59% of its leakage at
typ. The placed area is the bounding box of a group's cells and depends on how the placer mixed the
three decoders and the loads, so it is no measure of density.

.. image:: pictures/kumo_wrap.png
   :width: 450

The picture is of the GDS that ``make pictures`` draws from ``build/block`` in the kit's colours.
