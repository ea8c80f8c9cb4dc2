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
     - leakage into inputs (pA)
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
     - 5.7
     - 36.6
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
     - 10.2
     - 48.3
   * - ``kumo_nand2_1``
     - A
     - 7.26
     - 3.30
     - 0.355
     - 0.108
     - 74.0
     - 75.2
     - 74.6
     - 562
     - 0.919
     - 20.8
     - 65.4
   * -
     - B
     -
     - 3.00
     - 0.287
     - 0.096
     - 76.3
     - 78.5
     - 77.4
     -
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
     - 15.1
     - 61.4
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
     -
   * - ``kumo_nand4f_1``
     - A
     - 21.77
     - 3.44
     - 0.465
     - 0.135
     - 86.5
     - 86.3
     - 86.4
     - 3601
     - 2.390
     - 80.1
     - 131.8
   * -
     - B
     -
     - 6.63
     - 0.712
     - 0.107
     - 162.9
     - 141.1
     - 152.0
     -
     -
     -
     -
   * -
     - C
     -
     - 6.24
     - 0.541
     - 0.087
     - 168.1
     - 144.9
     - 156.5
     -
     -
     -
     -
   * -
     - D
     -
     - 6.15
     - 0.513
     - 0.083
     - 182.2
     - 148.6
     - 165.4
     -
     -
     -
     -
   * - ``sg13g2_nand4_1``
     - A
     - 10.89
     - 3.42
     - 0.563
     - 0.165
     - 120.4
     - 148.0
     - 134.2
     - 1507
     -
     - 20.3
     - 66.8
   * -
     - B
     -
     - 3.06
     - 0.464
     - 0.152
     - 118.9
     - 152.5
     - 135.7
     -
     -
     -
     -
   * -
     - C
     -
     - 2.97
     - 0.383
     - 0.129
     - 120.2
     - 153.8
     - 137.0
     -
     -
     -
     -
   * -
     - D
     -
     - 2.91
     - 0.368
     - 0.127
     - 121.8
     - 155.0
     - 138.4
     -
     -
     -
     -
   * - ``kumo_nor2_1``
     - A
     - 10.89
     - 3.48
     - 0.381
     - 0.109
     - 96.3
     - 104.3
     - 100.3
     - 1092
     - 1.594
     - 11.7
     - 77.3
   * -
     - B
     -
     - 3.76
     - 0.470
     - 0.125
     - 83.3
     - 97.2
     - 90.2
     -
     -
     -
     -
   * - ``sg13g2_nor2_1``
     - A
     - 7.26
     - 3.06
     - 0.400
     - 0.131
     - 99.0
     - 89.8
     - 94.4
     - 685
     -
     - 20.2
     - 63.2
   * -
     - B
     -
     - 3.18
     - 0.390
     - 0.123
     - 92.2
     - 87.4
     - 89.8
     -
     -
     -
     -

.. list-table:: typ_1p20V_25C: wordline drivers on 32 ``kumo_wlload`` and 0 fF of wire, SLEEP low, 80 ps input edges
   :header-rows: 1

   * - cell
     - area (um2)
     - pin (fF)
     - WL rise (ps)
     - WL fall (ps)
     - WL rise slew (ps)
     - WL fall slew (ps)
     - delay x area (ps um2)
     - over the kit's
     - leakage (pA)
     - clamp share of device area
     - clamp on WL (fF)
     - clamp share of the driver's WL
     - clamp share of the wordline
   * - ``kumo_wldrv``
     - 14.52
     - 14.19
     - 71.3
     - 74.5
     - 84.3
     - 78.3
     - 1058
     - 0.988
     - 263.2
     - 0.180
     - 1.24
     - 0.161
     - 0.0146
   * - ``sg13g2_inv_8``
     - 18.14
     - 23.81
     - 61.1
     - 56.9
     - 64.0
     - 47.3
     - 1071
     -
     - 386.7
     -
     -
     -
     -
