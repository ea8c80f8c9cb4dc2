/* Written by kumo.char.nldm (python -m kumo.char.nldm --out build/lib) from ngspice runs on the netlists of signoff extract,
   with the kit's mos_tt models at 1.2 V and 25 C. The slew index
   scales with the FO4 delay of kumo_inv_1 here, 0.05998 ns. */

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
  lu_table_template (kumo_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018, 0.042, 0.09, 0.192, 0.408, 0.87, 1.86");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  power_lut_template (kumo_energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.018, 0.042, 0.09, 0.192, 0.408, 0.87, 1.86");
    index_2 ("0.001, 0.003, 0.007, 0.015, 0.032, 0.07, 0.15");
  }
  cell (kumo_inv_1) {
    area : 5.4432;
    cell_leakage_power : 43.9773;
    leakage_power () {
      value : 26.3995;
      when : "!A";
    }
    leakage_power () {
      value : 61.5551;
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
            "0.0187295, 0.0255198, 0.0387075, 0.0646664, 0.119506, 0.241872, 0.499368", \
            "0.0275152, 0.035725, 0.0489036, 0.0749406, 0.129866, 0.25229, 0.509821", \
            "0.0381293, 0.0512131, 0.0691683, 0.0957038, 0.150677, 0.273168, 0.53074", \
            "0.0508647, 0.071281, 0.0996376, 0.137855, 0.195147, 0.317653, 0.575255", \
            "0.0643727, 0.0949805, 0.13877, 0.198857, 0.283246, 0.412179, 0.669689", \
            "0.0750971, 0.119585, 0.184859, 0.277273, 0.409954, 0.600788, 0.87227", \
            "0.0734797, 0.136725, 0.231265, 0.368504, 0.572037, 0.872234, 1.27543" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0116765, 0.0207058, 0.0393781, 0.0767284, 0.156109, 0.333566, 0.707158", \
            "0.0172615, 0.0235445, 0.0398144, 0.0767429, 0.156121, 0.33356, 0.707155", \
            "0.0279037, 0.0356209, 0.0479377, 0.0789037, 0.156148, 0.333581, 0.707147", \
            "0.0450096, 0.0570056, 0.0736376, 0.0984732, 0.162257, 0.333616, 0.707188", \
            "0.0720841, 0.0910447, 0.117141, 0.152354, 0.205891, 0.347168, 0.707238", \
            "0.116608, 0.145678, 0.186694, 0.242313, 0.320127, 0.440831, 0.737352", \
            "0.19369, 0.236471, 0.298982, 0.386052, 0.509314, 0.68562, 0.939739" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0204509, 0.0279318, 0.042362, 0.0706935, 0.130491, 0.263889, 0.544586", \
            "0.0304324, 0.0385097, 0.052946, 0.0813853, 0.141299, 0.274778, 0.555518", \
            "0.0442022, 0.0570067, 0.0746913, 0.103075, 0.163033, 0.2966, 0.5774", \
            "0.0636236, 0.0836882, 0.11154, 0.149214, 0.209646, 0.343141, 0.623966", \
            "0.0910235, 0.121325, 0.164564, 0.223716, 0.306942, 0.442357, 0.722876", \
            "0.131249, 0.175462, 0.240255, 0.331721, 0.462509, 0.650815, 0.935606", \
            "0.192631, 0.255655, 0.349766, 0.486176, 0.68787, 0.984003, 1.38189" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0116214, 0.0211917, 0.0403241, 0.0786002, 0.159934, 0.34175, 0.72452", \
            "0.0159666, 0.0229398, 0.0403639, 0.0786079, 0.159943, 0.341746, 0.724518", \
            "0.0265649, 0.0337532, 0.0464538, 0.0795401, 0.159966, 0.341765, 0.72451", \
            "0.0435729, 0.0549656, 0.0704762, 0.0951382, 0.163158, 0.341807, 0.724546", \
            "0.0704111, 0.0888611, 0.113704, 0.146598, 0.198782, 0.349132, 0.724601", \
            "0.114452, 0.14305, 0.18299, 0.236085, 0.308905, 0.426001, 0.74122", \
            "0.190543, 0.2331, 0.294445, 0.379229, 0.497134, 0.662135, 0.908393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00299841, 0.00308419, 0.00315838, 0.00320828, 0.00323848, 0.00325399, 0.00326244", \
            "0.00293473, 0.00299631, 0.00307594, 0.00314816, 0.00320212, 0.00323539, 0.00325164", \
            "0.0029551, 0.00297163, 0.00301641, 0.00308408, 0.00314944, 0.00320251, 0.00323244", \
            "0.00312446, 0.00308163, 0.00305817, 0.00306847, 0.00311223, 0.00315858, 0.00320123", \
            "0.00362298, 0.00349251, 0.00336116, 0.00325326, 0.0031895, 0.00317765, 0.00317602", \
            "0.00487854, 0.00461412, 0.0043029, 0.0039814, 0.00368016, 0.00344859, 0.0033164", \
            "0.0078163, 0.00737166, 0.00678086, 0.00608412, 0.00532268, 0.00457955, 0.00400636" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000485065, -0.000385471, -0.000300883, -0.000244964, -0.000212117, -0.000193599, -0.000186307", \
            "-0.000569236, -0.000493308, -0.000397723, -0.000311703, -0.000250292, -0.000214448, -0.000195205", \
            "-0.000564136, -0.000537137, -0.000476819, -0.00039153, -0.000307061, -0.000245892, -0.000211892", \
            "-0.000409535, -0.000443286, -0.000455284, -0.000428248, -0.000363038, -0.000289094, -0.000237689", \
            "6.72593e-05, -5.2792e-05, -0.00017194, -0.000266485, -0.000310576, -0.000294343, -0.000253333", \
            "0.00129341, 0.00103346, 0.000736052, 0.000432434, 0.000149844, -5.67501e-05, -0.000150562", \
            "0.0042032, 0.00374389, 0.00315034, 0.00247218, 0.00174181, 0.00102938, 0.000490642" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00241285;
      rise_capacitance : 0.00241277;
      fall_capacitance : 0.00241292;
      max_transition : 1.86;
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 78.4243;
    leakage_power () {
      value : 36.96;
      when : "!A&!B";
    }
    leakage_power () {
      value : 75.0693;
      when : "!A&B";
    }
    leakage_power () {
      value : 39.1325;
      when : "A&!B";
    }
    leakage_power () {
      value : 162.535;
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
            "0.022994, 0.030032, 0.04359, 0.0699595, 0.125254, 0.24828, 0.506962", \
            "0.0327963, 0.0399149, 0.0533914, 0.0798821, 0.135383, 0.258585, 0.517368", \
            "0.0462144, 0.057377, 0.073868, 0.100302, 0.155849, 0.27923, 0.538159", \
            "0.0642079, 0.0813076, 0.106882, 0.14315, 0.200039, 0.323379, 0.582429", \
            "0.088342, 0.113367, 0.151901, 0.207854, 0.289448, 0.417796, 0.676608", \
            "0.121565, 0.15717, 0.212971, 0.296541, 0.422204, 0.608656, 0.879335", \
            "0.1679, 0.2178, 0.296871, 0.417204, 0.603873, 0.89086, 1.28682" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0155477, 0.0249213, 0.0436702, 0.0811674, 0.160887, 0.339075, 0.714205", \
            "0.0193298, 0.026563, 0.0437141, 0.0811881, 0.160884, 0.339069, 0.714202", \
            "0.0309643, 0.0379466, 0.0505853, 0.0826478, 0.160889, 0.339067, 0.714189", \
            "0.0489144, 0.0596951, 0.0756556, 0.100742, 0.166078, 0.33906, 0.714201", \
            "0.0765206, 0.0932106, 0.11816, 0.153322, 0.207726, 0.351503, 0.714285", \
            "0.121655, 0.146158, 0.183981, 0.238963, 0.318487, 0.441956, 0.742748", \
            "0.199727, 0.234774, 0.289696, 0.372018, 0.495962, 0.678273, 0.939304" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0222948, 0.0288343, 0.0414673, 0.0662378, 0.118453, 0.234873, 0.479807", \
            "0.0309072, 0.0379473, 0.0505895, 0.0754657, 0.127804, 0.244311, 0.489293", \
            "0.0420851, 0.0528477, 0.0690856, 0.0943453, 0.146696, 0.26328, 0.508319", \
            "0.0563516, 0.0725332, 0.0970147, 0.13245, 0.187443, 0.303848, 0.548872", \
            "0.0733907, 0.0970784, 0.133545, 0.186922, 0.266315, 0.390738, 0.635223", \
            "0.0917378, 0.125804, 0.178913, 0.25806, 0.377728, 0.558865, 0.821696", \
            "0.10632, 0.154516, 0.230535, 0.345414, 0.522417, 0.7956, 1.18006" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0140984, 0.0222937, 0.0386215, 0.0712636, 0.140608, 0.295604, 0.621916", \
            "0.0181607, 0.0242881, 0.0388852, 0.0712797, 0.140611, 0.295608, 0.621916", \
            "0.0283987, 0.0351399, 0.0463672, 0.0734716, 0.140636, 0.295625, 0.621926", \
            "0.0451059, 0.0547981, 0.0696094, 0.0926374, 0.147533, 0.295646, 0.621962", \
            "0.0722588, 0.0868826, 0.108843, 0.14084, 0.191203, 0.311713, 0.622129", \
            "0.117945, 0.139833, 0.172926, 0.220902, 0.292473, 0.406515, 0.658456", \
            "0.197686, 0.230101, 0.279615, 0.351771, 0.45954, 0.622921, 0.863995" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0271732, 0.0340879, 0.0474706, 0.0736724, 0.128734, 0.251283, 0.50892", \
            "0.037278, 0.0441613, 0.0575627, 0.0838377, 0.139013, 0.261645, 0.519329", \
            "0.0541378, 0.0635576, 0.0783086, 0.104569, 0.159755, 0.282464, 0.540215", \
            "0.0773397, 0.0918093, 0.114606, 0.148402, 0.204313, 0.32693, 0.584697", \
            "0.108615, 0.130098, 0.164684, 0.216817, 0.295113, 0.421758, 0.679246", \
            "0.151867, 0.182596, 0.233036, 0.311268, 0.4319, 0.614166, 0.882517", \
            "0.213149, 0.256442, 0.327929, 0.440729, 0.62012, 0.900602, 1.29163" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0199672, 0.0293923, 0.0481792, 0.0856632, 0.1652, 0.342835, 0.716641", \
            "0.0220567, 0.0302671, 0.0482039, 0.0856625, 0.165202, 0.342837, 0.716641", \
            "0.0327809, 0.0394858, 0.0536432, 0.0867754, 0.165212, 0.34284, 0.716648", \
            "0.0517976, 0.0619247, 0.0773874, 0.103342, 0.169887, 0.342895, 0.716662", \
            "0.0808962, 0.096811, 0.120798, 0.155177, 0.209952, 0.354663, 0.71677", \
            "0.125957, 0.150283, 0.187678, 0.241765, 0.320261, 0.443732, 0.74482", \
            "0.199511, 0.235494, 0.291562, 0.374589, 0.498214, 0.679534, 0.940058" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0261869, 0.0325289, 0.0449695, 0.0695986, 0.121728, 0.238099, 0.48301", \
            "0.0351352, 0.0415722, 0.0540859, 0.0788088, 0.131015, 0.247441, 0.492381", \
            "0.0478131, 0.0565622, 0.071149, 0.0962464, 0.148574, 0.265096, 0.510092", \
            "0.0645283, 0.0778612, 0.0986334, 0.130724, 0.185519, 0.302256, 0.54738", \
            "0.0828652, 0.104185, 0.136514, 0.183628, 0.256332, 0.380731, 0.626211", \
            "0.10131, 0.133842, 0.183722, 0.256289, 0.363992, 0.531061, 0.794478", \
            "0.119618, 0.166338, 0.239353, 0.348064, 0.511779, 0.759182, 1.11464" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0141189, 0.022291, 0.0386251, 0.071259, 0.140606, 0.295604, 0.621916", \
            "0.015464, 0.0229124, 0.0386506, 0.0712698, 0.140614, 0.29561, 0.621917", \
            "0.0219332, 0.0291963, 0.0427386, 0.0724911, 0.140648, 0.295624, 0.621918", \
            "0.0355719, 0.04416, 0.0588587, 0.0850693, 0.145338, 0.295661, 0.621959", \
            "0.0621119, 0.0733563, 0.0915856, 0.12134, 0.176394, 0.307611, 0.621987", \
            "0.109909, 0.125681, 0.151051, 0.19014, 0.254811, 0.377126, 0.650068", \
            "0.186271, 0.210905, 0.250281, 0.308934, 0.398438, 0.545701, 0.802723" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00400319, 0.00414152, 0.00429114, 0.00441168, 0.00449149, 0.004536, 0.00455779", \
            "0.00388096, 0.0039718, 0.00411149, 0.00426768, 0.00440257, 0.00449196, 0.00453859", \
            "0.00389745, 0.00392366, 0.00399329, 0.00411839, 0.00427272, 0.00440951, 0.00449298", \
            "0.00413641, 0.00409296, 0.00406455, 0.00408118, 0.00416927, 0.00429946, 0.00441857", \
            "0.00484856, 0.0047103, 0.00455161, 0.00440131, 0.0043004, 0.00429691, 0.00435134", \
            "0.0066491, 0.00636365, 0.00599623, 0.0055805, 0.00514778, 0.00477745, 0.00456968", \
            "0.0108843, 0.0103976, 0.00970183, 0.00882997, 0.0078137, 0.00672973, 0.00580796" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "8.80034e-05, 0.000186693, 0.000277774, 0.000342909, 0.000383505, 0.000406837, 0.000416498", \
            "-2.73671e-05, 5.53168e-05, 0.000161247, 0.000260852, 0.000335326, 0.000380593, 0.000404761", \
            "-2.62055e-05, 5.01412e-06, 7.24133e-05, 0.000169208, 0.000268196, 0.000342198, 0.000384087", \
            "0.000192242, 0.000152491, 0.000131195, 0.000151897, 0.000218269, 0.000299171, 0.000357296", \
            "0.000886485, 0.000742955, 0.000583392, 0.000441477, 0.000353367, 0.000338837, 0.000364531", \
            "0.00267793, 0.00237802, 0.00198934, 0.00155901, 0.00113447, 0.000791964, 0.000597052", \
            "0.00690548, 0.00640293, 0.00567594, 0.0047489, 0.00368267, 0.00260515, 0.00174214" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00403249, 0.00409995, 0.0041732, 0.00423953, 0.00429178, 0.00433135, 0.0043626", \
            "0.00392516, 0.00398516, 0.00406688, 0.00415445, 0.00423634, 0.00429871, 0.004341", \
            "0.00392614, 0.00395355, 0.00400376, 0.00407993, 0.00416746, 0.00425383, 0.0043134", \
            "0.00413184, 0.00411165, 0.00409591, 0.00410152, 0.00414429, 0.00420894, 0.00427859", \
            "0.004785, 0.00469637, 0.00457674, 0.00444686, 0.00433844, 0.00428861, 0.00427977", \
            "0.00646122, 0.00627475, 0.00599535, 0.00563387, 0.00522245, 0.00483974, 0.00458334", \
            "0.0103936, 0.0100895, 0.00959648, 0.00888089, 0.00793366, 0.00685591, 0.00590448" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00194486, 0.00199408, 0.00203905, 0.0020714, 0.0020919, 0.00210424, 0.00210909", \
            "0.00185679, 0.00190899, 0.00196926, 0.00202329, 0.00206349, 0.00208744, 0.0021004", \
            "0.00180035, 0.00183795, 0.00189381, 0.00195899, 0.0020162, 0.00206009, 0.00208439", \
            "0.00182297, 0.00183457, 0.00186071, 0.0019065, 0.00197014, 0.00202116, 0.00206052", \
            "0.00215585, 0.00209795, 0.00204493, 0.00201104, 0.00200645, 0.00203353, 0.00207476", \
            "0.00351531, 0.0032859, 0.00300838, 0.00273184, 0.00248931, 0.0023094, 0.00221254", \
            "0.00725145, 0.00679569, 0.00614178, 0.00533395, 0.00446419, 0.00366028, 0.00305348" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00329924;
      rise_capacitance : 0.00329926;
      fall_capacitance : 0.00329922;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00305582;
      rise_capacitance : 0.0030927;
      fall_capacitance : 0.00301893;
      max_transition : 1.86;
    }
  }
  cell (kumo_nand4f_1) {
    area : 21.7728;
    cell_leakage_power : 158.202;
    leakage_power () {
      value : 67.8071;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 152.792;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 73.83;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 239.918;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 59.3287;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 156.899;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 62.7858;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 337.783;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 56.4859;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 146.207;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 59.3758;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 281.919;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 47.6006;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 182.698;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 83.6897;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 522.107;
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
            "0.0285098, 0.0353874, 0.0488007, 0.0750904, 0.130364, 0.2534, 0.512106", \
            "0.0385118, 0.0452915, 0.0587039, 0.0851234, 0.140583, 0.263789, 0.522595", \
            "0.0552789, 0.0645853, 0.079222, 0.105567, 0.161113, 0.284473, 0.543428", \
            "0.0779836, 0.0923782, 0.115207, 0.149146, 0.205293, 0.328629, 0.587715", \
            "0.108329, 0.129776, 0.164534, 0.217006, 0.295735, 0.423008, 0.681869", \
            "0.149818, 0.180617, 0.231406, 0.310324, 0.431836, 0.615015, 0.884592", \
            "0.207134, 0.25058, 0.322923, 0.437072, 0.618254, 0.900597, 1.29325" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0230817, 0.0324576, 0.051212, 0.088713, 0.168447, 0.346668, 0.721863", \
            "0.0250665, 0.0331765, 0.0512183, 0.0887388, 0.168431, 0.346659, 0.721859", \
            "0.0368073, 0.042624, 0.0565349, 0.0896909, 0.16846, 0.346645, 0.721843", \
            "0.0580265, 0.0668889, 0.0811062, 0.106286, 0.172926, 0.346659, 0.721842", \
            "0.0906425, 0.104554, 0.126558, 0.159294, 0.213012, 0.358267, 0.721897", \
            "0.142434, 0.163222, 0.197132, 0.248371, 0.324832, 0.44726, 0.749604", \
            "0.229625, 0.259608, 0.309302, 0.386613, 0.506077, 0.68483, 0.944585" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0263596, 0.0326595, 0.045086, 0.0696274, 0.12143, 0.236933, 0.479931", \
            "0.0359291, 0.0420381, 0.0544545, 0.0790973, 0.131014, 0.246607, 0.489654", \
            "0.050741, 0.0596162, 0.0738846, 0.0983441, 0.150303, 0.265976, 0.509087", \
            "0.0700094, 0.0835739, 0.105368, 0.138357, 0.191743, 0.307305, 0.550412", \
            "0.0937497, 0.113923, 0.146765, 0.196908, 0.273508, 0.395632, 0.638301", \
            "0.121311, 0.150527, 0.198713, 0.273569, 0.389765, 0.568116, 0.827826", \
            "0.148433, 0.190081, 0.259399, 0.368397, 0.540838, 0.811059, 1.19356" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0206938, 0.029143, 0.0457448, 0.0785381, 0.147897, 0.302792, 0.628821", \
            "0.0227249, 0.0298792, 0.0454932, 0.0784931, 0.147905, 0.302796, 0.628818", \
            "0.0335581, 0.0394441, 0.0513827, 0.0797664, 0.147896, 0.302809, 0.628827", \
            "0.0528112, 0.0611008, 0.0747317, 0.097394, 0.153714, 0.302847, 0.628859", \
            "0.0840231, 0.0964721, 0.116396, 0.146827, 0.196177, 0.317892, 0.628977", \
            "0.135493, 0.154284, 0.184352, 0.229905, 0.299745, 0.41227, 0.66474", \
            "0.223525, 0.251557, 0.2966, 0.365187, 0.470487, 0.632501, 0.871643" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0412948, 0.0486473, 0.0626683, 0.0895467, 0.145145, 0.267884, 0.525164", \
            "0.0504139, 0.0576826, 0.0717505, 0.0988811, 0.154886, 0.277992, 0.535493", \
            "0.0703522, 0.0778805, 0.0917211, 0.118681, 0.174797, 0.298266, 0.55609", \
            "0.102065, 0.113435, 0.132579, 0.162821, 0.218633, 0.342004, 0.60007", \
            "0.148842, 0.165426, 0.193845, 0.239435, 0.31181, 0.436561, 0.694149", \
            "0.22284, 0.245962, 0.286243, 0.352696, 0.46136, 0.633693, 0.898143", \
            "0.348458, 0.380223, 0.435699, 0.528268, 0.684116, 0.941675, 1.31631" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0308405, 0.0402952, 0.0591127, 0.0966135, 0.17609, 0.353464, 0.726546", \
            "0.0309191, 0.040318, 0.0591191, 0.0966159, 0.176098, 0.353463, 0.726545", \
            "0.0381344, 0.0454841, 0.0614916, 0.0967518, 0.176114, 0.353473, 0.726541", \
            "0.0591376, 0.0676123, 0.0815242, 0.109426, 0.178847, 0.353522, 0.726571", \
            "0.0905217, 0.103677, 0.125132, 0.157926, 0.214197, 0.36286, 0.726683", \
            "0.136962, 0.15658, 0.189323, 0.240303, 0.318394, 0.44521, 0.751619", \
            "0.21112, 0.239092, 0.286073, 0.361373, 0.481601, 0.666548, 0.93565" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.03759, 0.043905, 0.0562795, 0.0807564, 0.132509, 0.247982, 0.490965", \
            "0.0446675, 0.0510641, 0.0635445, 0.0881299, 0.139979, 0.255525, 0.498546", \
            "0.0531838, 0.0607242, 0.074845, 0.0998619, 0.15184, 0.267489, 0.510583", \
            "0.0639602, 0.0735695, 0.0903968, 0.119766, 0.175104, 0.291012, 0.534246", \
            "0.0709527, 0.0856545, 0.110089, 0.149036, 0.215126, 0.340171, 0.583938", \
            "0.061009, 0.0840696, 0.121832, 0.180302, 0.272301, 0.425329, 0.689214", \
            "0.0159214, 0.0491958, 0.104763, 0.19181, 0.328546, 0.544066, 0.871456" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0215075, 0.0296278, 0.04592, 0.078565, 0.147895, 0.302791, 0.628821", \
            "0.022139, 0.0299319, 0.0460267, 0.0785851, 0.147905, 0.302796, 0.628822", \
            "0.0267342, 0.0348121, 0.0495611, 0.0802912, 0.147962, 0.302802, 0.62883", \
            "0.0356246, 0.0439298, 0.0597604, 0.0901682, 0.153413, 0.303375, 0.628859", \
            "0.0584854, 0.0680269, 0.084885, 0.11523, 0.176764, 0.315781, 0.630611", \
            "0.105948, 0.117971, 0.138651, 0.173243, 0.236468, 0.369477, 0.658199", \
            "0.190316, 0.207582, 0.236521, 0.283281, 0.36086, 0.502337, 0.778366" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0504118, 0.0581934, 0.0728792, 0.100698, 0.157435, 0.281366, 0.539629", \
            "0.0592254, 0.067069, 0.081897, 0.109926, 0.166947, 0.291092, 0.549478", \
            "0.0794897, 0.0870813, 0.101767, 0.129808, 0.186957, 0.311387, 0.569974", \
            "0.118719, 0.128638, 0.145726, 0.174066, 0.230992, 0.355331, 0.614094", \
            "0.176806, 0.191254, 0.216474, 0.257973, 0.325839, 0.450198, 0.708468", \
            "0.26582, 0.286144, 0.322279, 0.383144, 0.4849, 0.65027, 0.912834", \
            "0.411345, 0.439193, 0.489121, 0.574469, 0.721587, 0.968997, 1.33489" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0425834, 0.0523381, 0.0715196, 0.109411, 0.18928, 0.367079, 0.740567", \
            "0.0424265, 0.0522801, 0.0715141, 0.109409, 0.189297, 0.367086, 0.74057", \
            "0.045163, 0.0540042, 0.0720393, 0.109443, 0.18931, 0.367106, 0.74058", \
            "0.0645016, 0.0724776, 0.0869191, 0.117943, 0.190796, 0.367091, 0.740607", \
            "0.0991159, 0.11119, 0.131227, 0.162677, 0.221389, 0.374638, 0.740658", \
            "0.150489, 0.168829, 0.199654, 0.248182, 0.323847, 0.451968, 0.76316", \
            "0.228491, 0.25513, 0.300483, 0.373612, 0.490845, 0.67261, 0.942221" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0438343, 0.050107, 0.0624334, 0.0868763, 0.138598, 0.254056, 0.497034", \
            "0.0522423, 0.0585595, 0.0709627, 0.0954858, 0.147287, 0.262803, 0.505808", \
            "0.064553, 0.0714938, 0.084433, 0.109052, 0.160956, 0.276544, 0.519603", \
            "0.079949, 0.0880565, 0.102923, 0.130262, 0.183881, 0.299639, 0.542781", \
            "0.0936431, 0.105308, 0.125365, 0.159222, 0.220826, 0.343105, 0.586618", \
            "0.0886497, 0.107778, 0.139799, 0.190487, 0.272768, 0.417257, 0.677398", \
            "0.0335377, 0.0648252, 0.116636, 0.197246, 0.322847, 0.521214, 0.833267" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.021597, 0.0296806, 0.0459408, 0.0785605, 0.147895, 0.302791, 0.628821", \
            "0.0217351, 0.0297512, 0.0459712, 0.0785724, 0.147905, 0.302792, 0.628818", \
            "0.024605, 0.0320857, 0.0474594, 0.0790299, 0.147926, 0.302803, 0.628825", \
            "0.0305486, 0.0384827, 0.054316, 0.0852431, 0.151025, 0.302948, 0.628866", \
            "0.0475631, 0.0560858, 0.0723883, 0.103621, 0.168241, 0.312253, 0.630138", \
            "0.0890561, 0.0996839, 0.118959, 0.152455, 0.216495, 0.355348, 0.65305", \
            "0.181785, 0.194718, 0.218704, 0.25956, 0.330718, 0.469007, 0.753491" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0560386, 0.0643638, 0.0799863, 0.109134, 0.167627, 0.293625, 0.554121", \
            "0.0652758, 0.0736614, 0.0893586, 0.118619, 0.177277, 0.303367, 0.563915", \
            "0.0857462, 0.0939371, 0.109527, 0.13881, 0.197518, 0.323791, 0.584433", \
            "0.129522, 0.138825, 0.154982, 0.183352, 0.241819, 0.367958, 0.6287", \
            "0.196206, 0.209619, 0.23319, 0.272424, 0.337561, 0.463074, 0.723328", \
            "0.297426, 0.316387, 0.350212, 0.40763, 0.504891, 0.665462, 0.927845", \
            "0.459742, 0.485447, 0.532133, 0.613078, 0.754046, 0.994049, 1.35339" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.053421, 0.0635056, 0.0831981, 0.121666, 0.202206, 0.380934, 0.755931", \
            "0.0528837, 0.0632049, 0.0830643, 0.121629, 0.202221, 0.380946, 0.755938", \
            "0.0529976, 0.062847, 0.0823676, 0.121411, 0.202207, 0.380969, 0.755951", \
            "0.0691791, 0.0771091, 0.09324, 0.126799, 0.202667, 0.381003, 0.755976", \
            "0.105729, 0.117269, 0.136583, 0.167277, 0.229016, 0.386669, 0.756011", \
            "0.161162, 0.178695, 0.208215, 0.255045, 0.329072, 0.459199, 0.776246", \
            "0.243783, 0.26943, 0.313296, 0.384529, 0.499212, 0.678619, 0.950013" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0469296, 0.0531876, 0.0654988, 0.0899228, 0.141641, 0.257094, 0.500069", \
            "0.0556179, 0.0619155, 0.0742932, 0.0987937, 0.150577, 0.266083, 0.509084", \
            "0.0692826, 0.0758984, 0.088429, 0.112992, 0.16488, 0.28045, 0.523496", \
            "0.0877952, 0.0952436, 0.109201, 0.135486, 0.188252, 0.303954, 0.547077", \
            "0.107375, 0.117211, 0.134514, 0.165156, 0.22388, 0.344226, 0.587652", \
            "0.111396, 0.12715, 0.153708, 0.196825, 0.270541, 0.408411, 0.665598", \
            "0.0595131, 0.086626, 0.131869, 0.202891, 0.314599, 0.495702, 0.795291" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0216275, 0.0296991, 0.045948, 0.0785585, 0.147895, 0.302791, 0.628821", \
            "0.0216873, 0.0297272, 0.0459629, 0.0785799, 0.147904, 0.302794, 0.628818", \
            "0.023229, 0.030888, 0.046598, 0.0787074, 0.147938, 0.302811, 0.628827", \
            "0.0277074, 0.0355916, 0.0514156, 0.0826365, 0.149692, 0.302914, 0.62884", \
            "0.0397751, 0.0478104, 0.0638752, 0.095828, 0.162423, 0.309705, 0.629743", \
            "0.0728698, 0.0820074, 0.0996206, 0.132547, 0.199057, 0.344272, 0.649216", \
            "0.155781, 0.166964, 0.188669, 0.227071, 0.296108, 0.437141, 0.733425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0042473, 0.00434522, 0.0044588, 0.00455985, 0.00463437, 0.00467829, 0.00470206", \
            "0.00410432, 0.00418558, 0.00430579, 0.00444308, 0.00456776, 0.004655, 0.00470204", \
            "0.0040691, 0.00410473, 0.00417928, 0.00430109, 0.00444845, 0.00458333, 0.00466721", \
            "0.00424827, 0.00422609, 0.00421642, 0.00424704, 0.00434219, 0.00447479, 0.00459516", \
            "0.00487968, 0.00478159, 0.0046579, 0.00453456, 0.00445403, 0.00446435, 0.00452664", \
            "0.00655555, 0.00633653, 0.00603284, 0.00566602, 0.00526857, 0.00492309, 0.00473278", \
            "0.0106185, 0.0102186, 0.00962125, 0.00883526, 0.00788161, 0.00684037, 0.00594662" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00236051, 0.00242247, 0.00248756, 0.00254076, 0.00257812, 0.00259986, 0.00260876", \
            "0.00222515, 0.00229063, 0.00237629, 0.00246213, 0.00253028, 0.00257508, 0.00259878", \
            "0.00217741, 0.00221312, 0.00227858, 0.00236854, 0.00246227, 0.00253459, 0.00257769", \
            "0.00233124, 0.00231293, 0.00230871, 0.00233864, 0.00240724, 0.00248747, 0.00254673", \
            "0.00293182, 0.0028332, 0.00271305, 0.00259929, 0.00252802, 0.00252131, 0.00254982", \
            "0.00458433, 0.00435431, 0.00403764, 0.00366504, 0.00327946, 0.00295934, 0.00277543", \
            "0.00862882, 0.00821457, 0.00758885, 0.00675862, 0.00576922, 0.00474047, 0.00390282" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00720092, 0.00738474, 0.00760428, 0.00781865, 0.00799848, 0.00813363, 0.00823309", \
            "0.00683883, 0.00700428, 0.00724067, 0.0075238, 0.00780802, 0.00803678, 0.00818988", \
            "0.00669965, 0.00679991, 0.00696189, 0.0072089, 0.00752912, 0.00785532, 0.00808906", \
            "0.00693413, 0.00696244, 0.0070084, 0.00710565, 0.00731067, 0.00761779, 0.00792461", \
            "0.0078621, 0.00781336, 0.00773106, 0.00762623, 0.00755057, 0.00760713, 0.00779011", \
            "0.0103105, 0.0101593, 0.009905, 0.00952909, 0.00904004, 0.00853499, 0.00822669", \
            "0.0161338, 0.0158517, 0.0153644, 0.0145983, 0.0134816, 0.0120488, 0.0106286" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00382114, 0.00386504, 0.00391025, 0.0039477, 0.0039724, 0.00398742, 0.00399416", \
            "0.00370109, 0.00375432, 0.00382144, 0.00388603, 0.00393677, 0.00396939, 0.00398573", \
            "0.00360575, 0.0036495, 0.0037163, 0.00379726, 0.00387031, 0.00392828, 0.003962", \
            "0.0036016, 0.00362138, 0.0036585, 0.00372011, 0.00380464, 0.00388034, 0.00393382", \
            "0.00399009, 0.0039458, 0.00389889, 0.00386813, 0.00387079, 0.00390609, 0.00395794", \
            "0.00577036, 0.0055675, 0.00528317, 0.00495605, 0.00464007, 0.00438942, 0.00423424", \
            "0.0111522, 0.0106934, 0.00998107, 0.00900612, 0.00782809, 0.00665433, 0.00572798" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00793131, 0.00811298, 0.00829676, 0.00846846, 0.00861841, 0.00875049, 0.00886542", \
            "0.00753185, 0.00771938, 0.00793363, 0.00815609, 0.00837445, 0.00856053, 0.00870462", \
            "0.00732271, 0.00747203, 0.00765509, 0.007876, 0.00812795, 0.00838411, 0.0085798", \
            "0.00748235, 0.00756583, 0.00766274, 0.00778525, 0.00796832, 0.00820684, 0.00845017", \
            "0.00833102, 0.0083345, 0.00831548, 0.00827118, 0.00823226, 0.00827229, 0.0083913", \
            "0.0106462, 0.010554, 0.0103827, 0.0101013, 0.00969479, 0.00923671, 0.00891196", \
            "0.0162745, 0.0160615, 0.0156803, 0.0150509, 0.0140789, 0.0127497, 0.0113705" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00863708, 0.00866902, 0.00870209, 0.00873189, 0.00875004, 0.00876158, 0.00876778", \
            "0.00854363, 0.00858425, 0.00863548, 0.00869167, 0.00873172, 0.00875712, 0.00876946", \
            "0.00845965, 0.00849708, 0.00855092, 0.00861588, 0.008654, 0.00869932, 0.00872451", \
            "0.0084173, 0.00843937, 0.00847911, 0.00853511, 0.00860001, 0.00867335, 0.00871882", \
            "0.00857053, 0.00855957, 0.00855361, 0.00856325, 0.0085955, 0.00866506, 0.00861225", \
            "0.00971477, 0.00959715, 0.00943435, 0.00924884, 0.00907794, 0.00895624, 0.00888571", \
            "0.0141651, 0.0138193, 0.0132833, 0.0125524, 0.0116695, 0.0107954, 0.010123" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00833635, 0.00858559, 0.00882627, 0.00903043, 0.00920727, 0.00936759, 0.00951095", \
            "0.00806786, 0.0083151, 0.0085649, 0.00879091, 0.00900243, 0.00918567, 0.00934055", \
            "0.00792818, 0.00814542, 0.0083747, 0.00860082, 0.00882338, 0.00904526, 0.00922414", \
            "0.00810179, 0.00825148, 0.0084102, 0.00856829, 0.00874405, 0.00893593, 0.00913533", \
            "0.00894242, 0.00899617, 0.00903765, 0.0090503, 0.00904726, 0.00907798, 0.0091521", \
            "0.0112184, 0.0111652, 0.0110501, 0.0108354, 0.0104944, 0.0100803, 0.00974723", \
            "0.016745, 0.0165711, 0.0162531, 0.0157132, 0.014839, 0.0135906, 0.0122503" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.013214, 0.0132405, 0.0132696, 0.0132945, 0.0133125, 0.0133229, 0.0133294", \
            "0.0131299, 0.0131661, 0.0132063, 0.0132446, 0.0132783, 0.0133004, 0.0133115", \
            "0.0130503, 0.0130862, 0.0131363, 0.0131893, 0.0132664, 0.0133085, 0.013333", \
            "0.0130048, 0.0130261, 0.0130663, 0.0131174, 0.0131688, 0.0132653, 0.0133067", \
            "0.0130801, 0.0130799, 0.013086, 0.0131072, 0.0131503, 0.0132237, 0.0132892", \
            "0.0138764, 0.0138021, 0.0136982, 0.0135793, 0.0134738, 0.0134069, 0.0133262", \
            "0.0175282, 0.0172701, 0.0168664, 0.0163116, 0.0156286, 0.0149448, 0.0144264" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00343965;
      rise_capacitance : 0.00343965;
      fall_capacitance : 0.00343965;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00679198;
      rise_capacitance : 0.00690189;
      fall_capacitance : 0.00668207;
      max_transition : 1.86;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00642999;
      rise_capacitance : 0.00655888;
      fall_capacitance : 0.0063011;
      max_transition : 1.86;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00636297;
      rise_capacitance : 0.00651032;
      fall_capacitance : 0.00621563;
      max_transition : 1.86;
    }
  }
  cell (kumo_nor2_1) {
    area : 10.8864;
    cell_leakage_power : 92.7677;
    leakage_power () {
      value : 83.6419;
      when : "!A&!B";
    }
    leakage_power () {
      value : 140.825;
      when : "!A&B";
    }
    leakage_power () {
      value : 94.179;
      when : "A&!B";
    }
    leakage_power () {
      value : 52.4246;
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
            "0.0296997, 0.0366449, 0.0503199, 0.0774476, 0.134918, 0.263242, 0.533322", \
            "0.0387549, 0.0457504, 0.0594714, 0.0866706, 0.144196, 0.27256, 0.542662", \
            "0.0509109, 0.0598117, 0.0752354, 0.102611, 0.160234, 0.288667, 0.558813", \
            "0.0649825, 0.0778964, 0.0988748, 0.13271, 0.192561, 0.32123, 0.591485", \
            "0.074996, 0.0955097, 0.127529, 0.175756, 0.252893, 0.389159, 0.659939", \
            "0.0683212, 0.101161, 0.151699, 0.225776, 0.337625, 0.516057, 0.805254", \
            "0.0287965, 0.0772553, 0.152921, 0.265385, 0.434783, 0.693563, 1.07442" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.016794, 0.0262108, 0.0451021, 0.0828634, 0.163071, 0.342337, 0.719713", \
            "0.0176851, 0.0265349, 0.0451315, 0.082879, 0.163084, 0.342341, 0.719711", \
            "0.0235488, 0.0320439, 0.0484206, 0.0837778, 0.163093, 0.342354, 0.719718", \
            "0.0359172, 0.0457711, 0.0633946, 0.0952429, 0.167349, 0.342415, 0.719737", \
            "0.0610733, 0.0736373, 0.0947282, 0.130287, 0.197052, 0.353864, 0.719901", \
            "0.111045, 0.127289, 0.154512, 0.198299, 0.274271, 0.42199, 0.747736", \
            "0.19979, 0.221676, 0.25952, 0.319759, 0.417667, 0.589065, 0.898643" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0334031, 0.0412379, 0.0561662, 0.085054, 0.145387, 0.279222, 0.56024", \
            "0.0436527, 0.0515082, 0.0665295, 0.095556, 0.15602, 0.289964, 0.571042", \
            "0.0643895, 0.0731246, 0.088075, 0.117091, 0.177625, 0.31168, 0.592838", \
            "0.0968629, 0.110159, 0.131499, 0.163826, 0.224184, 0.358148, 0.639354", \
            "0.145429, 0.165386, 0.197928, 0.247622, 0.323394, 0.457477, 0.738274", \
            "0.221075, 0.250038, 0.298241, 0.373709, 0.490692, 0.668895, 0.951461", \
            "0.345854, 0.386768, 0.455713, 0.565959, 0.74233, 1.01771, 1.4025" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.023692, 0.033463, 0.0528052, 0.0913062, 0.172928, 0.355084, 0.738254", \
            "0.024127, 0.0334848, 0.0528207, 0.0913117, 0.172921, 0.355089, 0.738257", \
            "0.0320926, 0.0392337, 0.0553401, 0.0914648, 0.172951, 0.355092, 0.73826", \
            "0.0517109, 0.0608083, 0.074787, 0.102693, 0.17466, 0.355119, 0.738275", \
            "0.0825433, 0.0970686, 0.118939, 0.15034, 0.20541, 0.360694, 0.738351", \
            "0.13002, 0.152983, 0.188151, 0.238464, 0.310789, 0.431907, 0.752969", \
            "0.205417, 0.240189, 0.294496, 0.374581, 0.491541, 0.659526, 0.912499" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0228745, 0.0301024, 0.0440573, 0.071392, 0.128986, 0.257379, 0.527493", \
            "0.0307706, 0.0384889, 0.0524097, 0.079843, 0.137555, 0.266041, 0.536205", \
            "0.039805, 0.0516375, 0.0694759, 0.0972651, 0.154997, 0.283552, 0.553792", \
            "0.0492158, 0.0668173, 0.0934857, 0.132199, 0.192652, 0.321066, 0.591279", \
            "0.0557453, 0.0812477, 0.120536, 0.178305, 0.264738, 0.401388, 0.671122", \
            "0.0513675, 0.0877507, 0.144419, 0.229196, 0.358206, 0.555072, 0.843562", \
            "0.0167501, 0.0679842, 0.148625, 0.270609, 0.459537, 0.75348, 1.17098" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0165713, 0.0261478, 0.0450956, 0.0828674, 0.163077, 0.342337, 0.719713", \
            "0.0209623, 0.0282302, 0.0452752, 0.0828749, 0.163084, 0.34234, 0.71971", \
            "0.0315471, 0.03986, 0.0532249, 0.0850889, 0.163097, 0.342355, 0.719718", \
            "0.0483483, 0.0596766, 0.0773533, 0.105115, 0.170173, 0.342416, 0.71974", \
            "0.0756382, 0.0921584, 0.117403, 0.154962, 0.215377, 0.358826, 0.719791", \
            "0.121079, 0.145321, 0.182383, 0.236987, 0.320305, 0.456607, 0.7571", \
            "0.19981, 0.234961, 0.289291, 0.369656, 0.491647, 0.681127, 0.968776" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0253072, 0.0331861, 0.0481202, 0.0768835, 0.13697, 0.270532, 0.551309", \
            "0.0356964, 0.0432758, 0.0581765, 0.087169, 0.147568, 0.281366, 0.562275", \
            "0.0520222, 0.0631377, 0.0794875, 0.108321, 0.168873, 0.30295, 0.584053", \
            "0.0760037, 0.0931272, 0.11854, 0.154517, 0.214976, 0.34907, 0.630373", \
            "0.112198, 0.137648, 0.176376, 0.231989, 0.312792, 0.447907, 0.728925", \
            "0.170475, 0.207056, 0.263884, 0.348037, 0.473017, 0.657543, 0.94161", \
            "0.269508, 0.321237, 0.402472, 0.525037, 0.713238, 0.998776, 1.39051" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0153473, 0.0249189, 0.044054, 0.082328, 0.16366, 0.345477, 0.728247", \
            "0.0177048, 0.0255829, 0.0440544, 0.0823361, 0.163668, 0.345472, 0.728244", \
            "0.0286571, 0.0349364, 0.0485488, 0.0827451, 0.163686, 0.345484, 0.728234", \
            "0.046621, 0.0567794, 0.0715299, 0.096741, 0.166132, 0.345497, 0.728256", \
            "0.0742026, 0.0905488, 0.114205, 0.146776, 0.199847, 0.35191, 0.728375", \
            "0.118576, 0.143299, 0.180611, 0.233089, 0.306904, 0.426258, 0.744016", \
            "0.194659, 0.230461, 0.285846, 0.367241, 0.486082, 0.655481, 0.906674" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00782775, 0.00786296, 0.00789533, 0.00791916, 0.0079344, 0.00794266, 0.00794776", \
            "0.00776581, 0.00780356, 0.00784673, 0.00788496, 0.0079146, 0.00793486, 0.00794175", \
            "0.00772716, 0.00775267, 0.00779272, 0.00783899, 0.00788147, 0.00791385, 0.00793215", \
            "0.00773337, 0.00774138, 0.00775923, 0.00779205, 0.00783958, 0.00788036, 0.00791053", \
            "0.00792567, 0.00789111, 0.00785976, 0.00784338, 0.00784627, 0.00787157, 0.0078769", \
            "0.00888446, 0.00872684, 0.00853637, 0.00834624, 0.00818208, 0.0080617, 0.00799564", \
            "0.0120382, 0.0116546, 0.0111148, 0.0104621, 0.00976811, 0.00913557, 0.0086615" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000226766, -0.000154858, -7.91105e-05, -1.15631e-05, 4.68164e-05, 9.5262e-05, 0.000133684", \
            "-0.000397565, -0.000319612, -0.000220789, -0.000118788, -2.89761e-05, 4.08223e-05, 9.66324e-05", \
            "-0.000468183, -0.000416622, -0.000336245, -0.000229391, -0.000112518, -1.10984e-05, 6.19425e-05", \
            "-0.000342855, -0.000336445, -0.000317361, -0.000268587, -0.000178607, -6.76862e-05, 2.44646e-05", \
            "0.000184428, 0.000130596, 5.64859e-05, -2.0265e-05, -6.55457e-05, -4.52874e-05, 1.7517e-05", \
            "0.00161494, 0.00147616, 0.00126392, 0.000983191, 0.000661577, 0.000377819, 0.000225114", \
            "0.00507357, 0.00482002, 0.00440976, 0.00381337, 0.00301882, 0.00210649, 0.00131879" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00543427, 0.00553433, 0.00562697, 0.00569327, 0.00573455, 0.00575636, 0.00576851", \
            "0.00533038, 0.00541001, 0.00551273, 0.00561035, 0.00568331, 0.00573044, 0.00575291", \
            "0.00533592, 0.00536562, 0.00542908, 0.00552118, 0.00561286, 0.00568639, 0.0057313", \
            "0.00553905, 0.00550149, 0.00548223, 0.00550185, 0.00556353, 0.00563382, 0.00569529", \
            "0.00617271, 0.00603919, 0.00589116, 0.00576102, 0.00568098, 0.00566643, 0.00567726", \
            "0.00779049, 0.0075177, 0.00716237, 0.00676799, 0.00638015, 0.00606908, 0.00588719", \
            "0.011589, 0.0111352, 0.0104814, 0.00964366, 0.00867334, 0.00769159, 0.00690826" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.00137132, -0.0011847, -0.000992004, -0.000845482, -0.000752625, -0.000700201, -0.000676549", \
            "-0.00154015, -0.00140359, -0.00120783, -0.00100178, -0.000837353, -0.000733538, -0.000678617", \
            "-0.00156993, -0.00151256, -0.00139181, -0.00120233, -0.000989008, -0.000818796, -0.00071909", \
            "-0.00138558, -0.00140564, -0.00139744, -0.00132305, -0.00115818, -0.000953662, -0.000799729", \
            "-0.000777713, -0.000886448, -0.00100752, -0.00110846, -0.00113578, -0.00104125, -0.000890135", \
            "0.000795829, 0.000548801, 0.000239782, -0.000106356, -0.000457311, -0.000720039, -0.000798076", \
            "0.00455074, 0.00410011, 0.00348046, 0.00272716, 0.00185618, 0.000929545, 0.000178455" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0034884;
      rise_capacitance : 0.00343538;
      fall_capacitance : 0.00354142;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00375822;
      rise_capacitance : 0.00375843;
      fall_capacitance : 0.00375802;
      max_transition : 1.86;
    }
  }
}
