/* Written by kumo.char.nldm (python -m kumo.char.nldm --out build/lib) from ngspice runs on the netlists of signoff extract,
   with the kit's mos_tt models at 0.6 V and 25 C. The slew index
   scales with the FO4 delay of kumo_inv_1 here, 0.6982 ns. */

library (kumo_typ_0p60V_25C) {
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
  default_max_transition : 21.6;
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
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions (typ_0p60V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.6;
  }
  default_operating_conditions : typ_0p60V_25C;
  lu_table_template (kumo_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.209, 0.489, 1.05, 2.23, 4.75, 10.1, 21.6");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  power_lut_template (kumo_energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.209, 0.489, 1.05, 2.23, 4.75, 10.1, 21.6");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  cell (kumo_inv_1) {
    area : 5.4432;
    cell_leakage_power : 8.91308;
    leakage_power () {
      value : 3.99806;
      when : "!A";
    }
    leakage_power () {
      value : 13.8281;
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
            "0.221626, 0.278159, 0.3886, 0.60757, 1.07159, 2.10799, 4.28946", \
            "0.3904, 0.448456, 0.559012, 0.778179, 1.24246, 2.27906, 4.46063", \
            "0.675609, 0.774866, 0.902441, 1.12135, 1.58525, 2.62196, 4.80363", \
            "1.15379, 1.33617, 1.56438, 1.84556, 2.30882, 3.34395, 5.52535", \
            "1.94471, 2.28972, 2.71004, 3.21585, 3.85379, 4.89071, 7.06817", \
            "3.1752, 3.84454, 4.63912, 5.56947, 6.7149, 8.17134, 10.3535", \
            "4.9271, 6.25119, 7.79923, 9.56719, 11.6845, 14.3094, 17.4027" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0915541, 0.166479, 0.316194, 0.615671, 1.25215, 2.67487, 5.67011", \
            "0.115921, 0.174416, 0.316318, 0.615868, 1.2522, 2.67487, 5.67008", \
            "0.21361, 0.257325, 0.354653, 0.61859, 1.25254, 2.67499, 5.67004", \
            "0.407778, 0.476041, 0.564424, 0.732602, 1.26722, 2.67549, 5.67011", \
            "0.804103, 0.908022, 1.04299, 1.21788, 1.54578, 2.71227, 5.67013", \
            "1.62226, 1.77941, 1.98079, 2.24471, 2.6109, 3.32248, 5.76077", \
            "3.30254, 3.57552, 3.88664, 4.27965, 4.83105, 5.63425, 7.10092" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.278499, 0.369595, 0.546756, 0.896493, 1.6362, 3.28733, 6.7622", \
            "0.452399, 0.542837, 0.720318, 1.07089, 1.81161, 3.46343, 6.93867", \
            "0.792617, 0.896169, 1.07234, 1.42284, 2.16382, 3.81649, 7.29232", \
            "1.38888, 1.5799, 1.81809, 2.16801, 2.90832, 4.56007, 8.0365", \
            "2.42537, 2.78345, 3.22283, 3.75113, 4.50447, 6.15414, 9.62693", \
            "4.1818, 4.86046, 5.68056, 6.65126, 7.84768, 9.54755, 13.0156", \
            "7.10412, 8.40648, 9.96556, 11.7828, 13.9882, 16.7296, 20.315" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.145659, 0.265406, 0.504951, 0.983955, 2.00198, 4.27751, 9.06811", \
            "0.150108, 0.265421, 0.504998, 0.984045, 2.00199, 4.27748, 9.06809", \
            "0.225203, 0.300778, 0.508588, 0.984022, 2.0022, 4.27743, 9.06806", \
            "0.4375, 0.505903, 0.627461, 1.00854, 2.00202, 4.27771, 9.06803", \
            "0.864532, 0.974561, 1.11139, 1.32136, 2.08064, 4.27757, 9.0687", \
            "1.7263, 1.90446, 2.12327, 2.39462, 2.80835, 4.45924, 9.06841", \
            "3.45474, 3.77905, 4.14267, 4.58085, 5.15515, 6.05473, 9.48698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000749485, 0.000761758, 0.000770324, 0.000775476, 0.000778155, 0.000779534, 0.000780233", \
            "0.000732905, 0.000747386, 0.000759529, 0.000767554, 0.000773293, 0.000776472, 0.000777951", \
            "0.000719263, 0.000732334, 0.000746271, 0.000757891, 0.00076471, 0.000770409, 0.000773508", \
            "0.0007083, 0.000719162, 0.000731725, 0.000745043, 0.000756002, 0.000758341, 0.00076432", \
            "0.000701023, 0.000709155, 0.000719228, 0.000731346, 0.000743985, 0.000752564, 0.000745223", \
            "0.000700939, 0.000705082, 0.000711459, 0.00072021, 0.000732009, 0.000743168, 0.000745127", \
            "0.000717129, 0.000714755, 0.00071461, 0.000717434, 0.000723773, 0.000734632, 0.000740551" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-7.46426e-05, -5.67066e-05, -4.25503e-05, -3.3278e-05, -2.76957e-05, -2.47808e-05, -2.3461e-05", \
            "-9.44148e-05, -7.75588e-05, -5.99154e-05, -4.50378e-05, -3.44783e-05, -2.81477e-05, -2.50998e-05", \
            "-0.000109305, -9.52106e-05, -7.88284e-05, -6.13508e-05, -4.59443e-05, -3.44116e-05, -2.82344e-05", \
            "-0.000120714, -0.000109462, -9.59178e-05, -7.99414e-05, -6.18575e-05, -4.52853e-05, -3.44106e-05", \
            "-0.000127622, -0.000119608, -0.000109201, -9.64394e-05, -8.03001e-05, -6.14125e-05, -4.52656e-05", \
            "-0.000125844, -0.000122423, -0.00011642, -0.000107725, -9.56292e-05, -7.93024e-05, -6.11086e-05", \
            "-0.000104906, -0.000108521, -0.000110111, -0.000108533, -0.000102966, -9.26403e-05, -7.79947e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00226501;
      rise_capacitance : 0.00226506;
      fall_capacitance : 0.00226496;
      max_transition : 21.6;
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 12.0219;
    leakage_power () {
      value : 3.63806;
      when : "!A&!B";
    }
    leakage_power () {
      value : 8.82625;
      when : "!A&B";
    }
    leakage_power () {
      value : 7.68691;
      when : "A&!B";
    }
    leakage_power () {
      value : 27.9362;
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
            "0.257999, 0.315735, 0.42779, 0.648232, 1.11356, 2.15154, 4.3356", \
            "0.4268, 0.483987, 0.596267, 0.817423, 1.28364, 2.32224, 4.50664", \
            "0.738182, 0.820067, 0.937733, 1.15856, 1.62495, 2.6643, 4.84922", \
            "1.26461, 1.4136, 1.61689, 1.88123, 2.34633, 3.38465, 5.57008", \
            "2.14954, 2.42801, 2.8003, 3.27436, 3.89179, 4.92933, 7.1112", \
            "3.57099, 4.10355, 4.8018, 5.67057, 6.77729, 8.21132, 10.3941", \
            "5.7326, 6.7685, 8.1129, 9.75378, 11.7939, 14.3744, 17.4448" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.126294, 0.201254, 0.35107, 0.650895, 1.28801, 2.71218, 5.71038", \
            "0.137236, 0.203286, 0.351139, 0.650953, 1.28804, 2.71214, 5.71035", \
            "0.227781, 0.268207, 0.377625, 0.651986, 1.28813, 2.71222, 5.71025", \
            "0.430211, 0.488571, 0.570191, 0.7509, 1.29857, 2.71232, 5.71036", \
            "0.837229, 0.927074, 1.05276, 1.22206, 1.56178, 2.74455, 5.71082", \
            "1.66438, 1.80272, 1.99341, 2.25128, 2.61383, 3.3385, 5.79369", \
            "3.34027, 3.58294, 3.88818, 4.28164, 4.83367, 5.63629, 7.11887" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.321614, 0.411073, 0.584972, 0.927616, 1.65141, 3.26628, 6.66438", \
            "0.473134, 0.562096, 0.736608, 1.0805, 1.80562, 3.42144, 6.82004", \
            "0.773819, 0.875261, 1.04719, 1.3905, 2.1161, 3.73295, 7.13227", \
            "1.29295, 1.45982, 1.69951, 2.05211, 2.77449, 4.39005, 7.78982", \
            "2.1743, 2.46614, 2.87041, 3.41346, 4.19627, 5.80243, 9.19738", \
            "3.61564, 4.14811, 4.86459, 5.7905, 7.03819, 8.8291, 12.2022", \
            "5.88513, 6.88505, 8.20946, 9.87135, 12.0216, 14.9102, 18.7171" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189271, 0.300405, 0.522517, 0.966722, 1.91062, 4.0205, 8.46238", \
            "0.193116, 0.30038, 0.522576, 0.966758, 1.91065, 4.02052, 8.46238", \
            "0.269148, 0.343929, 0.533213, 0.966855, 1.91075, 4.02053, 8.46241", \
            "0.480536, 0.556975, 0.683587, 1.02172, 1.91092, 4.0208, 8.46258", \
            "0.907355, 1.01401, 1.17479, 1.4201, 2.07515, 4.02177, 8.46342", \
            "1.77124, 1.92755, 2.15312, 2.48144, 3.00377, 4.40448, 8.4699", \
            "3.50079, 3.7729, 4.12104, 4.58815, 5.29308, 6.45243, 9.33981" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.277349, 0.334819, 0.447097, 0.668401, 1.13477, 2.17356, 4.35726", \
            "0.446577, 0.504133, 0.616734, 0.838347, 1.30531, 2.34439, 4.52824", \
            "0.772976, 0.845203, 0.959072, 1.1807, 1.64738, 2.68692, 4.87108", \
            "1.33622, 1.4656, 1.65164, 1.90407, 2.37012, 3.40818, 5.59253", \
            "2.29723, 2.53429, 2.87125, 3.31893, 3.91749, 4.95437, 7.13497", \
            "3.87701, 4.32141, 4.945, 5.75994, 6.82951, 8.23901, 10.4196", \
            "6.36678, 7.21919, 8.40586, 9.93385, 11.8981, 14.4309, 17.4731" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.142644, 0.218084, 0.368557, 0.66921, 1.30724, 2.73201, 5.72963", \
            "0.147198, 0.218539, 0.368707, 0.66937, 1.30736, 2.73208, 5.72964", \
            "0.219405, 0.267869, 0.387773, 0.66974, 1.30737, 2.73207, 5.72974", \
            "0.406483, 0.47133, 0.5594, 0.756958, 1.31577, 2.73228, 5.72982", \
            "0.778203, 0.884817, 1.02583, 1.20677, 1.56486, 2.76276, 5.73134", \
            "1.53031, 1.70676, 1.93274, 2.21689, 2.59653, 3.34024, 5.81012", \
            "3.07183, 3.38224, 3.75851, 4.20663, 4.79595, 5.61924, 7.12014" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.366389, 0.453026, 0.624498, 0.965424, 1.68815, 3.30244, 6.70027", \
            "0.540084, 0.626857, 0.798789, 1.14033, 1.86371, 3.47844, 6.8765", \
            "0.877993, 0.964967, 1.13698, 1.479, 2.20281, 3.81818, 7.21667", \
            "1.50844, 1.63761, 1.84011, 2.18448, 2.90968, 4.52541, 7.92476", \
            "2.62217, 2.85033, 3.18452, 3.65868, 4.41345, 6.0334, 9.43317", \
            "4.50652, 4.94226, 5.55588, 6.36955, 7.49194, 9.2232, 12.6328", \
            "7.56718, 8.4374, 9.63488, 11.1648, 13.1408, 15.7937, 19.486" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189175, 0.300362, 0.522493, 0.966707, 1.91061, 4.0205, 8.46238", \
            "0.189205, 0.300351, 0.522495, 0.966769, 1.91066, 4.02051, 8.46238", \
            "0.207225, 0.307575, 0.522587, 0.966736, 1.91081, 4.02059, 8.46237", \
            "0.323575, 0.416028, 0.58633, 0.980766, 1.91081, 4.0208, 8.46252", \
            "0.589597, 0.71598, 0.903373, 1.20705, 1.97927, 4.02102, 8.46309", \
            "1.15989, 1.35776, 1.61931, 1.97651, 2.57333, 4.20908, 8.46311", \
            "2.39728, 2.73152, 3.14318, 3.63873, 4.33762, 5.59367, 8.92813" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00100738, 0.00102817, 0.00104654, 0.00105942, 0.00106704, 0.00107127, 0.00107333", \
            "0.000978643, 0.000999094, 0.00102195, 0.00104177, 0.00105678, 0.00106587, 0.00107044", \
            "0.000956789, 0.00097319, 0.000994599, 0.00101813, 0.00103841, 0.00105422, 0.00106323", \
            "0.000940584, 0.000953145, 0.000969844, 0.000991289, 0.00101523, 0.00103218, 0.00104834", \
            "0.00093043, 0.000939332, 0.000951687, 0.000968092, 0.000989277, 0.00101186, 0.00101896", \
            "0.00093139, 0.000935443, 0.00094238, 0.000953133, 0.000969038, 0.000988926, 0.00100454", \
            "0.000957237, 0.000953658, 0.000951799, 0.000953384, 0.000959929, 0.000973757, 0.000987211" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "7.69059e-05, 9.53268e-05, 0.00011123, 0.000122469, 0.000129545, 0.000133329, 0.000135062", \
            "4.93382e-05, 6.79844e-05, 8.87775e-05, 0.00010703, 0.000120561, 0.000128794, 0.000132812", \
            "2.78436e-05, 4.36298e-05, 6.35694e-05, 8.5553e-05, 0.000105327, 0.000120452, 0.000128594", \
            "1.18005e-05, 2.41073e-05, 4.04169e-05, 6.07571e-05, 8.42258e-05, 0.000105908, 0.000120325", \
            "2.84465e-06, 1.11374e-05, 2.30968e-05, 3.89228e-05, 5.98066e-05, 8.45574e-05, 0.000105828", \
            "7.6043e-06, 1.03793e-05, 1.61293e-05, 2.57509e-05, 4.0412e-05, 6.13337e-05, 8.50616e-05", \
            "4.24996e-05, 3.70877e-05, 3.26749e-05, 3.14414e-05, 3.54163e-05, 4.63262e-05, 6.4152e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000966573, 0.000981087, 0.000997057, 0.00101246, 0.00102646, 0.00103985, 0.00105219", \
            "0.000945131, 0.000962087, 0.0009814, 0.00100033, 0.0010186, 0.00103474, 0.0010484", \
            "0.00092677, 0.000942982, 0.000963609, 0.000985807, 0.00100611, 0.00102616, 0.00104252", \
            "0.000912565, 0.000926989, 0.000945906, 0.000968631, 0.000992474, 0.00101036, 0.00103086", \
            "0.000904097, 0.000915844, 0.000932193, 0.000952639, 0.000976542, 0.00099989, 0.00100827", \
            "0.000906458, 0.000914162, 0.000925897, 0.000942191, 0.000963513, 0.000986921, 0.00100376", \
            "0.000932345, 0.000933718, 0.000937593, 0.000945523, 0.000958926, 0.000979154, 0.000996413" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00046892, 0.000475893, 0.000482043, 0.000486656, 0.000489763, 0.000491433, 0.000492168", \
            "0.000455682, 0.000463693, 0.000472599, 0.000481961, 0.000488456, 0.000492291, 0.000494189", \
            "0.000444889, 0.000451839, 0.000460848, 0.00047123, 0.000477477, 0.000484787, 0.000488423", \
            "0.000436159, 0.000441838, 0.000449411, 0.000458927, 0.000469743, 0.000479953, 0.000486871", \
            "0.00042893, 0.000433797, 0.000439945, 0.000447747, 0.000457935, 0.000469349, 0.000483508", \
            "0.000423639, 0.000427597, 0.00043272, 0.000438985, 0.000447123, 0.000457918, 0.000469267", \
            "0.000424255, 0.000426547, 0.000429824, 0.000434161, 0.000439951, 0.000447844, 0.000457983" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003079;
      rise_capacitance : 0.0030791;
      fall_capacitance : 0.0030789;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00280037;
      rise_capacitance : 0.00285615;
      fall_capacitance : 0.00274459;
      max_transition : 21.6;
    }
  }
  cell (kumo_nand4f_1) {
    area : 21.7728;
    cell_leakage_power : 12.7143;
    leakage_power () {
      value : 4.94576;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 5.64738;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 5.38751;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 6.98376;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 5.17342;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 6.62286;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 6.25101;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 10.5436;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 6.00184;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 8.65123;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 8.14664;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 22.2102;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 7.97798;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 21.2884;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 20.4365;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 57.1603;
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
            "0.30613, 0.36265, 0.473812, 0.693916, 1.15916, 2.19714, 4.38122", \
            "0.474617, 0.531232, 0.64276, 0.863453, 1.32954, 2.36814, 4.55256", \
            "0.80811, 0.873057, 0.984153, 1.2048, 1.67093, 2.7103, 4.89529", \
            "1.39146, 1.50833, 1.68274, 1.92717, 2.3924, 3.43068, 5.61614", \
            "2.38626, 2.60183, 2.91876, 3.35109, 3.93939, 4.9751, 7.15718", \
            "4.02316, 4.43045, 5.02005, 5.8088, 6.86082, 8.25965, 10.4401", \
            "6.61037, 7.39881, 8.52712, 10.0102, 11.945, 14.4599, 17.4942" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.188685, 0.26368, 0.41341, 0.713268, 1.35041, 2.77461, 5.77286", \
            "0.191526, 0.263642, 0.413522, 0.713267, 1.35042, 2.77455, 5.77281", \
            "0.260561, 0.309404, 0.430202, 0.7133, 1.35034, 2.77445, 5.77273", \
            "0.480128, 0.526151, 0.599167, 0.797328, 1.35793, 2.77487, 5.77279", \
            "0.914897, 0.985608, 1.09412, 1.24996, 1.60367, 2.80329, 5.77332", \
            "1.78643, 1.89323, 2.05738, 2.29472, 2.64218, 3.37871, 5.85128", \
            "3.55878, 3.7335, 3.98857, 4.34867, 4.87781, 5.66436, 7.15781" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.38563, 0.472505, 0.643797, 0.982827, 1.69974, 3.29954, 6.66597", \
            "0.537802, 0.624929, 0.796969, 1.13711, 1.85535, 3.45604, 6.82295", \
            "0.853892, 0.938252, 1.10885, 1.44895, 2.16765, 3.76946, 7.1371", \
            "1.43468, 1.56724, 1.77462, 2.11235, 2.82872, 4.42949, 7.79766", \
            "2.4281, 2.65637, 3.0034, 3.50105, 4.2545, 5.84707, 9.21083", \
            "4.08183, 4.49175, 5.1001, 5.94492, 7.13414, 8.8831, 12.2269", \
            "6.76119, 7.52498, 8.63959, 10.1466, 12.1916, 15.0102, 18.7631" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.282749, 0.393603, 0.614615, 1.05593, 1.99337, 4.08862, 8.49954", \
            "0.279725, 0.392472, 0.614475, 1.05591, 1.99343, 4.08866, 8.49954", \
            "0.32434, 0.413892, 0.616011, 1.05585, 1.99352, 4.08874, 8.49956", \
            "0.538732, 0.603705, 0.737973, 1.09449, 1.99326, 4.08901, 8.4997", \
            "0.989337, 1.07904, 1.22437, 1.46098, 2.13826, 4.08918, 8.50059", \
            "1.89031, 2.01897, 2.22211, 2.533, 3.03843, 4.4555, 8.50522", \
            "3.7102, 3.9167, 4.21999, 4.66032, 5.3459, 6.48385, 9.36684" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.387855, 0.447912, 0.564016, 0.789503, 1.25983, 2.30181, 4.4873", \
            "0.551062, 0.611463, 0.728445, 0.955442, 1.42781, 2.47147, 4.65785", \
            "0.888832, 0.948539, 1.06488, 1.29226, 1.76578, 2.81136, 4.99937", \
            "1.53422, 1.62875, 1.77807, 2.00961, 2.48276, 3.52833, 5.71811", \
            "2.64876, 2.8194, 3.0869, 3.47358, 4.02497, 5.06889, 7.25578", \
            "4.52597, 4.83999, 5.32872, 6.0272, 7.00664, 8.35211, 10.5354", \
            "7.62817, 8.21689, 9.12982, 10.4232, 12.2105, 14.6223, 17.5923" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.219559, 0.29528, 0.446132, 0.747055, 1.38564, 2.81109, 5.80891", \
            "0.219622, 0.295297, 0.446154, 0.747237, 1.38571, 2.8111, 5.80889", \
            "0.243061, 0.307839, 0.44847, 0.747348, 1.38605, 2.81114, 5.80893", \
            "0.41395, 0.466421, 0.560356, 0.794069, 1.38777, 2.81182, 5.80908", \
            "0.782988, 0.870791, 1.0004, 1.17808, 1.58438, 2.8277, 5.80948", \
            "1.51841, 1.66667, 1.88002, 2.16583, 2.55447, 3.35108, 5.87289", \
            "3.01145, 3.27166, 3.63387, 4.10129, 4.71909, 5.56722, 7.12437" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.530578, 0.616533, 0.78654, 1.12457, 1.84084, 3.44027, 6.80651", \
            "0.677023, 0.763237, 0.933824, 1.27269, 1.98988, 3.58987, 6.95643", \
            "0.968508, 1.05468, 1.22554, 1.56506, 2.28317, 3.8841, 7.2512", \
            "1.51543, 1.62219, 1.81523, 2.15981, 2.87912, 4.48141, 7.84959", \
            "2.48843, 2.6506, 2.92233, 3.36475, 4.13904, 5.7472, 9.11808", \
            "4.0939, 4.38431, 4.8479, 5.54122, 6.6098, 8.41338, 11.8007", \
            "6.55682, 7.1207, 7.99789, 9.25229, 11.0303, 13.6248, 17.5143" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.283845, 0.394106, 0.614703, 1.05593, 1.99336, 4.08862, 8.49954", \
            "0.283895, 0.394105, 0.614684, 1.05593, 1.99344, 4.08866, 8.49956", \
            "0.292605, 0.39768, 0.615105, 1.05594, 1.99353, 4.08874, 8.49957", \
            "0.371811, 0.476705, 0.670446, 1.0784, 1.99357, 4.08898, 8.49973", \
            "0.581036, 0.701537, 0.911388, 1.28831, 2.09424, 4.09497, 8.50029", \
            "1.07, 1.24147, 1.50691, 1.91879, 2.66821, 4.37542, 8.52644", \
            "2.15016, 2.43191, 2.83693, 3.38413, 4.20718, 5.76552, 9.22196" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.42241, 0.485404, 0.605919, 0.837404, 1.31536, 2.3658, 4.55948", \
            "0.585866, 0.649334, 0.770647, 1.0032, 1.48248, 2.53383, 4.72805", \
            "0.925245, 0.98728, 1.10783, 1.34091, 1.8209, 2.874, 5.06908", \
            "1.61078, 1.69467, 1.83054, 2.05992, 2.53914, 3.59199, 5.78838", \
            "2.81513, 2.96184, 3.19981, 3.55602, 4.08411, 5.13363, 7.32761", \
            "4.87656, 5.13846, 5.56326, 6.19698, 7.11943, 8.4212, 10.6082", \
            "8.35733, 8.83688, 9.61453, 10.7701, 12.4382, 14.7601, 17.674" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.262559, 0.339511, 0.491616, 0.793655, 1.43334, 2.86069, 5.86186", \
            "0.261832, 0.339178, 0.491617, 0.793751, 1.43337, 2.86073, 5.86187", \
            "0.266707, 0.339006, 0.489274, 0.793581, 1.4336, 2.86091, 5.8619", \
            "0.405326, 0.457427, 0.566418, 0.820217, 1.43364, 2.86111, 5.8622", \
            "0.739815, 0.829618, 0.964084, 1.15118, 1.59441, 2.87142, 5.86375", \
            "1.39243, 1.55019, 1.78064, 2.09033, 2.50448, 3.35248, 5.91366", \
            "2.71571, 2.99571, 3.39931, 3.92463, 4.60408, 5.50284, 7.12051" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.606642, 0.692074, 0.861638, 1.19929, 1.9153, 3.51456, 6.88073", \
            "0.765392, 0.851102, 1.02111, 1.35937, 2.07604, 3.67575, 7.04216", \
            "1.08154, 1.16718, 1.33734, 1.67621, 2.39357, 3.99411, 7.36094", \
            "1.68859, 1.78268, 1.95858, 2.29746, 3.01539, 4.61702, 7.98451", \
            "2.77579, 2.90282, 3.13062, 3.53031, 4.27571, 5.8795, 9.24911", \
            "4.62631, 4.84015, 5.20285, 5.78615, 6.75867, 8.50798, 11.887", \
            "7.59503, 8.00795, 8.68828, 9.72298, 11.2794, 13.6913, 17.5012" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284023, 0.39406, 0.614673, 1.05589, 1.99336, 4.08862, 8.49954", \
            "0.284089, 0.394096, 0.614659, 1.05596, 1.99341, 4.08865, 8.49954", \
            "0.284474, 0.394218, 0.614714, 1.05602, 1.99356, 4.08871, 8.49957", \
            "0.323533, 0.426302, 0.634075, 1.06093, 1.99345, 4.08903, 8.49975", \
            "0.449879, 0.569359, 0.789457, 1.19166, 2.05076, 4.08972, 8.5005", \
            "0.778911, 0.942759, 1.21672, 1.66632, 2.49088, 4.30461, 8.51717", \
            "1.55193, 1.82654, 2.25087, 2.85064, 3.76551, 5.47503, 9.11497" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.441035, 0.507846, 0.634252, 0.873686, 1.36136, 2.42272, 4.6274", \
            "0.606706, 0.673736, 0.800479, 1.04029, 1.52871, 2.59052, 4.79549", \
            "0.949379, 1.01435, 1.13972, 1.3795, 1.86807, 2.93099, 5.13635", \
            "1.6602, 1.73913, 1.86806, 2.10105, 2.58774, 3.64975, 5.8566", \
            "2.9274, 3.06217, 3.28373, 3.62104, 4.13573, 5.19295, 7.39673", \
            "5.11694, 5.35222, 5.74035, 6.33278, 7.21431, 8.48359, 10.6785", \
            "8.86035, 9.28352, 9.98229, 11.0485, 12.6299, 14.8825, 17.7497" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.300384, 0.379283, 0.533703, 0.837882, 1.47914, 2.90828, 5.91312", \
            "0.297653, 0.377642, 0.532988, 0.837682, 1.47909, 2.90833, 5.91314", \
            "0.291032, 0.368827, 0.526987, 0.836164, 1.47904, 2.90842, 5.91316", \
            "0.405058, 0.459128, 0.579202, 0.847545, 1.4769, 2.90916, 5.91365", \
            "0.720998, 0.809405, 0.94348, 1.1366, 1.60759, 2.914, 5.91512", \
            "1.3275, 1.48259, 1.71602, 2.03482, 2.46348, 3.3524, 5.95638", \
            "2.54233, 2.82247, 3.2361, 3.78786, 4.50502, 5.4414, 7.11288" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.639362, 0.724549, 0.893982, 1.23154, 1.94746, 3.54668, 6.91281", \
            "0.813211, 0.898644, 1.06857, 1.40675, 2.12325, 3.72287, 7.08922", \
            "1.14532, 1.23074, 1.40076, 1.73941, 2.4568, 4.0571, 7.42385", \
            "1.79114, 1.87954, 2.04982, 2.38833, 3.10627, 4.70741, 8.07469", \
            "2.96619, 3.07674, 3.2823, 3.65843, 4.38839, 5.99107, 9.3615", \
            "5.0042, 5.17366, 5.47258, 5.98268, 6.88903, 8.59789, 11.973", \
            "8.37508, 8.6934, 9.23589, 10.1006, 11.4767, 13.7443, 17.4911" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284129, 0.394131, 0.614682, 1.05591, 1.99335, 4.08862, 8.49954", \
            "0.284174, 0.394144, 0.61467, 1.05596, 1.9934, 4.08864, 8.49954", \
            "0.284263, 0.394159, 0.614676, 1.056, 1.99353, 4.0887, 8.49954", \
            "0.30151, 0.406702, 0.620747, 1.05639, 1.99363, 4.08876, 8.49958", \
            "0.387521, 0.503736, 0.724385, 1.13736, 2.02492, 4.08922, 8.49987", \
            "0.61478, 0.763267, 1.02903, 1.49351, 2.3647, 4.25127, 8.51023", \
            "1.19025, 1.43287, 1.82845, 2.4323, 3.40737, 5.24461, 9.03022" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00106211, 0.00107435, 0.00108761, 0.00109811, 0.00110495, 0.00110909, 0.0011112", \
            "0.00103426, 0.00104912, 0.00106698, 0.00108365, 0.00109721, 0.00110603, 0.00111054", \
            "0.00100866, 0.00102191, 0.00104045, 0.0010615, 0.00108046, 0.00109564, 0.00110465", \
            "0.000988565, 0.000998742, 0.0010138, 0.00103418, 0.0010574, 0.00107414, 0.00109016", \
            "0.000974792, 0.00098227, 0.000993469, 0.00100911, 0.00103047, 0.00105333, 0.00106096", \
            "0.000971332, 0.000975402, 0.000982203, 0.000992758, 0.00100866, 0.00102918, 0.00104563", \
            "0.000990726, 0.000989222, 0.000988889, 0.000991356, 0.000998495, 0.00101254, 0.00102742" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000661623, 0.000672387, 0.000684065, 0.000693061, 0.000699348, 0.000702918, 0.000704521", \
            "0.00063324, 0.000646027, 0.000662384, 0.000678035, 0.000690832, 0.0006985, 0.00070237", \
            "0.000608221, 0.000619897, 0.000636795, 0.000656483, 0.00067468, 0.00068995, 0.000697733", \
            "0.000588425, 0.000597805, 0.000611932, 0.000630871, 0.00065328, 0.000674394, 0.000689179", \
            "0.000575199, 0.000581935, 0.000592571, 0.000607537, 0.000627996, 0.000652506, 0.000673753", \
            "0.000574422, 0.00057741, 0.000583123, 0.000592678, 0.000607248, 0.000628368, 0.000652279", \
            "0.000601547, 0.00059841, 0.000595878, 0.000595891, 0.000600639, 0.000611954, 0.000630297" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00168195, 0.00172141, 0.00176785, 0.00181426, 0.00185656, 0.00189587, 0.00193047", \
            "0.00161621, 0.00165917, 0.00171341, 0.00177267, 0.00183093, 0.00188236, 0.00192356", \
            "0.00156211, 0.00160091, 0.00165343, 0.00171775, 0.00178837, 0.00185504, 0.00190824", \
            "0.00152342, 0.00155639, 0.00160185, 0.00166029, 0.00173294, 0.00180771, 0.00187718", \
            "0.00149996, 0.00152738, 0.00156561, 0.00161489, 0.00167861, 0.00175608, 0.00182254", \
            "0.00149888, 0.00151904, 0.00154852, 0.0015883, 0.00164067, 0.00170692, 0.00177765", \
            "0.00154235, 0.00155238, 0.00156859, 0.00159303, 0.00162891, 0.00167986, 0.00173732" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000955212, 0.000962441, 0.000968996, 0.000974128, 0.000978294, 0.000980527, 0.000981536", \
            "0.000936615, 0.000944966, 0.000954102, 0.000963223, 0.000971385, 0.000976187, 0.000978618", \
            "0.00091948, 0.000927153, 0.000937596, 0.000949964, 0.000961792, 0.000972023, 0.000976938", \
            "0.000905423, 0.000911764, 0.000920636, 0.000933021, 0.000947843, 0.000962995, 0.000972944", \
            "0.000893153, 0.000898474, 0.000906362, 0.000916803, 0.000930905, 0.000946369, 0.000964976", \
            "0.000884412, 0.0008887, 0.000895028, 0.000903549, 0.000915107, 0.000930295, 0.000945344", \
            "0.00088439, 0.000886885, 0.000890902, 0.000896676, 0.000904796, 0.000916131, 0.000930286" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00174131, 0.00178462, 0.00183419, 0.00188622, 0.00193927, 0.00199391, 0.00204604", \
            "0.0016828, 0.00172965, 0.00178495, 0.00184475, 0.00190716, 0.00196858, 0.00202443", \
            "0.00163116, 0.00167656, 0.00173343, 0.00179889, 0.00187018, 0.00194198, 0.00200533", \
            "0.00159488, 0.00163523, 0.00168771, 0.00175144, 0.0018264, 0.00190336, 0.00197817", \
            "0.00157728, 0.00161048, 0.00165602, 0.00171314, 0.00178377, 0.00186505, 0.0019344", \
            "0.001585, 0.00160865, 0.00164404, 0.00169183, 0.00175376, 0.00182862, 0.00190409", \
            "0.00163638, 0.00164892, 0.00166984, 0.00170156, 0.00174777, 0.00181015, 0.0018771" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00192019, 0.00192532, 0.00192999, 0.00193381, 0.00193674, 0.00193844, 0.00193916", \
            "0.00190595, 0.00191221, 0.00191798, 0.00192801, 0.00193423, 0.00193797, 0.00193983", \
            "0.00189297, 0.00189898, 0.00190682, 0.0019179, 0.00192319, 0.0019337, 0.00193739", \
            "0.00188173, 0.00188662, 0.00189385, 0.0019037, 0.00191809, 0.00189658, 0.0019033", \
            "0.00187236, 0.00187637, 0.00188259, 0.00189032, 0.00190132, 0.0019123, 0.00191214", \
            "0.00186535, 0.0018686, 0.0018736, 0.00188004, 0.00188896, 0.00190127, 0.00190474", \
            "0.00186278, 0.00186552, 0.00186903, 0.00187358, 0.00187998, 0.00188875, 0.00190086" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00180905, 0.00186433, 0.00192636, 0.00199141, 0.00205911, 0.00213035, 0.00219934", \
            "0.00176834, 0.00182515, 0.00188954, 0.00195762, 0.00202988, 0.00210424, 0.00217497", \
            "0.00173033, 0.00178599, 0.00185187, 0.00192376, 0.00200053, 0.00208076, 0.00215533", \
            "0.00170283, 0.00175348, 0.0018162, 0.00188826, 0.00196893, 0.0020506, 0.00213315", \
            "0.00169377, 0.00173519, 0.00179058, 0.0018577, 0.00193704, 0.00202429, 0.00209851", \
            "0.001712, 0.00174084, 0.00178373, 0.00184107, 0.00191346, 0.00199843, 0.00208033", \
            "0.00177362, 0.00178926, 0.00181531, 0.0018549, 0.00191157, 0.00198628, 0.00206391" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.002822, 0.00282571, 0.00282988, 0.00283321, 0.00283608, 0.00283757, 0.00283819", \
            "0.00280942, 0.002814, 0.00281931, 0.00282021, 0.00282495, 0.00282816, 0.00282966", \
            "0.00279748, 0.00280223, 0.00280872, 0.00281446, 0.00282669, 0.00283395, 0.00283727", \
            "0.00278765, 0.00279155, 0.00279789, 0.00280482, 0.00282205, 0.00285501, 0.00286224", \
            "0.00277933, 0.00278291, 0.00278807, 0.00279504, 0.00280473, 0.00280044, 0.0028767", \
            "0.00277282, 0.00277584, 0.00278024, 0.00278593, 0.00279369, 0.00280173, 0.00280193", \
            "0.00276921, 0.0027715, 0.00277499, 0.00277938, 0.00278526, 0.00279348, 0.00280234" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321934;
      rise_capacitance : 0.00321952;
      fall_capacitance : 0.00321916;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00614247;
      rise_capacitance : 0.00630649;
      fall_capacitance : 0.00597844;
      max_transition : 21.6;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00576182;
      rise_capacitance : 0.00595635;
      fall_capacitance : 0.00556729;
      max_transition : 21.6;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00567678;
      rise_capacitance : 0.00589504;
      fall_capacitance : 0.00545852;
      max_transition : 21.6;
    }
  }
  cell (kumo_nor2_1) {
    area : 10.8864;
    cell_leakage_power : 18.451;
    leakage_power () {
      value : 9.2955;
      when : "!A&!B";
    }
    leakage_power () {
      value : 28.8808;
      when : "!A&B";
    }
    leakage_power () {
      value : 24.9878;
      when : "A&!B";
    }
    leakage_power () {
      value : 10.64;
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
            "0.326227, 0.388558, 0.512517, 0.759797, 1.28471, 2.45765, 4.92679", \
            "0.49669, 0.559295, 0.683585, 0.931055, 1.45618, 2.62926, 5.09847", \
            "0.813242, 0.88259, 1.00755, 1.25575, 1.78108, 2.95444, 5.42381", \
            "1.36306, 1.47029, 1.64372, 1.91683, 2.44426, 3.61829, 6.08818", \
            "2.29185, 2.48015, 2.76965, 3.19261, 3.83852, 5.02304, 7.49467", \
            "3.77073, 4.12948, 4.66186, 5.39806, 6.43294, 7.96403, 10.4703", \
            "5.92906, 6.65251, 7.69871, 9.09125, 10.9409, 13.4402, 16.7634" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134594, 0.214845, 0.375432, 0.696382, 1.37822, 2.90223, 6.11059", \
            "0.134756, 0.214891, 0.375489, 0.696538, 1.37825, 2.90226, 6.11061", \
            "0.16093, 0.231327, 0.38037, 0.696462, 1.37866, 2.90242, 6.11065", \
            "0.253938, 0.34009, 0.479399, 0.745112, 1.38255, 2.9027, 6.11095", \
            "0.457235, 0.585119, 0.772807, 1.05065, 1.56126, 2.92597, 6.11199", \
            "0.900501, 1.10989, 1.39405, 1.76607, 2.32224, 3.38913, 6.18893", \
            "1.90368, 2.262, 2.72573, 3.28124, 4.00561, 5.14971, 7.28827" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.412384, 0.506672, 0.689029, 1.0453, 1.7922, 3.45046, 6.93178", \
            "0.583067, 0.677653, 0.860791, 1.21808, 1.96621, 3.62573, 7.10754", \
            "0.933957, 1.02776, 1.21062, 1.56845, 2.3171, 3.97762, 7.4605", \
            "1.64672, 1.76841, 1.95528, 2.31131, 3.0597, 4.71985, 8.20373", \
            "2.92034, 3.14095, 3.46584, 3.90945, 4.65385, 6.31207, 9.79337", \
            "5.14402, 5.54781, 6.14077, 6.94597, 8.02782, 9.70368, 13.1795", \
            "9.01196, 9.7605, 10.8599, 12.3452, 14.3253, 16.9235, 20.4772" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.248014, 0.37058, 0.613704, 1.09732, 2.1212, 4.40404, 9.20274", \
            "0.248015, 0.370594, 0.613717, 1.09732, 2.12114, 4.4041, 9.20276", \
            "0.258564, 0.372564, 0.613776, 1.09734, 2.12126, 4.40407, 9.20272", \
            "0.408287, 0.483749, 0.66648, 1.10249, 2.1212, 4.40422, 9.20273", \
            "0.789366, 0.90547, 1.05631, 1.33258, 2.16775, 4.40457, 9.20354", \
            "1.5517, 1.75394, 2.01062, 2.3188, 2.80363, 4.54797, 9.20339", \
            "3.09739, 3.45969, 3.90753, 4.42927, 5.06743, 6.04792, 9.57845" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.265169, 0.329805, 0.455529, 0.703904, 1.22946, 2.40274, 4.87205", \
            "0.415611, 0.479784, 0.605871, 0.854799, 1.3809, 2.55453, 5.02401", \
            "0.680018, 0.773485, 0.911222, 1.15944, 1.6854, 2.85923, 5.32888", \
            "1.11234, 1.2709, 1.49489, 1.80454, 2.32952, 3.50161, 5.97082", \
            "1.8041, 2.08951, 2.47752, 2.98959, 3.7005, 4.88048, 7.34463", \
            "2.82328, 3.36129, 4.06938, 4.96496, 6.14796, 7.78763, 10.2754", \
            "4.1203, 5.16706, 6.51991, 8.17512, 10.2657, 13.0113, 16.5127" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134413, 0.214879, 0.375445, 0.696384, 1.37823, 2.90223, 6.1106", \
            "0.148135, 0.218435, 0.375473, 0.696579, 1.37828, 2.90224, 6.11061", \
            "0.239088, 0.292118, 0.409835, 0.699777, 1.37846, 2.90237, 6.11066", \
            "0.428824, 0.50165, 0.61353, 0.817914, 1.39902, 2.90289, 6.11092", \
            "0.818019, 0.919563, 1.0712, 1.29713, 1.7021, 2.95999, 6.1126", \
            "1.625, 1.76926, 1.97767, 2.28124, 2.75821, 3.63931, 6.2496", \
            "3.2859, 3.52595, 3.83335, 4.2505, 4.88939, 5.94032, 7.76039" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.336281, 0.43052, 0.6117, 0.964944, 1.70709, 3.35965, 6.83523", \
            "0.506787, 0.59956, 0.780689, 1.13571, 1.88037, 3.53489, 7.01157", \
            "0.858088, 0.949646, 1.12859, 1.48297, 2.22881, 3.88562, 7.36396", \
            "1.5036, 1.66093, 1.87338, 2.22419, 2.96847, 4.62526, 8.10572", \
            "2.63256, 2.92578, 3.31715, 3.81285, 4.56104, 6.21448, 9.69269", \
            "4.56874, 5.11958, 5.84706, 6.75655, 7.91312, 9.60496, 13.0766", \
            "7.8634, 8.90633, 10.2771, 11.9729, 14.1017, 16.7965, 20.3744" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.195946, 0.31571, 0.555232, 1.03424, 2.05226, 4.3278, 9.11841", \
            "0.195928, 0.315719, 0.555272, 1.03432, 2.05225, 4.32778, 9.1184", \
            "0.241508, 0.333207, 0.555269, 1.03435, 2.05233, 4.32788, 9.11833", \
            "0.450593, 0.509022, 0.648956, 1.04935, 2.05247, 4.32803, 9.11835", \
            "0.887006, 0.982262, 1.11034, 1.33415, 2.11749, 4.32821, 9.11866", \
            "1.75918, 1.91574, 2.12308, 2.38907, 2.81541, 4.49411, 9.11936", \
            "3.49108, 3.77775, 4.13111, 4.56888, 5.14445, 6.05921, 9.51971" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0018434, 0.00184655, 0.00184971, 0.00185208, 0.00185298, 0.0018536, 0.00185389", \
            "0.001835, 0.00184025, 0.00184516, 0.00184769, 0.00185015, 0.00185161, 0.00185227", \
            "0.00182709, 0.00183217, 0.00183799, 0.00184342, 0.00185032, 0.0018531, 0.0018546", \
            "0.00182091, 0.00182503, 0.00183042, 0.00183686, 0.00184244, 0.00184126, 0.00184408", \
            "0.00181556, 0.00181908, 0.00182365, 0.00182956, 0.00183569, 0.00184153, 0.00182688", \
            "0.00181162, 0.00181451, 0.00181839, 0.001823, 0.00182918, 0.00183496, 0.00183796", \
            "0.00181137, 0.00181302, 0.00181552, 0.00181892, 0.00182342, 0.00182992, 0.00183352" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-3.6728e-05, -1.54439e-05, 7.81159e-06, 3.07836e-05, 5.31283e-05, 7.39537e-05, 9.26206e-05", \
            "-6.78574e-05, -4.53927e-05, -1.7472e-05, 1.18731e-05, 4.04993e-05, 6.63736e-05, 8.76445e-05", \
            "-9.30207e-05, -7.19214e-05, -4.43009e-05, -1.17278e-05, 2.21157e-05, 5.54591e-05, 8.14783e-05", \
            "-0.000111828, -9.32771e-05, -6.82763e-05, -3.72037e-05, -3.18743e-07, 3.85693e-05, 7.12688e-05", \
            "-0.000122752, -0.000107577, -8.6293e-05, -5.90025e-05, -2.48246e-05, 1.56113e-05, 5.46379e-05", \
            "-0.000120136, -0.000109936, -9.42474e-05, -7.26317e-05, -4.38665e-05, -7.51807e-06, 3.22733e-05", \
            "-9.03036e-05, -8.71394e-05, -8.05699e-05, -6.8853e-05, -4.99073e-05, -2.24283e-05, 1.12776e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00135091, 0.00136519, 0.00137633, 0.00138329, 0.00138707, 0.00138911, 0.00139005", \
            "0.00132688, 0.00134458, 0.00136087, 0.00137291, 0.00138124, 0.00138581, 0.001388", \
            "0.00130579, 0.00132231, 0.00134123, 0.00135844, 0.00137079, 0.00137938, 0.00138392", \
            "0.00128878, 0.00130243, 0.00131958, 0.0013388, 0.00135691, 0.00136688, 0.00137568", \
            "0.00127738, 0.00128746, 0.00130098, 0.00131806, 0.00133744, 0.00135514, 0.00135902", \
            "0.0012767, 0.00128181, 0.00129017, 0.00130214, 0.00131875, 0.0013376, 0.00135108", \
            "0.00129971, 0.00129719, 0.00129674, 0.00129992, 0.00130813, 0.00132302, 0.00133704" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000276047, -0.000244204, -0.000212836, -0.000188769, -0.000173131, -0.000164431, -0.000160319", \
            "-0.000312198, -0.00028558, -0.000252119, -0.000218022, -0.000190221, -0.000172177, -0.000162941", \
            "-0.000337596, -0.000317512, -0.000290342, -0.000256116, -0.000219632, -0.000189284, -0.000171438", \
            "-0.000356033, -0.00034097, -0.0003207, -0.000293703, -0.000257765, -0.000218368, -0.000188886", \
            "-0.000366977, -0.000356635, -0.000342044, -0.000322496, -0.00029502, -0.000257107, -0.000218343", \
            "-0.000364815, -0.00036037, -0.000352389, -0.000340007, -0.000321418, -0.000293494, -0.000256676", \
            "-0.000334738, -0.000338582, -0.000340753, -0.00033917, -0.000331756, -0.0003162, -0.000291215" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321854;
      rise_capacitance : 0.00313861;
      fall_capacitance : 0.00329846;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00353597;
      rise_capacitance : 0.00353621;
      fall_capacitance : 0.00353573;
      max_transition : 21.6;
    }
  }
}
