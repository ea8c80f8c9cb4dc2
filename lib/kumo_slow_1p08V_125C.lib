/* Written by kumo.char.nldm (python -m kumo.char.nldm --out build/lib) from ngspice runs on the netlists of signoff extract,
   with the kit's mos_ss models at 1.08 V and 125 C. The slew index
   scales with the FO4 delay of kumo_inv_1 here, 0.09573 ns. */

library (kumo_slow_1p08V_125C) {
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
  default_max_transition : 2.97;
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (kumo_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0287, 0.067, 0.144, 0.306, 0.651, 1.39, 2.97");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  power_lut_template (kumo_energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0287, 0.067, 0.144, 0.306, 0.651, 1.39, 2.97");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  cell (kumo_inv_1) {
    area : 5.4432;
    cell_leakage_power : 240.542;
    leakage_power () {
      value : 74.3696;
      when : "!A";
    }
    leakage_power () {
      value : 406.715;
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
            "0.0302996, 0.0408727, 0.0614144, 0.101872, 0.18726, 0.377395, 0.779373", \
            "0.0456537, 0.0580451, 0.0786137, 0.119239, 0.20492, 0.395679, 0.796199", \
            "0.0651923, 0.0855855, 0.113169, 0.154334, 0.240161, 0.431301, 0.832714", \
            "0.0891951, 0.122181, 0.166743, 0.225842, 0.314507, 0.505807, 0.907819", \
            "0.115629, 0.166787, 0.238368, 0.333886, 0.464962, 0.664611, 1.06689", \
            "0.137387, 0.214299, 0.325447, 0.477483, 0.689501, 0.986952, 1.40765", \
            "0.140817, 0.251198, 0.413992, 0.649327, 0.985486, 1.46649, 2.09514" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0181781, 0.0322516, 0.061054, 0.11864, 0.241101, 0.514712, 1.09089", \
            "0.0264252, 0.0362081, 0.0615103, 0.118656, 0.241075, 0.514779, 1.09081", \
            "0.0445082, 0.055479, 0.0737594, 0.121568, 0.241099, 0.514719, 1.09094", \
            "0.0739819, 0.091375, 0.115451, 0.151494, 0.24952, 0.514789, 1.09082", \
            "0.122852, 0.151159, 0.189652, 0.239961, 0.317027, 0.533668, 1.09096", \
            "0.202313, 0.249454, 0.311531, 0.393934, 0.506194, 0.679602, 1.13367", \
            "0.342081, 0.407875, 0.509465, 0.646921, 0.831354, 1.0836, 1.44912" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0340509, 0.0465736, 0.0707784, 0.118333, 0.218607, 0.441833, 0.913601", \
            "0.0511243, 0.0640653, 0.0882989, 0.136079, 0.236692, 0.460631, 0.930723", \
            "0.0759758, 0.0964167, 0.124453, 0.172119, 0.272913, 0.497271, 0.968391", \
            "0.111281, 0.144036, 0.188864, 0.248911, 0.349545, 0.57402, 1.04579", \
            "0.161555, 0.212482, 0.284174, 0.379837, 0.51293, 0.738045, 1.20977", \
            "0.234419, 0.31066, 0.421376, 0.573601, 0.787103, 1.08863, 1.56196", \
            "0.34462, 0.455816, 0.620013, 0.852834, 1.19086, 1.67432, 2.31159" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0196911, 0.0356547, 0.0675878, 0.131449, 0.267126, 0.570528, 1.20912", \
            "0.0256446, 0.0377584, 0.0675938, 0.131455, 0.267165, 0.570462, 1.20917", \
            "0.0436044, 0.054389, 0.0758592, 0.132204, 0.267158, 0.570522, 1.20906", \
            "0.0733107, 0.0905865, 0.113912, 0.154444, 0.270323, 0.570506, 1.20916", \
            "0.121984, 0.150581, 0.187871, 0.23814, 0.321772, 0.577984, 1.20913", \
            "0.20068, 0.248484, 0.311833, 0.393717, 0.502206, 0.690526, 1.22694", \
            "0.337716, 0.410531, 0.512906, 0.646868, 0.827897, 1.07601, 1.47216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00239606, 0.00246065, 0.00251262, 0.00254003, 0.00253203, 0.00258347, 0.00258456", \
            "0.00233743, 0.00238869, 0.00245127, 0.00250406, 0.00252889, 0.00250408, 0.00258239", \
            "0.00233494, 0.00235784, 0.00239481, 0.00245146, 0.00250177, 0.00251001, 0.00243658", \
            "0.00242608, 0.00240593, 0.00240808, 0.00241677, 0.00246223, 0.00250189, 0.00247004", \
            "0.00272821, 0.00262927, 0.00256066, 0.00252095, 0.00247288, 0.00249019, 0.00250024", \
            "0.0034503, 0.0033095, 0.00308386, 0.00290501, 0.00276816, 0.00259496, 0.00254767", \
            "0.00527842, 0.00492206, 0.00453626, 0.00409238, 0.00366037, 0.00329202, 0.00285743" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000296367, -0.000221505, -0.000157955, -0.000116006, -9.09873e-05, -7.50972e-05, -6.03001e-05", \
            "-0.000366648, -0.000306551, -0.000232808, -0.000167751, -0.000120986, -9.24737e-05, -7.69835e-05", \
            "-0.000373535, -0.000349102, -0.000298798, -0.00023093, -0.000165458, -0.000117874, -9.14458e-05", \
            "-0.000283458, -0.000299337, -0.000298574, -0.000270166, -0.00021426, -0.000154202, -0.000112586", \
            "1.48461e-05, -5.41514e-05, -0.000127193, -0.000180041, -0.000197554, -0.000172036, -0.000132566", \
            "0.000802786, 0.000634944, 0.000453655, 0.0002594, 8.34547e-05, -3.83693e-05, -8.34191e-05", \
            "0.00265496, 0.00237214, 0.00199454, 0.00156527, 0.00109479, 0.000639407, 0.000303649" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00232239;
      rise_capacitance : 0.00232264;
      fall_capacitance : 0.00232214;
      max_transition : 2.97;
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 307.381;
    leakage_power () {
      value : 52.6442;
      when : "!A&!B";
    }
    leakage_power () {
      value : 190.26;
      when : "!A&B";
    }
    leakage_power () {
      value : 166.556;
      when : "A&!B";
    }
    leakage_power () {
      value : 820.063;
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
            "0.0369852, 0.0478995, 0.0689575, 0.109963, 0.195908, 0.386765, 0.790111", \
            "0.0536884, 0.0645775, 0.0855616, 0.126818, 0.213221, 0.404894, 0.806796", \
            "0.0777959, 0.0950605, 0.120275, 0.161379, 0.247965, 0.440185, 0.843042", \
            "0.1104, 0.13768, 0.177796, 0.233774, 0.321867, 0.514255, 0.917901", \
            "0.153776, 0.195483, 0.258526, 0.347246, 0.47414, 0.672829, 1.07654", \
            "0.213083, 0.273438, 0.367933, 0.505784, 0.707052, 0.99798, 1.41739", \
            "0.294006, 0.380183, 0.515858, 0.719979, 1.0308, 1.49165, 2.11018" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0244477, 0.0388843, 0.0677751, 0.125543, 0.248292, 0.522676, 1.10039", \
            "0.0298212, 0.0411013, 0.0677713, 0.12555, 0.248301, 0.522713, 1.10053", \
            "0.0488897, 0.058628, 0.0778738, 0.127442, 0.248283, 0.522751, 1.10043", \
            "0.0801413, 0.0956427, 0.118443, 0.155202, 0.255453, 0.522742, 1.10048", \
            "0.129537, 0.15517, 0.190803, 0.241703, 0.320486, 0.540247, 1.1003", \
            "0.211863, 0.250313, 0.307947, 0.389973, 0.504451, 0.681948, 1.14103", \
            "0.35145, 0.406078, 0.492408, 0.624213, 0.81089, 1.07541, 1.44896" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0365425, 0.0472682, 0.0680351, 0.108792, 0.194637, 0.385789, 0.789433", \
            "0.0510105, 0.062191, 0.0829792, 0.123937, 0.2101, 0.401718, 0.804006", \
            "0.0707011, 0.087909, 0.113785, 0.154976, 0.241221, 0.433205, 0.836287", \
            "0.0960431, 0.122304, 0.161698, 0.218368, 0.307516, 0.499337, 0.902818", \
            "0.125945, 0.165486, 0.225721, 0.312538, 0.439929, 0.641472, 1.04434", \
            "0.158197, 0.215547, 0.305147, 0.437214, 0.632171, 0.92405, 1.34983", \
            "0.18219, 0.264745, 0.394049, 0.588097, 0.884041, 1.33156, 1.95131" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.023366, 0.0367418, 0.0634529, 0.116844, 0.230246, 0.483725, 1.0175", \
            "0.029303, 0.0394891, 0.0636841, 0.116827, 0.23022, 0.483715, 1.01755", \
            "0.046783, 0.0571266, 0.074991, 0.11973, 0.230264, 0.48379, 1.0175", \
            "0.07618, 0.0906756, 0.113299, 0.149101, 0.239799, 0.483803, 1.01732", \
            "0.12417, 0.147409, 0.181227, 0.230617, 0.308065, 0.506117, 1.0175", \
            "0.207044, 0.24257, 0.293868, 0.370284, 0.479962, 0.655095, 1.0689", \
            "0.348849, 0.399998, 0.478391, 0.600015, 0.770294, 1.02346, 1.39068" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.043271, 0.0540475, 0.0749153, 0.115759, 0.201523, 0.391932, 0.794163", \
            "0.0602635, 0.0710058, 0.0919396, 0.132964, 0.219039, 0.410161, 0.810871", \
            "0.0896533, 0.104274, 0.126948, 0.167965, 0.254188, 0.445673, 0.847296", \
            "0.130604, 0.153635, 0.189432, 0.241592, 0.328557, 0.520173, 0.922452", \
            "0.186171, 0.221749, 0.278099, 0.360972, 0.482667, 0.679275, 1.08158", \
            "0.260818, 0.313614, 0.399237, 0.52853, 0.72246, 1.00679, 1.42298", \
            "0.366767, 0.439946, 0.562962, 0.758681, 1.05682, 1.50699, 2.11825" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0308069, 0.0453487, 0.0743345, 0.132168, 0.254863, 0.528848, 1.10537", \
            "0.0336388, 0.0464341, 0.0743487, 0.132157, 0.254835, 0.528889, 1.10539", \
            "0.0506815, 0.060566, 0.0822925, 0.13356, 0.254855, 0.528772, 1.10519", \
            "0.0829819, 0.0975993, 0.119957, 0.158606, 0.261102, 0.528852, 1.10541", \
            "0.134665, 0.158131, 0.194017, 0.243598, 0.32324, 0.545544, 1.10529", \
            "0.217793, 0.255401, 0.312756, 0.393357, 0.505394, 0.685092, 1.14493", \
            "0.351373, 0.412268, 0.50167, 0.626915, 0.813709, 1.07681, 1.45037" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0430073, 0.0534159, 0.0738814, 0.114418, 0.200167, 0.390806, 0.794342", \
            "0.0583424, 0.0688132, 0.0893884, 0.130094, 0.216109, 0.407975, 0.809206", \
            "0.081487, 0.0955542, 0.118994, 0.159983, 0.246186, 0.438145, 0.841455", \
            "0.112762, 0.134526, 0.16811, 0.219877, 0.308864, 0.501209, 0.905015", \
            "0.149189, 0.184662, 0.238096, 0.315294, 0.43304, 0.63496, 1.03951", \
            "0.186777, 0.242644, 0.327549, 0.449179, 0.62698, 0.899079, 1.32655", \
            "0.225238, 0.306091, 0.432198, 0.621209, 0.897877, 1.30892, 1.8875" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0233859, 0.0367484, 0.0634575, 0.116824, 0.230273, 0.483755, 1.01753", \
            "0.0251394, 0.0374686, 0.0634678, 0.116841, 0.230264, 0.483798, 1.01751", \
            "0.0358123, 0.0473952, 0.0693199, 0.118227, 0.230248, 0.4838, 1.01742", \
            "0.059187, 0.0726443, 0.0958842, 0.137214, 0.236316, 0.48378, 1.01732", \
            "0.105235, 0.123422, 0.1519, 0.198585, 0.284469, 0.49974, 1.01742", \
            "0.189046, 0.214139, 0.256148, 0.318214, 0.419457, 0.609037, 1.05571", \
            "0.323683, 0.364106, 0.433096, 0.530053, 0.668623, 0.896917, 1.29573" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00322062, 0.0033242, 0.00343204, 0.00351127, 0.0035414, 0.00361805, 0.00362932", \
            "0.00311323, 0.00318724, 0.00329584, 0.00341201, 0.00349927, 0.00351739, 0.00361959", \
            "0.00310474, 0.00312956, 0.00318987, 0.0032921, 0.0034109, 0.00348529, 0.00345324", \
            "0.00323358, 0.00321502, 0.00321304, 0.00323125, 0.00331538, 0.00342162, 0.00345211", \
            "0.00366155, 0.0035919, 0.0034907, 0.00341701, 0.00334659, 0.00338015, 0.00344012", \
            "0.00485632, 0.00465333, 0.00436495, 0.00410344, 0.00387005, 0.00360347, 0.00351873", \
            "0.00764789, 0.00726277, 0.00680049, 0.00607124, 0.00543652, 0.0048305, 0.00415867" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000178054, 0.000251708, 0.000320116, 0.000368905, 0.000399473, 0.000416487, 0.00042932", \
            "8.39222e-05, 0.0001483, 0.000229742, 0.000305368, 0.000361429, 0.00039782, 0.00041435", \
            "7.38276e-05, 0.000100587, 0.000155351, 0.000232203, 0.000309261, 0.000366063, 0.000399481", \
            "0.00021306, 0.000190858, 0.000183584, 0.000206119, 0.000263673, 0.000329808, 0.000376537", \
            "0.000676687, 0.000582052, 0.00047987, 0.000392677, 0.000340348, 0.000343878, 0.000373045", \
            "0.00186861, 0.00168015, 0.0014204, 0.00114099, 0.000861701, 0.000636921, 0.000516805", \
            "0.00471056, 0.00435045, 0.00387577, 0.00328462, 0.00258031, 0.00185762, 0.00127773" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00328801, 0.00334336, 0.00340183, 0.00344868, 0.00346569, 0.00354245, 0.00356281", \
            "0.00319792, 0.0032508, 0.00332039, 0.00339241, 0.00344688, 0.00345518, 0.0035574", \
            "0.00318077, 0.00320746, 0.00325805, 0.00332834, 0.00340474, 0.00345116, 0.00340726", \
            "0.00328894, 0.00328918, 0.00329678, 0.0033121, 0.00336819, 0.00343448, 0.00343637", \
            "0.00368423, 0.00362913, 0.00356884, 0.0035172, 0.00344629, 0.0034535, 0.00347408", \
            "0.00472403, 0.00459849, 0.00443501, 0.00420906, 0.00399527, 0.00372621, 0.00361427", \
            "0.00724207, 0.00709393, 0.00677677, 0.00615824, 0.00557109, 0.00498981, 0.00430827" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00159135, 0.00162693, 0.00166317, 0.00168746, 0.00168144, 0.00172389, 0.00175191", \
            "0.00152552, 0.00156431, 0.00160938, 0.00164832, 0.00167039, 0.0016708, 0.00170757", \
            "0.00148346, 0.00150908, 0.00155113, 0.00160038, 0.00164975, 0.00169236, 0.00170478", \
            "0.00148494, 0.00149863, 0.00152071, 0.00155405, 0.00160265, 0.00165267, 0.0016473", \
            "0.00166451, 0.00163963, 0.00161667, 0.00160646, 0.00161176, 0.00163907, 0.00166287", \
            "0.00251145, 0.00236957, 0.00219856, 0.00204652, 0.00190255, 0.00180065, 0.0017515", \
            "0.00492505, 0.00452907, 0.00410973, 0.00367368, 0.0031239, 0.00262576, 0.00224996" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00317228;
      rise_capacitance : 0.00317135;
      fall_capacitance : 0.00317322;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00292894;
      rise_capacitance : 0.00296148;
      fall_capacitance : 0.0028964;
      max_transition : 2.97;
    }
  }
  cell (kumo_nand4f_1) {
    area : 21.7728;
    cell_leakage_power : 285.287;
    leakage_power () {
      value : 61.6511;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 88.2094;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 81.3591;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 129.689;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 75.6629;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 119.772;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 109.604;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 234.66;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 88.3625;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 153.155;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 139.951;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 509.304;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 138.562;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 489.674;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 471.556;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 1673.42;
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
            "0.0457753, 0.0564466, 0.0772865, 0.118185, 0.204106, 0.394977, 0.798271", \
            "0.0625939, 0.0731579, 0.0940369, 0.135185, 0.221553, 0.413193, 0.81509", \
            "0.0921607, 0.106379, 0.128707, 0.169777, 0.256358, 0.448523, 0.851432", \
            "0.132994, 0.15556, 0.191031, 0.243107, 0.330243, 0.522589, 0.92629", \
            "0.188141, 0.223168, 0.279176, 0.362036, 0.483954, 0.681138, 1.08495", \
            "0.262418, 0.314288, 0.399319, 0.528675, 0.723075, 1.00819, 1.42574", \
            "0.365419, 0.438488, 0.561182, 0.756111, 1.05581, 1.50763, 2.12041" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0363488, 0.0507902, 0.0796802, 0.137451, 0.260249, 0.534662, 1.11244", \
            "0.039028, 0.05165, 0.0796866, 0.137461, 0.260214, 0.534602, 1.11234", \
            "0.0574397, 0.0660571, 0.0873353, 0.138628, 0.260255, 0.534686, 1.11246", \
            "0.0935229, 0.106136, 0.126049, 0.163614, 0.266152, 0.534624, 1.11249", \
            "0.151887, 0.172098, 0.203621, 0.250203, 0.32804, 0.550943, 1.11253", \
            "0.244323, 0.277768, 0.327908, 0.404283, 0.512475, 0.690692, 1.15142", \
            "0.39678, 0.450814, 0.529076, 0.646692, 0.825474, 1.08477, 1.45636" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0433659, 0.0536397, 0.0738924, 0.113883, 0.198204, 0.385888, 0.782483", \
            "0.058962, 0.0689868, 0.0892644, 0.129454, 0.214113, 0.402377, 0.797544", \
            "0.0846971, 0.0987671, 0.121264, 0.161148, 0.245932, 0.434605, 0.830673", \
            "0.118431, 0.140148, 0.174959, 0.227322, 0.313433, 0.502062, 0.898614", \
            "0.16047, 0.193528, 0.247063, 0.327868, 0.450296, 0.646755, 1.04286", \
            "0.20839, 0.257305, 0.337944, 0.4614, 0.650196, 0.935961, 1.35376", \
            "0.255946, 0.325195, 0.441846, 0.627069, 0.913093, 1.35255, 1.96623" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0340763, 0.047682, 0.0744865, 0.127539, 0.239834, 0.490751, 1.01883", \
            "0.0368564, 0.0485602, 0.0740393, 0.127493, 0.239852, 0.490791, 1.01892", \
            "0.0546716, 0.0633657, 0.0828098, 0.129071, 0.239847, 0.490776, 1.0189", \
            "0.0877584, 0.100103, 0.120958, 0.15602, 0.247786, 0.490675, 1.01872", \
            "0.142844, 0.162377, 0.19314, 0.239392, 0.31452, 0.511984, 1.0189", \
            "0.235275, 0.265634, 0.312714, 0.383988, 0.490067, 0.661389, 1.07004", \
            "0.388265, 0.439931, 0.513039, 0.618035, 0.78689, 1.03368, 1.39658" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0651965, 0.0766265, 0.0984481, 0.140333, 0.226964, 0.41778, 0.819727", \
            "0.0806457, 0.0919942, 0.113942, 0.156288, 0.243685, 0.435646, 0.836394", \
            "0.114487, 0.126067, 0.147697, 0.189848, 0.277563, 0.470372, 0.872502", \
            "0.169303, 0.187203, 0.21692, 0.263476, 0.350737, 0.543673, 0.946773", \
            "0.250433, 0.277375, 0.323164, 0.395573, 0.507846, 0.702171, 1.10508", \
            "0.374688, 0.414586, 0.482304, 0.591679, 0.766144, 1.03559, 1.44723", \
            "0.581907, 0.633318, 0.732552, 0.890532, 1.15014, 1.56675, 2.1542" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0477474, 0.0623491, 0.0914076, 0.149296, 0.272038, 0.545786, 1.12166", \
            "0.04787, 0.0624, 0.0914073, 0.149317, 0.272015, 0.545865, 1.12177", \
            "0.058362, 0.0697512, 0.0946552, 0.149461, 0.272036, 0.545847, 1.12168", \
            "0.0932277, 0.105554, 0.125367, 0.168137, 0.275485, 0.545871, 1.12172", \
            "0.149262, 0.168388, 0.199922, 0.246438, 0.32981, 0.558636, 1.12156", \
            "0.235267, 0.264444, 0.314878, 0.391036, 0.503885, 0.687049, 1.15734", \
            "0.369956, 0.413369, 0.495082, 0.609493, 0.791325, 1.0584, 1.44791" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0608544, 0.0711112, 0.0912684, 0.131165, 0.215464, 0.403475, 0.800162", \
            "0.0729571, 0.083316, 0.103611, 0.143709, 0.228378, 0.417071, 0.811613", \
            "0.08906, 0.101201, 0.123805, 0.164301, 0.24912, 0.437998, 0.835249", \
            "0.110315, 0.125882, 0.153182, 0.200743, 0.289992, 0.479151, 0.876305", \
            "0.127982, 0.152426, 0.192329, 0.256238, 0.363715, 0.565939, 0.963775", \
            "0.12116, 0.158845, 0.222202, 0.320285, 0.471614, 0.722021, 1.15", \
            "0.0580839, 0.113969, 0.207203, 0.355697, 0.586535, 0.945125, 1.4811" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0351734, 0.0483094, 0.074703, 0.127553, 0.239845, 0.490731, 1.01891", \
            "0.035947, 0.0487022, 0.0748179, 0.127577, 0.239866, 0.490738, 1.01883", \
            "0.0435877, 0.0561082, 0.0799535, 0.129818, 0.239891, 0.490728, 1.01884", \
            "0.0594164, 0.0723331, 0.0974681, 0.145132, 0.247692, 0.491024, 1.01891", \
            "0.0990441, 0.113142, 0.140226, 0.188788, 0.286255, 0.509828, 1.02045", \
            "0.180067, 0.199906, 0.232456, 0.289487, 0.38881, 0.599062, 1.06293", \
            "0.330182, 0.356768, 0.402523, 0.484314, 0.608141, 0.828419, 1.26407" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0784884, 0.0906225, 0.113527, 0.156898, 0.245342, 0.438046, 0.841762", \
            "0.0936038, 0.105844, 0.128991, 0.172751, 0.261732, 0.45535, 0.857418", \
            "0.127858, 0.13971, 0.162651, 0.206469, 0.29581, 0.490114, 0.893508", \
            "0.194214, 0.209871, 0.236364, 0.280279, 0.369305, 0.563792, 0.968033", \
            "0.293729, 0.317311, 0.357584, 0.423305, 0.528563, 0.722669, 1.12681", \
            "0.445336, 0.47844, 0.539085, 0.638479, 0.801658, 1.06023, 1.46926", \
            "0.685446, 0.729566, 0.815609, 0.962259, 1.20811, 1.60749, 2.18179" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.064555, 0.0796167, 0.109239, 0.167711, 0.291009, 0.565486, 1.14192", \
            "0.0643492, 0.0795331, 0.109217, 0.167713, 0.291004, 0.565456, 1.14202", \
            "0.0680767, 0.081787, 0.109741, 0.167742, 0.291009, 0.565433, 1.14207", \
            "0.0988463, 0.110395, 0.132353, 0.179997, 0.292665, 0.565426, 1.1419", \
            "0.157745, 0.176416, 0.205795, 0.25125, 0.339342, 0.575573, 1.14204", \
            "0.25112, 0.279139, 0.325569, 0.399329, 0.508002, 0.696502, 1.1737", \
            "0.398483, 0.434174, 0.511904, 0.625558, 0.799592, 1.06492, 1.45622" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0707017, 0.080895, 0.100979, 0.140825, 0.225122, 0.413204, 0.809962", \
            "0.0849433, 0.0952002, 0.11539, 0.155392, 0.239988, 0.428356, 0.823103", \
            "0.10707, 0.118232, 0.138989, 0.179084, 0.263786, 0.452655, 0.850292", \
            "0.136051, 0.149227, 0.173351, 0.217725, 0.304535, 0.493464, 0.890747", \
            "0.166065, 0.185154, 0.218112, 0.273754, 0.374291, 0.572507, 0.96997", \
            "0.171259, 0.202313, 0.255846, 0.340034, 0.476474, 0.713391, 1.13617", \
            "0.0981436, 0.152229, 0.238667, 0.374949, 0.586216, 0.917646, 1.43057" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0353001, 0.0483841, 0.0747276, 0.127569, 0.239826, 0.490774, 1.01877", \
            "0.035499, 0.0484825, 0.0747619, 0.127577, 0.239837, 0.490749, 1.01877", \
            "0.0398842, 0.0519753, 0.0769024, 0.128029, 0.239885, 0.490781, 1.01882", \
            "0.0509269, 0.0635612, 0.0887357, 0.137813, 0.24428, 0.49083, 1.01886", \
            "0.0823648, 0.0942359, 0.120959, 0.170645, 0.273286, 0.504803, 1.01996", \
            "0.153014, 0.166835, 0.201772, 0.255716, 0.358598, 0.577849, 1.05609", \
            "0.303109, 0.331155, 0.377135, 0.441032, 0.558594, 0.777791, 1.2248" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0865774, 0.0996164, 0.123946, 0.169368, 0.260428, 0.456173, 0.862939", \
            "0.102338, 0.115447, 0.139951, 0.185607, 0.277028, 0.473513, 0.878594", \
            "0.136992, 0.149751, 0.17407, 0.219783, 0.31147, 0.508477, 0.914726", \
            "0.210413, 0.224833, 0.249848, 0.294027, 0.385347, 0.582541, 0.989445", \
            "0.323793, 0.345307, 0.382774, 0.444758, 0.545617, 0.7417, 1.1485", \
            "0.495888, 0.527184, 0.582112, 0.676515, 0.831882, 1.08238, 1.49132", \
            "0.758788, 0.808485, 0.886397, 1.02464, 1.25774, 1.64533, 2.20817" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0798653, 0.0954779, 0.12583, 0.185166, 0.309331, 0.584958, 1.16341", \
            "0.079101, 0.0950156, 0.125652, 0.185117, 0.309358, 0.584944, 1.16317", \
            "0.0789451, 0.0942208, 0.124483, 0.184785, 0.309324, 0.585015, 1.16328", \
            "0.104086, 0.116056, 0.140287, 0.192086, 0.309736, 0.58502, 1.16334", \
            "0.16499, 0.182626, 0.211438, 0.255962, 0.349381, 0.592397, 1.16336", \
            "0.264448, 0.289664, 0.334861, 0.403841, 0.513963, 0.705289, 1.19151", \
            "0.411744, 0.460728, 0.527713, 0.635206, 0.809779, 1.0705, 1.46395" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0757066, 0.0858824, 0.105942, 0.145779, 0.230147, 0.41781, 0.814448", \
            "0.0906561, 0.100882, 0.121035, 0.161009, 0.245576, 0.434264, 0.828101", \
            "0.115204, 0.125773, 0.146057, 0.186094, 0.270775, 0.459818, 0.856917", \
            "0.149727, 0.1618, 0.184416, 0.227136, 0.312762, 0.501661, 0.89891", \
            "0.18994, 0.206438, 0.234929, 0.285248, 0.381218, 0.576604, 0.97397", \
            "0.211112, 0.238567, 0.282373, 0.354399, 0.477342, 0.7039, 1.12242", \
            "0.152432, 0.19642, 0.273805, 0.39398, 0.582461, 0.885972, 1.38028" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0353428, 0.0484058, 0.0747358, 0.127575, 0.23988, 0.490692, 1.01878", \
            "0.0354439, 0.0484602, 0.0747543, 0.127575, 0.239872, 0.490704, 1.01884", \
            "0.0377106, 0.0501647, 0.0756369, 0.127688, 0.239873, 0.490664, 1.01889", \
            "0.0463338, 0.058794, 0.0840749, 0.133812, 0.242338, 0.490678, 1.0187", \
            "0.0701722, 0.0830338, 0.107037, 0.15729, 0.264058, 0.50107, 1.01955", \
            "0.125846, 0.143971, 0.171241, 0.226486, 0.330981, 0.561151, 1.05042", \
            "0.261999, 0.285097, 0.326955, 0.394902, 0.497879, 0.730181, 1.1975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00341457, 0.00348631, 0.00356712, 0.00363274, 0.00365841, 0.00373215, 0.00373946", \
            "0.00329506, 0.00335888, 0.0034509, 0.00355205, 0.00363161, 0.00364789, 0.00375241", \
            "0.00324637, 0.00327731, 0.00334028, 0.00343786, 0.00355048, 0.00362378, 0.00359146", \
            "0.00333654, 0.0033324, 0.00333492, 0.00336673, 0.00345364, 0.0035614, 0.00359355", \
            "0.00372082, 0.00365258, 0.00358437, 0.00352806, 0.00347284, 0.00351482, 0.0035783", \
            "0.00475704, 0.00460612, 0.00443761, 0.00419316, 0.00397616, 0.00372524, 0.00365037", \
            "0.00736886, 0.00716972, 0.00676526, 0.00613978, 0.00551443, 0.00493347, 0.00427723" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00206404, 0.00210982, 0.0021591, 0.00220083, 0.00223988, 0.00223594, 0.0022411", \
            "0.00195718, 0.00200751, 0.0020725, 0.0021372, 0.00218824, 0.00223114, 0.0022281", \
            "0.00190848, 0.00193837, 0.00199199, 0.00206275, 0.00213506, 0.00218762, 0.00222819", \
            "0.00200215, 0.0019971, 0.00199762, 0.0020269, 0.00208541, 0.0021508, 0.0021952", \
            "0.00240582, 0.0023339, 0.00226587, 0.00219411, 0.00214957, 0.00216013, 0.00219135", \
            "0.00350443, 0.00335291, 0.00315134, 0.00290047, 0.0026588, 0.00243882, 0.00232944", \
            "0.00623817, 0.00594862, 0.0055533, 0.00495457, 0.00431738, 0.00364424, 0.00307321" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00582055, 0.00596921, 0.00614367, 0.0063087, 0.00642895, 0.00657969, 0.00664272", \
            "0.00552869, 0.00566863, 0.0058636, 0.00609235, 0.00631087, 0.00644844, 0.0066416", \
            "0.00538936, 0.00548345, 0.00562874, 0.00583978, 0.00610398, 0.00634275, 0.00643958", \
            "0.00550779, 0.0055517, 0.00560549, 0.0057136, 0.00590826, 0.00617402, 0.00637032", \
            "0.00607409, 0.00606499, 0.0060345, 0.00600772, 0.00598583, 0.00609824, 0.00628795", \
            "0.00767079, 0.00757762, 0.00739942, 0.00718019, 0.00691779, 0.00658383, 0.00647308", \
            "0.0114925, 0.0111965, 0.0108583, 0.0104657, 0.00967433, 0.00882403, 0.00783038" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00315564, 0.00318731, 0.00322041, 0.00323988, 0.00323976, 0.00327138, 0.00327003", \
            "0.00306394, 0.00310346, 0.00315253, 0.00319805, 0.00321597, 0.0032392, 0.00327651", \
            "0.0029896, 0.00302189, 0.00307309, 0.00313405, 0.00319402, 0.00326636, 0.00324771", \
            "0.00297682, 0.00299238, 0.00302415, 0.00307016, 0.00313482, 0.00319439, 0.00317805", \
            "0.00319466, 0.00317142, 0.00315851, 0.00314782, 0.00315923, 0.00319509, 0.00322871", \
            "0.00424468, 0.00410905, 0.003962, 0.00379213, 0.00362231, 0.00348409, 0.00339944", \
            "0.00762427, 0.00748082, 0.00702025, 0.00630188, 0.00563479, 0.0048993, 0.00432535" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00646653, 0.0066214, 0.00677982, 0.00692499, 0.00704474, 0.00720832, 0.00731377", \
            "0.0061605, 0.00632211, 0.00650762, 0.00670054, 0.00688303, 0.00700924, 0.00719386", \
            "0.0059787, 0.00611426, 0.00628076, 0.00648005, 0.00670455, 0.00690626, 0.00699399", \
            "0.00604762, 0.00613241, 0.00623257, 0.00636986, 0.00655722, 0.00678376, 0.0069485", \
            "0.00656265, 0.00658418, 0.00662044, 0.00663386, 0.006655, 0.00676771, 0.00692338", \
            "0.00801499, 0.00799542, 0.0078802, 0.00774587, 0.00756592, 0.00727903, 0.00717334", \
            "0.0116821, 0.0115199, 0.0111967, 0.0109253, 0.0102814, 0.00951399, 0.00856417" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00675843, 0.00678168, 0.00680135, 0.00681742, 0.00671949, 0.00682973, 0.00684089", \
            "0.00668771, 0.00671774, 0.00675498, 0.00679924, 0.00685236, 0.00678242, 0.00688982", \
            "0.00662422, 0.00665374, 0.00669368, 0.00674116, 0.006794, 0.00678875, 0.00662629", \
            "0.00659094, 0.00660402, 0.00663337, 0.00667176, 0.00672469, 0.00679772, 0.00681464", \
            "0.00664561, 0.00663168, 0.00665569, 0.00665782, 0.00668066, 0.00672381, 0.00687506", \
            "0.00734766, 0.00715263, 0.00712721, 0.0070275, 0.00694016, 0.00687799, 0.00684511", \
            "0.00992238, 0.00990299, 0.00968286, 0.00902554, 0.00859161, 0.00807017, 0.00767018" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00688555, 0.00710661, 0.00731271, 0.00749462, 0.00765134, 0.00784341, 0.00799667", \
            "0.00668064, 0.00689852, 0.00711785, 0.0073232, 0.00750962, 0.00765687, 0.00785948", \
            "0.00655786, 0.00675263, 0.00695967, 0.00717043, 0.00738395, 0.00757354, 0.00767474", \
            "0.00664115, 0.00677988, 0.00693687, 0.00710701, 0.00729732, 0.00750559, 0.00765193", \
            "0.00714636, 0.00722139, 0.0073092, 0.00736173, 0.00742794, 0.0075442, 0.00767758", \
            "0.00857911, 0.0085547, 0.00853571, 0.00844255, 0.00832452, 0.00808178, 0.0079848", \
            "0.0120805, 0.012111, 0.0118247, 0.011511, 0.0109991, 0.0103077, 0.0094016" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0101587, 0.0101794, 0.0101994, 0.0101744, 0.0101024, 0.0101551, 0.0101998", \
            "0.0100955, 0.0101215, 0.010154, 0.0101711, 0.0101908, 0.0101188, 0.010311", \
            "0.0100484, 0.0100735, 0.0101088, 0.0101512, 0.0101746, 0.0100944, 0.00986968", \
            "0.0100117, 0.0100329, 0.0100609, 0.0100999, 0.0101498, 0.0101528, 0.0106299", \
            "0.0100005, 0.0100534, 0.0100652, 0.010094, 0.0101267, 0.0101755, 0.0101302", \
            "0.0105416, 0.0103598, 0.0104516, 0.0103455, 0.0103273, 0.0103103, 0.0103069", \
            "0.0125867, 0.0124875, 0.0124353, 0.0117554, 0.0115735, 0.0111671, 0.0108667" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00331302;
      rise_capacitance : 0.00331358;
      fall_capacitance : 0.00331245;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0065049;
      rise_capacitance : 0.00659899;
      fall_capacitance : 0.0064108;
      max_transition : 2.97;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00613886;
      rise_capacitance : 0.00625644;
      fall_capacitance : 0.00602128;
      max_transition : 2.97;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00606674;
      rise_capacitance : 0.00620275;
      fall_capacitance : 0.00593073;
      max_transition : 2.97;
    }
  }
  cell (kumo_nor2_1) {
    area : 10.8864;
    cell_leakage_power : 616.149;
    leakage_power () {
      value : 157.563;
      when : "!A&!B";
    }
    leakage_power () {
      value : 820.062;
      when : "!A&B";
    }
    leakage_power () {
      value : 1069.41;
      when : "A&!B";
    }
    leakage_power () {
      value : 417.558;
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
            "0.0475608, 0.0584031, 0.079802, 0.122292, 0.212229, 0.412825, 0.836335", \
            "0.0632555, 0.0741429, 0.0956179, 0.138231, 0.228422, 0.429484, 0.851094", \
            "0.0859047, 0.0996883, 0.123437, 0.16624, 0.256564, 0.457973, 0.881491", \
            "0.113967, 0.134236, 0.167082, 0.219814, 0.312892, 0.514662, 0.93839", \
            "0.139224, 0.172113, 0.22345, 0.300093, 0.421318, 0.633607, 1.05823", \
            "0.139609, 0.193953, 0.277592, 0.399031, 0.579313, 0.86152, 1.31275", \
            "0.0817324, 0.165189, 0.294844, 0.486845, 0.76966, 1.19097, 1.79488" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0261563, 0.040715, 0.0699084, 0.12828, 0.252223, 0.529186, 1.1124", \
            "0.0273195, 0.0410692, 0.0699359, 0.12826, 0.25219, 0.529239, 1.11239", \
            "0.0363911, 0.0493092, 0.0746773, 0.12938, 0.252204, 0.529249, 1.11237", \
            "0.056975, 0.0719015, 0.0988836, 0.146987, 0.258034, 0.529214, 1.11236", \
            "0.0987466, 0.118572, 0.151706, 0.20518, 0.305292, 0.546038, 1.11239", \
            "0.183074, 0.2111, 0.254594, 0.321862, 0.435504, 0.65552, 1.15372", \
            "0.343052, 0.380868, 0.441611, 0.538278, 0.686273, 0.939813, 1.39763" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0559691, 0.0690875, 0.0941292, 0.142626, 0.243804, 0.467761, 0.940043", \
            "0.072909, 0.0860753, 0.111298, 0.160068, 0.26164, 0.486377, 0.956998", \
            "0.108178, 0.122072, 0.147056, 0.195838, 0.297642, 0.522855, 0.994607", \
            "0.165027, 0.186631, 0.220738, 0.272646, 0.374135, 0.599461, 1.0719", \
            "0.251336, 0.284907, 0.338042, 0.418237, 0.539136, 0.763593, 1.23587", \
            "0.385322, 0.433207, 0.515262, 0.640768, 0.831781, 1.11721, 1.58858", \
            "0.597788, 0.670659, 0.789223, 0.980162, 1.27602, 1.72579, 2.34329" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0394283, 0.0557789, 0.0881427, 0.15248, 0.288806, 0.592918, 1.23231", \
            "0.0397413, 0.0558019, 0.0881552, 0.152494, 0.288797, 0.592905, 1.23241", \
            "0.0509731, 0.0633532, 0.0910402, 0.152586, 0.288777, 0.592898, 1.23233", \
            "0.083922, 0.0980574, 0.119582, 0.167261, 0.290136, 0.592869, 1.23239", \
            "0.138104, 0.161656, 0.194822, 0.242659, 0.333497, 0.5983, 1.23232", \
            "0.227551, 0.264134, 0.317964, 0.396199, 0.505021, 0.701485, 1.24729", \
            "0.36564, 0.427169, 0.509975, 0.639166, 0.819334, 1.07365, 1.4788" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0367237, 0.0479884, 0.0697906, 0.112558, 0.202648, 0.403233, 0.826779", \
            "0.0503865, 0.0621621, 0.0839578, 0.126918, 0.217327, 0.418411, 0.840747", \
            "0.0672216, 0.085587, 0.113099, 0.15642, 0.2469, 0.448371, 0.871431", \
            "0.085553, 0.113636, 0.155628, 0.215819, 0.309882, 0.511246, 0.934765", \
            "0.0997429, 0.142061, 0.206146, 0.298002, 0.433325, 0.646235, 1.06925", \
            "0.0963123, 0.158063, 0.253636, 0.392964, 0.60029, 0.909537, 1.35921", \
            "0.0441864, 0.132414, 0.26932, 0.475539, 0.78932, 1.26215, 1.91945" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0258333, 0.0406154, 0.0698933, 0.128281, 0.252232, 0.529231, 1.11214", \
            "0.0320752, 0.0434479, 0.0700578, 0.12828, 0.252228, 0.529209, 1.11234", \
            "0.0498262, 0.0619027, 0.0819491, 0.131361, 0.252218, 0.529155, 1.1124", \
            "0.0787429, 0.0955147, 0.121182, 0.162301, 0.262328, 0.529147, 1.11239", \
            "0.1267, 0.152349, 0.189524, 0.245283, 0.333356, 0.553219, 1.11237", \
            "0.20907, 0.24657, 0.302532, 0.386018, 0.508542, 0.708627, 1.1678", \
            "0.348432, 0.400749, 0.486395, 0.614883, 0.802352, 1.08372, 1.50434" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0421883, 0.0553215, 0.0802987, 0.12852, 0.229265, 0.452824, 0.924701", \
            "0.0593038, 0.0720032, 0.0969635, 0.145612, 0.246992, 0.471451, 0.941856", \
            "0.0885215, 0.106192, 0.132371, 0.180775, 0.282501, 0.507681, 0.97933", \
            "0.131415, 0.15928, 0.200007, 0.257171, 0.358316, 0.583726, 1.05626", \
            "0.196324, 0.23887, 0.3027, 0.393069, 0.522049, 0.747107, 1.21965", \
            "0.298822, 0.362, 0.458555, 0.599227, 0.802932, 1.09884, 1.57169", \
            "0.472705, 0.561722, 0.70181, 0.912672, 1.22815, 1.69566, 2.32421" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0262245, 0.0421849, 0.0741159, 0.137976, 0.273692, 0.577046, 1.21568", \
            "0.0292054, 0.0428021, 0.0741213, 0.137982, 0.273659, 0.57704, 1.21556", \
            "0.0470077, 0.0565407, 0.0799213, 0.138145, 0.273685, 0.577016, 1.21566", \
            "0.0786177, 0.0936467, 0.115521, 0.157752, 0.275967, 0.576971, 1.21564", \
            "0.129069, 0.153525, 0.189848, 0.238197, 0.324724, 0.583465, 1.21568", \
            "0.208304, 0.249672, 0.309176, 0.388265, 0.500103, 0.690998, 1.23186", \
            "0.347662, 0.407453, 0.502166, 0.631752, 0.81429, 1.06775, 1.47036" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00613579, 0.00616011, 0.00618109, 0.00619132, 0.00617741, 0.00622301, 0.00621507", \
            "0.00609076, 0.0061174, 0.00614835, 0.00617608, 0.00619544, 0.00615334, 0.00622478", \
            "0.00606243, 0.00607859, 0.00610697, 0.00614118, 0.00617068, 0.00616542, 0.00604872", \
            "0.00605254, 0.00606321, 0.00608425, 0.00610172, 0.00613781, 0.00617369, 0.00620635", \
            "0.0061343, 0.00611451, 0.00611105, 0.00611664, 0.00611968, 0.00614628, 0.00616414", \
            "0.00664203, 0.00653531, 0.00646995, 0.00634691, 0.0062789, 0.00622158, 0.00619743", \
            "0.0084689, 0.0082427, 0.00790389, 0.00752878, 0.00708665, 0.00679291, 0.00654585" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "5.87136e-05, 0.000122717, 0.000191506, 0.000254403, 0.000310324, 0.000362523, 0.00042953", \
            "-7.4474e-05, -4.60841e-06, 8.24972e-05, 0.000170918, 0.000251832, 0.000322332, 0.000372941", \
            "-0.000139656, -8.77332e-05, -1.23043e-05, 8.41206e-05, 0.000187257, 0.000279157, 0.000348917", \
            "-6.99469e-05, -5.06605e-05, -1.8163e-05, 3.88546e-05, 0.00012774, 0.000230619, 0.000316898", \
            "0.000264775, 0.000246975, 0.000212649, 0.000183835, 0.000181308, 0.000226575, 0.000298742", \
            "0.00121102, 0.00112897, 0.000992799, 0.000827507, 0.000638466, 0.000481563, 0.000412257", \
            "0.00348102, 0.00331756, 0.00305768, 0.00267173, 0.00217055, 0.00158727, 0.00109823" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00435741, 0.00443053, 0.00449599, 0.00453788, 0.00453903, 0.00458646, 0.00458358", \
            "0.00426627, 0.00433096, 0.0044099, 0.00448139, 0.00452703, 0.00450631, 0.00458465", \
            "0.00424839, 0.00427972, 0.00433342, 0.00440869, 0.00447971, 0.00451515, 0.00443775", \
            "0.00435579, 0.00433911, 0.00434558, 0.00436674, 0.00442804, 0.00448832, 0.0044917", \
            "0.00474095, 0.00464437, 0.0045657, 0.00450467, 0.00446229, 0.00448056, 0.00450673", \
            "0.00571414, 0.00550966, 0.00536989, 0.00510474, 0.00486829, 0.00467423, 0.00459186", \
            "0.00814751, 0.00796504, 0.0074312, 0.00691938, 0.00623904, 0.00564182, 0.00513361" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000974736, -0.000835661, -0.000692166, -0.000582723, -0.000515686, -0.00046589, -0.00044056", \
            "-0.00111235, -0.00100767, -0.000858904, -0.00070396, -0.000579196, -0.000501688, -0.000450779", \
            "-0.00114895, -0.00110216, -0.00100666, -0.000860685, -0.000697744, -0.000566696, -0.000492204", \
            "-0.00103748, -0.00104582, -0.0010317, -0.000966556, -0.000834871, -0.00067477, -0.000553867", \
            "-0.000637542, -0.000710827, -0.000786735, -0.000845231, -0.000848245, -0.000761242, -0.000635441", \
            "0.00038781, 0.000233809, 3.62075e-05, -0.000193065, -0.000420571, -0.000580095, -0.000607412", \
            "0.00284964, 0.00255847, 0.00216494, 0.00168075, 0.00109877, 0.000482845, -2.03847e-06" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00334252;
      rise_capacitance : 0.00330023;
      fall_capacitance : 0.00338482;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00361626;
      rise_capacitance : 0.00361557;
      fall_capacitance : 0.00361695;
      max_transition : 2.97;
    }
  }
}
