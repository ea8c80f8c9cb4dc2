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
            "3.6577, 4.38537, 5.82053, 8.67374, 14.7265, 28.2498, 56.7165", \
            "6.93666, 7.66591, 9.09922, 11.9485, 18.0022, 31.5259, 59.9928", \
            "13.4172, 14.2582, 15.6908, 18.5403, 24.5735, 38.1008, 66.5681", \
            "25.9123, 27.6054, 29.6242, 32.4911, 38.5321, 52.0181, 80.4789", \
            "49.6368, 53.1695, 57.274, 61.9004, 68.127, 81.61, 109.992", \
            "94.3618, 101.899, 110.498, 119.957, 130.693, 144.831, 173.203", \
            "177.631, 193.962, 212.356, 232.259, 254.338, 279.253, 309.153" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.2663, 2.29621, 4.35551, 8.47514, 17.2296, 36.7976, 77.9937", \
            "1.29687, 2.29633, 4.35511, 8.47499, 17.2293, 36.7975, 77.9935", \
            "1.92952, 2.60386, 4.39349, 8.4751, 17.2311, 36.7958, 77.9931", \
            "3.99327, 4.55659, 5.53558, 8.74527, 17.23, 36.7943, 77.9918", \
            "8.47705, 9.45191, 10.4228, 11.8615, 18.0898, 36.8014, 77.9928", \
            "18.3478, 20.0803, 21.6747, 23.1964, 25.5703, 38.8423, 78.0007", \
            "40.2835, 43.4126, 46.1288, 48.4592, 50.9245, 55.4793, 82.6993" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "4.53634, 5.81131, 8.31718, 13.2912, 23.8322, 47.3765, 96.9342", \
            "7.80718, 9.0835, 11.5905, 16.564, 27.111, 50.6593, 100.219", \
            "14.4113, 15.6776, 18.1838, 23.1596, 33.6903, 57.248, 106.811", \
            "27.9428, 29.6601, 32.1649, 37.1352, 47.6747, 71.1874, 120.755", \
            "54.0691, 57.523, 61.628, 66.8174, 77.3378, 100.859, 150.334", \
            "104.395, 111.566, 119.872, 129.236, 140.772, 164.248, 213.735", \
            "200.825, 216.088, 233.437, 252.505, 274.229, 300.699, 350.075" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.27742, 4.14104, 7.8676, 15.3213, 31.1598, 66.5636, 141.098", \
            "2.2777, 4.14122, 7.8681, 15.3209, 31.1599, 66.5637, 141.098", \
            "2.46456, 4.15728, 7.86799, 15.3206, 31.1586, 66.5633, 141.098", \
            "4.14711, 5.15358, 8.12493, 15.3199, 31.1588, 66.5608, 141.097", \
            "8.64635, 9.71604, 11.1785, 16.3907, 31.1606, 66.5643, 141.091", \
            "18.456, 20.285, 22.1067, 24.276, 34.1838, 66.5682, 141.104", \
            "40.1399, 43.3177, 46.2837, 49.1549, 52.7704, 73.6023, 141.152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000600671, 0.000605038, 0.000607501, 0.000609108, 0.00060995, 0.000610398, 0.000610589", \
            "0.000593888, 0.000599864, 0.000602587, 0.00060441, 0.000606331, 0.00060732, 0.000607834", \
            "0.000587008, 0.000593518, 0.000598871, 0.000600418, 0.000597096, 0.000601163, 0.000602271", \
            "0.000580239, 0.00058648, 0.000592869, 0.000597576, 0.000596878, 0.000587877, 0.000590281", \
            "0.00057355, 0.000580028, 0.000586639, 0.00059209, 0.000595308, 0.000588682, 0.000564087", \
            "0.000566985, 0.000573334, 0.000579707, 0.000588042, 0.000591087, 0.000590725, 0.00056235", \
            "0.000560384, 0.000566527, 0.000573057, 0.000579253, 0.000587072, 0.00058941, 0.000581015" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-2.46712e-05, -1.73965e-05, -1.19506e-05, -8.48086e-06, -6.49489e-06, -5.4937e-06, -5.02872e-06", \
            "-3.36523e-05, -2.5872e-05, -1.86517e-05, -1.28697e-05, -8.91823e-06, -6.65015e-06, -5.5906e-06", \
            "-4.15286e-05, -3.4013e-05, -2.64398e-05, -1.90799e-05, -1.32149e-05, -8.88274e-06, -6.68503e-06", \
            "-4.91765e-05, -4.18094e-05, -3.44433e-05, -2.70074e-05, -1.94442e-05, -1.30066e-05, -8.85556e-06", \
            "-5.66388e-05, -4.93784e-05, -4.22498e-05, -3.50029e-05, -2.72754e-05, -1.92828e-05, -1.29419e-05", \
            "-6.40249e-05, -5.68998e-05, -4.97808e-05, -4.28255e-05, -3.52944e-05, -2.71505e-05, -1.92777e-05", \
            "-7.1284e-05, -6.43474e-05, -5.74013e-05, -5.04334e-05, -4.3143e-05, -3.52435e-05, -2.719e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00216516;
      rise_capacitance : 0.00216531;
      fall_capacitance : 0.00216501;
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
            "4.11918, 4.85631, 6.30294, 9.16659, 15.2268, 28.7564, 57.2307", \
            "7.38658, 8.12376, 9.57074, 12.4321, 18.4975, 32.0302, 60.5062", \
            "13.9686, 14.7051, 16.149, 19.0112, 25.0623, 38.6011, 67.0785", \
            "27.0094, 28.3413, 30.0935, 32.9503, 39.0071, 52.5067, 80.9824", \
            "51.889, 54.6408, 58.1783, 62.4396, 68.5845, 82.0905, 110.489", \
            "99.0815, 104.934, 112.319, 121.007, 131.28, 145.294, 173.69", \
            "187.663, 200.324, 216.115, 234.378, 255.485, 279.857, 309.623" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.7467, 2.77598, 4.83643, 8.95674, 17.7128, 37.2841, 78.487", \
            "1.74667, 2.77587, 4.83651, 8.95723, 17.7126, 37.2841, 78.4868", \
            "2.11048, 2.92569, 4.84357, 8.95724, 17.7105, 37.284, 78.4872", \
            "4.05486, 4.53067, 5.72599, 9.12455, 17.714, 37.2792, 78.4834", \
            "8.54053, 9.34864, 10.277, 11.938, 18.4248, 37.2861, 78.4801", \
            "18.4084, 19.8188, 21.3535, 22.9443, 25.5712, 39.1851, 78.4799", \
            "40.3517, 42.8695, 45.4511, 47.9195, 50.5862, 55.4506, 83.017" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.27479, 6.55556, 9.07142, 14.0598, 24.6238, 48.2133, 97.8627", \
            "8.23505, 9.52124, 12.046, 17.0433, 27.6175, 51.2139, 100.867", \
            "14.2839, 15.5485, 18.0637, 23.0624, 33.6366, 57.2392, 106.897", \
            "26.5682, 28.3018, 30.9197, 35.8648, 46.4191, 70.001, 119.658", \
            "50.0732, 53.148, 57.4092, 63.2525, 73.6509, 97.1595, 146.746", \
            "94.8302, 100.793, 108.654, 118.64, 132.144, 155.399, 204.812", \
            "179.316, 191.575, 207.204, 226.089, 249.707, 281.136, 330.136" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.82529, 4.48022, 7.79012, 14.41, 28.477, 59.9209, 126.119", \
            "2.82545, 4.48044, 7.79013, 14.41, 28.4768, 59.9208, 126.119", \
            "3.07108, 4.54997, 7.79028, 14.4103, 28.4767, 59.9204, 126.119", \
            "4.95614, 5.92641, 8.40475, 14.4627, 28.4765, 59.9227, 126.117", \
            "9.56874, 10.8116, 12.6512, 16.6914, 28.8112, 59.9255, 126.116", \
            "19.6596, 21.4789, 23.8834, 27.3097, 34.7286, 60.894, 126.118", \
            "41.9696, 44.8038, 48.2231, 52.529, 59.16, 74.54, 128.585" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.25845, 4.99444, 6.44674, 9.32334, 15.4024, 28.9538, 57.448", \
            "7.52846, 8.26807, 9.71991, 12.5931, 18.6743, 32.2275, 60.7233", \
            "14.1184, 14.8513, 16.3035, 19.1788, 25.2415, 38.7996, 67.2963", \
            "27.3677, 28.5859, 30.2532, 33.1223, 39.1932, 52.7065, 81.2022", \
            "52.7528, 55.2265, 58.5408, 62.6512, 68.7768, 82.2995, 110.707", \
            "101.184, 106.347, 113.184, 121.499, 131.544, 145.51, 173.919", \
            "192.781, 203.758, 218.201, 235.56, 256.098, 280.17, 309.863" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "1.8729, 2.90713, 4.97304, 9.10073, 17.8664, 37.4502, 78.6653", \
            "1.87173, 2.90748, 4.97356, 9.1013, 17.8659, 37.4498, 78.6652", \
            "2.12335, 3.00179, 4.97304, 9.10245, 17.8671, 37.4484, 78.6649", \
            "3.8637, 4.39974, 5.72476, 9.23358, 17.868, 37.4496, 78.66", \
            "8.00235, 8.9422, 10.0068, 11.8512, 18.5149, 37.4551, 78.6499", \
            "17.0025, 18.7718, 20.6474, 22.5285, 25.4148, 39.2663, 78.6673", \
            "36.8651, 40.2811, 43.7536, 46.913, 50.0615, 55.2658, 83.1175" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.79163, 7.04191, 9.53367, 14.5056, 25.06, 48.6442, 98.291", \
            "9.07458, 10.3295, 12.8256, 17.8009, 28.3593, 51.9462, 101.594", \
            "15.6385, 16.8928, 19.3892, 24.3634, 34.9138, 58.5103, 108.161", \
            "29.331, 30.6531, 33.1615, 38.1446, 48.7032, 72.2634, 121.916", \
            "56.2756, 58.6323, 62.078, 67.2507, 77.8479, 101.442, 151.024", \
            "108.163, 112.86, 119.443, 128.044, 139.907, 163.623, 213.288", \
            "207.33, 217.198, 230.692, 247.661, 268.964, 296.97, 346.932" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "2.82527, 4.47998, 7.79041, 14.41, 28.477, 59.9209, 126.119", \
            "2.82533, 4.48019, 7.79023, 14.4098, 28.4769, 59.9208, 126.119", \
            "2.82538, 4.48032, 7.79035, 14.4104, 28.4777, 59.9198, 126.118", \
            "3.38642, 4.76833, 7.82664, 14.4096, 28.4759, 59.9211, 126.117", \
            "6.10412, 7.50681, 9.7051, 15.01, 28.4768, 59.921, 126.11", \
            "12.2628, 14.5628, 17.4395, 21.2233, 30.8973, 59.9211, 126.114", \
            "25.9114, 30.2038, 35.04, 40.2326, 47.1768, 66.4703, 126.234" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000812377, 0.000820982, 0.000827603, 0.000832437, 0.000835283, 0.000836909, 0.000837673", \
            "0.000799654, 0.000808902, 0.000816673, 0.000823618, 0.00082945, 0.000832859, 0.000834595", \
            "0.000788707, 0.000797069, 0.000806239, 0.000813481, 0.000816111, 0.00082438, 0.000827843", \
            "0.000778812, 0.000786256, 0.00079494, 0.00080385, 0.000809467, 0.000806827, 0.000813531", \
            "0.000768757, 0.000776282, 0.000783659, 0.000793256, 0.000801038, 0.000801314, 0.000783178", \
            "0.000759232, 0.000766422, 0.000774571, 0.000785177, 0.000791793, 0.000796335, 0.000774959", \
            "0.000749931, 0.000756824, 0.000764779, 0.000773366, 0.000784533, 0.00078994, 0.000786491" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000100979, 0.000108363, 0.000114599, 0.000119006, 0.000121506, 0.00012283, 0.000123468", \
            "8.86584e-05, 9.71762e-05, 0.000105807, 0.000113023, 0.000118237, 0.000121251, 0.000122677", \
            "7.75034e-05, 8.58996e-05, 9.52185e-05, 0.00010467, 0.000112394, 0.000118198, 0.000121148", \
            "6.68038e-05, 7.49413e-05, 8.40831e-05, 9.37956e-05, 0.00010385, 0.000112485, 0.000118194", \
            "5.63414e-05, 6.43456e-05, 7.31569e-05, 8.26637e-05, 9.30932e-05, 0.000103891, 0.000112435", \
            "4.60599e-05, 5.38687e-05, 6.25614e-05, 7.17502e-05, 8.19307e-05, 9.30967e-05, 0.000103818", \
            "3.60434e-05, 4.35908e-05, 5.21258e-05, 6.12027e-05, 7.11062e-05, 8.18326e-05, 9.29072e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000741622, 0.000750038, 0.000758998, 0.000768196, 0.00077724, 0.000786379, 0.000795043", \
            "0.000732338, 0.000741884, 0.000751329, 0.000761311, 0.000772163, 0.000782383, 0.000791695", \
            "0.000723357, 0.000733162, 0.000744492, 0.000754409, 0.000760984, 0.000775038, 0.000785322", \
            "0.000715147, 0.000724574, 0.000736223, 0.000748515, 0.000757742, 0.0007597, 0.000772198", \
            "0.000707394, 0.000716631, 0.000727265, 0.000740913, 0.00075304, 0.000757482, 0.000744113", \
            "0.000701164, 0.000709483, 0.000720366, 0.00073471, 0.000746767, 0.000756393, 0.000739352", \
            "0.0006969, 0.000704112, 0.000713758, 0.0007255, 0.000741995, 0.000752971, 0.000754723" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000383341, 0.000385554, 0.00038732, 0.000388665, 0.000389667, 0.000390049, 0.00039036", \
            "0.000378376, 0.000381585, 0.000385103, 0.000387417, 0.000389765, 0.00039105, 0.0003916", \
            "0.000373618, 0.000376707, 0.000380737, 0.000385729, 0.000390393, 0.000390866, 0.000392074", \
            "0.000369122, 0.000372075, 0.000375682, 0.000379265, 0.000383904, 0.000392586, 0.000395381", \
            "0.00036482, 0.00036777, 0.000371026, 0.000374868, 0.00037942, 0.000381602, 0.000382001", \
            "0.000360625, 0.00036327, 0.000366624, 0.000370254, 0.000374447, 0.000379456, 0.000386977", \
            "0.000356051, 0.000358873, 0.000362328, 0.00036588, 0.000369789, 0.00037432, 0.000379135" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00294215;
      rise_capacitance : 0.00294221;
      fall_capacitance : 0.00294209;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0026275;
      rise_capacitance : 0.00271511;
      fall_capacitance : 0.00253989;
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
            "4.74422, 5.46979, 6.90928, 9.77032, 15.83, 29.3597, 57.8342", \
            "8.01062, 8.73911, 10.1788, 13.0379, 19.1019, 32.6348, 61.1111", \
            "14.5922, 15.3169, 16.7572, 19.6172, 25.6659, 39.2058, 67.6845", \
            "28.1618, 29.1788, 30.6988, 33.5546, 39.6097, 53.1077, 81.59", \
            "54.2701, 56.3406, 59.2857, 63.1184, 69.1892, 82.695, 111.092", \
            "104.141, 108.493, 114.592, 122.356, 132.035, 145.893, 174.299", \
            "198.598, 207.956, 220.929, 237.189, 257.006, 280.642, 310.227" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.61239, 3.6415, 5.70098, 9.82148, 18.5779, 38.1495, 79.3527", \
            "2.61209, 3.64165, 5.70074, 9.81961, 18.5765, 38.1489, 79.3525", \
            "2.78166, 3.69539, 5.70084, 9.81832, 18.575, 38.147, 79.3519", \
            "4.45335, 4.94852, 6.3554, 9.9269, 18.5776, 38.1451, 79.3506", \
            "9.22219, 9.7852, 10.5352, 12.4322, 19.1845, 38.1515, 79.3358", \
            "19.6051, 20.5543, 21.7469, 23.1554, 25.9612, 39.8999, 79.3614", \
            "42.5062, 44.1199, 46.0916, 48.2389, 50.7607, 55.7868, 83.7553" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "6.2571, 7.50787, 9.99111, 14.9275, 25.3885, 48.7504, 97.9208", \
            "9.23464, 10.492, 12.9819, 17.9252, 28.3966, 51.7646, 100.938", \
            "15.279, 16.5275, 19.0148, 23.9612, 34.4315, 57.8063, 106.985", \
            "28.0396, 29.4355, 31.8736, 36.7835, 47.2372, 70.5911, 119.771", \
            "52.7693, 55.162, 58.8164, 64.1911, 74.5061, 97.7938, 146.905", \
            "100.108, 104.619, 111.221, 120.286, 133.138, 156.12, 205.065", \
            "190.191, 199.282, 212.211, 229.155, 251.508, 282.114, 330.58" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22112, 5.86306, 9.14902, 15.719, 29.6807, 60.8897, 126.593", \
            "4.21971, 5.86298, 9.14797, 15.7184, 29.6811, 60.8899, 126.593", \
            "4.2659, 5.85128, 9.14711, 15.7181, 29.6813, 60.8899, 126.593", \
            "5.67566, 6.80283, 9.51633, 15.7216, 29.6809, 60.8888, 126.593", \
            "10.5182, 11.5366, 13.2141, 17.6135, 29.9207, 60.8896, 126.589", \
            "21.022, 22.4341, 24.5599, 27.8086, 35.4746, 61.7475, 126.594", \
            "44.0254, 46.1254, 49.048, 53.1076, 59.6096, 75.0852, 128.965" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.56782, 6.32801, 7.81554, 10.7329, 16.8531, 30.4432, 58.9694", \
            "8.80094, 9.56475, 11.0563, 13.9773, 20.1091, 33.7084, 62.2408", \
            "15.3514, 16.1115, 17.6028, 20.5272, 26.6493, 40.2641, 68.8047", \
            "29.2089, 30.0352, 31.514, 34.434, 40.5612, 54.1451, 82.6938", \
            "56.4283, 58.0764, 60.5654, 63.9974, 70.1111, 83.6904, 112.162", \
            "108.76, 112.159, 117.24, 124.113, 133.116, 146.868, 175.35", \
            "208.711, 215.905, 226.591, 240.872, 259.199, 281.867, 311.25" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.85399, 3.89025, 5.95891, 10.0916, 18.8636, 38.4557, 79.6801", \
            "2.85409, 3.89019, 5.95944, 10.0912, 18.8629, 38.4552, 79.6799", \
            "2.85238, 3.89058, 5.95989, 10.0909, 18.8627, 38.4538, 79.6789", \
            "3.66187, 4.42856, 6.17403, 10.0976, 18.8634, 38.4559, 79.6752", \
            "7.31701, 8.10497, 9.1879, 11.7846, 19.1725, 38.4513, 79.6726", \
            "15.3929, 16.8819, 18.821, 21.0493, 24.8921, 39.7792, 79.6857", \
            "33.2885, 36.1938, 39.8283, 43.7917, 47.9454, 54.4568, 83.6111" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "8.44803, 9.68905, 12.1591, 17.0853, 27.5399, 50.898, 100.067", \
            "11.324, 12.569, 15.0423, 19.9733, 30.4345, 53.7962, 102.966", \
            "17.2731, 18.5188, 20.9958, 25.9348, 36.4054, 59.7582, 108.932", \
            "29.8887, 31.1531, 33.6365, 38.58, 49.0528, 72.4205, 121.6", \
            "54.9513, 56.8053, 59.9789, 65.2864, 75.8091, 99.21, 148.376", \
            "103.142, 106.419, 111.729, 119.8, 132.545, 156.258, 205.537", \
            "194.475, 200.967, 211.14, 225.786, 246.678, 277.636, 328.051" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22139, 5.8644, 9.14922, 15.7191, 29.6808, 60.8897, 126.593", \
            "4.22137, 5.8643, 9.14851, 15.7192, 29.6812, 60.8899, 126.593", \
            "4.22147, 5.86445, 9.14825, 15.7189, 29.6819, 60.8899, 126.593", \
            "4.53529, 6.05924, 9.20176, 15.7181, 29.6799, 60.8883, 126.593", \
            "6.63584, 8.20674, 10.9841, 16.6214, 29.7786, 60.8925, 126.596", \
            "11.836, 14.0305, 17.468, 22.8997, 33.5138, 61.5211, 126.599", \
            "23.6162, 27.3418, 32.6098, 39.657, 50.3127, 71.865, 128.735" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.81134, 6.58556, 8.09858, 11.0551, 17.2341, 30.8948, 59.4987", \
            "9.04738, 9.82711, 11.3431, 14.3002, 20.4845, 34.1533, 62.7609", \
            "15.5945, 16.3737, 17.8933, 20.8567, 27.0288, 40.7075, 69.3219", \
            "29.5407, 30.3188, 31.8136, 34.7679, 40.9511, 54.594, 83.2136", \
            "57.2795, 58.77, 61.08, 64.3634, 70.5097, 84.1561, 112.686", \
            "110.9, 113.894, 118.516, 124.961, 133.628, 147.343, 175.888", \
            "214.047, 220.231, 229.749, 242.942, 260.42, 282.537, 311.8" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "3.15859, 4.20279, 6.28056, 10.4239, 19.2095, 38.8207, 80.0711", \
            "3.15829, 4.20264, 6.28073, 10.4237, 19.2085, 38.8201, 80.0708", \
            "3.13026, 4.18781, 6.27607, 10.4243, 19.2056, 38.8186, 80.0701", \
            "3.68079, 4.5198, 6.36454, 10.4015, 19.2065, 38.8214, 80.0687", \
            "6.98312, 7.78671, 8.94766, 11.7746, 19.404, 38.8261, 80.0675", \
            "14.3002, 15.8594, 17.9358, 20.3793, 24.6378, 39.9592, 80.075", \
            "30.1647, 33.2832, 37.373, 41.9439, 46.7694, 53.9994, 83.7353" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "9.5989, 10.8356, 13.3017, 18.2248, 28.6773, 52.0342, 101.202", \
            "12.6392, 13.8791, 16.3467, 21.2726, 31.7294, 55.0889, 104.258", \
            "18.8621, 20.1031, 22.5734, 27.5064, 37.9689, 61.3149, 110.487", \
            "31.963, 33.2036, 35.6753, 40.6095, 51.0755, 74.4195, 123.594", \
            "58.428, 59.9295, 62.6732, 67.6743, 78.1576, 101.54, 150.73", \
            "109.763, 112.172, 116.36, 123.28, 135.114, 158.638, 207.872", \
            "208.011, 212.588, 220.3, 232.293, 250.772, 280.084, 330.132" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22147, 5.86429, 9.14918, 15.719, 29.6808, 60.8897, 126.593", \
            "4.22148, 5.86439, 9.14875, 15.7195, 29.6811, 60.8899, 126.593", \
            "4.22143, 5.86431, 9.14882, 15.7189, 29.681, 60.89, 126.593", \
            "4.23336, 5.86629, 9.14878, 15.7188, 29.6814, 60.8879, 126.593", \
            "5.27405, 6.86076, 9.84591, 16.0016, 29.6821, 60.8922, 126.591", \
            "8.48492, 10.6148, 14.2262, 20.2138, 32.0103, 61.1724, 126.596", \
            "16.1691, 19.7412, 25.26, 33.2248, 45.5341, 69.4005, 128.138" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "5.98595, 6.78471, 8.3336, 11.339, 17.5784, 31.317, 60.0028", \
            "9.23151, 10.0353, 11.5855, 14.5884, 20.8317, 34.5761, 63.2625", \
            "15.7858, 16.5891, 18.143, 21.1506, 27.3796, 41.1312, 69.8254", \
            "29.785, 30.5563, 32.0773, 35.0727, 41.3101, 55.0183, 83.7188", \
            "57.9119, 59.3107, 61.5056, 64.6941, 70.8783, 84.5927, 113.201", \
            "112.481, 115.237, 119.555, 125.69, 134.089, 147.792, 176.402", \
            "217.936, 223.524, 232.284, 244.701, 261.506, 283.141, 312.324" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "3.42857, 4.48187, 6.5704, 10.7247, 19.5218, 39.1484, 80.4213", \
            "3.42603, 4.48001, 6.57108, 10.725, 19.5208, 39.1478, 80.4212", \
            "3.36925, 4.44513, 6.55506, 10.722, 19.5232, 39.1467, 80.4207", \
            "3.73335, 4.6223, 6.54182, 10.6682, 19.5148, 39.147, 80.418", \
            "6.76866, 7.55156, 8.77038, 11.7724, 19.6003, 39.1449, 80.4161", \
            "13.5704, 15.107, 17.235, 19.7991, 24.3983, 40.0875, 80.4196", \
            "28.0695, 31.2064, 35.4579, 40.3867, 45.6819, 53.5026, 83.8092" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "10.0087, 11.2413, 13.7066, 18.6289, 29.0807, 52.4372, 101.605", \
            "13.2951, 14.5319, 16.9991, 21.9222, 32.3782, 55.7367, 104.906", \
            "19.8433, 21.0808, 23.5514, 28.4812, 38.9534, 62.2955, 111.467", \
            "33.3741, 34.6123, 37.0838, 42.0136, 52.4872, 75.8395, 125.012", \
            "60.845, 62.1905, 64.7268, 69.6663, 80.1365, 103.512, 152.786", \
            "114.587, 116.54, 120.087, 126.282, 137.494, 160.948, 210.168", \
            "218.179, 221.667, 227.799, 237.902, 254.511, 282.487, 332.249" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "4.22154, 5.8634, 9.14916, 15.719, 29.6807, 60.8897, 126.593", \
            "4.22147, 5.86335, 9.14756, 15.7186, 29.681, 60.8899, 126.593", \
            "4.22157, 5.86322, 9.14814, 15.7187, 29.6808, 60.89, 126.593", \
            "4.22016, 5.86238, 9.1476, 15.7185, 29.6795, 60.8887, 126.591", \
            "4.68781, 6.24873, 9.38092, 15.7728, 29.6815, 60.8902, 126.588", \
            "6.81204, 8.79866, 12.3442, 18.5122, 31.043, 60.9792, 126.594", \
            "12.1672, 15.3102, 20.5376, 28.6565, 41.8361, 67.4281, 127.699" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000851808, 0.000856635, 0.00086136, 0.000865155, 0.000867683, 0.000869251, 0.000869999", \
            "0.000839786, 0.000846012, 0.000852011, 0.000857589, 0.000862714, 0.000865956, 0.000867675", \
            "0.000827769, 0.000833962, 0.000841651, 0.000847855, 0.000850076, 0.000858015, 0.000861355", \
            "0.000816499, 0.000822293, 0.000829669, 0.000837952, 0.000843266, 0.000840838, 0.000847148", \
            "0.000806147, 0.000811844, 0.000818285, 0.000826714, 0.000834345, 0.000834833, 0.000817058", \
            "0.000796101, 0.000801419, 0.000808088, 0.000815296, 0.000824385, 0.000829247, 0.000808449", \
            "0.0007862, 0.000791443, 0.000797858, 0.000805741, 0.000817638, 0.000822338, 0.000819197" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000573243, 0.000577228, 0.000581919, 0.000585255, 0.000587468, 0.000588718, 0.000589343", \
            "0.000561362, 0.000566642, 0.000572889, 0.000579006, 0.000584129, 0.000586875, 0.000588262", \
            "0.000549663, 0.000555149, 0.000562373, 0.000570639, 0.000577604, 0.000583676, 0.000586482", \
            "0.000537839, 0.000543463, 0.00055093, 0.000559596, 0.000569034, 0.000577379, 0.000583415", \
            "0.000526843, 0.000532375, 0.000539451, 0.000548093, 0.000558087, 0.00056863, 0.000576967", \
            "0.000516069, 0.000521395, 0.000528344, 0.000536639, 0.000546565, 0.000557638, 0.000568242", \
            "0.000505476, 0.000510736, 0.000517635, 0.000525674, 0.000535305, 0.000546044, 0.000557194" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00127289, 0.0012958, 0.00132186, 0.00134872, 0.00137492, 0.00140064, 0.00142432", \
            "0.00124328, 0.00126777, 0.00129686, 0.00132879, 0.00136196, 0.0013926, 0.00141925", \
            "0.00121686, 0.00124052, 0.00127056, 0.00130389, 0.00133733, 0.00137693, 0.0014085", \
            "0.00119389, 0.00121642, 0.0012451, 0.00127894, 0.00131535, 0.00134782, 0.00138684", \
            "0.00117427, 0.00119591, 0.00122257, 0.00125539, 0.00129196, 0.00132697, 0.00134482", \
            "0.00115828, 0.00117708, 0.00120275, 0.00123204, 0.00127039, 0.00130746, 0.00132142", \
            "0.00114679, 0.00116279, 0.00118545, 0.00121466, 0.00125377, 0.00128878, 0.0013183" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000784048, 0.000786753, 0.000788799, 0.000790699, 0.000791892, 0.000792581, 0.000792945", \
            "0.000776627, 0.00078011, 0.000782863, 0.000787263, 0.000789725, 0.000790998, 0.000791615", \
            "0.000769167, 0.000772726, 0.000776959, 0.000781779, 0.000785818, 0.000789661, 0.000791278", \
            "0.000761753, 0.000765349, 0.000769442, 0.000774592, 0.000779376, 0.000791314, 0.000796073", \
            "0.000754586, 0.000757869, 0.000762059, 0.000767268, 0.000773748, 0.000777726, 0.000779289", \
            "0.000747871, 0.000750932, 0.000755127, 0.00075997, 0.000766401, 0.00077282, 0.000781732", \
            "0.000741742, 0.000744123, 0.000748432, 0.000753312, 0.000759089, 0.000766054, 0.000772514" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00126407, 0.00129143, 0.00132304, 0.0013571, 0.00139325, 0.00143114, 0.00146804", \
            "0.00123922, 0.00126818, 0.00130164, 0.00133874, 0.00137866, 0.00141963, 0.00145831", \
            "0.00121544, 0.00124439, 0.0012796, 0.001318, 0.00135749, 0.00140462, 0.00144654", \
            "0.00119526, 0.00122312, 0.00125759, 0.00129742, 0.00134, 0.00137994, 0.00142694", \
            "0.00118023, 0.00120552, 0.00123837, 0.0012777, 0.00132152, 0.00136422, 0.00139005", \
            "0.00117194, 0.00119316, 0.00122266, 0.00125782, 0.0013039, 0.00134952, 0.00137173", \
            "0.00117341, 0.00118847, 0.00121225, 0.00124509, 0.00129129, 0.00133501, 0.0013738" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00150533, 0.0015069, 0.00150832, 0.0015092, 0.00151031, 0.00151072, 0.00151098", \
            "0.00150011, 0.00150246, 0.00150345, 0.00150815, 0.00150957, 0.00150991, 0.00151056", \
            "0.0014946, 0.00149717, 0.00149949, 0.00149162, 0.00148599, 0.00149981, 0.00150032", \
            "0.00148946, 0.00149182, 0.00149519, 0.00149335, 0.00151658, 0.00148393, 0.0014868", \
            "0.00148388, 0.00148568, 0.00148916, 0.00149308, 0.00150352, 0.00147869, 0.00158468", \
            "0.00147881, 0.001481, 0.00148409, 0.00148773, 0.00149329, 0.00148985, 0.00150285", \
            "0.00147404, 0.00147641, 0.00147949, 0.0014831, 0.00148719, 0.00149318, 0.00149996" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00130069, 0.0013354, 0.00137522, 0.00141845, 0.00146498, 0.00151493, 0.00156407", \
            "0.00128264, 0.00131816, 0.0013586, 0.00140306, 0.00145158, 0.0015031, 0.00155306", \
            "0.00126393, 0.00129961, 0.00134171, 0.00138686, 0.0014336, 0.00148944, 0.00154145", \
            "0.001247, 0.00128166, 0.00132356, 0.00137066, 0.00142048, 0.00146822, 0.00152352", \
            "0.00123533, 0.00126629, 0.00130688, 0.0013538, 0.00140578, 0.00145655, 0.00149068", \
            "0.00123285, 0.00125832, 0.00129408, 0.00133657, 0.00139076, 0.00144558, 0.00147566", \
            "0.00124324, 0.00126117, 0.00128872, 0.00132656, 0.00138037, 0.00143378, 0.0014819" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00218153, 0.00218111, 0.00218306, 0.00218366, 0.00218487, 0.00218504, 0.00218544", \
            "0.0021778, 0.0021791, 0.0021789, 0.00218112, 0.00218298, 0.0021834, 0.00218407", \
            "0.00217297, 0.0021746, 0.00217629, 0.00218003, 0.002164, 0.00216244, 0.00216488", \
            "0.00216782, 0.00217011, 0.0021742, 0.00217745, 0.00218398, 0.00216113, 0.00216336", \
            "0.00216296, 0.0021649, 0.0021678, 0.00216988, 0.00218739, 0.00221889, 0.002228", \
            "0.00215894, 0.00216105, 0.00216342, 0.00216662, 0.00216994, 0.00215743, 0.00221002", \
            "0.00215563, 0.00215793, 0.00215951, 0.00216216, 0.00216614, 0.00216862, 0.00217199" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00308254;
      rise_capacitance : 0.00308263;
      fall_capacitance : 0.00308245;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00575236;
      rise_capacitance : 0.00601418;
      fall_capacitance : 0.00549053;
      max_transition : 349;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00538092;
      rise_capacitance : 0.0056679;
      fall_capacitance : 0.00509394;
      max_transition : 349;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00530117;
      rise_capacitance : 0.00561567;
      fall_capacitance : 0.00498667;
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
            "5.39343, 6.33785, 8.22685, 12.0025, 20.0224, 37.947, 75.682", \
            "8.68014, 9.62911, 11.5186, 15.2927, 23.3135, 41.2389, 78.9742", \
            "15.2467, 16.1973, 18.0906, 21.8691, 29.8851, 47.8, 85.5358", \
            "28.6726, 29.7777, 31.6969, 35.4858, 43.5074, 61.4074, 99.1443", \
            "54.5638, 56.5455, 59.5977, 64.0351, 72.1136, 90.0538, 127.747", \
            "103.776, 107.719, 113.583, 121.613, 132.682, 150.964, 188.752", \
            "196.288, 204.596, 216.69, 232.718, 253.511, 280.636, 319.588" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.03144, 3.25619, 5.70542, 10.6035, 21.0121, 44.2783, 93.2597", \
            "2.03164, 3.25571, 5.70572, 10.6038, 21.012, 44.2781, 93.2595", \
            "2.03213, 3.25631, 5.7051, 10.604, 21.0136, 44.2783, 93.2592", \
            "2.59017, 3.62258, 5.82656, 10.6045, 21.0134, 44.2773, 93.2602", \
            "4.65136, 6.09478, 8.16181, 11.8139, 21.1389, 44.2808, 93.2578", \
            "9.30492, 11.8644, 15.1575, 19.2033, 25.6654, 45.0041, 93.2554", \
            "19.7549, 24.7551, 30.7904, 37.2437, 44.7114, 57.0086, 95.6195" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.96715, 7.27831, 9.84548, 14.8976, 25.5291, 49.1729, 98.8276", \
            "9.21994, 10.536, 13.1065, 18.1593, 28.7999, 52.4492, 102.108", \
            "15.7963, 17.1116, 19.6847, 24.7428, 35.3696, 59.031, 108.695", \
            "29.7924, 31.0865, 33.6444, 38.7041, 49.3385, 72.9598, 122.634", \
            "57.9085, 60.1732, 63.3445, 68.3622, 78.9899, 102.614, 152.203", \
            "112.631, 117.149, 123.401, 131.366, 142.396, 165.988, 215.585", \
            "218.946, 228.228, 240.954, 256.926, 276.703, 302.395, 351.91" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "3.47595, 5.36445, 9.12372, 16.6174, 32.5081, 67.9799, 142.595", \
            "3.47607, 5.36457, 9.12386, 16.6175, 32.5081, 67.9797, 142.595", \
            "3.47156, 5.36449, 9.12404, 16.6173, 32.5075, 67.98, 142.595", \
            "4.02189, 5.60778, 9.13377, 16.6168, 32.5084, 67.9791, 142.595", \
            "7.53374, 8.66356, 10.9829, 17.1183, 32.5077, 67.9793, 142.598", \
            "15.6474, 17.7738, 20.187, 23.4269, 34.7159, 67.9815, 142.586", \
            "33.3933, 37.4953, 41.9572, 46.3433, 51.4429, 74.0814, 142.606" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "4.57733, 5.5518, 7.46174, 11.2499, 19.2772, 37.2057, 74.9425", \
            "7.58512, 8.56386, 10.4793, 14.2698, 22.3013, 40.2323, 77.9703", \
            "13.6739, 14.6601, 16.5647, 20.3542, 28.3773, 46.3093, 84.0481", \
            "25.5662, 27.1911, 29.5149, 33.2742, 41.2759, 59.1747, 96.9091", \
            "47.9923, 51.0505, 55.169, 60.5659, 68.7252, 86.5552, 124.207", \
            "89.9104, 96.0847, 104.076, 113.924, 126.621, 145.235, 182.71", \
            "167.091, 180.102, 196.535, 216.008, 239.606, 269.404, 308.948" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "2.0313, 3.25567, 5.70527, 10.6034, 21.0121, 44.2783, 93.2597", \
            "2.02961, 3.2561, 5.70536, 10.6032, 21.012, 44.278, 93.2595", \
            "2.4433, 3.43309, 5.71563, 10.6041, 21.0116, 44.2781, 93.2591", \
            "4.41433, 5.2148, 6.74069, 10.8415, 21.0136, 44.2787, 93.2596", \
            "8.79368, 9.94811, 11.5321, 14.047, 21.9429, 44.2801, 93.2603", \
            "18.446, 20.265, 22.5024, 25.3835, 30.0641, 46.7102, 93.26", \
            "39.9418, 42.9802, 46.402, 50.2725, 55.6068, 65.2086, 99.101" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "5.35261, 6.65191, 9.18814, 14.1877, 24.7472, 48.3032, 97.8684", \
            "8.60068, 9.89725, 12.4328, 17.4379, 28.0118, 51.5784, 101.149", \
            "15.1836, 16.4703, 18.9992, 24.0039, 34.5681, 58.1532, 107.734", \
            "29.0596, 30.4485, 32.9585, 37.9528, 48.521, 72.0718, 121.665", \
            "56.2608, 58.9962, 62.5671, 67.612, 78.1582, 101.709, 151.214", \
            "108.835, 114.478, 121.674, 130.316, 141.567, 165.066, 214.588", \
            "210.05, 222.022, 237.018, 254.586, 275.401, 301.489, 350.899" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "3.0725, 4.93578, 8.66231, 16.1161, 31.9546, 67.3584, 141.893", \
            "3.07253, 4.93577, 8.66222, 16.1158, 31.9546, 67.3584, 141.893", \
            "3.0979, 4.93606, 8.66234, 16.1157, 31.9541, 67.3583, 141.893", \
            "4.20852, 5.51698, 8.76516, 16.1153, 31.9547, 67.3585, 141.892", \
            "8.5491, 9.48433, 11.262, 16.9009, 31.9542, 67.3527, 141.887", \
            "18.1733, 19.7704, 21.6035, 24.1068, 34.6089, 67.3618, 141.888", \
            "39.4837, 42.2305, 45.2482, 48.3963, 52.435, 73.9741, 141.904" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00142113, 0.00142184, 0.00142233, 0.00142283, 0.0014232, 0.00142332, 0.00142339", \
            "0.00141861, 0.00142062, 0.00142212, 0.00142067, 0.0014219, 0.001423, 0.00142296", \
            "0.00141539, 0.00141752, 0.00142006, 0.00141791, 0.00142006, 0.0014211, 0.00142155", \
            "0.00141209, 0.00141439, 0.00141667, 0.00141845, 0.00142167, 0.00139928, 0.00140011", \
            "0.0014092, 0.00141141, 0.00141296, 0.00141595, 0.00141723, 0.00140612, 0.00139885", \
            "0.00140655, 0.00140849, 0.00141073, 0.00141537, 0.0014153, 0.00141635, 0.0014027", \
            "0.00140395, 0.00140562, 0.00140718, 0.00141022, 0.00141318, 0.00141449, 0.00141035" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-3.5297e-05, -2.25677e-05, -8.18774e-06, 6.363e-06, 2.09063e-05, 3.54816e-05, 4.91913e-05", \
            "-4.83624e-05, -3.47717e-05, -1.85197e-05, -1.17836e-06, 1.61723e-05, 3.26259e-05, 4.74427e-05", \
            "-6.02741e-05, -4.67459e-05, -2.9935e-05, -1.07544e-05, 8.63602e-06, 2.84507e-05, 4.50493e-05", \
            "-7.12062e-05, -5.81316e-05, -4.14903e-05, -2.24101e-05, -8.84018e-07, 2.15793e-05, 4.10546e-05", \
            "-8.05474e-05, -6.84501e-05, -5.25879e-05, -3.38076e-05, -1.21933e-05, 1.16372e-05, 3.42414e-05", \
            "-8.76912e-05, -7.70509e-05, -6.25419e-05, -4.46391e-05, -2.35354e-05, 3.44615e-07, 2.43298e-05", \
            "-9.16027e-05, -8.30263e-05, -7.05202e-05, -5.42532e-05, -3.43066e-05, -1.10145e-05, 1.30282e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00107838, 0.00108339, 0.00108698, 0.00108906, 0.00109023, 0.00109083, 0.00109111", \
            "0.00106828, 0.00107574, 0.00108154, 0.00108468, 0.00108726, 0.00108862, 0.00108927", \
            "0.00105764, 0.00106608, 0.00107426, 0.00107982, 0.00108158, 0.00108424, 0.00108565", \
            "0.00104715, 0.00105523, 0.00106432, 0.00107273, 0.00107801, 0.00107516, 0.00107792", \
            "0.00103683, 0.0010451, 0.00105452, 0.00106294, 0.00107146, 0.00107401, 0.00106181", \
            "0.00102644, 0.00103482, 0.00104347, 0.00105287, 0.00106181, 0.00106976, 0.00106669", \
            "0.0010165, 0.00102458, 0.00103321, 0.00104231, 0.00105202, 0.00106089, 0.00106607" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000165073, -0.000152456, -0.000140606, -0.000131779, -0.000126199, -0.000123163, -0.000121744", \
            "-0.000181323, -0.000169309, -0.000155782, -0.000142744, -0.00013247, -0.000125997, -0.000122776", \
            "-0.000194713, -0.000183936, -0.000171469, -0.000157249, -0.000143369, -0.000132204, -0.000125855", \
            "-0.000207155, -0.000197051, -0.000185755, -0.00017311, -0.000158236, -0.000143158, -0.000132181", \
            "-0.000219076, -0.000209385, -0.000198754, -0.000187249, -0.000173922, -0.00015808, -0.000143173", \
            "-0.000230732, -0.000221295, -0.000211007, -0.00020015, -0.000188023, -0.000173873, -0.000158228", \
            "-0.00024212, -0.000232999, -0.000222993, -0.000212419, -0.000200954, -0.00018806, -0.000174122" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00299589;
      rise_capacitance : 0.00286968;
      fall_capacitance : 0.00312211;
      max_transition : 349;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00337573;
      rise_capacitance : 0.00337608;
      fall_capacitance : 0.00337538;
      max_transition : 349;
    }
  }
}
