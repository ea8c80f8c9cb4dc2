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
            "0.221626, 0.278159, 0.388398, 0.606434, 1.06705, 2.0826, 4.2625", \
            "0.3904, 0.448456, 0.559012, 0.778028, 1.24061, 2.27043, 4.42651", \
            "0.675609, 0.774866, 0.902441, 1.12135, 1.58504, 2.61779, 4.78648", \
            "1.15379, 1.33617, 1.56438, 1.84556, 2.30882, 3.34341, 5.51701", \
            "1.94471, 2.28972, 2.71004, 3.21585, 3.85379, 4.89071, 7.06715", \
            "3.1752, 3.84454, 4.63912, 5.56947, 6.7149, 8.17134, 10.3535", \
            "4.9271, 6.25119, 7.79923, 9.56719, 11.6845, 14.3094, 17.4027" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0915541, 0.166479, 0.316317, 0.615967, 1.25259, 2.67476, 5.67226", \
            "0.115921, 0.174416, 0.316318, 0.615893, 1.25259, 2.67588, 5.67147", \
            "0.21361, 0.257325, 0.354653, 0.61859, 1.25256, 2.67583, 5.67238", \
            "0.407778, 0.476041, 0.564424, 0.732602, 1.26722, 2.67569, 5.67218", \
            "0.804103, 0.908022, 1.04299, 1.21788, 1.54578, 2.71227, 5.67186", \
            "1.62226, 1.77941, 1.98079, 2.24471, 2.6109, 3.32248, 5.76077", \
            "3.30254, 3.57552, 3.88664, 4.27965, 4.83105, 5.63425, 7.10092" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.278499, 0.369595, 0.546498, 0.895098, 1.63131, 3.25843, 6.73174", \
            "0.452399, 0.542837, 0.720318, 1.07068, 1.80957, 3.4542, 6.90443", \
            "0.792617, 0.896169, 1.07234, 1.42284, 2.16346, 3.81198, 7.27401", \
            "1.38888, 1.5799, 1.81809, 2.16801, 2.90832, 4.55944, 8.02744", \
            "2.42537, 2.78345, 3.22283, 3.75113, 4.50447, 6.15414, 9.62618", \
            "4.1818, 4.86046, 5.68056, 6.65126, 7.84768, 9.54755, 13.0156", \
            "7.10412, 8.40648, 9.96556, 11.7828, 13.9882, 16.7296, 20.315" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.145659, 0.265406, 0.504941, 0.984089, 2.0021, 4.27804, 9.06833", \
            "0.150108, 0.265421, 0.504998, 0.984134, 2.00223, 4.27774, 9.06909", \
            "0.225203, 0.300778, 0.508588, 0.984022, 2.00219, 4.27795, 9.06873", \
            "0.4375, 0.505903, 0.627461, 1.00854, 2.00202, 4.27805, 9.06903", \
            "0.864532, 0.974561, 1.11139, 1.32136, 2.08064, 4.27757, 9.06903", \
            "1.7263, 1.90446, 2.12327, 2.39462, 2.80835, 4.45924, 9.06841", \
            "3.45474, 3.77905, 4.14267, 4.58085, 5.15515, 6.05473, 9.48698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000749485, 0.000761758, 0.00076811, 0.000769056, 0.000759615, 0.000776054, 0.000778853", \
            "0.000732905, 0.000747386, 0.000759529, 0.000766654, 0.000766093, 0.000758832, 0.000778791", \
            "0.000719263, 0.000732334, 0.000746271, 0.000757891, 0.00076195, 0.000739989, 0.000742068", \
            "0.0007083, 0.000719162, 0.000731725, 0.000745043, 0.000756002, 0.000755041, 0.00070234", \
            "0.000701023, 0.000709155, 0.000719228, 0.000731346, 0.000743985, 0.000752564, 0.000739883", \
            "0.000700939, 0.000705082, 0.000711459, 0.00072021, 0.000732009, 0.000743168, 0.000745127", \
            "0.000717129, 0.000714755, 0.00071461, 0.000717434, 0.000723773, 0.000734632, 0.000740551" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-7.46426e-05, -5.67066e-05, -4.22273e-05, -3.29847e-05, -2.72125e-05, -2.09655e-05, -2.10835e-05", \
            "-9.44148e-05, -7.75588e-05, -5.99154e-05, -4.50073e-05, -3.44139e-05, -2.7463e-05, -2.47549e-05", \
            "-0.000109305, -9.52106e-05, -7.88284e-05, -6.13508e-05, -4.5123e-05, -3.44541e-05, -2.75354e-05", \
            "-0.000120714, -0.000109462, -9.59178e-05, -7.99414e-05, -6.18575e-05, -4.52977e-05, -3.44204e-05", \
            "-0.000127622, -0.000119608, -0.000109201, -9.64394e-05, -8.03001e-05, -6.14125e-05, -4.5275e-05", \
            "-0.000125844, -0.000122423, -0.00011642, -0.000107725, -9.56292e-05, -7.93024e-05, -6.11086e-05", \
            "-0.000104906, -0.000108521, -0.000110111, -0.000108533, -0.000102966, -9.26403e-05, -7.79947e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00226355;
      rise_capacitance : 0.00226349;
      fall_capacitance : 0.00226362;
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
            "0.257999, 0.315735, 0.427537, 0.647039, 1.10918, 2.12611, 4.30832", \
            "0.4268, 0.483987, 0.596267, 0.817201, 1.28183, 2.31367, 4.47274", \
            "0.738182, 0.820067, 0.937733, 1.15856, 1.6246, 2.66036, 4.83166", \
            "1.26461, 1.4136, 1.61689, 1.88123, 2.34633, 3.38429, 5.56176", \
            "2.14954, 2.42801, 2.8003, 3.27436, 3.89179, 4.92933, 7.11025", \
            "3.57099, 4.10355, 4.8018, 5.67057, 6.77729, 8.21132, 10.3941", \
            "5.7326, 6.7685, 8.1129, 9.75378, 11.7939, 14.3744, 17.4448" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.126294, 0.201254, 0.351177, 0.651055, 1.28827, 2.71294, 5.71166", \
            "0.137236, 0.203286, 0.351139, 0.651082, 1.28834, 2.71224, 5.70957", \
            "0.227781, 0.268207, 0.377625, 0.651986, 1.28828, 2.71187, 5.71142", \
            "0.430211, 0.488571, 0.570191, 0.7509, 1.29857, 2.71209, 5.7109", \
            "0.837229, 0.927074, 1.05276, 1.22206, 1.56178, 2.74455, 5.71028", \
            "1.66438, 1.80272, 1.99341, 2.25128, 2.61383, 3.3385, 5.79369", \
            "3.34027, 3.58294, 3.88818, 4.28164, 4.83367, 5.63629, 7.11887" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.321614, 0.411073, 0.584845, 0.926836, 1.64798, 3.24881, 6.64609", \
            "0.473134, 0.562096, 0.736608, 1.0804, 1.80446, 3.4147, 6.78663", \
            "0.773819, 0.875261, 1.04719, 1.3905, 2.11599, 3.73049, 7.11877", \
            "1.29295, 1.45982, 1.69951, 2.05211, 2.77449, 4.38987, 7.78486", \
            "2.1743, 2.46614, 2.87041, 3.41346, 4.19627, 5.80243, 9.19688", \
            "3.61564, 4.14811, 4.86459, 5.7905, 7.03819, 8.8291, 12.2022", \
            "5.88513, 6.88505, 8.20946, 9.87135, 12.0216, 14.9102, 18.7171" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189271, 0.300405, 0.52257, 0.966858, 1.91082, 4.02095, 8.46317", \
            "0.193116, 0.30038, 0.522576, 0.966803, 1.91074, 4.02113, 8.46375", \
            "0.269148, 0.343929, 0.533213, 0.966855, 1.91089, 4.02107, 8.46292", \
            "0.480536, 0.556975, 0.683587, 1.02172, 1.91092, 4.02078, 8.46292", \
            "0.907355, 1.01401, 1.17479, 1.4201, 2.07515, 4.02177, 8.46372", \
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
            "0.277349, 0.334819, 0.446837, 0.66711, 1.1301, 2.1477, 4.32985", \
            "0.446577, 0.504133, 0.616734, 0.838114, 1.3033, 2.33584, 4.49432", \
            "0.772976, 0.845203, 0.959072, 1.1807, 1.64715, 2.68306, 4.85379", \
            "1.33622, 1.4656, 1.65164, 1.90407, 2.37012, 3.40795, 5.58465", \
            "2.29723, 2.53429, 2.87125, 3.31893, 3.91749, 4.95437, 7.13416", \
            "3.87701, 4.32141, 4.945, 5.75994, 6.82951, 8.23901, 10.4196", \
            "6.36678, 7.21919, 8.40586, 9.93385, 11.8981, 14.4309, 17.4731" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.142644, 0.218084, 0.368632, 0.669365, 1.30768, 2.73302, 5.73192", \
            "0.147198, 0.218539, 0.368707, 0.669431, 1.30761, 2.73221, 5.73037", \
            "0.219405, 0.267869, 0.387773, 0.66974, 1.30736, 2.73264, 5.73159", \
            "0.406483, 0.47133, 0.5594, 0.756958, 1.31577, 2.73296, 5.73084", \
            "0.778203, 0.884817, 1.02583, 1.20677, 1.56486, 2.76276, 5.73002", \
            "1.53031, 1.70676, 1.93274, 2.21689, 2.59653, 3.34024, 5.81012", \
            "3.07183, 3.38224, 3.75851, 4.20663, 4.79595, 5.61924, 7.12014" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.366389, 0.453026, 0.624385, 0.964849, 1.68566, 3.28407, 6.68119", \
            "0.540084, 0.626857, 0.798789, 1.14033, 1.86343, 3.47223, 6.85388", \
            "0.877993, 0.964967, 1.13698, 1.479, 2.20274, 3.81612, 7.19887", \
            "1.50844, 1.63761, 1.84011, 2.18448, 2.90968, 4.52524, 7.91876", \
            "2.62217, 2.85033, 3.18452, 3.65868, 4.41345, 6.0334, 9.43258", \
            "4.50652, 4.94226, 5.55588, 6.36955, 7.49194, 9.2232, 12.6328", \
            "7.56718, 8.4374, 9.63488, 11.1648, 13.1408, 15.7937, 19.486" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189175, 0.300362, 0.522541, 0.966814, 1.91087, 4.02092, 8.46344", \
            "0.189205, 0.300351, 0.522495, 0.966755, 1.91076, 4.02091, 8.46343", \
            "0.207225, 0.307575, 0.522587, 0.966736, 1.91069, 4.02079, 8.46339", \
            "0.323575, 0.416028, 0.58633, 0.980766, 1.91081, 4.02074, 8.46344", \
            "0.589597, 0.71598, 0.903373, 1.20705, 1.97927, 4.02102, 8.46344", \
            "1.15989, 1.35776, 1.61931, 1.97651, 2.57333, 4.20908, 8.46311", \
            "2.39728, 2.73152, 3.14318, 3.63873, 4.33762, 5.59367, 8.92813" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00100738, 0.00102817, 0.00104442, 0.00105324, 0.00105006, 0.00106887, 0.00107357", \
            "0.000978643, 0.000999094, 0.00102195, 0.00104099, 0.00105012, 0.00104943, 0.00107302", \
            "0.000956789, 0.00097319, 0.000994599, 0.00101813, 0.00103559, 0.00102452, 0.00103299", \
            "0.000940584, 0.000953145, 0.000969844, 0.000991289, 0.00101523, 0.001029, 0.000986836", \
            "0.00093043, 0.000939332, 0.000951687, 0.000968092, 0.000989277, 0.00101186, 0.00101386", \
            "0.00093139, 0.000935443, 0.00094238, 0.000953133, 0.000969038, 0.000988926, 0.00100454", \
            "0.000957237, 0.000953658, 0.000951799, 0.000953384, 0.000959929, 0.000973757, 0.000987211" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "7.69059e-05, 9.53268e-05, 0.000111771, 0.00012292, 0.000130546, 0.000137775, 0.000135085", \
            "4.93382e-05, 6.79844e-05, 8.87775e-05, 0.00010706, 0.000120482, 0.000129602, 0.000131449", \
            "2.78436e-05, 4.36298e-05, 6.35694e-05, 8.5553e-05, 0.000106409, 0.000120211, 0.000129228", \
            "1.18005e-05, 2.41073e-05, 4.04169e-05, 6.07571e-05, 8.42258e-05, 0.000105872, 0.000120202", \
            "2.84465e-06, 1.11374e-05, 2.30968e-05, 3.89228e-05, 5.98066e-05, 8.45574e-05, 0.00010578", \
            "7.6043e-06, 1.03793e-05, 1.61293e-05, 2.57509e-05, 4.0412e-05, 6.13337e-05, 8.50616e-05", \
            "4.24996e-05, 3.70877e-05, 3.26749e-05, 3.14414e-05, 3.54163e-05, 4.63262e-05, 6.4152e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000966573, 0.000981087, 0.000994849, 0.00100598, 0.00100798, 0.00103361, 0.00104913", \
            "0.000945131, 0.000962087, 0.0009814, 0.000999374, 0.00101146, 0.00101686, 0.00104714", \
            "0.00092677, 0.000942982, 0.000963609, 0.000985807, 0.00100323, 0.000996337, 0.00101048", \
            "0.000912565, 0.000926989, 0.000945906, 0.000968631, 0.000992474, 0.00100718, 0.000969601", \
            "0.000904097, 0.000915844, 0.000932193, 0.000952639, 0.000976542, 0.00099989, 0.00100275", \
            "0.000906458, 0.000914162, 0.000925897, 0.000942191, 0.000963513, 0.000986921, 0.00100376", \
            "0.000932345, 0.000933718, 0.000937593, 0.000945523, 0.000958926, 0.000979154, 0.000996413" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00046892, 0.000475893, 0.000481274, 0.000486955, 0.000484281, 0.000498681, 0.000505662", \
            "0.000455682, 0.000463693, 0.000472599, 0.000480682, 0.00048481, 0.000485253, 0.000494505", \
            "0.000444889, 0.000451839, 0.000460848, 0.00047123, 0.000477732, 0.000472386, 0.00047926", \
            "0.000436159, 0.000441838, 0.000449411, 0.000458927, 0.000469743, 0.000482667, 0.000490192", \
            "0.00042893, 0.000433797, 0.000439945, 0.000447747, 0.000457935, 0.000469349, 0.000476663", \
            "0.000423639, 0.000427597, 0.00043272, 0.000438985, 0.000447123, 0.000457918, 0.000469267", \
            "0.000424255, 0.000426547, 0.000429824, 0.000434161, 0.000439951, 0.000447844, 0.000457983" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00307696;
      rise_capacitance : 0.00307704;
      fall_capacitance : 0.00307687;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00279762;
      rise_capacitance : 0.00285265;
      fall_capacitance : 0.00274259;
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
            "0.30613, 0.36265, 0.47355, 0.692606, 1.15465, 2.17155, 4.35366", \
            "0.474617, 0.531232, 0.64276, 0.863222, 1.32768, 2.35958, 4.51863", \
            "0.80811, 0.873057, 0.984153, 1.2048, 1.67071, 2.70633, 4.87792", \
            "1.39146, 1.50833, 1.68274, 1.92717, 2.3924, 3.4302, 5.60804", \
            "2.38626, 2.60183, 2.91876, 3.35109, 3.93939, 4.9751, 7.15639", \
            "4.02316, 4.43045, 5.02005, 5.8088, 6.86082, 8.25965, 10.4401", \
            "6.61037, 7.39881, 8.52712, 10.0102, 11.945, 14.4599, 17.4942" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.188685, 0.26368, 0.41351, 0.71329, 1.35065, 2.77431, 5.77328", \
            "0.191526, 0.263642, 0.413522, 0.713223, 1.35061, 2.775, 5.77312", \
            "0.260561, 0.309404, 0.430202, 0.7133, 1.35042, 2.7749, 5.77267", \
            "0.480128, 0.526151, 0.599167, 0.797328, 1.35793, 2.77486, 5.77204", \
            "0.914897, 0.985608, 1.09412, 1.24996, 1.60367, 2.80329, 5.77285", \
            "1.78643, 1.89323, 2.05738, 2.29472, 2.64218, 3.37871, 5.85128", \
            "3.55878, 3.7335, 3.98857, 4.34867, 4.87781, 5.66436, 7.15781" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.38563, 0.472505, 0.643575, 0.981802, 1.6957, 3.27884, 6.64405", \
            "0.537802, 0.624929, 0.796969, 1.13699, 1.85393, 3.44847, 6.78785", \
            "0.853892, 0.938252, 1.10885, 1.44895, 2.1675, 3.76678, 7.12256", \
            "1.43468, 1.56724, 1.77462, 2.11235, 2.82872, 4.42914, 7.79231", \
            "2.4281, 2.65637, 3.0034, 3.50105, 4.2545, 5.84707, 9.21031", \
            "4.08183, 4.49175, 5.1001, 5.94492, 7.13414, 8.8831, 12.2269", \
            "6.76119, 7.52498, 8.63959, 10.1466, 12.1916, 15.0102, 18.7631" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.282749, 0.393603, 0.614623, 1.05603, 1.99365, 4.08916, 8.50051", \
            "0.279725, 0.392472, 0.614475, 1.05599, 1.99365, 4.0889, 8.50078", \
            "0.32434, 0.413892, 0.616011, 1.05585, 1.99359, 4.08899, 8.50036", \
            "0.538732, 0.603705, 0.737973, 1.09449, 1.99326, 4.08928, 8.5002", \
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
            "0.387855, 0.447912, 0.563742, 0.788192, 1.25521, 2.27576, 4.45993", \
            "0.551062, 0.611463, 0.728445, 0.955225, 1.42601, 2.4629, 4.62348", \
            "0.888832, 0.948539, 1.06488, 1.29226, 1.76549, 2.8076, 4.98257", \
            "1.53422, 1.62875, 1.77807, 2.00961, 2.48276, 3.52815, 5.71045", \
            "2.64876, 2.8194, 3.0869, 3.47358, 4.02497, 5.06889, 7.25539", \
            "4.52597, 4.83999, 5.32872, 6.0272, 7.00664, 8.35211, 10.5354", \
            "7.62817, 8.21689, 9.12982, 10.4232, 12.2105, 14.6223, 17.5923" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.219559, 0.29528, 0.446095, 0.747159, 1.38607, 2.81141, 5.81034", \
            "0.219622, 0.295297, 0.446154, 0.747165, 1.3861, 2.81204, 5.81107", \
            "0.243061, 0.307839, 0.44847, 0.747348, 1.38617, 2.81216, 5.81072", \
            "0.41395, 0.466421, 0.560356, 0.794069, 1.38777, 2.81222, 5.81104", \
            "0.782988, 0.870791, 1.0004, 1.17808, 1.58438, 2.8277, 5.81115", \
            "1.51841, 1.66667, 1.88002, 2.16583, 2.55447, 3.35108, 5.87289", \
            "3.01145, 3.27166, 3.63387, 4.10129, 4.71909, 5.56722, 7.12437" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.530578, 0.616533, 0.786335, 1.12391, 1.83814, 3.42899, 6.79546", \
            "0.677023, 0.763237, 0.933824, 1.27265, 1.98891, 3.58645, 6.93624", \
            "0.968508, 1.05468, 1.22554, 1.56506, 2.28321, 3.88402, 7.23898", \
            "1.51543, 1.62219, 1.81523, 2.15981, 2.87912, 4.48138, 7.8478", \
            "2.48843, 2.6506, 2.92233, 3.36475, 4.13904, 5.7472, 9.11793", \
            "4.0939, 4.38431, 4.8479, 5.54122, 6.6098, 8.41338, 11.8007", \
            "6.55682, 7.1207, 7.99789, 9.25229, 11.0303, 13.6248, 17.5143" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.283845, 0.394106, 0.614693, 1.05597, 1.9936, 4.08906, 8.50055", \
            "0.283895, 0.394105, 0.614684, 1.05601, 1.99366, 4.08893, 8.50039", \
            "0.292605, 0.39768, 0.615105, 1.05594, 1.99348, 4.0892, 8.50089", \
            "0.371811, 0.476705, 0.670446, 1.0784, 1.99357, 4.08892, 8.50072", \
            "0.581036, 0.701537, 0.911388, 1.28831, 2.09424, 4.09497, 8.50089", \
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
            "0.42241, 0.485404, 0.605598, 0.836151, 1.3107, 2.33964, 4.53176", \
            "0.585866, 0.649334, 0.770647, 1.00299, 1.48058, 2.52511, 4.69291", \
            "0.925245, 0.98728, 1.10783, 1.34091, 1.82062, 2.86981, 5.05185", \
            "1.61078, 1.69467, 1.83054, 2.05992, 2.53914, 3.59132, 5.78026", \
            "2.81513, 2.96184, 3.19981, 3.55602, 4.08411, 5.13363, 7.32656", \
            "4.87656, 5.13846, 5.56326, 6.19698, 7.11943, 8.4212, 10.6082", \
            "8.35733, 8.83688, 9.61453, 10.7701, 12.4382, 14.7601, 17.674" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.262559, 0.339511, 0.491718, 0.793744, 1.43385, 2.86189, 5.8642", \
            "0.261832, 0.339178, 0.491617, 0.793742, 1.43387, 2.86163, 5.86293", \
            "0.266707, 0.339006, 0.489274, 0.793581, 1.4339, 2.86132, 5.86417", \
            "0.405326, 0.457427, 0.566418, 0.820217, 1.43364, 2.86108, 5.86392", \
            "0.739815, 0.829618, 0.964084, 1.15118, 1.59441, 2.87142, 5.86354", \
            "1.39243, 1.55019, 1.78064, 2.09033, 2.50448, 3.35248, 5.91366", \
            "2.71571, 2.99571, 3.39931, 3.92463, 4.60408, 5.50284, 7.12051" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.606642, 0.692074, 0.861425, 1.19859, 1.91243, 3.50118, 6.87382", \
            "0.765392, 0.851102, 1.02111, 1.35926, 2.07502, 3.67246, 7.02198", \
            "1.08154, 1.16718, 1.33734, 1.67621, 2.39383, 3.99314, 7.35104", \
            "1.68859, 1.78268, 1.95858, 2.29746, 3.01539, 4.61688, 7.98564", \
            "2.77579, 2.90282, 3.13062, 3.53031, 4.27571, 5.8795, 9.24879", \
            "4.62631, 4.84015, 5.20285, 5.78615, 6.75867, 8.50798, 11.887", \
            "7.59503, 8.00795, 8.68828, 9.72298, 11.2794, 13.6913, 17.5012" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284023, 0.39406, 0.614676, 1.05594, 1.99353, 4.08893, 8.5001", \
            "0.284089, 0.394096, 0.614659, 1.05593, 1.99358, 4.08921, 8.50095", \
            "0.284474, 0.394218, 0.614714, 1.05602, 1.99363, 4.0893, 8.50022", \
            "0.323533, 0.426302, 0.634075, 1.06093, 1.99345, 4.08894, 8.50062", \
            "0.449879, 0.569359, 0.789457, 1.19166, 2.05076, 4.08972, 8.50032", \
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
            "0.441035, 0.507846, 0.63394, 0.872318, 1.35648, 2.39591, 4.59898", \
            "0.606706, 0.673736, 0.800479, 1.0401, 1.52677, 2.58144, 4.76021", \
            "0.949379, 1.01435, 1.13972, 1.3795, 1.86783, 2.92679, 5.11866", \
            "1.6602, 1.73913, 1.86806, 2.10105, 2.58774, 3.64948, 5.84803", \
            "2.9274, 3.06217, 3.28373, 3.62104, 4.13573, 5.19295, 7.39571", \
            "5.11694, 5.35222, 5.74035, 6.33278, 7.21431, 8.48359, 10.6785", \
            "8.86035, 9.28352, 9.98229, 11.0485, 12.6299, 14.8825, 17.7497" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.300384, 0.379283, 0.533746, 0.838138, 1.47959, 2.90868, 5.91501", \
            "0.297653, 0.377642, 0.532988, 0.83789, 1.47957, 2.90938, 5.91522", \
            "0.291032, 0.368827, 0.526987, 0.836164, 1.47944, 2.90947, 5.91453", \
            "0.405058, 0.459128, 0.579202, 0.847545, 1.4769, 2.90942, 5.91373", \
            "0.720998, 0.809405, 0.94348, 1.1366, 1.60759, 2.914, 5.91464", \
            "1.3275, 1.48259, 1.71602, 2.03482, 2.46348, 3.3524, 5.95638", \
            "2.54233, 2.82247, 3.2361, 3.78786, 4.50502, 5.4414, 7.11288" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.639362, 0.724549, 0.893848, 1.23088, 1.94473, 3.53272, 6.90858", \
            "0.813211, 0.898644, 1.06857, 1.40685, 2.12325, 3.71694, 7.06886", \
            "1.14532, 1.23074, 1.40076, 1.73941, 2.45688, 4.05933, 7.41137", \
            "1.79114, 1.87954, 2.04982, 2.38833, 3.10627, 4.70731, 8.08291", \
            "2.96619, 3.07674, 3.2823, 3.65843, 4.38839, 5.99107, 9.36054", \
            "5.0042, 5.17366, 5.47258, 5.98268, 6.88903, 8.59789, 11.973", \
            "8.37508, 8.6934, 9.23589, 10.1006, 11.4767, 13.7443, 17.4911" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284129, 0.394131, 0.61472, 1.05594, 1.99361, 4.08908, 8.5017", \
            "0.284174, 0.394144, 0.61467, 1.05601, 1.99364, 4.08897, 8.501", \
            "0.284263, 0.394159, 0.614676, 1.056, 1.99363, 4.0888, 8.50022", \
            "0.30151, 0.406702, 0.620747, 1.05639, 1.99363, 4.08923, 8.50005", \
            "0.387521, 0.503736, 0.724385, 1.13736, 2.02492, 4.08922, 8.50056", \
            "0.61478, 0.763267, 1.02903, 1.49351, 2.3647, 4.25127, 8.51023", \
            "1.19025, 1.43287, 1.82845, 2.4323, 3.40737, 5.24461, 9.03022" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00106211, 0.00107435, 0.00108548, 0.00109205, 0.00108815, 0.00110453, 0.0011115", \
            "0.00103426, 0.00104912, 0.00106698, 0.00108287, 0.00109079, 0.00108959, 0.0011136", \
            "0.00100866, 0.00102191, 0.00104045, 0.0010615, 0.0010774, 0.0010666, 0.00107477", \
            "0.000988565, 0.000998742, 0.0010138, 0.00103418, 0.0010574, 0.00107102, 0.00102962", \
            "0.000974792, 0.00098227, 0.000993469, 0.00100911, 0.00103047, 0.00105333, 0.00105574", \
            "0.000971332, 0.000975402, 0.000982203, 0.000992758, 0.00100866, 0.00102918, 0.00104563", \
            "0.000990726, 0.000989222, 0.000988889, 0.000991356, 0.000998495, 0.00101254, 0.00102742" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000661623, 0.000672387, 0.000684797, 0.000694753, 0.000704778, 0.000708666, 0.000699439", \
            "0.00063324, 0.000646027, 0.000662384, 0.000678077, 0.000690718, 0.00070129, 0.000696082", \
            "0.000608221, 0.000619897, 0.000636795, 0.000656483, 0.000676132, 0.00068869, 0.000700451", \
            "0.000588425, 0.000597805, 0.000611932, 0.000630871, 0.00065328, 0.000674256, 0.000687829", \
            "0.000575199, 0.000581935, 0.000592571, 0.000607537, 0.000627996, 0.000652506, 0.000673567", \
            "0.000574422, 0.00057741, 0.000583123, 0.000592678, 0.000607248, 0.000628368, 0.000652279", \
            "0.000601547, 0.00059841, 0.000595878, 0.000595891, 0.000600639, 0.000611954, 0.000630297" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00168195, 0.00172141, 0.00176484, 0.00180628, 0.00183844, 0.00188057, 0.00192255", \
            "0.00161621, 0.00165917, 0.00171341, 0.00177183, 0.00182415, 0.001864, 0.00192032", \
            "0.00156211, 0.00160091, 0.00165343, 0.00171775, 0.00178435, 0.00182618, 0.00187602", \
            "0.00152342, 0.00155639, 0.00160185, 0.00166029, 0.00173294, 0.00180453, 0.00181694", \
            "0.00149996, 0.00152738, 0.00156561, 0.00161489, 0.00167861, 0.00175608, 0.0018172", \
            "0.00149888, 0.00151904, 0.00154852, 0.0015883, 0.00164067, 0.00170692, 0.00177765", \
            "0.00154235, 0.00155238, 0.00156859, 0.00159303, 0.00162891, 0.00167986, 0.00173732" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000955212, 0.000962441, 0.00096992, 0.000975808, 0.000971466, 0.000989905, 0.00098054", \
            "0.000936615, 0.000944966, 0.000954102, 0.000962749, 0.000969321, 0.000975731, 0.000977322", \
            "0.00091948, 0.000927153, 0.000937596, 0.000949964, 0.000963514, 0.000969239, 0.000970506", \
            "0.000905423, 0.000911764, 0.000920636, 0.000933021, 0.000947843, 0.000964633, 0.00096623", \
            "0.000893153, 0.000898474, 0.000906362, 0.000916803, 0.000930905, 0.000946369, 0.000957428", \
            "0.000884412, 0.0008887, 0.000895028, 0.000903549, 0.000915107, 0.000930295, 0.000945344", \
            "0.00088439, 0.000886885, 0.000890902, 0.000896676, 0.000904796, 0.000916131, 0.000930286" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00174131, 0.00178462, 0.00183126, 0.0018786, 0.00192283, 0.00197639, 0.00203638", \
            "0.0016828, 0.00172965, 0.00178495, 0.00184391, 0.00190092, 0.00195004, 0.00201723", \
            "0.00163116, 0.00167656, 0.00173343, 0.00179889, 0.00186628, 0.00191372, 0.00197287", \
            "0.00159488, 0.00163523, 0.00168771, 0.00175144, 0.0018264, 0.00190018, 0.00191871", \
            "0.00157728, 0.00161048, 0.00165602, 0.00171314, 0.00178377, 0.00186505, 0.0019296", \
            "0.001585, 0.00160865, 0.00164404, 0.00169183, 0.00175376, 0.00182862, 0.00190409", \
            "0.00163638, 0.00164892, 0.00166984, 0.00170156, 0.00174777, 0.00181015, 0.0018771" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00192019, 0.00192532, 0.00193011, 0.0019321, 0.00191305, 0.00189687, 0.00194445", \
            "0.00190595, 0.00191221, 0.00191798, 0.00192619, 0.00190417, 0.0019358, 0.00193769", \
            "0.00189297, 0.00189898, 0.00190682, 0.0019179, 0.00193335, 0.00199003, 0.00192272", \
            "0.00188173, 0.00188662, 0.00189385, 0.0019037, 0.00191809, 0.00188994, 0.00190615", \
            "0.00187236, 0.00187637, 0.00188259, 0.00189032, 0.00190132, 0.0019123, 0.00197344", \
            "0.00186535, 0.0018686, 0.0018736, 0.00188004, 0.00188896, 0.00190127, 0.00190474", \
            "0.00186278, 0.00186552, 0.00186903, 0.00187358, 0.00187998, 0.00188875, 0.00190086" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00180905, 0.00186433, 0.00192395, 0.00198517, 0.00204129, 0.00211319, 0.0021904", \
            "0.00176834, 0.00182515, 0.00188954, 0.00195696, 0.00202382, 0.00208594, 0.00216705", \
            "0.00173033, 0.00178599, 0.00185187, 0.00192376, 0.00199717, 0.00205334, 0.00212323", \
            "0.00170283, 0.00175348, 0.0018162, 0.00188826, 0.00196893, 0.00204772, 0.00207465", \
            "0.00169377, 0.00173519, 0.00179058, 0.0018577, 0.00193704, 0.00202429, 0.00209365", \
            "0.001712, 0.00174084, 0.00178373, 0.00184107, 0.00191346, 0.00199843, 0.00208033", \
            "0.00177362, 0.00178926, 0.00181531, 0.0018549, 0.00191157, 0.00198628, 0.00206391" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.002822, 0.00282571, 0.00282933, 0.0028302, 0.00281418, 0.00276747, 0.00288068", \
            "0.00280942, 0.002814, 0.00281931, 0.00281877, 0.00280999, 0.00279856, 0.00284712", \
            "0.00279748, 0.00280223, 0.00280872, 0.00281446, 0.00283102, 0.00290025, 0.00282979", \
            "0.00278765, 0.00279155, 0.00279789, 0.00280482, 0.00282205, 0.0028547, 0.00302663", \
            "0.00277933, 0.00278291, 0.00278807, 0.00279504, 0.00280473, 0.00280044, 0.00280911", \
            "0.00277282, 0.00277584, 0.00278024, 0.00278593, 0.00279369, 0.00280173, 0.00280193", \
            "0.00276921, 0.0027715, 0.00277499, 0.00277938, 0.00278526, 0.00279348, 0.00280234" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321727;
      rise_capacitance : 0.00321751;
      fall_capacitance : 0.00321704;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00613652;
      rise_capacitance : 0.00629899;
      fall_capacitance : 0.00597404;
      max_transition : 21.6;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00575575;
      rise_capacitance : 0.00594865;
      fall_capacitance : 0.00556286;
      max_transition : 21.6;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00567021;
      rise_capacitance : 0.00588692;
      fall_capacitance : 0.0054535;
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
            "0.326227, 0.388558, 0.512363, 0.759, 1.28182, 2.44089, 4.90917", \
            "0.49669, 0.559295, 0.683585, 0.931046, 1.45557, 2.62392, 5.07286", \
            "0.813242, 0.88259, 1.00755, 1.25575, 1.78109, 2.95322, 5.40895", \
            "1.36306, 1.47029, 1.64372, 1.91683, 2.44426, 3.61804, 6.08368", \
            "2.29185, 2.48015, 2.76965, 3.19261, 3.83852, 5.02304, 7.49443", \
            "3.77073, 4.12948, 4.66186, 5.39806, 6.43294, 7.96403, 10.4703", \
            "5.92906, 6.65251, 7.69871, 9.09125, 10.9409, 13.4402, 16.7634" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134594, 0.214845, 0.375486, 0.696554, 1.37873, 2.90256, 6.11151", \
            "0.134756, 0.214891, 0.375489, 0.696617, 1.37875, 2.90336, 6.113", \
            "0.16093, 0.231327, 0.38037, 0.696462, 1.37873, 2.90336, 6.11151", \
            "0.253938, 0.34009, 0.479399, 0.745112, 1.38255, 2.90299, 6.11186", \
            "0.457235, 0.585119, 0.772807, 1.05065, 1.56126, 2.92597, 6.11298", \
            "0.900501, 1.10989, 1.39405, 1.76607, 2.32224, 3.38913, 6.18893", \
            "1.90368, 2.262, 2.72573, 3.28124, 4.00561, 5.14971, 7.28827" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.412384, 0.506672, 0.68876, 1.0438, 1.78686, 3.42083, 6.90062", \
            "0.583067, 0.677653, 0.860791, 1.21782, 1.96407, 3.6161, 7.07246", \
            "0.933957, 1.02776, 1.21062, 1.56845, 2.31669, 3.973, 7.44175", \
            "1.64672, 1.76841, 1.95528, 2.31131, 3.0597, 4.71917, 8.19436", \
            "2.92034, 3.14095, 3.46584, 3.90945, 4.65385, 6.31207, 9.79251", \
            "5.14402, 5.54781, 6.14077, 6.94597, 8.02782, 9.70368, 13.1795", \
            "9.01196, 9.7605, 10.8599, 12.3452, 14.3253, 16.9235, 20.4772" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.248014, 0.37058, 0.613746, 1.09735, 2.12132, 4.40337, 9.20341", \
            "0.248015, 0.370594, 0.613717, 1.09739, 2.12136, 4.40455, 9.20371", \
            "0.258564, 0.372564, 0.613776, 1.09734, 2.12133, 4.40426, 9.20297", \
            "0.408287, 0.483749, 0.66648, 1.10249, 2.1212, 4.40428, 9.2033", \
            "0.789366, 0.90547, 1.05631, 1.33258, 2.16775, 4.40457, 9.20394", \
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
            "0.265169, 0.329805, 0.455405, 0.703158, 1.22609, 2.38624, 4.85464", \
            "0.415611, 0.479784, 0.605871, 0.854701, 1.37976, 2.54809, 4.99246", \
            "0.680018, 0.773485, 0.911222, 1.15944, 1.68525, 2.85699, 5.31616", \
            "1.11234, 1.2709, 1.49489, 1.80454, 2.32952, 3.50139, 5.96626", \
            "1.8041, 2.08951, 2.47752, 2.98959, 3.7005, 4.88048, 7.34393", \
            "2.82328, 3.36129, 4.06938, 4.96496, 6.14796, 7.78763, 10.2754", \
            "4.1203, 5.16706, 6.51991, 8.17512, 10.2657, 13.0113, 16.5127" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134413, 0.214879, 0.375557, 0.696668, 1.3788, 2.90326, 6.11273", \
            "0.148135, 0.218435, 0.375473, 0.696497, 1.37873, 2.90296, 6.11224", \
            "0.239088, 0.292118, 0.409835, 0.699777, 1.37855, 2.90326, 6.11303", \
            "0.428824, 0.50165, 0.61353, 0.817914, 1.39902, 2.90335, 6.11316", \
            "0.818019, 0.919563, 1.0712, 1.29713, 1.7021, 2.95999, 6.11173", \
            "1.625, 1.76926, 1.97767, 2.28124, 2.75821, 3.63931, 6.2496", \
            "3.2859, 3.52595, 3.83335, 4.2505, 4.88939, 5.94032, 7.76039" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.336281, 0.43052, 0.611482, 0.963564, 1.70238, 3.33143, 6.80556", \
            "0.506787, 0.59956, 0.780689, 1.13546, 1.87823, 3.52564, 6.9775", \
            "0.858088, 0.949646, 1.12859, 1.48297, 2.22837, 3.88089, 7.3459", \
            "1.5036, 1.66093, 1.87338, 2.22419, 2.96847, 4.62486, 8.0966", \
            "2.63256, 2.92578, 3.31715, 3.81285, 4.56104, 6.21448, 9.69165", \
            "4.56874, 5.11958, 5.84706, 6.75655, 7.91312, 9.60496, 13.0766", \
            "7.8634, 8.90633, 10.2771, 11.9729, 14.1017, 16.7965, 20.3744" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.195946, 0.31571, 0.555266, 1.03436, 2.05247, 4.32827, 9.11937", \
            "0.195928, 0.315719, 0.555272, 1.03438, 2.05244, 4.32807, 9.11896", \
            "0.241508, 0.333207, 0.555269, 1.03435, 2.05238, 4.32802, 9.11937", \
            "0.450593, 0.509022, 0.648956, 1.04935, 2.05247, 4.32825, 9.11919", \
            "0.887006, 0.982262, 1.11034, 1.33415, 2.11749, 4.32821, 9.11863", \
            "1.75918, 1.91574, 2.12308, 2.38907, 2.81541, 4.49411, 9.11936", \
            "3.49108, 3.77775, 4.13111, 4.56888, 5.14445, 6.05921, 9.51971" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0018434, 0.00184655, 0.00184788, 0.00184644, 0.00183546, 0.00184592, 0.00186823", \
            "0.001835, 0.00184025, 0.00184516, 0.00184799, 0.00184499, 0.00183475, 0.00185593", \
            "0.00182709, 0.00183217, 0.00183799, 0.00184342, 0.00184948, 0.00185874, 0.0018219", \
            "0.00182091, 0.00182503, 0.00183042, 0.00183686, 0.00184244, 0.00183358, 0.00182056", \
            "0.00181556, 0.00181908, 0.00182365, 0.00182956, 0.00183569, 0.00184153, 0.00184044", \
            "0.00181162, 0.00181451, 0.00181839, 0.001823, 0.00182918, 0.00183496, 0.00183796", \
            "0.00181137, 0.00181302, 0.00181552, 0.00181892, 0.00182342, 0.00182992, 0.00183352" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-3.6728e-05, -1.54439e-05, 8.55535e-06, 3.15674e-05, 5.40462e-05, 8.09749e-05, 9.78406e-05", \
            "-6.78574e-05, -4.53927e-05, -1.7472e-05, 1.19682e-05, 4.05256e-05, 6.80458e-05, 8.75539e-05", \
            "-9.30207e-05, -7.19214e-05, -4.43009e-05, -1.17278e-05, 2.4033e-05, 5.51518e-05, 8.35963e-05", \
            "-0.000111828, -9.32771e-05, -6.82763e-05, -3.72037e-05, -3.18743e-07, 3.85213e-05, 7.12826e-05", \
            "-0.000122752, -0.000107577, -8.6293e-05, -5.90025e-05, -2.48246e-05, 1.56113e-05, 5.46057e-05", \
            "-0.000120136, -0.000109936, -9.42474e-05, -7.26317e-05, -4.38665e-05, -7.51807e-06, 3.22733e-05", \
            "-9.03036e-05, -8.71394e-05, -8.05699e-05, -6.8853e-05, -4.99073e-05, -2.24283e-05, 1.12776e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00135091, 0.00136519, 0.00137501, 0.00137831, 0.00136823, 0.00138395, 0.00138453", \
            "0.00132688, 0.00134458, 0.00136087, 0.00137219, 0.00137398, 0.00136199, 0.00138692", \
            "0.00130579, 0.00132231, 0.00134123, 0.00135844, 0.00136893, 0.00136396, 0.0013379", \
            "0.00128878, 0.00130243, 0.00131958, 0.0013388, 0.00135691, 0.00136508, 0.00134334", \
            "0.00127738, 0.00128746, 0.00130098, 0.00131806, 0.00133744, 0.00135514, 0.00135548", \
            "0.0012767, 0.00128181, 0.00129017, 0.00130214, 0.00131875, 0.0013376, 0.00135108", \
            "0.00129971, 0.00129719, 0.00129674, 0.00129992, 0.00130813, 0.00132302, 0.00133704" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000276047, -0.000244204, -0.000212426, -0.000188768, -0.000171999, -0.000157301, -0.00015682", \
            "-0.000312198, -0.00028558, -0.000252119, -0.000218042, -0.000190335, -0.000170903, -0.000161734", \
            "-0.000337596, -0.000317512, -0.000290342, -0.000256116, -0.000218652, -0.000189505, -0.000170299", \
            "-0.000356033, -0.00034097, -0.0003207, -0.000293703, -0.000257765, -0.000218409, -0.000189326", \
            "-0.000366977, -0.000356635, -0.000342044, -0.000322496, -0.00029502, -0.000257107, -0.000218384", \
            "-0.000364815, -0.00036037, -0.000352389, -0.000340007, -0.000321418, -0.000293494, -0.000256676", \
            "-0.000334738, -0.000338582, -0.000340753, -0.00033917, -0.000331756, -0.0003162, -0.000291215" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321544;
      rise_capacitance : 0.00313597;
      fall_capacitance : 0.00329491;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00353364;
      rise_capacitance : 0.00353355;
      fall_capacitance : 0.00353374;
      max_transition : 21.6;
    }
  }
}
