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

Generator limits
----------------

``make limits`` draws the variants listed in ``kumo/limits.py`` under names of their own, with
schematics and Verilog from the netlist generator and LEF from ``kumo.views.lef``, writes
``build/limits/kumo_limits.toml`` and runs ``signoff run build/limits/kumo_limits.toml --only
drc,lvs,abutment,logic,lef``. It is repeatable and not part of CI. The variants are not library cells.

On 2026-12-20, on 8 cores, the run took 11 s of wall time and 46 s of CPU time, and all five checks
passed on all eight variants (lef 24 of 24 items, lvs 16 of 16, drc 8 of 8, logic 33 of 33,
abutment 1 of 1). The same run with the strap growth taken out of ``kumo/slices/stack.py``, in a
scratch clone, failed ``drc`` on both one-chain NAND2 variants with two M1.d errors each (the A and B
straps), which is the fault that the growth mends.

.. list-table::
   :header-rows: 1

   * - topology
     - scale
     - fingers or chain copies
     - width (um)
   * - ``kumo_inv_1``
     - 0.6 (0.30 um nMOS, the narrowest finger)
     - 1
     - 1.44
   * - ``kumo_inv_1``
     - 1.24 (1.24 um pMOS, the widest finger)
     - 1
     - 1.44
   * - ``kumo_inv_1``
     - 2.48
     - 2
     - 1.92
   * - ``kumo_inv_1``
     - 1.8 (two output columns joined by the bus)
     - 3
     - 2.40
   * - ``kumo_nand2_1``
     - 0.3 (0.30 um fingers)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - 0.7 (the last scale whose gap holds both input straps)
     - 1
     - 1.92
   * - ``kumo_nand2_1``
     - 0.6
     - 2
     - 2.88
   * - ``kumo_nand2_1``
     - 1.4 (the last scale whose gap holds both input straps)
     - 2
     - 2.88

An earlier record of this kind, from the first landing, rested on a scratch script that was not kept
and is replaced by this one.
