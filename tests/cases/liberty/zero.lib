/* Written by tests/cases/liberty/make_cases.py with 0 at point (5, 3) of cell_rise of kumo_inv_1 from A.
   The rest is lib/kumo_typ_1p20V_25C.lib cut to cell_rise, cell_fall and the internal power of kumo_inv_1. */

library (kumo_typ_1p20V_25C) {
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
  default_max_transition : 1.86;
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
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (kumo_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018, 0.0276, 0.042, 0.06, 0.09, 0.132, 0.192, 0.282, 0.408, 0.6, 0.87, 1.26, 1.86");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  power_lut_template (kumo_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018, 0.0276, 0.042, 0.06, 0.09, 0.132, 0.192, 0.282, 0.408, 0.6, 0.87, 1.26, 1.86");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  cell (kumo_inv_1) {
    area : 5.4432;
    cell_leakage_power : 43.9773;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0187295, 0.0255198, 0.0387075, 0.0646664, 0.119506, 0.241872, 0.499368", \
            "0.0227923, 0.0295576, 0.0427564, 0.0687651, 0.123644, 0.246038, 0.503549", \
            "0.0275152, 0.035725, 0.0489036, 0.0749406, 0.129866, 0.25229, 0.509821", \
            "0.0321639, 0.0423974, 0.0566589, 0.0827033, 0.137656, 0.260112, 0.517664", \
            "0.0381293, 0.0512131, 0, 0.0957038, 0.150677, 0.273168, 0.53074", \
            "0.0443514, 0.0607968, 0.0834247, 0.113968, 0.168969, 0.291467, 0.549056", \
            "0.0508647, 0.071281, 0.0996376, 0.137855, 0.195147, 0.317653, 0.575255", \
            "0.0577961, 0.0830161, 0.118563, 0.166754, 0.234422, 0.357026, 0.614586", \
            "0.0643727, 0.0949805, 0.13877, 0.198857, 0.283246, 0.412179, 0.669689", \
            "0.0705931, 0.107751, 0.161649, 0.236811, 0.343221, 0.496097, 0.753875", \
            "0.0750971, 0.119585, 0.184859, 0.277273, 0.409954, 0.600788, 0.87227", \
            "0.0768124, 0.129756, 0.208204, 0.32073, 0.484937, 0.723319, 1.04291", \
            "0.0734797, 0.136725, 0.231265, 0.368504, 0.572037, 0.872234, 1.27543" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0204509, 0.0279318, 0.042362, 0.0706935, 0.130491, 0.263889, 0.544586", \
            "0.0246694, 0.032096, 0.0465584, 0.0749555, 0.13481, 0.268243, 0.548958", \
            "0.0304324, 0.0385097, 0.052946, 0.0813853, 0.141299, 0.274778, 0.555518", \
            "0.0362564, 0.0462921, 0.0610393, 0.0894784, 0.149434, 0.282955, 0.563722", \
            "0.0442022, 0.0570067, 0.0746913, 0.103075, 0.163033, 0.2966, 0.5774", \
            "0.0531907, 0.0693036, 0.0915379, 0.122267, 0.18217, 0.315739, 0.596565", \
            "0.0636236, 0.0836882, 0.11154, 0.149214, 0.209646, 0.343141, 0.623966", \
            "0.0763591, 0.101252, 0.136236, 0.183661, 0.251072, 0.384399, 0.665127", \
            "0.0910235, 0.121325, 0.164564, 0.223716, 0.306942, 0.442357, 0.722876", \
            "0.109522, 0.146383, 0.199775, 0.273941, 0.378765, 0.531, 0.811142", \
            "0.131249, 0.175462, 0.240255, 0.331721, 0.462509, 0.650815, 0.935606", \
            "0.157805, 0.210494, 0.288479, 0.400128, 0.56238, 0.797319, 1.11592", \
            "0.192631, 0.255655, 0.349766, 0.486176, 0.68787, 0.984003, 1.38189" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy) {
          values ( \
            "0.00299841, 0.00308419, 0.00315838, 0.00320828, 0.00323848, 0.00325399, 0.00326244", \
            "0.00295859, 0.00303711, 0.00311842, 0.00318164, 0.00322276, 0.00324619, 0.00325764", \
            "0.00293473, 0.00299631, 0.00307594, 0.00314816, 0.00320212, 0.00323539, 0.00325164", \
            "0.00293175, 0.00297385, 0.00304222, 0.00311744, 0.00317968, 0.00322171, 0.00324324", \
            "0.0029551, 0.00297163, 0.00301641, 0.00308408, 0.00314944, 0.00320251, 0.00323244", \
            "0.00301442, 0.00300315, 0.00301737, 0.00306307, 0.00312591, 0.00318054, 0.00321804", \
            "0.00312446, 0.00308163, 0.00305817, 0.00306847, 0.00311223, 0.00315858, 0.00320123", \
            "0.00331874, 0.00323609, 0.00316413, 0.00312307, 0.00312507, 0.00315522, 0.00318443", \
            "0.00362298, 0.00349251, 0.00336116, 0.00325326, 0.0031895, 0.00317765, 0.00317602", \
            "0.00412643, 0.00393382, 0.00372235, 0.00352097, 0.00335737, 0.00325984, 0.00321562", \
            "0.00487854, 0.00461412, 0.0043029, 0.0039814, 0.00368016, 0.00344859, 0.0033164", \
            "0.00601306, 0.00566604, 0.00523108, 0.00475142, 0.0042613, 0.00382861, 0.00353479", \
            "0.0078163, 0.00737166, 0.00678086, 0.00608412, 0.00532268, 0.00457955, 0.00400636" \
          );
        }
        fall_power (kumo_energy) {
          values ( \
            "-0.000485065, -0.000385471, -0.000300883, -0.000244964, -0.000212117, -0.000193599, -0.000186307", \
            "-0.000535309, -0.000442053, -0.000346988, -0.0002744, -0.000227797, -0.000201999, -0.000189693", \
            "-0.000569236, -0.000493308, -0.000397723, -0.000311703, -0.000250292, -0.000214448, -0.000195205", \
            "-0.000579778, -0.000525002, -0.000440187, -0.000349002, -0.000274453, -0.000226662, -0.000201743", \
            "-0.000564136, -0.000537137, -0.000476819, -0.00039153, -0.000307061, -0.000245892, -0.000211892", \
            "-0.000511907, -0.000513894, -0.000486304, -0.000422421, -0.000339246, -0.000267485, -0.000224155", \
            "-0.000409535, -0.000443286, -0.000455284, -0.000428248, -0.000363038, -0.000289094, -0.000237689", \
            "-0.000225154, -0.000297884, -0.000358702, -0.000385518, -0.000362529, -0.000303581, -0.000250206", \
            "6.72593e-05, -5.2792e-05, -0.00017194, -0.000266485, -0.000310576, -0.000294343, -0.000253333", \
            "0.000556152, 0.000372671, 0.000175012, -1.1537e-05, -0.000157926, -0.000228263, -0.000230808", \
            "0.00129341, 0.00103346, 0.000736052, 0.000432434, 0.000149844, -5.67501e-05, -0.000150562", \
            "0.00241363, 0.002063, 0.00163724, 0.00117808, 0.00071165, 0.00030324, 4.54561e-05", \
            "0.0042032, 0.00374389, 0.00315034, 0.00247218, 0.00174181, 0.00102938, 0.000490642" \
          );
        }
      }
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 78.4243;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.022994, 0.030032, 0.04359, 0.0699595, 0.125254, 0.24828, 0.506962", \
            "0.0269436, 0.0338858, 0.0474432, 0.0738977, 0.129299, 0.252404, 0.511129", \
            "0.0327963, 0.0399149, 0.0533914, 0.0798821, 0.135383, 0.258585, 0.517368", \
            "0.0385473, 0.0473686, 0.0610101, 0.0874742, 0.143024, 0.266317, 0.525162", \
            "0.0462144, 0.057377, 0.073868, 0.100302, 0.155849, 0.27923, 0.538159", \
            "0.0546585, 0.0685643, 0.0891648, 0.11848, 0.173969, 0.297359, 0.556375", \
            "0.0642079, 0.0813076, 0.106882, 0.14315, 0.200039, 0.323379, 0.582429", \
            "0.075595, 0.0964603, 0.128162, 0.173503, 0.239341, 0.362622, 0.621602", \
            "0.088342, 0.113367, 0.151901, 0.207854, 0.289448, 0.417796, 0.676608", \
            "0.10393, 0.133945, 0.180672, 0.249702, 0.35167, 0.501964, 0.760762", \
            "0.121565, 0.15717, 0.212971, 0.296541, 0.422204, 0.608656, 0.879335", \
            "0.142207, 0.184248, 0.250526, 0.350683, 0.503933, 0.734755, 1.05067", \
            "0.1679, 0.2178, 0.296871, 0.417204, 0.603873, 0.89086, 1.28682" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0222948, 0.0288343, 0.0414673, 0.0662378, 0.118453, 0.234873, 0.479807", \
            "0.025892, 0.0323999, 0.0450695, 0.0699061, 0.122182, 0.238642, 0.483596", \
            "0.0309072, 0.0379473, 0.0505895, 0.0754657, 0.127804, 0.244311, 0.489293", \
            "0.0357365, 0.0443861, 0.0576292, 0.0824937, 0.134862, 0.251413, 0.496423", \
            "0.0420851, 0.0528477, 0.0690856, 0.0943453, 0.146696, 0.26328, 0.508319", \
            "0.0489104, 0.0621647, 0.082123, 0.11115, 0.163397, 0.279948, 0.525", \
            "0.0563516, 0.0725332, 0.0970147, 0.13245, 0.187443, 0.303848, 0.548872", \
            "0.0647315, 0.0844487, 0.114543, 0.158228, 0.223354, 0.33993, 0.584776", \
            "0.0733907, 0.0970784, 0.133545, 0.186922, 0.266315, 0.390738, 0.635223", \
            "0.0828024, 0.111353, 0.155623, 0.221079, 0.319028, 0.467372, 0.712481", \
            "0.0917378, 0.125804, 0.178913, 0.25806, 0.377728, 0.558865, 0.821696", \
            "0.0998652, 0.140307, 0.203677, 0.298822, 0.444111, 0.665721, 0.977552", \
            "0.10632, 0.154516, 0.230535, 0.345414, 0.522417, 0.7956, 1.18006" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0271732, 0.0340879, 0.0474706, 0.0736724, 0.128734, 0.251283, 0.50892", \
            "0.0311425, 0.038055, 0.0514638, 0.0777129, 0.132834, 0.25542, 0.513077", \
            "0.037278, 0.0441613, 0.0575627, 0.0838377, 0.139013, 0.261645, 0.519329", \
            "0.0444576, 0.0519094, 0.0652992, 0.0915661, 0.146771, 0.269444, 0.527156", \
            "0.0541378, 0.0635576, 0.0783086, 0.104569, 0.159755, 0.282464, 0.540215", \
            "0.0649741, 0.0766987, 0.0950697, 0.122895, 0.178046, 0.300746, 0.558517", \
            "0.0773397, 0.0918093, 0.114606, 0.148402, 0.204313, 0.32693, 0.584697", \
            "0.0921031, 0.109893, 0.138213, 0.180436, 0.24379, 0.366374, 0.624038", \
            "0.108615, 0.130098, 0.164684, 0.216817, 0.295113, 0.421758, 0.679246", \
            "0.128841, 0.154732, 0.19685, 0.261307, 0.359151, 0.506155, 0.763632", \
            "0.151867, 0.182596, 0.233036, 0.311268, 0.4319, 0.614166, 0.882517", \
            "0.178975, 0.21535, 0.275298, 0.369181, 0.516432, 0.74204, 1.05412", \
            "0.213149, 0.256442, 0.327929, 0.440729, 0.62012, 0.900602, 1.29163" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0261869, 0.0325289, 0.0449695, 0.0695986, 0.121728, 0.238099, 0.48301", \
            "0.0298912, 0.0362512, 0.0487327, 0.0734065, 0.125571, 0.241965, 0.486887", \
            "0.0351352, 0.0415722, 0.0540859, 0.0788088, 0.131015, 0.247441, 0.492381", \
            "0.0404825, 0.0478661, 0.060621, 0.0853919, 0.137645, 0.254109, 0.499069", \
            "0.0478131, 0.0565622, 0.071149, 0.0962464, 0.148574, 0.265096, 0.510092", \
            "0.055861, 0.0665416, 0.0836934, 0.111349, 0.163813, 0.280413, 0.525459", \
            "0.0645283, 0.0778612, 0.0986334, 0.130724, 0.185519, 0.302256, 0.54738", \
            "0.0738526, 0.0908027, 0.116711, 0.155273, 0.217367, 0.334998, 0.580242", \
            "0.0828652, 0.104185, 0.136514, 0.183628, 0.256332, 0.380731, 0.626211", \
            "0.0921883, 0.118909, 0.159492, 0.218233, 0.306286, 0.448387, 0.696229", \
            "0.10131, 0.133842, 0.183722, 0.256289, 0.363992, 0.531061, 0.794478", \
            "0.110703, 0.149559, 0.209889, 0.298726, 0.431032, 0.631874, 0.931805", \
            "0.119618, 0.166338, 0.239353, 0.348064, 0.511779, 0.759182, 1.11464" \
          );
        }
      }
    }
  }
  cell (kumo_nand4f_1) {
    area : 21.7728;
    cell_leakage_power : 158.202;
    pin (Y) {
      direction : "output";
      function : "!(A&B&C&D)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0285098, 0.0353874, 0.0488007, 0.0750904, 0.130364, 0.2534, 0.512106", \
            "0.0324282, 0.0392782, 0.0527179, 0.0790935, 0.13446, 0.257572, 0.51632", \
            "0.0385118, 0.0452915, 0.0587039, 0.0851234, 0.140583, 0.263789, 0.522595", \
            "0.0457349, 0.052981, 0.0663214, 0.0927375, 0.148251, 0.271542, 0.530414", \
            "0.0552789, 0.0645853, 0.079222, 0.105567, 0.161113, 0.284473, 0.543428", \
            "0.0659097, 0.0775361, 0.095895, 0.123733, 0.179235, 0.302613, 0.56165", \
            "0.0779836, 0.0923782, 0.115207, 0.149146, 0.205293, 0.328629, 0.587715", \
            "0.0923287, 0.110077, 0.138494, 0.180935, 0.244593, 0.367863, 0.626884", \
            "0.108329, 0.129776, 0.164534, 0.217006, 0.295735, 0.423008, 0.681869", \
            "0.127826, 0.153697, 0.196069, 0.261037, 0.359488, 0.507177, 0.766", \
            "0.149818, 0.180617, 0.231406, 0.310324, 0.431836, 0.615015, 0.884592", \
            "0.175443, 0.211937, 0.272424, 0.367233, 0.51572, 0.742591, 1.05587", \
            "0.207134, 0.25058, 0.322923, 0.437072, 0.618254, 0.900597, 1.29325" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0263596, 0.0326595, 0.045086, 0.0696274, 0.12143, 0.236933, 0.479931", \
            "0.0300664, 0.03634, 0.0487954, 0.0733977, 0.125255, 0.2408, 0.483819", \
            "0.0359291, 0.0420381, 0.0544545, 0.0790973, 0.131014, 0.246607, 0.489654", \
            "0.042335, 0.0494033, 0.0616411, 0.086275, 0.138229, 0.253866, 0.496944", \
            "0.050741, 0.0596162, 0.0738846, 0.0983441, 0.150303, 0.265976, 0.509087", \
            "0.059897, 0.0709115, 0.0885759, 0.115448, 0.167302, 0.28296, 0.526092", \
            "0.0700094, 0.0835739, 0.105368, 0.138357, 0.191743, 0.307305, 0.550412", \
            "0.0815627, 0.0982358, 0.125191, 0.166061, 0.228566, 0.343997, 0.586963", \
            "0.0937497, 0.113923, 0.146765, 0.196908, 0.273508, 0.395632, 0.638301", \
            "0.107471, 0.131897, 0.17195, 0.233674, 0.328531, 0.473931, 0.71687", \
            "0.121311, 0.150527, 0.198713, 0.273569, 0.389765, 0.568116, 0.827826", \
            "0.135099, 0.169886, 0.227534, 0.317679, 0.459028, 0.677848, 0.986634", \
            "0.148433, 0.190081, 0.259399, 0.368397, 0.540838, 0.811059, 1.19356" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0412948, 0.0486473, 0.0626683, 0.0895467, 0.145145, 0.267884, 0.525164", \
            "0.0447443, 0.0520948, 0.066183, 0.0932291, 0.149036, 0.271937, 0.529309", \
            "0.0504139, 0.0576826, 0.0717505, 0.0988811, 0.154886, 0.277992, 0.535493", \
            "0.0579253, 0.0650942, 0.0790465, 0.10616, 0.162277, 0.285573, 0.543214", \
            "0.0703522, 0.0778805, 0.0917211, 0.118681, 0.174797, 0.298266, 0.55609", \
            "0.084868, 0.0941774, 0.109804, 0.136702, 0.192656, 0.316174, 0.574159", \
            "0.102065, 0.113435, 0.132579, 0.162821, 0.218633, 0.342004, 0.60007", \
            "0.123516, 0.137383, 0.160902, 0.198253, 0.25812, 0.381191, 0.639135", \
            "0.148842, 0.165426, 0.193845, 0.239435, 0.31181, 0.436561, 0.694149", \
            "0.182007, 0.201731, 0.235886, 0.291506, 0.380852, 0.521547, 0.778662", \
            "0.22284, 0.245962, 0.286243, 0.352696, 0.46136, 0.633693, 0.898143", \
            "0.275442, 0.302442, 0.349595, 0.428004, 0.558456, 0.769115, 1.07139", \
            "0.348458, 0.380223, 0.435699, 0.528268, 0.684116, 0.941675, 1.31631" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.03759, 0.043905, 0.0562795, 0.0807564, 0.132509, 0.247982, 0.490965", \
            "0.0406626, 0.0470095, 0.0594372, 0.0839617, 0.135762, 0.251265, 0.494264", \
            "0.0446675, 0.0510641, 0.0635445, 0.0881299, 0.139979, 0.255525, 0.498546", \
            "0.0486467, 0.055508, 0.0681141, 0.0927475, 0.144649, 0.260239, 0.503288", \
            "0.0531838, 0.0607242, 0.074845, 0.0998619, 0.15184, 0.267489, 0.510583", \
            "0.0584977, 0.0667489, 0.0817766, 0.109148, 0.161502, 0.277249, 0.520397", \
            "0.0639602, 0.0735695, 0.0903968, 0.119766, 0.175104, 0.291012, 0.534246", \
            "0.0686867, 0.0804903, 0.10048, 0.133599, 0.19322, 0.311572, 0.554953", \
            "0.0709527, 0.0856545, 0.110089, 0.149036, 0.215126, 0.340171, 0.583938", \
            "0.0690411, 0.0876179, 0.118166, 0.165811, 0.242719, 0.378694, 0.628003", \
            "0.061009, 0.0840696, 0.121832, 0.180302, 0.272301, 0.425329, 0.689214", \
            "0.0448303, 0.0727975, 0.118816, 0.190248, 0.301838, 0.480366, 0.768239", \
            "0.0159214, 0.0491958, 0.104763, 0.19181, 0.328546, 0.544066, 0.871456" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0504118, 0.0581934, 0.0728792, 0.100698, 0.157435, 0.281366, 0.539629", \
            "0.0537439, 0.061575, 0.0763499, 0.104275, 0.161151, 0.285168, 0.54348", \
            "0.0592254, 0.067069, 0.081897, 0.109926, 0.166947, 0.291092, 0.549478", \
            "0.0665462, 0.0743512, 0.0891699, 0.117244, 0.174353, 0.298644, 0.557116", \
            "0.0794897, 0.0870813, 0.101767, 0.129808, 0.186957, 0.311387, 0.569974", \
            "0.0973311, 0.105534, 0.119986, 0.147831, 0.204928, 0.329397, 0.58809", \
            "0.118719, 0.128638, 0.145726, 0.174066, 0.230992, 0.355331, 0.614094", \
            "0.145464, 0.157513, 0.178389, 0.212487, 0.270533, 0.394676, 0.65329", \
            "0.176806, 0.191254, 0.216474, 0.257973, 0.325839, 0.450198, 0.708468", \
            "0.217139, 0.234422, 0.264896, 0.315576, 0.399203, 0.535278, 0.793144", \
            "0.26582, 0.286144, 0.322279, 0.383144, 0.4849, 0.65027, 0.912834", \
            "0.327508, 0.351142, 0.393497, 0.465702, 0.588238, 0.790367, 1.0862", \
            "0.411345, 0.439193, 0.489121, 0.574469, 0.721587, 0.968997, 1.33489" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0438343, 0.050107, 0.0624334, 0.0868763, 0.138598, 0.254056, 0.497034", \
            "0.0473691, 0.0536717, 0.066038, 0.0905139, 0.142279, 0.257758, 0.500746", \
            "0.0522423, 0.0585595, 0.0709627, 0.0954858, 0.147287, 0.262803, 0.505808", \
            "0.0576313, 0.0640167, 0.0764542, 0.101013, 0.152857, 0.268403, 0.51143", \
            "0.064553, 0.0714938, 0.084433, 0.109052, 0.160956, 0.276544, 0.519603", \
            "0.071982, 0.0793287, 0.0931349, 0.118952, 0.170924, 0.286582, 0.529676", \
            "0.079949, 0.0880565, 0.102923, 0.130262, 0.183881, 0.299639, 0.542781", \
            "0.0878773, 0.0973926, 0.114221, 0.144012, 0.200918, 0.318066, 0.561335", \
            "0.0936431, 0.105308, 0.125365, 0.159222, 0.220826, 0.343105, 0.586618", \
            "0.095111, 0.110009, 0.135199, 0.176014, 0.245756, 0.376821, 0.624712", \
            "0.0886497, 0.107778, 0.139799, 0.190487, 0.272768, 0.417257, 0.677398", \
            "0.070287, 0.0948283, 0.135614, 0.199346, 0.299756, 0.465159, 0.745047", \
            "0.0335377, 0.0648252, 0.116636, 0.197246, 0.322847, 0.521214, 0.833267" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0560386, 0.0643638, 0.0799863, 0.109134, 0.167627, 0.293625, 0.554121", \
            "0.0595987, 0.0679613, 0.0836145, 0.112834, 0.17139, 0.297424, 0.55794", \
            "0.0652758, 0.0736614, 0.0893586, 0.118619, 0.177277, 0.303367, 0.563915", \
            "0.0727088, 0.0810825, 0.0967873, 0.126085, 0.184786, 0.310963, 0.57155", \
            "0.0857462, 0.0939371, 0.109527, 0.13881, 0.197518, 0.323791, 0.584433", \
            "0.1051, 0.112869, 0.127898, 0.156956, 0.215632, 0.341916, 0.602605", \
            "0.129522, 0.138825, 0.154982, 0.183352, 0.241819, 0.367958, 0.6287", \
            "0.160205, 0.171427, 0.191017, 0.223406, 0.281467, 0.407444, 0.668029", \
            "0.196206, 0.209619, 0.23319, 0.272424, 0.337561, 0.463074, 0.723328", \
            "0.242323, 0.258387, 0.286839, 0.33464, 0.414669, 0.548258, 0.808113", \
            "0.297426, 0.316387, 0.350212, 0.40763, 0.504891, 0.665462, 0.927845", \
            "0.366379, 0.388497, 0.428253, 0.496567, 0.613767, 0.809792, 1.10134", \
            "0.459742, 0.485447, 0.532133, 0.613078, 0.754046, 0.994049, 1.35339" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0469296, 0.0531876, 0.0654988, 0.0899228, 0.141641, 0.257094, 0.500069", \
            "0.0505947, 0.0568751, 0.0692239, 0.0936815, 0.145429, 0.260905, 0.50389", \
            "0.0556179, 0.0619155, 0.0742932, 0.0987937, 0.150577, 0.266083, 0.509084", \
            "0.0612946, 0.0676193, 0.0800125, 0.104551, 0.156379, 0.271909, 0.514931", \
            "0.0692826, 0.0758984, 0.088429, 0.112992, 0.16488, 0.28045, 0.523496", \
            "0.0780571, 0.0850041, 0.0982095, 0.1233, 0.17522, 0.290858, 0.533935", \
            "0.0877952, 0.0952436, 0.109201, 0.135486, 0.188252, 0.303954, 0.547077", \
            "0.0982555, 0.106618, 0.121819, 0.149813, 0.205064, 0.321549, 0.564787", \
            "0.107375, 0.117211, 0.134514, 0.165156, 0.22388, 0.344226, 0.587652", \
            "0.113246, 0.125538, 0.146551, 0.181968, 0.246468, 0.373925, 0.620706", \
            "0.111396, 0.12715, 0.153708, 0.196825, 0.270541, 0.408411, 0.665598", \
            "0.0966275, 0.117134, 0.151484, 0.206081, 0.294646, 0.448682, 0.722332", \
            "0.0595131, 0.086626, 0.131869, 0.202891, 0.314599, 0.495702, 0.795291" \
          );
        }
      }
    }
  }
  cell (kumo_nor2_1) {
    area : 10.8864;
    cell_leakage_power : 92.7677;
    pin (Y) {
      direction : "output";
      function : "!(A|B)";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0296997, 0.0366449, 0.0503199, 0.0774476, 0.134918, 0.263242, 0.533322", \
            "0.033529, 0.0404856, 0.0541875, 0.0813504, 0.138846, 0.267188, 0.537277", \
            "0.0387549, 0.0457504, 0.0594714, 0.0866706, 0.144196, 0.27256, 0.542662", \
            "0.0440885, 0.0517951, 0.0656003, 0.0928291, 0.15039, 0.27878, 0.548898", \
            "0.0509109, 0.0598117, 0.0752354, 0.102611, 0.160234, 0.288667, 0.558813", \
            "0.058004, 0.0685636, 0.0862692, 0.115897, 0.173655, 0.302165, 0.572353", \
            "0.0649825, 0.0778964, 0.0988748, 0.13271, 0.192561, 0.32123, 0.591485", \
            "0.071222, 0.0874804, 0.113255, 0.153229, 0.220028, 0.349637, 0.620048", \
            "0.074996, 0.0955097, 0.127529, 0.175756, 0.252893, 0.389159, 0.659939", \
            "0.0747217, 0.100915, 0.141377, 0.201177, 0.293406, 0.447125, 0.720504", \
            "0.0683212, 0.101161, 0.151699, 0.225776, 0.337625, 0.516057, 0.805254", \
            "0.0541497, 0.094431, 0.156616, 0.247992, 0.384916, 0.596974, 0.92267", \
            "0.0287965, 0.0772553, 0.152921, 0.265385, 0.434783, 0.693563, 1.07442" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0334031, 0.0412379, 0.0561662, 0.085054, 0.145387, 0.279222, 0.56024", \
            "0.0373964, 0.0452651, 0.0602538, 0.0892174, 0.149608, 0.283497, 0.564538", \
            "0.0436527, 0.0515082, 0.0665295, 0.095556, 0.15602, 0.289964, 0.571042", \
            "0.051764, 0.059524, 0.0745222, 0.103576, 0.164092, 0.298087, 0.579206", \
            "0.0643895, 0.0731246, 0.088075, 0.117091, 0.177625, 0.31168, 0.592838", \
            "0.0791583, 0.0899528, 0.107229, 0.136232, 0.19672, 0.330777, 0.61197", \
            "0.0968629, 0.110159, 0.131499, 0.163826, 0.224184, 0.358148, 0.639354", \
            "0.119121, 0.135539, 0.162057, 0.202287, 0.265664, 0.399436, 0.680505", \
            "0.145429, 0.165386, 0.197928, 0.247622, 0.323394, 0.457477, 0.738274", \
            "0.179583, 0.203812, 0.243773, 0.305503, 0.400124, 0.546412, 0.826696", \
            "0.221075, 0.250038, 0.298241, 0.373709, 0.490692, 0.668895, 0.951461", \
            "0.273773, 0.308123, 0.365719, 0.456957, 0.600619, 0.821292, 1.13246", \
            "0.345854, 0.386768, 0.455713, 0.565959, 0.74233, 1.01771, 1.4025" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0228745, 0.0301024, 0.0440573, 0.071392, 0.128986, 0.257379, 0.527493", \
            "0.0262039, 0.033357, 0.0473358, 0.0747335, 0.132384, 0.260821, 0.530958", \
            "0.0307706, 0.0384889, 0.0524097, 0.079843, 0.137555, 0.266041, 0.536205", \
            "0.0348243, 0.044369, 0.0589075, 0.0863188, 0.144061, 0.272594, 0.542788", \
            "0.039805, 0.0516375, 0.0694759, 0.0972651, 0.154997, 0.283552, 0.553792", \
            "0.044651, 0.0591521, 0.080993, 0.112778, 0.17043, 0.298954, 0.569211", \
            "0.0492158, 0.0668173, 0.0934857, 0.132199, 0.192652, 0.321066, 0.591279", \
            "0.0532357, 0.0745632, 0.10716, 0.154677, 0.225847, 0.354433, 0.624477", \
            "0.0557453, 0.0812477, 0.120536, 0.178305, 0.264738, 0.401388, 0.671122", \
            "0.0557213, 0.0863393, 0.133793, 0.204243, 0.310394, 0.472238, 0.742623", \
            "0.0513675, 0.0877507, 0.144419, 0.229196, 0.358206, 0.555072, 0.843562", \
            "0.040125, 0.0832368, 0.150637, 0.252087, 0.407911, 0.647655, 0.987629", \
            "0.0167501, 0.0679842, 0.148625, 0.270609, 0.459537, 0.75348, 1.17098" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0253072, 0.0331861, 0.0481202, 0.0768835, 0.13697, 0.270532, 0.551309", \
            "0.0293241, 0.0370997, 0.0520705, 0.0809802, 0.141218, 0.274885, 0.555717", \
            "0.0356964, 0.0432758, 0.0581765, 0.087169, 0.147568, 0.281366, 0.562275", \
            "0.0425722, 0.0513024, 0.0660306, 0.0950162, 0.155527, 0.289454, 0.570446", \
            "0.0520222, 0.0631377, 0.0794875, 0.108321, 0.168873, 0.30295, 0.584053", \
            "0.0629622, 0.0768179, 0.0972796, 0.127279, 0.187744, 0.32189, 0.603119", \
            "0.0760037, 0.0931272, 0.11854, 0.154517, 0.214976, 0.34907, 0.630373", \
            "0.0924748, 0.11355, 0.145182, 0.190138, 0.256258, 0.390112, 0.671355", \
            "0.112198, 0.137648, 0.176376, 0.231989, 0.312792, 0.447907, 0.728925", \
            "0.138261, 0.168965, 0.216279, 0.285296, 0.386346, 0.536595, 0.817091", \
            "0.170475, 0.207056, 0.263884, 0.348037, 0.473017, 0.657543, 0.94161", \
            "0.21198, 0.255364, 0.323149, 0.424658, 0.578035, 0.806718, 1.12236", \
            "0.269508, 0.321237, 0.402472, 0.525037, 0.713238, 0.998776, 1.39051" \
          );
        }
      }
    }
  }
  cell (kumo_wldrv) {
    area : 14.5152;
    cell_leakage_power : 315.892;
    pin (WL) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay) {
          values ( \
            "0.0155308, 0.0166589, 0.0188889, 0.0232598, 0.032317, 0.0521734, 0.0935955", \
            "0.0186458, 0.0202243, 0.0229353, 0.0272887, 0.0363389, 0.0562345, 0.0977032", \
            "0.0221355, 0.0241673, 0.0276531, 0.0332444, 0.0424669, 0.0623746, 0.103884", \
            "0.0254642, 0.0279795, 0.0323025, 0.0392298, 0.0502035, 0.0701025, 0.111633", \
            "0.0296046, 0.0327864, 0.0382838, 0.0471245, 0.0611187, 0.0830697, 0.12461", \
            "0.0337898, 0.0377175, 0.0445472, 0.0556239, 0.0732423, 0.100526, 0.142842", \
            "0.0380356, 0.0428136, 0.0511687, 0.0648505, 0.0868338, 0.120984, 0.16894", \
            "0.0423486, 0.0481402, 0.0583177, 0.0751309, 0.102485, 0.145427, 0.205474", \
            "0.0461209, 0.0530539, 0.0652641, 0.0855833, 0.118999, 0.172209, 0.247096", \
            "0.0491465, 0.0574553, 0.0721318, 0.0966984, 0.137506, 0.203453, 0.297546", \
            "0.0503734, 0.0601971, 0.0776447, 0.106967, 0.156062, 0.236394, 0.352888", \
            "0.0487285, 0.0602902, 0.0809276, 0.115734, 0.174397, 0.271418, 0.414282", \
            "0.0420767, 0.0556558, 0.0800891, 0.121626, 0.191934, 0.309405, 0.484791" \
          );
        }
        cell_fall (kumo_delay) {
          values ( \
            "0.0164122, 0.0176218, 0.019998, 0.0246198, 0.0341292, 0.0548919, 0.0981476", \
            "0.0201177, 0.0216533, 0.024207, 0.0287811, 0.0382972, 0.0591147, 0.102433", \
            "0.0244021, 0.0263725, 0.0297593, 0.0351963, 0.0446668, 0.0655048, 0.108879", \
            "0.0287393, 0.0311802, 0.035377, 0.0421131, 0.0527613, 0.0735705, 0.116969", \
            "0.0345539, 0.0376556, 0.0430045, 0.0516035, 0.0652227, 0.0871373, 0.130524", \
            "0.0410559, 0.0449079, 0.0515886, 0.0623924, 0.0795377, 0.106102, 0.149603", \
            "0.0485806, 0.0532851, 0.0615035, 0.0749091, 0.0963531, 0.129597, 0.177014", \
            "0.057772, 0.0634927, 0.0735475, 0.0901075, 0.116905, 0.158762, 0.217247", \
            "0.0683574, 0.0752232, 0.0873246, 0.107405, 0.140288, 0.192322, 0.265261", \
            "0.0817342, 0.0899795, 0.104568, 0.128913, 0.169218, 0.233993, 0.325814", \
            "0.0975027, 0.10726, 0.124628, 0.153754, 0.202384, 0.281603, 0.395681", \
            "0.116825, 0.12835, 0.148872, 0.18353, 0.241775, 0.337752, 0.478227", \
            "0.14237, 0.155942, 0.180317, 0.221661, 0.291668, 0.408155, 0.581275" \
          );
        }
      }
    }
  }
  cell (kumo_wlload) {
    area : 5.4432;
    cell_leakage_power : 43.9773;
    dont_touch : true;
    dont_use : true;
    pin (WL) {
      direction : "input";
      capacitance : 0.00241292;
      rise_capacitance : 0.0024128;
      fall_capacitance : 0.00241305;
      max_transition : 1.86;
    }
  }
}
