/* Written by kumo.char.nldm (python -m kumo.char.nldm --out build/lib) from ngspice runs on the netlists of signoff extract,
   with the kit's mos_ss models at 0.54 V and -40 C. The slew index
   scales with the FO4 delay of kumo_inv_1 here, 11.25 ns. */

library (kumo_slow_0p54V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_max_transition : 349;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.54;
  operating_conditions (slow_0p54V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.54;
  }
  default_operating_conditions : slow_0p54V_m40C;
  lu_table_template (kumo_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("3.37, 7.87, 16.9, 36, 76.5, 163, 349");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  power_lut_template (kumo_energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("3.37, 7.87, 16.9, 36, 76.5, 163, 349");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  cell (kumo_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.0404601;
    leakage_power () {
      value : 0.0620916;
      when : "!A";
    }
    leakage_power () {
      value : 0.0188287;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "3.657, 4.38537, 5.81278, 8.63907, 14.6268, 27.5625, 56.0163", \
            "6.93535, 7.6622, 9.0987, 11.9383, 17.9386, 31.1602, 59.282", \
            "13.3905, 14.2497, 15.6841, 18.5352, 24.5636, 37.985, 65.9657", \
            "25.8544, 27.5633, 29.5946, 32.4747, 38.518, 51.9842, 80.2351", \
            "49.4764, 53.06, 57.1205, 61.8197, 68.0853, 81.5788, 109.939", \
            "94.0345, 101.736, 110.177, 119.734, 130.42, 144.749, 173.131", \
            "176.978, 193.397, 211.523, 231.606, 253.582, 278.631, 308.997" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.26631, 2.29621, 4.35582, 8.47547, 17.2281, 36.7991, 77.9924", \
            "1.30848, 2.298, 4.3556, 8.47352, 17.2314, 36.8025, 77.9807", \
            "1.94696, 2.64186, 4.40292, 8.47611, 17.2322, 36.7995, 78.0067", \
            "4.06312, 4.6129, 5.59967, 8.82018, 17.2352, 36.8041, 77.9965", \
            "8.66388, 9.78821, 10.6409, 12.0942, 18.191, 36.8108, 78.0036", \
            "18.8395, 20.6923, 22.0741, 23.5325, 26.0323, 39.0059, 78.026", \
            "40.938, 44.2386, 46.9822, 49.7589, 51.7538, 56.3556, 83.0235" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "4.53484, 5.81131, 8.3083, 13.2558, 23.7307, 46.6783, 96.2104", \
            "7.8037, 9.07842, 11.5888, 16.552, 27.0425, 50.2866, 99.4918", \
            "14.4055, 15.6718, 18.1739, 23.1548, 33.6796, 57.1214, 106.192", \
            "27.9167, 29.6346, 32.144, 37.1131, 47.6596, 71.153, 120.49", \
            "53.9926, 57.4019, 61.5365, 66.7917, 77.2918, 100.824, 150.273", \
            "104.282, 111.302, 119.705, 128.964, 140.668, 164.155, 213.652", \
            "200.38, 215.753, 233.138, 252.059, 273.794, 300.466, 349.885" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.27718, 4.14104, 7.86685, 15.3196, 31.159, 66.5665, 141.08", \
            "2.27828, 4.14084, 7.86741, 15.322, 31.158, 66.5663, 141.102", \
            "2.49873, 4.16548, 7.86738, 15.3214, 31.1593, 66.5576, 141.099", \
            "4.24221, 5.24756, 8.19424, 15.3195, 31.1555, 66.5635, 141.084", \
            "8.88964, 9.90246, 11.382, 16.4621, 31.1737, 66.5555, 141.094", \
            "19.1065, 20.791, 22.5687, 24.7438, 34.5027, 66.6115, 141.099", \
            "40.98, 44.2191, 47.404, 49.9433, 53.78, 74.4213, 141.235" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000600363, 0.000605038, 0.000602658, 0.000597266, 0.000599906, 0.00060975, 0.000605783", \
            "0.000589379, 0.000597374, 0.000602187, 0.000600759, 0.000601255, 0.000604512, 0.000607078", \
            "0.000583719, 0.000594452, 0.000591646, 0.000597291, 0.000592452, 0.000594845, 0.000598761", \
            "0.0006065, 0.000586431, 0.000570141, 0.000585852, 0.00058786, 0.000561417, 0.000581371", \
            "0.000520101, 0.000628455, 0.000589307, 0.000510237, 0.000576948, 0.000568486, 0.000516297", \
            "0.000549295, 0.000519339, 0.000559355, 0.000612985, 0.000408513, 0.000551305, 0.000526926", \
            "0.000561766, 0.000536508, 0.000656633, 0.000610968, 0.000574436, 0.000198882, 0.000496451" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-2.51555e-05, -1.73965e-05, -1.20378e-05, -8.63503e-06, -6.58416e-06, -5.3261e-06, -3.05522e-06", \
            "-3.40589e-05, -2.60494e-05, -1.87138e-05, -1.26698e-05, -8.84533e-06, -6.68185e-06, -5.36756e-06", \
            "-4.13879e-05, -3.45201e-05, -2.66396e-05, -1.92484e-05, -1.31205e-05, -8.80503e-06, -6.6644e-06", \
            "-4.87567e-05, -4.30805e-05, -3.4768e-05, -2.72298e-05, -1.95074e-05, -1.30909e-05, -8.76257e-06", \
            "-5.27217e-05, -4.91059e-05, -4.46079e-05, -3.54476e-05, -2.75128e-05, -1.93624e-05, -1.30332e-05", \
            "-6.01866e-05, -5.00407e-05, -4.90446e-05, -4.48514e-05, -3.59693e-05, -2.73765e-05, -1.93827e-05", \
            "-7.57277e-05, -6.54679e-05, -6.07039e-05, -5.01608e-05, -4.47677e-05, -3.59087e-05, -2.74466e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00216339;
      rise_capacitance : 0.00216413;
      fall_capacitance : 0.00216265;
      max_transition : 349;
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 0.0787686;
    leakage_power () {
      value : 0.122872;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0758206;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0632307;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0531512;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.11779, 4.85631, 6.29518, 9.13359, 15.131, 28.0765, 56.5266", \
            "7.38089, 8.1204, 9.56954, 12.4225, 18.4349, 31.673, 59.8016", \
            "13.9564, 14.699, 16.1429, 19.0088, 25.0535, 38.4818, 66.4844", \
            "26.9452, 28.2815, 30.0735, 32.9398, 38.9966, 52.4738, 80.7395", \
            "51.7809, 54.4866, 58.0444, 62.3832, 68.5325, 82.0654, 110.43", \
            "98.8804, 104.574, 112.177, 120.708, 131.043, 145.202, 173.623", \
            "187.064, 199.665, 215.551, 233.977, 254.721, 279.26, 309.459" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.74652, 2.77598, 4.83736, 8.95644, 17.7125, 37.2804, 78.4892", \
            "1.74632, 2.77547, 4.83636, 8.95682, 17.711, 37.2794, 78.4781", \
            "2.15499, 2.96837, 4.85256, 8.95979, 17.7119, 37.2866, 78.4812", \
            "4.1306, 4.62595, 5.84418, 9.19491, 17.7142, 37.2841, 78.4915", \
            "8.92907, 9.48614, 10.4694, 12.0809, 18.571, 37.2958, 78.4948", \
            "19.149, 20.3433, 21.9037, 23.3517, 26.0879, 39.3625, 78.5238", \
            "41.1174, 43.5842, 46.3919, 49.1431, 51.5276, 56.4449, 83.4011" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.27387, 6.55556, 9.06709, 14.0341, 24.5328, 47.7208, 97.3541", \
            "8.23361, 9.51944, 12.0457, 17.0402, 27.5794, 51.0028, 99.8847", \
            "14.2794, 15.5468, 18.0591, 23.0597, 33.6306, 57.1599, 106.436", \
            "26.5418, 28.2702, 30.9104, 35.8583, 46.4138, 69.9932, 119.503", \
            "49.9778, 53.0858, 57.3227, 63.2218, 73.6367, 97.1426, 146.731", \
            "94.6201, 100.608, 108.424, 118.549, 132.076, 155.371, 204.785", \
            "178.924, 191.37, 206.753, 225.585, 249.404, 280.894, 330.055" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.82537, 4.48022, 7.79052, 14.4107, 28.4782, 59.9246, 126.127", \
            "2.82659, 4.48076, 7.79014, 14.4107, 28.4775, 59.921, 126.113", \
            "3.09524, 4.56583, 7.79136, 14.4107, 28.4779, 59.9265, 126.118", \
            "5.02879, 5.96959, 8.45128, 14.4799, 28.4797, 59.9233, 126.123", \
            "9.69051, 10.9584, 12.7771, 16.8475, 28.8953, 59.9209, 126.117", \
            "20.0385, 21.9069, 24.3133, 27.7044, 34.9733, 60.979, 126.14", \
            "42.9497, 45.4297, 49.1193, 53.254, 59.9073, 74.9496, 128.677" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.25715, 4.99444, 6.43875, 9.28828, 15.3014, 28.2683, 56.7371", \
            "7.52602, 8.26398, 9.71869, 12.5823, 18.6101, 31.8653, 60.0075", \
            "14.1114, 14.8468, 16.297, 19.1742, 25.233, 38.6737, 66.6923", \
            "27.3142, 28.5248, 30.2351, 33.1108, 39.1818, 52.6763, 80.9464", \
            "52.6113, 55.1104, 58.439, 62.5907, 68.7325, 82.273, 110.643", \
            "100.879, 106.001, 112.965, 121.187, 131.336, 145.412, 173.851", \
            "192.259, 203.475, 217.914, 235.239, 255.356, 279.591, 309.69" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.87289, 2.90713, 4.97276, 9.10143, 17.8665, 37.4497, 78.6666", \
            "1.87594, 2.90889, 4.97365, 9.10132, 17.8677, 37.45, 78.661", \
            "2.13756, 3.04193, 4.98019, 9.10165, 17.8674, 37.4507, 78.6562", \
            "3.96047, 4.48212, 5.84566, 9.28314, 17.8702, 37.4488, 78.6675", \
            "8.25084, 9.09369, 10.1293, 11.9538, 18.6744, 37.4554, 78.6685", \
            "17.5683, 19.0259, 21.384, 23.0085, 25.9533, 39.4436, 78.6987", \
            "37.1507, 41.4144, 45.1751, 47.9358, 51.0842, 56.3263, 83.4818" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.78996, 7.04191, 9.52703, 14.4859, 25.0115, 48.3055, 97.9586", \
            "9.07366, 10.3281, 12.824, 17.7901, 28.344, 51.8333, 101.209", \
            "15.6339, 16.8863, 19.3797, 24.3598, 34.9062, 58.4711, 107.802", \
            "29.3194, 30.6375, 33.1469, 38.1231, 48.6904, 72.2378, 121.67", \
            "56.0809, 58.5181, 62.0256, 67.2151, 77.7997, 101.415, 150.998", \
            "107.658, 112.36, 119.216, 127.771, 139.809, 163.536, 213.224", \
            "206.675, 216.618, 229.831, 246.892, 268.225, 296.76, 346.741" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.82551, 4.47998, 7.78994, 14.4102, 28.4769, 59.9198, 126.136", \
            "2.82647, 4.48102, 7.79025, 14.4103, 28.4767, 59.9226, 126.121", \
            "2.83133, 4.48197, 7.79076, 14.4093, 28.4757, 59.9189, 126.114", \
            "3.46898, 4.87357, 7.8554, 14.4113, 28.4777, 59.9201, 126.119", \
            "6.63466, 7.76822, 9.91878, 15.1335, 28.4959, 59.925, 126.115", \
            "13.4253, 15.48, 18.3343, 21.7472, 31.3053, 59.977, 126.121", \
            "26.8481, 30.9861, 35.9406, 40.8775, 48.4209, 67.4382, 126.321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000812237, 0.000820982, 0.000823105, 0.00082134, 0.000826103, 0.000836963, 0.000832057", \
            "0.000796527, 0.000806574, 0.000816327, 0.000820097, 0.000824914, 0.000830807, 0.000834325", \
            "0.000775893, 0.000787868, 0.000801519, 0.000810489, 0.000811521, 0.00081844, 0.000825143", \
            "0.00078135, 0.000780856, 0.000792823, 0.000788212, 0.000800665, 0.000780475, 0.000804945", \
            "0.000792118, 0.000835002, 0.000783513, 0.00072763, 0.000780032, 0.000781172, 0.000735442", \
            "0.000733117, 0.00065556, 0.000850895, 0.00079635, 0.000611325, 0.000755457, 0.000739373", \
            "0.000772487, 0.000784499, 0.000788285, 0.000905876, 0.000769953, 0.000398008, 0.000702737" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000100345, 0.000108363, 0.000114581, 0.000118859, 0.000120979, 0.000122053, 0.000124091", \
            "8.84775e-05, 9.70779e-05, 0.000105727, 0.000113342, 0.000118115, 0.000120563, 0.000120951", \
            "7.75552e-05, 8.52192e-05, 9.5077e-05, 0.000104474, 0.000112469, 0.000118026, 0.000120401", \
            "6.74744e-05, 7.04204e-05, 8.31894e-05, 9.36471e-05, 0.000103805, 0.000112471, 0.000117958", \
            "5.51745e-05, 7.29532e-05, 7.332e-05, 8.25714e-05, 9.27659e-05, 0.000103839, 0.000112418", \
            "3.75714e-05, 4.14139e-05, 6.48078e-05, 7.24052e-05, 8.3082e-05, 9.2716e-05, 0.000103726", \
            "4.06912e-05, 3.941e-05, 6.1128e-05, 6.09294e-05, 7.13043e-05, 8.29282e-05, 9.25443e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000741649, 0.000750038, 0.000754721, 0.000757089, 0.000767142, 0.000785137, 0.000789589", \
            "0.000729876, 0.000739562, 0.000750968, 0.000757914, 0.000767195, 0.000779143, 0.000790075", \
            "0.000716397, 0.000724516, 0.00073947, 0.000751487, 0.000756502, 0.000768558, 0.000781218", \
            "0.000716254, 0.00071514, 0.000737022, 0.000732585, 0.000748994, 0.000733618, 0.000762964", \
            "0.000739319, 0.000762391, 0.000726968, 0.000682831, 0.000730522, 0.000737556, 0.000696755", \
            "0.000684165, 0.000622916, 0.000814682, 0.000742994, 0.000570673, 0.000714273, 0.000704036", \
            "0.000720428, 0.000746578, 0.000716831, 0.000884633, 0.000726821, 0.000363415, 0.000670213" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000382514, 0.000385554, 0.000384991, 0.000386546, 0.000385484, 0.000394802, 0.000407092", \
            "0.000378231, 0.000381518, 0.000384882, 0.000387019, 0.000387714, 0.000393552, 0.000396452", \
            "0.000372739, 0.000376232, 0.000380057, 0.000384288, 0.0003913, 0.000382815, 0.000384069", \
            "0.000358775, 0.000375423, 0.000379791, 0.000385315, 0.000391102, 0.000380169, 0.000382272", \
            "0.000376938, 0.000369255, 0.000359184, 0.000370222, 0.000376688, 0.000381358, 0.000386834", \
            "0.000382656, 0.000390093, 0.000381432, 0.000369385, 0.000372217, 0.000379343, 0.000384227", \
            "0.000349049, 0.000388289, 0.000334016, 0.000383586, 0.000367111, 0.00036902, 0.00037444" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00294095;
      rise_capacitance : 0.00294077;
      fall_capacitance : 0.00294113;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00262678;
      rise_capacitance : 0.00271386;
      fall_capacitance : 0.0025397;
      max_transition : 349;
    }
  }
  cell (kumo_nand4f_1) {
    area : 21.7728;
    cell_leakage_power : 0.159334;
    leakage_power () {
      value : 0.242491;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 0.216524;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 0.185765;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 0.190625;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 0.184375;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 0.15936;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 0.126484;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 0.16528;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 0.184828;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 0.159191;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 0.127645;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 0.136387;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 0.125416;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 0.1026;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 0.0690423;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 0.173333;
      when : "A&B&C&D";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B&C&D)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.74295, 5.46979, 6.90076, 9.73561, 15.7307, 28.6803, 57.1289", \
            "8.00516, 8.73459, 10.1777, 13.0271, 19.0387, 32.2789, 60.4079", \
            "14.5821, 15.3108, 16.7486, 19.6138, 25.655, 39.0873, 67.0945", \
            "28.1114, 29.1478, 30.68, 33.5359, 39.5958, 53.0827, 81.3382", \
            "54.1821, 56.2399, 59.2098, 63.0492, 69.1538, 82.6722, 111.034", \
            "103.932, 108.308, 114.266, 122.02, 131.871, 145.787, 174.235", \
            "198.118, 207.357, 220.315, 236.674, 256.277, 280.096, 310.05" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.61249, 3.6415, 5.69985, 9.82069, 18.5767, 38.1482, 79.3497", \
            "2.6134, 3.64258, 5.70067, 9.82035, 18.5733, 38.1494, 79.3518", \
            "2.82357, 3.71565, 5.70477, 9.81969, 18.5744, 38.1519, 79.3512", \
            "4.54922, 5.01089, 6.41713, 9.96555, 18.5767, 38.1516, 79.3487", \
            "9.4997, 10.088, 10.6427, 12.5288, 19.3548, 38.1545, 79.3435", \
            "20.0484, 21.0976, 22.246, 23.604, 26.4794, 40.1392, 79.3815", \
            "43.1136, 44.884, 47.2775, 49.1261, 51.8216, 56.9013, 84.1183" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "6.2545, 7.50787, 9.98412, 14.8958, 25.2884, 48.2205, 97.3685", \
            "9.23091, 10.4895, 12.9812, 17.921, 28.3499, 51.5179, 99.9423", \
            "15.2737, 16.5216, 19.0103, 23.959, 34.4252, 57.7193, 106.49", \
            "28.0138, 29.4226, 31.8666, 36.7706, 47.2299, 70.5823, 119.608", \
            "52.6717, 55.0867, 58.7785, 64.1705, 74.4849, 97.7814, 146.888", \
            "99.9228, 104.395, 111.072, 120.146, 133.077, 156.091, 205.036", \
            "189.742, 198.801, 211.654, 228.64, 251.133, 281.917, 330.5" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22031, 5.86306, 9.14749, 15.7187, 29.6794, 60.8904, 126.599", \
            "4.21888, 5.86224, 9.1475, 15.7187, 29.6813, 60.8909, 126.59", \
            "4.28671, 5.85769, 9.14931, 15.7191, 29.6799, 60.8887, 126.59", \
            "5.70778, 6.88236, 9.55901, 15.7337, 29.683, 60.8907, 126.597", \
            "10.7052, 11.7757, 13.3791, 17.7548, 29.994, 60.8931, 126.588", \
            "21.4354, 22.8621, 25.0644, 28.1129, 35.7919, 61.8789, 126.605", \
            "44.8906, 47.2435, 50.1171, 54.3291, 60.2336, 75.4627, 129.062" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.5672, 6.32801, 7.80751, 10.6988, 16.7494, 29.7482, 58.2427", \
            "8.79725, 9.56097, 11.0545, 13.9654, 20.0451, 33.3406, 61.5236", \
            "15.3484, 16.106, 17.5947, 20.5231, 26.6391, 40.1453, 68.2078", \
            "29.1933, 30.0216, 31.504, 34.4191, 40.5522, 54.1129, 82.4332", \
            "56.3109, 57.9625, 60.4398, 63.9576, 70.0865, 83.6699, 112.118", \
            "108.491, 111.858, 116.966, 123.849, 132.997, 146.779, 175.29", \
            "208.579, 215.509, 225.84, 240.155, 258.627, 281.436, 311.048" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.85552, 3.89025, 5.95946, 10.0915, 18.8631, 38.4472, 79.6604", \
            "2.85551, 3.89198, 5.9598, 10.0917, 18.8623, 38.4444, 79.6729", \
            "2.87238, 3.90161, 5.96263, 10.0934, 18.8622, 38.4526, 79.6757", \
            "3.77871, 4.46359, 6.27542, 10.1142, 18.8711, 38.4482, 79.6712", \
            "7.63732, 8.31358, 9.38064, 12.0536, 19.3041, 38.4669, 79.6771", \
            "15.9628, 17.3001, 19.0897, 21.3941, 25.1455, 40.1332, 79.693", \
            "34.904, 37.0648, 40.4896, 45.1024, 49.2903, 55.6096, 84.0184" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "8.44813, 9.68905, 12.1533, 17.0604, 27.4548, 50.5435, 99.7797", \
            "11.3206, 12.5659, 15.0422, 19.9714, 30.42, 53.7155, 102.336", \
            "17.2699, 18.5164, 20.9944, 25.9318, 36.4051, 59.7528, 108.815", \
            "29.8949, 31.1585, 33.6379, 38.5803, 49.052, 72.418, 121.427", \
            "54.8922, 56.7611, 59.9535, 65.2845, 75.8048, 99.2041, 148.377", \
            "102.806, 106.064, 111.562, 119.699, 132.537, 156.25, 205.516", \
            "193.869, 200.141, 210.155, 225.035, 246.389, 277.484, 327.991" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22204, 5.8644, 9.14841, 15.7188, 29.6807, 60.893, 126.611", \
            "4.22013, 5.86296, 9.14812, 15.718, 29.6815, 60.8932, 126.599", \
            "4.2243, 5.86646, 9.14955, 15.7198, 29.6805, 60.8912, 126.6", \
            "4.57513, 6.11914, 9.21128, 15.7223, 29.6834, 60.8925, 126.599", \
            "6.89253, 8.45234, 11.1612, 16.7543, 29.8048, 60.8921, 126.598", \
            "12.6541, 14.8233, 18.1451, 23.364, 33.9354, 61.6535, 126.607", \
            "24.6315, 28.7156, 34.304, 41.1741, 51.3406, 72.4169, 129.005" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.81024, 6.58556, 8.09049, 11.0205, 17.1297, 30.2024, 58.7766", \
            "9.04245, 9.82336, 11.3412, 14.2893, 20.4163, 33.7823, 62.0377", \
            "15.5903, 16.3659, 17.8826, 20.8509, 27.0181, 40.5858, 68.723", \
            "29.5218, 30.3055, 31.8021, 34.7521, 40.9372, 54.5592, 82.958", \
            "57.2027, 58.7124, 60.9593, 64.3244, 70.4805, 84.1243, 112.651", \
            "110.793, 113.629, 118.372, 124.774, 133.495, 147.264, 175.831", \
            "213.565, 219.855, 229.184, 242.206, 259.977, 282.169, 311.585" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "3.15913, 4.20279, 6.28108, 10.4256, 19.2076, 38.825, 80.0695", \
            "3.16219, 4.20532, 6.28194, 10.4234, 19.2118, 38.8232, 80.0651", \
            "3.13784, 4.19088, 6.28062, 10.4253, 19.2105, 38.8134, 80.0701", \
            "3.80747, 4.63083, 6.4405, 10.4178, 19.2092, 38.819, 80.0771", \
            "7.34843, 8.09722, 9.02922, 12.0221, 19.4856, 38.8273, 80.0738", \
            "15.0485, 16.5544, 18.6187, 20.6799, 24.948, 40.3298, 80.0718", \
            "31.3031, 35.5026, 38.4308, 43.0394, 47.9951, 55.1008, 84.1687" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "9.59849, 10.8356, 13.2954, 18.1968, 28.6024, 51.5444, 101.132", \
            "12.6346, 13.8751, 16.3462, 21.2711, 31.6863, 54.941, 103.812", \
            "18.8595, 20.0964, 22.5695, 27.5004, 37.961, 61.3006, 110.32", \
            "31.9902, 33.2313, 35.6965, 40.625, 51.0869, 74.4622, 123.532", \
            "58.4656, 59.9364, 62.716, 67.7044, 78.166, 101.549, 150.742", \
            "109.558, 111.984, 116.203, 123.191, 135.116, 158.631, 207.86", \
            "207.693, 211.809, 219.676, 231.757, 250.45, 279.988, 330.104" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.222, 5.86429, 9.14854, 15.7188, 29.6809, 60.8911, 126.735", \
            "4.22009, 5.86296, 9.14814, 15.7189, 29.6817, 60.9012, 126.659", \
            "4.22615, 5.86506, 9.15017, 15.7191, 29.6811, 60.8922, 126.605", \
            "4.2886, 5.88323, 9.16048, 15.722, 29.6815, 60.892, 126.593", \
            "5.56864, 6.92039, 9.97991, 16.1102, 29.6864, 60.8943, 126.595", \
            "9.55621, 11.8491, 14.8704, 20.4848, 32.1664, 61.3019, 126.594", \
            "18.4258, 22.3148, 25.8624, 34.2936, 46.81, 70.012, 128.272" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.98486, 6.78471, 8.32496, 11.3036, 17.4741, 30.6255, 59.285", \
            "9.22703, 10.0302, 11.584, 14.5772, 20.7662, 34.2051, 62.5332", \
            "15.7763, 16.5774, 18.1336, 21.1474, 27.372, 41.0037, 69.2201", \
            "29.767, 30.5426, 32.0592, 35.0504, 41.2928, 54.9905, 83.464", \
            "57.8794, 59.2628, 61.4055, 64.6544, 70.8458, 84.5549, 113.16", \
            "112.347, 115.123, 119.423, 125.602, 133.954, 147.721, 176.349", \
            "217.472, 222.983, 232.095, 244.009, 261.211, 282.858, 312.099" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "3.42904, 4.48187, 6.571, 10.7262, 19.5245, 39.154, 80.4335", \
            "3.42995, 4.48303, 6.57163, 10.7259, 19.5195, 39.1536, 80.4146", \
            "3.38652, 4.45711, 6.55993, 10.7212, 19.5217, 39.1486, 80.4225", \
            "3.81356, 4.76957, 6.618, 10.6797, 19.5148, 39.1519, 80.4333", \
            "7.06507, 7.87923, 8.96557, 11.9525, 19.6491, 39.1402, 80.4283", \
            "14.313, 15.8909, 18.2965, 20.2715, 24.7851, 40.4758, 80.415", \
            "29.8209, 32.6144, 37.0413, 40.899, 46.8295, 54.5369, 84.3206" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "10.0066, 11.2413, 13.6996, 18.6038, 28.9935, 52.1923, 101.562", \
            "13.2905, 14.5293, 16.9974, 21.9119, 32.3672, 55.6393, 104.57", \
            "19.8448, 21.0823, 23.55, 28.4794, 38.9416, 62.3084, 111.299", \
            "33.4151, 34.6534, 37.1171, 42.046, 52.5066, 75.9547, 125.002", \
            "60.9531, 62.2164, 64.7841, 69.734, 80.1871, 103.547, 152.836", \
            "114.527, 116.763, 120.059, 126.304, 137.504, 160.946, 210.152", \
            "217.799, 221.506, 227.137, 237.492, 254.26, 282.483, 332.26" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22091, 5.8634, 9.14898, 15.7183, 29.6812, 60.9065, 126.805", \
            "4.22013, 5.86295, 9.148, 15.7186, 29.6807, 60.8952, 126.618", \
            "4.22361, 5.86366, 9.14937, 15.718, 29.6804, 60.8995, 126.662", \
            "4.26252, 5.88032, 9.15892, 15.7205, 29.6801, 60.8878, 126.593", \
            "4.84186, 6.22139, 9.49304, 15.812, 29.6968, 60.895, 126.589", \
            "7.77032, 9.41336, 12.9366, 18.8232, 31.2827, 60.994, 126.603", \
            "16.1109, 16.6621, 22.9459, 30.1001, 42.6858, 68.2672, 127.879" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00085218, 0.000856635, 0.000857402, 0.000854836, 0.000858827, 0.000869467, 0.000864437", \
            "0.000838042, 0.000843939, 0.000851741, 0.000854122, 0.000858394, 0.00086412, 0.000867513", \
            "0.000823843, 0.000830544, 0.000836435, 0.000845231, 0.000845702, 0.000852291, 0.000858817", \
            "0.000815927, 0.000795714, 0.000821677, 0.000825591, 0.000835058, 0.000814972, 0.000838832", \
            "0.000825171, 0.000823772, 0.000817081, 0.000798369, 0.000806427, 0.000815177, 0.00076997", \
            "0.000816086, 0.000821005, 0.00093157, 0.000817991, 0.000665841, 0.000783455, 0.000773079", \
            "0.000779374, 0.000854488, 0.000739327, 0.00103352, 0.0008016, 0.00043991, 0.000734201" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000571963, 0.000577228, 0.000581336, 0.000586259, 0.000587792, 0.000585219, 0.000584127", \
            "0.000560341, 0.000566081, 0.000572776, 0.000579486, 0.000584291, 0.000585055, 0.000579897", \
            "0.000547189, 0.000553885, 0.000561763, 0.000570255, 0.000577604, 0.000583795, 0.000583502", \
            "0.000525236, 0.000546006, 0.000549137, 0.000558672, 0.000568764, 0.000577034, 0.000583053", \
            "0.000541135, 0.000535897, 0.000526121, 0.000542082, 0.000557558, 0.000568409, 0.000576637", \
            "0.000519452, 0.000514702, 0.000547, 0.000537234, 0.000547521, 0.000556223, 0.000567945", \
            "0.000506108, 0.000537009, 0.000513125, 0.000540605, 0.000535297, 0.000551547, 0.00055525" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00127347, 0.0012958, 0.0013177, 0.00133781, 0.00136417, 0.00139735, 0.00141444", \
            "0.00124062, 0.00126551, 0.00129646, 0.00132501, 0.00135694, 0.00138876, 0.00141611", \
            "0.00121325, 0.00123424, 0.00126516, 0.00130092, 0.00133264, 0.00137067, 0.00140412", \
            "0.00118178, 0.00119883, 0.00122656, 0.00126803, 0.0013066, 0.0013218, 0.00137804", \
            "0.00117888, 0.00119868, 0.00120992, 0.00124772, 0.00125897, 0.00130731, 0.00129762", \
            "0.00119312, 0.00124986, 0.00131099, 0.0012322, 0.00112864, 0.00125524, 0.00128621", \
            "0.00109933, 0.00119728, 0.00109597, 0.00147624, 0.00123682, 0.000912783, 0.00123038" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000783141, 0.000786753, 0.000788022, 0.000790169, 0.00078087, 0.000794963, 0.000787296", \
            "0.000775893, 0.000779246, 0.000783123, 0.000786852, 0.000787543, 0.000787855, 0.000792798", \
            "0.00076103, 0.000767002, 0.000774469, 0.000781563, 0.000786007, 0.000785763, 0.000788324", \
            "0.000740828, 0.000751984, 0.000763167, 0.000774003, 0.000782789, 0.000780984, 0.000781714", \
            "0.000791733, 0.000766779, 0.000749293, 0.000762911, 0.000771658, 0.000777921, 0.000784381", \
            "0.00072369, 0.000677438, 0.000757298, 0.000762794, 0.000768658, 0.000771929, 0.000779437", \
            "0.000784829, 0.000706231, 0.000814139, 0.000707687, 0.00076105, 0.000770147, 0.000772017" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0012647, 0.00129143, 0.00131982, 0.00134759, 0.00138277, 0.00142898, 0.00146015", \
            "0.00123725, 0.00126643, 0.0013014, 0.00133539, 0.00137434, 0.00141553, 0.00145529", \
            "0.00121328, 0.0012395, 0.00127444, 0.00131535, 0.00135317, 0.00139895, 0.00144233", \
            "0.00118092, 0.00121342, 0.00123866, 0.00128592, 0.00133146, 0.00135434, 0.00141878", \
            "0.00118052, 0.00120573, 0.00121493, 0.00127722, 0.00128631, 0.0013444, 0.00134361", \
            "0.00120117, 0.00127345, 0.00131353, 0.00125609, 0.00117446, 0.00129287, 0.00133657", \
            "0.00111484, 0.00119767, 0.00111347, 0.00151083, 0.00127277, 0.000965653, 0.00128292" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0015044, 0.0015069, 0.00150798, 0.00150081, 0.00148224, 0.00151338, 0.00152086", \
            "0.00150037, 0.00150266, 0.00150542, 0.00150464, 0.00147075, 0.00150874, 0.00149018", \
            "0.00148332, 0.0014806, 0.00148255, 0.00148294, 0.00150195, 0.00149857, 0.00150531", \
            "0.00149945, 0.00151035, 0.00152303, 0.00153296, 0.0015425, 0.0015733, 0.00149038", \
            "0.00150468, 0.00156048, 0.0015729, 0.00160167, 0.00161479, 0.0016265, 0.00146634", \
            "0.00154498, 0.00143295, 0.00153029, 0.00149748, 0.00149652, 0.00150153, 0.00150627", \
            "0.00145731, 0.00156979, 0.00158114, 0.00145789, 0.00148454, 0.00152538, 0.00152306" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0013011, 0.0013354, 0.00137216, 0.00140932, 0.00145488, 0.00151385, 0.001559", \
            "0.00128103, 0.00131661, 0.00135843, 0.00140003, 0.0014478, 0.00149922, 0.00155138", \
            "0.0012616, 0.00129574, 0.00133697, 0.00138443, 0.00142971, 0.00148431, 0.00153707", \
            "0.00123239, 0.00127776, 0.00130692, 0.00135829, 0.00141194, 0.00144305, 0.00151574", \
            "0.00123508, 0.0012653, 0.00127383, 0.0013571, 0.00137014, 0.00143668, 0.00144413", \
            "0.00125614, 0.00133278, 0.00136833, 0.00133392, 0.00127304, 0.00138456, 0.00144072", \
            "0.00119473, 0.00125104, 0.00118356, 0.00158651, 0.00136061, 0.00107047, 0.00138789" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00217873, 0.00218111, 0.0021825, 0.00217402, 0.00217967, 0.0021502, 0.00217034", \
            "0.00217478, 0.00217746, 0.00218021, 0.00218179, 0.00215842, 0.00216317, 0.00220293", \
            "0.00216831, 0.00217423, 0.00217753, 0.00218297, 0.00213968, 0.00217792, 0.00216706", \
            "0.00214766, 0.00216413, 0.00216378, 0.00216973, 0.00217363, 0.0022135, 0.00218579", \
            "0.00217847, 0.00209958, 0.00209795, 0.00207069, 0.00205473, 0.00205071, 0.0023263", \
            "0.0022352, 0.0023245, 0.00216418, 0.00213756, 0.00213181, 0.00214075, 0.00214402", \
            "0.00197819, 0.00227638, 0.002129, 0.00228307, 0.00224618, 0.00228883, 0.00228857" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0030834;
      rise_capacitance : 0.00308322;
      fall_capacitance : 0.00308359;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00575256;
      rise_capacitance : 0.00601607;
      fall_capacitance : 0.00548905;
      max_transition : 349;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00537071;
      rise_capacitance : 0.00564965;
      fall_capacitance : 0.00509177;
      max_transition : 349;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00529959;
      rise_capacitance : 0.00561501;
      fall_capacitance : 0.00498417;
      max_transition : 349;
    }
  }
  cell (kumo_nor2_1) {
    area : 10.8864;
    cell_leakage_power : 0.113979;
    leakage_power () {
      value : 0.243885;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.153721;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0272482;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0310627;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A|B)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.39166, 6.33785, 8.21724, 11.965, 19.9359, 37.4892, 75.2091", \
            "8.67603, 9.62563, 11.5181, 15.29, 23.2804, 41.0481, 78.4703", \
            "15.2415, 16.1916, 18.0826, 21.8619, 29.8825, 47.7509, 85.155", \
            "28.6348, 29.7584, 31.6854, 35.4681, 43.4965, 61.3897, 98.9963", \
            "54.4931, 56.4135, 59.5175, 64.0006, 72.0772, 90.0316, 127.709", \
            "103.397, 107.313, 113.264, 121.277, 132.596, 150.898, 188.707", \
            "195.879, 204.127, 215.967, 231.889, 252.684, 280.201, 319.452" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.03206, 3.25619, 5.70542, 10.6042, 21.0185, 44.2778, 93.2695", \
            "2.03662, 3.25639, 5.70547, 10.6042, 21.0137, 44.2754, 93.2535", \
            "2.04872, 3.25918, 5.70967, 10.6047, 21.0134, 44.2802, 93.2645", \
            "2.68084, 3.67449, 5.89458, 10.6111, 21.0136, 44.2803, 93.2652", \
            "4.95527, 6.37222, 8.35567, 12.0476, 21.1948, 44.2777, 93.261", \
            "10.1545, 12.6663, 15.9207, 19.8269, 25.9884, 45.2607, 93.2734", \
            "20.7341, 25.1671, 31.8086, 37.9854, 45.967, 58.1107, 96.0597" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.96581, 7.27831, 9.83641, 14.8607, 25.424, 48.4688, 98.0996", \
            "9.21613, 10.5319, 13.1053, 18.1481, 28.7328, 52.0738, 101.38", \
            "15.7878, 17.1025, 19.6748, 24.7381, 35.3595, 58.9068, 108.082", \
            "29.7789, 31.0688, 33.6226, 38.6808, 49.3259, 72.9293, 122.368", \
            "57.8908, 60.0853, 63.2978, 68.3168, 78.9408, 102.588, 152.153", \
            "112.542, 117.004, 123.161, 131.182, 142.342, 165.867, 215.514", \
            "218.675, 227.861, 240.378, 256.343, 276.519, 302.217, 351.701" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "3.47621, 5.36445, 9.12393, 16.6167, 32.5087, 67.9792, 142.593", \
            "3.47843, 5.36552, 9.12355, 16.6177, 32.507, 67.9792, 142.587", \
            "3.48179, 5.36448, 9.12533, 16.6159, 32.5094, 67.9785, 142.589", \
            "4.11905, 5.7243, 9.16821, 16.6222, 32.5106, 67.979, 142.595", \
            "7.96937, 8.90319, 11.2058, 17.2912, 32.5053, 67.9737, 142.597", \
            "16.6304, 18.7465, 20.5387, 23.8589, 34.8711, 68.0132, 142.59", \
            "34.4852, 38.2571, 42.8383, 47.4697, 52.1753, 74.6042, 142.699" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.57685, 5.5518, 7.45651, 11.2227, 19.1867, 36.6919, 74.4151", \
            "7.58375, 8.56224, 10.4788, 14.2663, 22.2583, 39.9934, 77.0252", \
            "13.6635, 14.6552, 16.5591, 20.3517, 28.372, 46.2231, 83.5603", \
            "25.5093, 27.1411, 29.4962, 33.2654, 41.2674, 59.1639, 96.7322", \
            "47.9217, 50.9075, 55.0654, 60.4696, 68.6996, 86.5419, 124.185", \
            "89.6163, 95.8781, 103.811, 113.682, 126.48, 145.18, 182.684", \
            "166.542, 179.607, 195.73, 215.302, 238.956, 269.216, 308.847" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.03183, 3.25567, 5.70548, 10.6041, 21.0127, 44.2798, 93.2596", \
            "2.03125, 3.2573, 5.70576, 10.604, 21.0133, 44.2806, 93.2649", \
            "2.46446, 3.45322, 5.72283, 10.6049, 21.0129, 44.2782, 93.2641", \
            "4.47305, 5.29622, 6.82292, 10.8735, 21.0171, 44.2798, 93.2592", \
            "9.09371, 10.1246, 11.8113, 14.157, 22.071, 44.2806, 93.2647", \
            "18.5428, 20.9442, 23.0745, 25.5102, 30.4265, 46.9676, 93.2806", \
            "40.4937, 43.8526, 47.2564, 51.3692, 56.0932, 65.8832, 99.5544" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.35156, 6.65191, 9.17937, 14.152, 24.6445, 47.6049, 97.1308", \
            "8.59622, 9.8924, 12.4317, 17.4266, 27.9444, 51.2086, 100.422", \
            "15.1747, 16.4593, 18.9897, 23.9998, 34.5564, 58.0268, 107.118", \
            "29.03, 30.4318, 32.9495, 37.9294, 48.5057, 72.0391, 121.389", \
            "56.153, 58.9639, 62.5177, 67.5851, 78.0928, 101.681, 151.162", \
            "108.611, 114.283, 121.42, 130.064, 141.493, 164.967, 214.505", \
            "209.803, 221.573, 236.483, 254.035, 275.072, 301.259, 350.711" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "3.0723, 4.93578, 8.66241, 16.1155, 31.9547, 67.3516, 141.885", \
            "3.07011, 4.9356, 8.66298, 16.116, 31.9527, 67.3534, 141.885", \
            "3.11411, 4.93617, 8.66288, 16.1157, 31.9536, 67.36, 141.896", \
            "4.285, 5.566, 8.80147, 16.1151, 31.9484, 67.3573, 141.887", \
            "8.63508, 9.65826, 11.4307, 17.0574, 31.9644, 67.3557, 141.893", \
            "18.3213, 20.2112, 22.0754, 24.5571, 34.76, 67.3935, 141.875", \
            "40.4397, 43.1612, 46.3933, 49.3384, 53.3727, 74.6773, 142.018" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0014211, 0.00142184, 0.00141765, 0.00141495, 0.00141348, 0.00142484, 0.00142577", \
            "0.00141763, 0.00141969, 0.00142169, 0.00141694, 0.00141974, 0.00141857, 0.00141729", \
            "0.00140894, 0.00141091, 0.00141126, 0.00141219, 0.00141839, 0.00141219, 0.00141847", \
            "0.00141735, 0.00137932, 0.00140892, 0.00142088, 0.00142016, 0.00139836, 0.00140751", \
            "0.00148973, 0.00149771, 0.00142599, 0.00142648, 0.00140492, 0.00141573, 0.00139534", \
            "0.00135273, 0.00119997, 0.00135486, 0.00143449, 0.00125849, 0.00134847, 0.00137144", \
            "0.00142994, 0.00137106, 0.00163706, 0.00101007, 0.00143731, 0.00105523, 0.00132595" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-3.62684e-05, -2.25677e-05, -8.5808e-06, 5.8595e-06, 2.04296e-05, 3.6252e-05, 5.56932e-05", \
            "-4.89633e-05, -3.50856e-05, -1.86471e-05, -8.05472e-07, 1.62712e-05, 3.25656e-05, 4.85084e-05", \
            "-6.08541e-05, -4.74919e-05, -3.05581e-05, -1.11965e-05, 8.84355e-06, 2.87762e-05, 4.52226e-05", \
            "-7.35304e-05, -5.76634e-05, -4.16141e-05, -2.29718e-05, -1.15293e-06, 2.11629e-05, 4.15886e-05", \
            "-8.02936e-05, -6.81116e-05, -5.36471e-05, -3.32618e-05, -1.27075e-05, 1.13094e-05, 3.39724e-05", \
            "-8.60452e-05, -7.39518e-05, -6.08198e-05, -4.71647e-05, -2.30621e-05, -3.20517e-07, 2.39989e-05", \
            "-8.73119e-05, -8.91213e-05, -7.02378e-05, -5.26733e-05, -3.68052e-05, -1.04695e-05, 1.20081e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00107838, 0.00108339, 0.00108534, 0.00108009, 0.00107759, 0.0010904, 0.00108641", \
            "0.00106661, 0.00107458, 0.00108132, 0.00108274, 0.00107932, 0.00108257, 0.00109035", \
            "0.00104415, 0.00105897, 0.00107139, 0.0010789, 0.00107932, 0.00107069, 0.00107636", \
            "0.00107671, 0.00105537, 0.0010649, 0.00106415, 0.0010751, 0.00107197, 0.0010534", \
            "0.00100988, 0.000999542, 0.00107825, 0.000991977, 0.00106039, 0.00106823, 0.00105452", \
            "0.00105342, 0.00116066, 0.000938887, 0.00120731, 0.000918607, 0.00105713, 0.00105335", \
            "0.000996075, 0.000990532, 0.00103245, 0.00090814, 0.00127229, 0.000791857, 0.00105776" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.00016556, -0.000152456, -0.00014068, -0.000131526, -0.000125961, -0.000123345, -0.000120954", \
            "-0.000181671, -0.000169549, -0.000155891, -0.000142443, -0.0001321, -0.000125821, -0.000123089", \
            "-0.000195162, -0.000184396, -0.000171735, -0.0001575, -0.000143352, -0.000131914, -0.000125723", \
            "-0.000209694, -0.00019683, -0.000186381, -0.000173422, -0.000158342, -0.000143252, -0.000131897", \
            "-0.000218909, -0.000208921, -0.000200382, -0.00018756, -0.000174252, -0.000158201, -0.000143256", \
            "-0.000226304, -0.000217755, -0.000210541, -0.000202591, -0.000188606, -0.00017418, -0.000158358", \
            "-0.000249167, -0.000237291, -0.000224381, -0.00021223, -0.000202987, -0.000188732, -0.00017444" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00299359;
      rise_capacitance : 0.00286823;
      fall_capacitance : 0.00311894;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003373;
      rise_capacitance : 0.00337233;
      fall_capacitance : 0.00337367;
      max_transition : 349;
    }
  }
}
