.. Written by python -m kumo.char.quality --out build/results: netlists CELL.spice from signoff extract, areas from the LEF SIZE, ngspice with the kit's mos_tt at 1.2 V and 25 C.

.. list-table:: typ_1p20V_25C: tt, 1.2 V, 25 C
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
     - 2.41
     - 0.328
     - 0.136
     - 57.0
     - 63.0
     - 60.0
     - 326
     - 1.055
     - 30.9
   * - ``sg13g2_inv_1``
     - A
     - 5.44
     - 3.09
     - 0.361
     - 0.117
     - 54.8
     - 58.8
     - 56.8
     - 309
     -
     - 38.1
   * - ``kumo_nand2_1``
     - A
     - 7.26
     - 3.30
     - 0.356
     - 0.108
     - 76.1
     - 77.5
     - 76.8
     - 595
     - 0.974
     - 44.6
   * -
     - B
     -
     - 3.17
     - 0.356
     - 0.112
     - 81.2
     - 82.9
     - 82.0
     -
     -
     -
   * - ``sg13g2_nand2_1``
     - A
     - 7.26
     - 3.31
     - 0.465
     - 0.141
     - 78.3
     - 86.0
     - 82.1
     - 611
     -
     - 46.2
   * -
     - B
     -
     - 3.09
     - 0.442
     - 0.143
     - 79.8
     - 88.6
     - 84.2
     -
     -
     -
