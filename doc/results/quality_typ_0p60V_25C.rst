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
     - leakage into inputs (pA)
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
     - 0.1
     - 14.9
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
     - 0.2
     - 18.4
   * - ``kumo_nand2_1``
     - A
     - 7.26
     - 3.08
     - 0.355
     - 0.115
     - 896.8
     - 875.4
     - 886.1
     - 6605
     - 0.854
     - 0.3
     - 20.0
   * -
     - B
     -
     - 2.72
     - 0.287
     - 0.106
     - 860.8
     - 959.2
     - 910.0
     -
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
     - 0.3
     - 19.6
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
     -
   * - ``kumo_nand4f_1``
     - A
     - 21.77
     - 3.22
     - 0.465
     - 0.144
     - 1048.8
     - 1016.4
     - 1032.6
     - 40054
     - 1.848
     - 1.3
     - 21.2
   * -
     - B
     -
     - 5.87
     - 0.712
     - 0.121
     - 1747.4
     - 1865.5
     - 1806.4
     -
     -
     -
     -
   * -
     - C
     -
     - 5.46
     - 0.541
     - 0.099
     - 1742.9
     - 1862.6
     - 1802.7
     -
     -
     -
     -
   * -
     - D
     -
     - 5.35
     - 0.513
     - 0.096
     - 1756.3
     - 1922.9
     - 1839.6
     -
     -
     -
     -
   * - ``sg13g2_nand4_1``
     - A
     - 10.89
     - 3.22
     - 0.563
     - 0.175
     - 1937.0
     - 2045.1
     - 1991.1
     - 21675
     -
     - 0.3
     - 13.0
   * -
     - B
     -
     - 2.81
     - 0.464
     - 0.165
     - 1820.4
     - 2128.4
     - 1974.4
     -
     -
     -
     -
   * -
     - C
     -
     - 2.71
     - 0.383
     - 0.141
     - 1788.9
     - 2145.8
     - 1967.4
     -
     -
     -
     -
   * -
     - D
     -
     - 2.65
     - 0.368
     - 0.139
     - 1772.8
     - 2163.0
     - 1967.9
     -
     -
     -
     -
   * - ``kumo_nor2_1``
     - A
     - 10.89
     - 3.20
     - 0.381
     - 0.119
     - 1256.0
     - 1114.7
     - 1185.4
     - 12905
     - 1.710
     - 0.3
     - 30.8
   * -
     - B
     -
     - 3.54
     - 0.470
     - 0.133
     - 1014.3
     - 1102.8
     - 1058.5
     -
     -
     -
     -
   * - ``sg13g2_nor2_1``
     - A
     - 7.26
     - 2.83
     - 0.400
     - 0.141
     - 1060.5
     - 1018.9
     - 1039.7
     - 7546
     -
     - 0.4
     - 20.7
   * -
     - B
     -
     - 2.98
     - 0.390
     - 0.131
     - 943.9
     - 1030.1
     - 987.0
     -
     -
     -
     -

.. list-table:: typ_0p60V_25C: wordline drivers on 32 ``kumo_wlload`` and 0 fF of wire, SLEEP low, 750 ps input edges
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
     - 13.24
     - 734.3
     - 858.3
     - 346.1
     - 766.4
     - 11559
     - 0.938
     - 108.5
     - 0.180
     - 1.29
     - 0.162
     - 0.0161
   * - ``sg13g2_inv_8``
     - 18.14
     - 22.19
     - 664.6
     - 694.4
     - 252.7
     - 301.3
     - 12329
     -
     - 147.6
     -
     -
     -
     -
