.. Written by python -m kumo.char.quality --out build/results: netlists CELL.spice from signoff extract, areas from the LEF SIZE, ngspice with the kit's mos_tt at 0.6 V and 25 C.

.. list-table:: typ_0p60V_25C: tt, 0.6 V, 25 C
   :header-rows: 1

   * - cell
     - input
     - area (um2)
     - pin (fF)
     - wiring (fF)
     - wiring share
     - FO4 rise (ps)
     - FO4 fall (ps)
     - FO4 (ps)
     - FO4 x area (ps um2)
     - over the kit's
     - leakage (pA)
   * - ``kumo_inv_1``
     - A
     - 5.44
     - 2.26
     - 0.328
     - 0.145
     - 693.6
     - 702.9
     - 698.2
     - 3801
     - 1.110
     - 14.7
   * - ``sg13g2_inv_1``
     - A
     - 5.44
     - 2.89
     - 0.361
     - 0.125
     - 616.9
     - 641.0
     - 628.9
     - 3423
     -
     - 18.2
   * - ``kumo_nand2_1``
     - A
     - 7.26
     - 3.08
     - 0.356
     - 0.116
     - 924.3
     - 905.0
     - 914.7
     - 7053
     - 0.912
     - 19.7
   * -
     - B
     -
     - 2.88
     - 0.356
     - 0.124
     - 922.7
     - 1021.1
     - 971.9
     -
     -
     -
   * - ``sg13g2_nand2_1``
     - A
     - 7.26
     - 3.11
     - 0.465
     - 0.150
     - 1053.8
     - 1037.2
     - 1045.5
     - 7730
     -
     - 19.3
   * -
     - B
     -
     - 2.83
     - 0.442
     - 0.156
     - 1019.9
     - 1110.4
     - 1065.1
     -
     -
     -
