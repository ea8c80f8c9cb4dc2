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
            "0.0187295, 0.0255198, 0.0387029, 0.0646313, 0.119322, 0.241172, 0.49838", \
            "0.0275152, 0.035725, 0.0489036, 0.0749366, 0.129812, 0.251971, 0.508547", \
            "0.0381293, 0.0512131, 0.0691683, 0.0957038, 0.150674, 0.273047, 0.530078", \
            "0.0508647, 0.071281, 0.0996376, 0.137855, 0.195147, 0.317653, 0.574987", \
            "0.0643727, 0.0949805, 0.13877, 0.198857, 0.283246, 0.412179, 0.669718", \
            "0.0750971, 0.119585, 0.184859, 0.277273, 0.409954, 0.600788, 0.87227", \
            "0.0734797, 0.136725, 0.231265, 0.368504, 0.572037, 0.872234, 1.27543" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0116765, 0.0207058, 0.0393804, 0.0767358, 0.156145, 0.333651, 0.707292", \
            "0.0172615, 0.0235445, 0.0398144, 0.0767497, 0.156128, 0.333638, 0.70732", \
            "0.0279037, 0.0356209, 0.0479377, 0.0789037, 0.156151, 0.33359, 0.707289", \
            "0.0450096, 0.0570056, 0.0736376, 0.0984732, 0.162257, 0.333651, 0.70723", \
            "0.0720841, 0.0910447, 0.117141, 0.152354, 0.205891, 0.347168, 0.707327", \
            "0.116608, 0.145678, 0.186694, 0.242313, 0.320127, 0.440831, 0.737352", \
            "0.19369, 0.236471, 0.298982, 0.386052, 0.509314, 0.68562, 0.939739" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0204509, 0.0279318, 0.042356, 0.0706531, 0.130301, 0.263144, 0.543539", \
            "0.0304324, 0.0385097, 0.052946, 0.0813812, 0.14124, 0.274435, 0.554111", \
            "0.0442022, 0.0570067, 0.0746913, 0.103075, 0.163027, 0.296472, 0.576691", \
            "0.0636236, 0.0836882, 0.11154, 0.149214, 0.209646, 0.343133, 0.623692", \
            "0.0910235, 0.121325, 0.164564, 0.223716, 0.306942, 0.442357, 0.722863", \
            "0.131249, 0.175462, 0.240255, 0.331721, 0.462509, 0.650815, 0.935606", \
            "0.192631, 0.255655, 0.349766, 0.486176, 0.68787, 0.984003, 1.38189" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0116214, 0.0211917, 0.0403322, 0.0786043, 0.159972, 0.34181, 0.724608", \
            "0.0159666, 0.0229398, 0.0403639, 0.0786168, 0.159966, 0.341832, 0.724631", \
            "0.0265649, 0.0337532, 0.0464538, 0.0795401, 0.15997, 0.3418, 0.724686", \
            "0.0435729, 0.0549656, 0.0704762, 0.0951382, 0.163158, 0.341832, 0.724622", \
            "0.0704111, 0.0888611, 0.113704, 0.146598, 0.198782, 0.349132, 0.724684", \
            "0.114452, 0.14305, 0.18299, 0.236085, 0.308905, 0.426001, 0.74122", \
            "0.190543, 0.2331, 0.294445, 0.379229, 0.497134, 0.662135, 0.908393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00299841, 0.00308419, 0.00315514, 0.00319844, 0.00319864, 0.00325783, 0.00325884", \
            "0.00293473, 0.00299631, 0.00307594, 0.00314684, 0.00318724, 0.00316783, 0.00325524", \
            "0.0029551, 0.00297163, 0.00301641, 0.00308408, 0.00314812, 0.00317107, 0.00309444", \
            "0.00312446, 0.00308163, 0.00305817, 0.00306847, 0.00311223, 0.00315654, 0.00312923", \
            "0.00362298, 0.00349251, 0.00336116, 0.00325326, 0.0031895, 0.00317765, 0.00317242", \
            "0.00487854, 0.00461412, 0.0043029, 0.0039814, 0.00368016, 0.00344859, 0.0033164", \
            "0.0078163, 0.00737166, 0.00678086, 0.00608412, 0.00532268, 0.00457955, 0.00400636" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000485065, -0.000385471, -0.000299448, -0.000245109, -0.00021272, -0.000192665, -0.000173205", \
            "-0.000569236, -0.000493308, -0.000397723, -0.000311664, -0.000250793, -0.000214297, -0.000193292", \
            "-0.000564136, -0.000537137, -0.000476819, -0.00039153, -0.000306672, -0.000246273, -0.000211722", \
            "-0.000409535, -0.000443286, -0.000455284, -0.000428248, -0.000363038, -0.000288682, -0.000234899", \
            "6.72593e-05, -5.2792e-05, -0.00017194, -0.000266485, -0.000310576, -0.000294343, -0.000253248", \
            "0.00129341, 0.00103346, 0.000736052, 0.000432434, 0.000149844, -5.67501e-05, -0.000150562", \
            "0.0042032, 0.00374389, 0.00315034, 0.00247218, 0.00174181, 0.00102938, 0.000490642" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00241267;
      rise_capacitance : 0.00241246;
      fall_capacitance : 0.00241287;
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
            "0.022994, 0.030032, 0.0435844, 0.0699293, 0.125071, 0.247568, 0.505946", \
            "0.0327963, 0.0399149, 0.0533914, 0.0798807, 0.135318, 0.258247, 0.51605", \
            "0.0462144, 0.057377, 0.073868, 0.100302, 0.155846, 0.279094, 0.537392", \
            "0.0642079, 0.0813076, 0.106882, 0.14315, 0.200039, 0.323361, 0.582157", \
            "0.088342, 0.113367, 0.151901, 0.207854, 0.289448, 0.417796, 0.676594", \
            "0.121565, 0.15717, 0.212971, 0.296541, 0.422204, 0.608656, 0.879335", \
            "0.1679, 0.2178, 0.296871, 0.417204, 0.603873, 0.89086, 1.28682" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0155477, 0.0249213, 0.0436741, 0.0811848, 0.16091, 0.339099, 0.714152", \
            "0.0193298, 0.026563, 0.0437141, 0.0811936, 0.160909, 0.339116, 0.714172", \
            "0.0309643, 0.0379466, 0.0505853, 0.0826478, 0.160898, 0.339084, 0.714277", \
            "0.0489144, 0.0596951, 0.0756556, 0.100742, 0.166078, 0.339109, 0.714289", \
            "0.0765206, 0.0932106, 0.11816, 0.153322, 0.207726, 0.351503, 0.714192", \
            "0.121655, 0.146158, 0.183981, 0.238963, 0.318487, 0.441956, 0.742748", \
            "0.199727, 0.234774, 0.289696, 0.372018, 0.495962, 0.678273, 0.939304" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0222948, 0.0288343, 0.0414641, 0.0662085, 0.118304, 0.234286, 0.479121", \
            "0.0309072, 0.0379473, 0.0505895, 0.0754641, 0.127757, 0.244031, 0.48816", \
            "0.0420851, 0.0528477, 0.0690856, 0.0943453, 0.146693, 0.263188, 0.507765", \
            "0.0563516, 0.0725332, 0.0970147, 0.13245, 0.187443, 0.303854, 0.548678", \
            "0.0733907, 0.0970784, 0.133545, 0.186922, 0.266315, 0.390738, 0.635194", \
            "0.0917378, 0.125804, 0.178913, 0.25806, 0.377728, 0.558865, 0.821696", \
            "0.10632, 0.154516, 0.230535, 0.345414, 0.522417, 0.7956, 1.18006" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0140984, 0.0222937, 0.0386236, 0.0712802, 0.140637, 0.295701, 0.622127", \
            "0.0181607, 0.0242881, 0.0388852, 0.0712788, 0.14064, 0.295712, 0.622046", \
            "0.0283987, 0.0351399, 0.0463672, 0.0734716, 0.140647, 0.295716, 0.621999", \
            "0.0451059, 0.0547981, 0.0696094, 0.0926374, 0.147533, 0.295717, 0.622078", \
            "0.0722588, 0.0868826, 0.108843, 0.14084, 0.191203, 0.311713, 0.622102", \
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
            "0.0271732, 0.0340879, 0.0474646, 0.0736268, 0.128545, 0.250546, 0.507844", \
            "0.037278, 0.0441613, 0.0575627, 0.083834, 0.138945, 0.261311, 0.517964", \
            "0.0541378, 0.0635576, 0.0783086, 0.104569, 0.159751, 0.28233, 0.539488", \
            "0.0773397, 0.0918093, 0.114606, 0.148402, 0.204313, 0.326931, 0.584441", \
            "0.108615, 0.130098, 0.164684, 0.216817, 0.295113, 0.421758, 0.67922", \
            "0.151867, 0.182596, 0.233036, 0.311268, 0.4319, 0.614166, 0.882517", \
            "0.213149, 0.256442, 0.327929, 0.440729, 0.62012, 0.900602, 1.29163" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0199672, 0.0293923, 0.0481811, 0.0856685, 0.165218, 0.342883, 0.716669", \
            "0.0220567, 0.0302671, 0.0482039, 0.0856723, 0.165229, 0.342851, 0.716715", \
            "0.0327809, 0.0394858, 0.0536432, 0.0867754, 0.165223, 0.342884, 0.716757", \
            "0.0517976, 0.0619247, 0.0773874, 0.103342, 0.169887, 0.342896, 0.716738", \
            "0.0808962, 0.096811, 0.120798, 0.155177, 0.209952, 0.354663, 0.716677", \
            "0.125957, 0.150283, 0.187678, 0.241765, 0.320261, 0.443732, 0.74482", \
            "0.199511, 0.235494, 0.291562, 0.374589, 0.498214, 0.679534, 0.940058" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0261869, 0.0325289, 0.044967, 0.0695735, 0.121585, 0.237364, 0.482093", \
            "0.0351352, 0.0415722, 0.0540859, 0.0788089, 0.131006, 0.247399, 0.491118", \
            "0.0478131, 0.0565622, 0.071149, 0.0962464, 0.148575, 0.265061, 0.509795", \
            "0.0645283, 0.0778612, 0.0986334, 0.130724, 0.185519, 0.302256, 0.547294", \
            "0.0828652, 0.104185, 0.136514, 0.183628, 0.256332, 0.380731, 0.626225", \
            "0.10131, 0.133842, 0.183722, 0.256289, 0.363992, 0.531061, 0.794478", \
            "0.119618, 0.166338, 0.239353, 0.348064, 0.511779, 0.759182, 1.11464" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0141189, 0.022291, 0.0386327, 0.0712686, 0.140648, 0.295707, 0.622081", \
            "0.015464, 0.0229124, 0.0386506, 0.0712702, 0.140647, 0.295705, 0.621982", \
            "0.0219332, 0.0291963, 0.0427386, 0.0724911, 0.140656, 0.295703, 0.622039", \
            "0.0355719, 0.04416, 0.0588587, 0.0850693, 0.145338, 0.295711, 0.622034", \
            "0.0621119, 0.0733563, 0.0915856, 0.12134, 0.176394, 0.307611, 0.622074", \
            "0.109909, 0.125681, 0.151051, 0.19014, 0.254811, 0.377126, 0.650068", \
            "0.186271, 0.210905, 0.250281, 0.308934, 0.398438, 0.545701, 0.802723" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00400319, 0.00414152, 0.0042879, 0.00440256, 0.00445465, 0.00454932, 0.00456619", \
            "0.00388096, 0.0039718, 0.00411149, 0.00426648, 0.00438817, 0.00442872, 0.00455059", \
            "0.00389745, 0.00392366, 0.00399329, 0.00411839, 0.0042714, 0.00438095, 0.00436098", \
            "0.00413641, 0.00409296, 0.00406455, 0.00408118, 0.00416927, 0.00429706, 0.00434777", \
            "0.00484856, 0.0047103, 0.00455161, 0.00440131, 0.0043004, 0.00429691, 0.00434774", \
            "0.0066491, 0.00636365, 0.00599623, 0.0055805, 0.00514778, 0.00477745, 0.00456968", \
            "0.0108843, 0.0103976, 0.00970183, 0.00882997, 0.0078137, 0.00672973, 0.00580796" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "8.80034e-05, 0.000186693, 0.000279505, 0.000342706, 0.000382431, 0.000403798, 0.000420683", \
            "-2.73671e-05, 5.53168e-05, 0.000161247, 0.000260879, 0.000334343, 0.000380455, 0.000402652", \
            "-2.62055e-05, 5.01412e-06, 7.24133e-05, 0.000169208, 0.000268509, 0.000340696, 0.000383959", \
            "0.000192242, 0.000152491, 0.000131195, 0.000151897, 0.000218269, 0.000299672, 0.000360922", \
            "0.000886485, 0.000742955, 0.000583392, 0.000441477, 0.000353367, 0.000338837, 0.000364608", \
            "0.00267793, 0.00237802, 0.00198934, 0.00155901, 0.00113447, 0.000791964, 0.000597052", \
            "0.00690548, 0.00640293, 0.00567594, 0.0047489, 0.00368267, 0.00260515, 0.00174214" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00403249, 0.00409995, 0.00417008, 0.00422933, 0.00425302, 0.00433363, 0.0043506", \
            "0.00392516, 0.00398516, 0.00406688, 0.00415325, 0.00422002, 0.00423391, 0.0043398", \
            "0.00392614, 0.00395355, 0.00400376, 0.00407993, 0.00416626, 0.00422527, 0.0041802", \
            "0.00413184, 0.00411165, 0.00409591, 0.00410152, 0.00414429, 0.00420702, 0.00420899", \
            "0.004785, 0.00469637, 0.00457674, 0.00444686, 0.00433844, 0.00428861, 0.00427617", \
            "0.00646122, 0.00627475, 0.00599535, 0.00563387, 0.00522245, 0.00483974, 0.00458334", \
            "0.0103936, 0.0100895, 0.00959648, 0.00888089, 0.00793366, 0.00685591, 0.00590448" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00194486, 0.00199408, 0.00204505, 0.00207217, 0.00206692, 0.00211997, 0.00215732", \
            "0.00185679, 0.00190899, 0.00196926, 0.00202183, 0.00204554, 0.0020516, 0.00210118", \
            "0.00180035, 0.00183795, 0.00189381, 0.00195899, 0.00203105, 0.00209501, 0.0020907", \
            "0.00182297, 0.00183457, 0.00186071, 0.0019065, 0.00197014, 0.0020333, 0.00203632", \
            "0.00215585, 0.00209795, 0.00204493, 0.00201104, 0.00200645, 0.00203353, 0.00205946", \
            "0.00351531, 0.0032859, 0.00300838, 0.00273184, 0.00248931, 0.0023094, 0.00221254", \
            "0.00725145, 0.00679569, 0.00614178, 0.00533395, 0.00446419, 0.00366028, 0.00305348" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00329883;
      rise_capacitance : 0.00329884;
      fall_capacitance : 0.00329881;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00305556;
      rise_capacitance : 0.00309261;
      fall_capacitance : 0.00301851;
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
            "0.0285098, 0.0353874, 0.0487959, 0.0750617, 0.130191, 0.252697, 0.511032", \
            "0.0385118, 0.0452915, 0.0587039, 0.0851192, 0.140541, 0.26345, 0.521254", \
            "0.0552789, 0.0645853, 0.079222, 0.105567, 0.161112, 0.284336, 0.542685", \
            "0.0779836, 0.0923782, 0.115207, 0.149146, 0.205293, 0.32863, 0.587431", \
            "0.108329, 0.129776, 0.164534, 0.217006, 0.295735, 0.423008, 0.681824", \
            "0.149818, 0.180617, 0.231406, 0.310324, 0.431836, 0.615015, 0.884592", \
            "0.207134, 0.25058, 0.322923, 0.437072, 0.618254, 0.900597, 1.29325" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0230817, 0.0324576, 0.0512198, 0.0887466, 0.168469, 0.346663, 0.721762", \
            "0.0250665, 0.0331765, 0.0512183, 0.0887426, 0.168486, 0.346703, 0.721927", \
            "0.0368073, 0.042624, 0.0565349, 0.0896909, 0.168491, 0.346702, 0.721922", \
            "0.0580265, 0.0668889, 0.0811062, 0.106286, 0.172926, 0.346664, 0.721811", \
            "0.0906425, 0.104554, 0.126558, 0.159294, 0.213012, 0.358267, 0.72194", \
            "0.142434, 0.163222, 0.197132, 0.248371, 0.324832, 0.44726, 0.749604", \
            "0.229625, 0.259608, 0.309302, 0.386613, 0.506077, 0.68483, 0.944585" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0263596, 0.0326595, 0.0450795, 0.069592, 0.121256, 0.236257, 0.47906", \
            "0.0359291, 0.0420381, 0.0544545, 0.0790928, 0.130962, 0.246296, 0.488398", \
            "0.050741, 0.0596162, 0.0738846, 0.0983441, 0.1503, 0.265875, 0.508471", \
            "0.0700094, 0.0835739, 0.105368, 0.138357, 0.191743, 0.307302, 0.550188", \
            "0.0937497, 0.113923, 0.146765, 0.196908, 0.273508, 0.395632, 0.638278", \
            "0.121311, 0.150527, 0.198713, 0.273569, 0.389765, 0.568116, 0.827826", \
            "0.148433, 0.190081, 0.259399, 0.368397, 0.540838, 0.811059, 1.19356" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0206938, 0.029143, 0.0457545, 0.0785579, 0.147946, 0.302858, 0.628948", \
            "0.0227249, 0.0298792, 0.0454932, 0.0785028, 0.147945, 0.302831, 0.628959", \
            "0.0335581, 0.0394441, 0.0513827, 0.0797664, 0.147906, 0.302865, 0.629021", \
            "0.0528112, 0.0611008, 0.0747317, 0.097394, 0.153714, 0.302874, 0.629053", \
            "0.0840231, 0.0964721, 0.116396, 0.146827, 0.196177, 0.317892, 0.629045", \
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
            "0.0412948, 0.0486473, 0.0626613, 0.0895042, 0.144952, 0.267076, 0.524045", \
            "0.0504139, 0.0576826, 0.0717505, 0.0988771, 0.154825, 0.277658, 0.534126", \
            "0.0703522, 0.0778805, 0.0917211, 0.118681, 0.174791, 0.298154, 0.555421", \
            "0.102065, 0.113435, 0.132579, 0.162821, 0.218633, 0.341998, 0.59982", \
            "0.148842, 0.165426, 0.193845, 0.239435, 0.31181, 0.436561, 0.694164", \
            "0.22284, 0.245962, 0.286243, 0.352696, 0.46136, 0.633693, 0.898143", \
            "0.348458, 0.380223, 0.435699, 0.528268, 0.684116, 0.941675, 1.31631" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0308405, 0.0402952, 0.0591137, 0.0966196, 0.176118, 0.353531, 0.726647", \
            "0.0309191, 0.040318, 0.0591191, 0.0966166, 0.176122, 0.353507, 0.726558", \
            "0.0381344, 0.0454841, 0.0614916, 0.0967518, 0.176122, 0.353499, 0.726648", \
            "0.0591376, 0.0676123, 0.0815242, 0.109426, 0.178847, 0.353541, 0.726713", \
            "0.0905217, 0.103677, 0.125132, 0.157926, 0.214197, 0.36286, 0.726603", \
            "0.136962, 0.15658, 0.189323, 0.240303, 0.318394, 0.44521, 0.751619", \
            "0.21112, 0.239092, 0.286073, 0.361373, 0.481601, 0.666548, 0.93565" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.03759, 0.043905, 0.0562753, 0.0807319, 0.132382, 0.247555, 0.490446", \
            "0.0446675, 0.0510641, 0.0635445, 0.0881302, 0.140003, 0.255453, 0.497507", \
            "0.0531838, 0.0607242, 0.074845, 0.0998619, 0.151841, 0.267539, 0.510902", \
            "0.0639602, 0.0735695, 0.0903968, 0.119766, 0.175104, 0.291013, 0.534265", \
            "0.0709527, 0.0856545, 0.110089, 0.149036, 0.215126, 0.340171, 0.583935", \
            "0.061009, 0.0840696, 0.121832, 0.180302, 0.272301, 0.425329, 0.689214", \
            "0.0159214, 0.0491958, 0.104763, 0.19181, 0.328546, 0.544066, 0.871456" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0215075, 0.0296278, 0.0459212, 0.0785777, 0.147946, 0.302858, 0.629043", \
            "0.022139, 0.0299319, 0.0460267, 0.0785838, 0.147939, 0.302873, 0.629056", \
            "0.0267342, 0.0348121, 0.0495611, 0.0802912, 0.147958, 0.302888, 0.629045", \
            "0.0356246, 0.0439298, 0.0597604, 0.0901682, 0.153413, 0.303366, 0.628992", \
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
            "0.0504118, 0.0581934, 0.0728732, 0.100644, 0.157239, 0.280526, 0.538453", \
            "0.0592254, 0.067069, 0.081897, 0.109921, 0.166868, 0.290739, 0.547995", \
            "0.0794897, 0.0870813, 0.101767, 0.129808, 0.186956, 0.311245, 0.569279", \
            "0.118719, 0.128638, 0.145726, 0.174066, 0.230992, 0.355324, 0.613842", \
            "0.176806, 0.191254, 0.216474, 0.257973, 0.325839, 0.450198, 0.708438", \
            "0.26582, 0.286144, 0.322279, 0.383144, 0.4849, 0.65027, 0.912834", \
            "0.411345, 0.439193, 0.489121, 0.574469, 0.721587, 0.968997, 1.33489" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0425834, 0.0523381, 0.0715249, 0.109408, 0.18931, 0.36714, 0.740708", \
            "0.0424265, 0.0522801, 0.0715141, 0.109409, 0.18931, 0.367151, 0.740666", \
            "0.045163, 0.0540042, 0.0720393, 0.109443, 0.189303, 0.367146, 0.740594", \
            "0.0645016, 0.0724776, 0.0869191, 0.117943, 0.190796, 0.367104, 0.740715", \
            "0.0991159, 0.11119, 0.131227, 0.162677, 0.221389, 0.374638, 0.740703", \
            "0.150489, 0.168829, 0.199654, 0.248182, 0.323847, 0.451968, 0.76316", \
            "0.228491, 0.25513, 0.300483, 0.373612, 0.490845, 0.67261, 0.942221" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0438343, 0.050107, 0.0624271, 0.0868507, 0.13849, 0.25369, 0.496625", \
            "0.0522423, 0.0585595, 0.0709627, 0.095486, 0.147288, 0.262722, 0.504845", \
            "0.064553, 0.0714938, 0.084433, 0.109052, 0.160961, 0.276616, 0.520098", \
            "0.079949, 0.0880565, 0.102923, 0.130262, 0.183881, 0.299634, 0.54297", \
            "0.0936431, 0.105308, 0.125365, 0.159222, 0.220826, 0.343105, 0.586607", \
            "0.0886497, 0.107778, 0.139799, 0.190487, 0.272768, 0.417257, 0.677398", \
            "0.0335377, 0.0648252, 0.116636, 0.197246, 0.322847, 0.521214, 0.833267" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.021597, 0.0296806, 0.0459455, 0.0785686, 0.147938, 0.302893, 0.629044", \
            "0.0217351, 0.0297512, 0.0459712, 0.0785809, 0.147945, 0.302896, 0.62897", \
            "0.024605, 0.0320857, 0.0474594, 0.0790299, 0.147945, 0.302854, 0.628992", \
            "0.0305486, 0.0384827, 0.054316, 0.0852431, 0.151025, 0.302999, 0.62897", \
            "0.0475631, 0.0560858, 0.0723883, 0.103621, 0.168241, 0.312253, 0.630161", \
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
            "0.0560386, 0.0643638, 0.0799627, 0.10907, 0.167406, 0.292742, 0.552917", \
            "0.0652758, 0.0736614, 0.0893586, 0.118614, 0.177178, 0.302988, 0.562373", \
            "0.0857462, 0.0939371, 0.109527, 0.13881, 0.197517, 0.323631, 0.583697", \
            "0.129522, 0.138825, 0.154982, 0.183352, 0.241819, 0.367952, 0.628425", \
            "0.196206, 0.209619, 0.23319, 0.272424, 0.337561, 0.463074, 0.723301", \
            "0.297426, 0.316387, 0.350212, 0.40763, 0.504891, 0.665462, 0.927845", \
            "0.459742, 0.485447, 0.532133, 0.613078, 0.754046, 0.994049, 1.35339" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.053421, 0.0635056, 0.083183, 0.121659, 0.20223, 0.380975, 0.756079", \
            "0.0528837, 0.0632049, 0.0830643, 0.121623, 0.202229, 0.380945, 0.756084", \
            "0.0529976, 0.062847, 0.0823676, 0.121411, 0.202212, 0.380992, 0.756026", \
            "0.0691791, 0.0771091, 0.09324, 0.126799, 0.202667, 0.381011, 0.756034", \
            "0.105729, 0.117269, 0.136583, 0.167277, 0.229016, 0.386669, 0.756097", \
            "0.161162, 0.178695, 0.208215, 0.255045, 0.329072, 0.459199, 0.776246", \
            "0.243783, 0.26943, 0.313296, 0.384529, 0.499212, 0.678619, 0.950013" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0469296, 0.0531876, 0.0654994, 0.0899069, 0.141547, 0.256548, 0.499458", \
            "0.0556179, 0.0619155, 0.0742932, 0.0987966, 0.150617, 0.266193, 0.507726", \
            "0.0692826, 0.0758984, 0.088429, 0.112992, 0.164882, 0.280651, 0.523972", \
            "0.0877952, 0.0952436, 0.109201, 0.135486, 0.188252, 0.303973, 0.547347", \
            "0.107375, 0.117211, 0.134514, 0.165156, 0.22388, 0.344226, 0.587622", \
            "0.111396, 0.12715, 0.153708, 0.196825, 0.270541, 0.408411, 0.665598", \
            "0.0595131, 0.086626, 0.131869, 0.202891, 0.314599, 0.495702, 0.795291" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0216275, 0.0296991, 0.0459535, 0.0785774, 0.14794, 0.302889, 0.628965", \
            "0.0216873, 0.0297272, 0.0459629, 0.0785722, 0.147938, 0.302879, 0.628902", \
            "0.023229, 0.030888, 0.046598, 0.0787074, 0.147948, 0.302898, 0.628912", \
            "0.0277074, 0.0355916, 0.0514156, 0.0826365, 0.149692, 0.302849, 0.629032", \
            "0.0397751, 0.0478104, 0.0638752, 0.095828, 0.162423, 0.309705, 0.629775", \
            "0.0728698, 0.0820074, 0.0996206, 0.132547, 0.199057, 0.344272, 0.649216", \
            "0.155781, 0.166964, 0.188669, 0.227071, 0.296108, 0.437141, 0.733425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0042473, 0.00434522, 0.00445532, 0.00455157, 0.00460053, 0.00468933, 0.00469966", \
            "0.00410432, 0.00418558, 0.00430579, 0.004442, 0.00455348, 0.0045926, 0.00471644", \
            "0.0040691, 0.00410473, 0.00417928, 0.00430109, 0.00444725, 0.00455405, 0.00453521", \
            "0.00424827, 0.00422609, 0.00421642, 0.00424704, 0.00434219, 0.00447311, 0.00452556", \
            "0.00487968, 0.00478159, 0.0046579, 0.00453456, 0.00445403, 0.00446435, 0.00452304", \
            "0.00655555, 0.00633653, 0.00603284, 0.00566602, 0.00526857, 0.00492309, 0.00473278", \
            "0.0106185, 0.0102186, 0.00962125, 0.00883526, 0.00788161, 0.00684037, 0.00594662" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00236051, 0.00242247, 0.00249085, 0.00254476, 0.00259604, 0.00259094, 0.00259828", \
            "0.00222515, 0.00229063, 0.00237629, 0.00246244, 0.0025299, 0.00258521, 0.00258198", \
            "0.00217741, 0.00221312, 0.00227858, 0.00236854, 0.00246255, 0.00252968, 0.00258311", \
            "0.00233124, 0.00231293, 0.00230871, 0.00233864, 0.00240724, 0.00248792, 0.00255", \
            "0.00293182, 0.0028332, 0.00271305, 0.00259929, 0.00252802, 0.00252131, 0.00254983", \
            "0.00458433, 0.00435431, 0.00403764, 0.00366504, 0.00327946, 0.00295934, 0.00277543", \
            "0.00862882, 0.00821457, 0.00758885, 0.00675862, 0.00576922, 0.00474047, 0.00390282" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00720092, 0.00738474, 0.0075996, 0.00780509, 0.007959, 0.00811287, 0.00817549", \
            "0.00683883, 0.00700428, 0.00724067, 0.00752248, 0.00779134, 0.00797114, 0.00817428", \
            "0.00669965, 0.00679991, 0.00696189, 0.0072089, 0.00752816, 0.0078234, 0.00794986", \
            "0.00693413, 0.00696244, 0.0070084, 0.00710565, 0.00731067, 0.00761527, 0.00784901", \
            "0.0078621, 0.00781336, 0.00773106, 0.00762623, 0.00755057, 0.00760713, 0.00778771", \
            "0.0103105, 0.0101593, 0.009905, 0.00952909, 0.00904004, 0.00853499, 0.00822669", \
            "0.0161338, 0.0158517, 0.0153644, 0.0145983, 0.0134816, 0.0120488, 0.0106286" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00382114, 0.00386504, 0.00391423, 0.00394074, 0.00394175, 0.00397681, 0.00398093", \
            "0.00370109, 0.00375432, 0.00382144, 0.00388547, 0.0039077, 0.00393846, 0.00398461", \
            "0.00360575, 0.0036495, 0.0037163, 0.00379726, 0.00387786, 0.00398335, 0.00394014", \
            "0.0036016, 0.00362138, 0.0036585, 0.00372011, 0.00380464, 0.00388027, 0.00389913", \
            "0.00399009, 0.0039458, 0.00389889, 0.00386813, 0.00387079, 0.00390609, 0.00394216", \
            "0.00577036, 0.0055675, 0.00528317, 0.00495605, 0.00464007, 0.00438942, 0.00423424", \
            "0.0111522, 0.0106934, 0.00998107, 0.00900612, 0.00782809, 0.00665433, 0.00572798" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00793131, 0.00811298, 0.0082922, 0.00845454, 0.00858337, 0.00872937, 0.00880422", \
            "0.00753185, 0.00771938, 0.00793363, 0.00815477, 0.00835585, 0.00849633, 0.00866862", \
            "0.00732271, 0.00747203, 0.00765509, 0.007876, 0.00812723, 0.00835303, 0.008443", \
            "0.00748235, 0.00756583, 0.00766274, 0.00778525, 0.00796832, 0.00820444, 0.00837337", \
            "0.00833102, 0.0083345, 0.00831548, 0.00827118, 0.00823226, 0.00827229, 0.0083877", \
            "0.0106462, 0.010554, 0.0103827, 0.0101013, 0.00969479, 0.00923671, 0.00891196", \
            "0.0162745, 0.0160615, 0.0156803, 0.0150509, 0.0140789, 0.0127497, 0.0113705" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00863708, 0.00866902, 0.00870027, 0.00872815, 0.0085992, 0.0087282, 0.0087453", \
            "0.00854363, 0.00858425, 0.00863548, 0.00869615, 0.00874781, 0.00868026, 0.00881461", \
            "0.00845965, 0.00849708, 0.00855092, 0.00861588, 0.0086932, 0.00860727, 0.00848295", \
            "0.0084173, 0.00843937, 0.00847911, 0.00853511, 0.00860001, 0.00872751, 0.00888044", \
            "0.00857053, 0.00855957, 0.00855361, 0.00856325, 0.0085955, 0.00866506, 0.00872952", \
            "0.00971477, 0.00959715, 0.00943435, 0.00924884, 0.00907794, 0.00895624, 0.00888571", \
            "0.0141651, 0.0138193, 0.0132833, 0.0125524, 0.0116695, 0.0107954, 0.010123" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00833635, 0.00858559, 0.00881931, 0.00901699, 0.00917955, 0.00934227, 0.00946775", \
            "0.00806786, 0.0083151, 0.0085649, 0.00878995, 0.00898359, 0.00912483, 0.00929975", \
            "0.00792818, 0.00814542, 0.0083747, 0.00860082, 0.00882254, 0.0090131, 0.00909934", \
            "0.00810179, 0.00825148, 0.0084102, 0.00856829, 0.00874405, 0.00893389, 0.00906213", \
            "0.00894242, 0.00899617, 0.00903765, 0.0090503, 0.00904726, 0.00907798, 0.0091461", \
            "0.0112184, 0.0111652, 0.0110501, 0.0108354, 0.0104944, 0.0100803, 0.00974723", \
            "0.016745, 0.0165711, 0.0162531, 0.0157132, 0.014839, 0.0135906, 0.0122503" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.013214, 0.0132405, 0.0132701, 0.0132371, 0.0131559, 0.0131928, 0.0132543", \
            "0.0131299, 0.0131661, 0.0132063, 0.0132382, 0.013245, 0.0131777, 0.0134102", \
            "0.0130503, 0.0130862, 0.0131363, 0.0131893, 0.013216, 0.0131979, 0.0128677", \
            "0.0130048, 0.0130261, 0.0130663, 0.0131174, 0.0131688, 0.01323, 0.0138008", \
            "0.0130801, 0.0130799, 0.013086, 0.0131072, 0.0131503, 0.0132237, 0.0132046", \
            "0.0138764, 0.0138021, 0.0136982, 0.0135793, 0.0134738, 0.0134069, 0.0133262", \
            "0.0175282, 0.0172701, 0.0168664, 0.0163116, 0.0156286, 0.0149448, 0.0144264" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00343934;
      rise_capacitance : 0.00343946;
      fall_capacitance : 0.00343923;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00679033;
      rise_capacitance : 0.00689964;
      fall_capacitance : 0.00668102;
      max_transition : 1.86;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00642856;
      rise_capacitance : 0.00655709;
      fall_capacitance : 0.00630002;
      max_transition : 1.86;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00636251;
      rise_capacitance : 0.00651116;
      fall_capacitance : 0.00621387;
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
            "0.0296997, 0.0366449, 0.0503159, 0.0774289, 0.134791, 0.262786, 0.532747", \
            "0.0387549, 0.0457504, 0.0594714, 0.0866714, 0.144188, 0.272435, 0.541558", \
            "0.0509109, 0.0598117, 0.0752354, 0.102611, 0.160235, 0.288669, 0.558722", \
            "0.0649825, 0.0778964, 0.0988748, 0.13271, 0.192561, 0.321225, 0.591461", \
            "0.074996, 0.0955097, 0.127529, 0.175756, 0.252893, 0.389159, 0.659908", \
            "0.0683212, 0.101161, 0.151699, 0.225776, 0.337625, 0.516057, 0.805254", \
            "0.0287965, 0.0772553, 0.152921, 0.265385, 0.434783, 0.693563, 1.07442" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.016794, 0.0262108, 0.045106, 0.0828755, 0.163098, 0.34242, 0.719762", \
            "0.0176851, 0.0265349, 0.0451315, 0.0828742, 0.1631, 0.342416, 0.719772", \
            "0.0235488, 0.0320439, 0.0484206, 0.0837778, 0.163119, 0.342427, 0.719757", \
            "0.0359172, 0.0457711, 0.0633946, 0.0952429, 0.167349, 0.342377, 0.719852", \
            "0.0610733, 0.0736373, 0.0947282, 0.130287, 0.197052, 0.353864, 0.719815", \
            "0.111045, 0.127289, 0.154512, 0.198299, 0.274271, 0.42199, 0.747736", \
            "0.19979, 0.221676, 0.25952, 0.319759, 0.417667, 0.589065, 0.898643" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0334031, 0.0412379, 0.056159, 0.0850123, 0.145182, 0.278403, 0.559111", \
            "0.0436527, 0.0515082, 0.0665295, 0.095549, 0.155955, 0.289605, 0.569541", \
            "0.0643895, 0.0731246, 0.088075, 0.117091, 0.177623, 0.311555, 0.592123", \
            "0.0968629, 0.110159, 0.131499, 0.163826, 0.224184, 0.358143, 0.639088", \
            "0.145429, 0.165386, 0.197928, 0.247622, 0.323394, 0.457477, 0.738278", \
            "0.221075, 0.250038, 0.298241, 0.373709, 0.490692, 0.668895, 0.951461", \
            "0.345854, 0.386768, 0.455713, 0.565959, 0.74233, 1.01771, 1.4025" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.023692, 0.033463, 0.0528104, 0.0913165, 0.172944, 0.355099, 0.738373", \
            "0.024127, 0.0334848, 0.0528207, 0.0913224, 0.172955, 0.355139, 0.738326", \
            "0.0320926, 0.0392337, 0.0553401, 0.0914648, 0.17293, 0.355156, 0.738403", \
            "0.0517109, 0.0608083, 0.074787, 0.102693, 0.17466, 0.355136, 0.738384", \
            "0.0825433, 0.0970686, 0.118939, 0.15034, 0.20541, 0.360694, 0.738401", \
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
            "0.0228745, 0.0301024, 0.0440538, 0.0713655, 0.128846, 0.256806, 0.526809", \
            "0.0307706, 0.0384889, 0.0524097, 0.0798406, 0.137525, 0.265782, 0.535183", \
            "0.039805, 0.0516375, 0.0694759, 0.0972651, 0.154996, 0.283472, 0.553283", \
            "0.0492158, 0.0668173, 0.0934857, 0.132199, 0.192652, 0.321061, 0.591126", \
            "0.0557453, 0.0812477, 0.120536, 0.178305, 0.264738, 0.401388, 0.671132", \
            "0.0513675, 0.0877507, 0.144419, 0.229196, 0.358206, 0.555072, 0.843562", \
            "0.0167501, 0.0679842, 0.148625, 0.270609, 0.459537, 0.75348, 1.17098" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0165713, 0.0261478, 0.045094, 0.0828856, 0.163089, 0.342385, 0.71991", \
            "0.0209623, 0.0282302, 0.0452752, 0.0828862, 0.163102, 0.34239, 0.719881", \
            "0.0315471, 0.03986, 0.0532249, 0.0850889, 0.163118, 0.342394, 0.719859", \
            "0.0483483, 0.0596766, 0.0773533, 0.105115, 0.170173, 0.34238, 0.719857", \
            "0.0756382, 0.0921584, 0.117403, 0.154962, 0.215377, 0.358826, 0.719911", \
            "0.121079, 0.145321, 0.182383, 0.236987, 0.320305, 0.456607, 0.7571", \
            "0.19981, 0.234961, 0.289291, 0.369656, 0.491647, 0.681127, 0.968776" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0253072, 0.0331861, 0.0481142, 0.0768459, 0.136792, 0.269832, 0.550355", \
            "0.0356964, 0.0432758, 0.0581765, 0.0871631, 0.147508, 0.281035, 0.560917", \
            "0.0520222, 0.0631377, 0.0794875, 0.108321, 0.168861, 0.302816, 0.583327", \
            "0.0760037, 0.0931272, 0.11854, 0.154517, 0.214976, 0.349056, 0.630109", \
            "0.112198, 0.137648, 0.176376, 0.231989, 0.312792, 0.447907, 0.728897", \
            "0.170475, 0.207056, 0.263884, 0.348037, 0.473017, 0.657543, 0.94161", \
            "0.269508, 0.321237, 0.402472, 0.525037, 0.713238, 0.998776, 1.39051" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0153473, 0.0249189, 0.0440594, 0.0823312, 0.163676, 0.345502, 0.728377", \
            "0.0177048, 0.0255829, 0.0440544, 0.0823448, 0.163695, 0.345531, 0.728408", \
            "0.0286571, 0.0349364, 0.0485488, 0.0827451, 0.163687, 0.345555, 0.728365", \
            "0.046621, 0.0567794, 0.0715299, 0.096741, 0.166132, 0.345521, 0.728362", \
            "0.0742026, 0.0905488, 0.114205, 0.146776, 0.199847, 0.35191, 0.72838", \
            "0.118576, 0.143299, 0.180611, 0.233089, 0.306904, 0.426258, 0.744016", \
            "0.194659, 0.230461, 0.285846, 0.367241, 0.486082, 0.655481, 0.906674" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00782775, 0.00786296, 0.00788921, 0.00790992, 0.00789816, 0.00795742, 0.00794176", \
            "0.00776581, 0.00780356, 0.00784673, 0.00788496, 0.00791304, 0.00787102, 0.00795495", \
            "0.00772716, 0.00775267, 0.00779272, 0.00783899, 0.00788063, 0.00788649, 0.00775695", \
            "0.00773337, 0.00774138, 0.00775923, 0.00779205, 0.00783958, 0.00788696, 0.00793213", \
            "0.00792567, 0.00789111, 0.00785976, 0.00784338, 0.00784627, 0.00787157, 0.0078853", \
            "0.00888446, 0.00872684, 0.00853637, 0.00834624, 0.00818208, 0.0080617, 0.00799564", \
            "0.0120382, 0.0116546, 0.0111148, 0.0104621, 0.00976811, 0.00913557, 0.0086615" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000226766, -0.000154858, -7.58442e-05, -1.15859e-05, 4.23623e-05, 8.77183e-05, 0.000156128", \
            "-0.000397565, -0.000319612, -0.000220789, -0.000118783, -3.18173e-05, 3.99513e-05, 9.04499e-05", \
            "-0.000468183, -0.000416622, -0.000336245, -0.000229391, -0.000111364, -1.30056e-05, 6.12683e-05", \
            "-0.000342855, -0.000336445, -0.000317361, -0.000268587, -0.000178607, -6.64028e-05, 3.12205e-05", \
            "0.000184428, 0.000130596, 5.64859e-05, -2.0265e-05, -6.55457e-05, -4.52874e-05, 1.76588e-05", \
            "0.00161494, 0.00147616, 0.00126392, 0.000983191, 0.000661577, 0.000377819, 0.000225114", \
            "0.00507357, 0.00482002, 0.00440976, 0.00381337, 0.00301882, 0.00210649, 0.00131879" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00543427, 0.00553433, 0.00562445, 0.00568703, 0.00569963, 0.00575612, 0.00575291", \
            "0.00533038, 0.00541001, 0.00551273, 0.00561047, 0.00567539, 0.00566384, 0.00575291", \
            "0.00533592, 0.00536562, 0.00542908, 0.00552118, 0.00561214, 0.00566659, 0.0055909", \
            "0.00553905, 0.00550149, 0.00548223, 0.00550185, 0.00556353, 0.00563286, 0.00564729", \
            "0.00617271, 0.00603919, 0.00589116, 0.00576102, 0.00568098, 0.00566643, 0.00567606", \
            "0.00779049, 0.0075177, 0.00716237, 0.00676799, 0.00638015, 0.00606908, 0.00588719", \
            "0.011589, 0.0111352, 0.0104814, 0.00964366, 0.00867334, 0.00769159, 0.00690826" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.00137132, -0.0011847, -0.000990158, -0.000844889, -0.000755497, -0.000690618, -0.000653762", \
            "-0.00154015, -0.00140359, -0.00120783, -0.00100168, -0.0008382, -0.000735536, -0.00066736", \
            "-0.00156993, -0.00151256, -0.00139181, -0.00120233, -0.000988654, -0.000819564, -0.000720882", \
            "-0.00138558, -0.00140564, -0.00139744, -0.00132305, -0.00115818, -0.000953304, -0.000795903", \
            "-0.000777713, -0.000886448, -0.00100752, -0.00110846, -0.00113578, -0.00104125, -0.000890006", \
            "0.000795829, 0.000548801, 0.000239782, -0.000106356, -0.000457311, -0.000720039, -0.000798076", \
            "0.00455074, 0.00410011, 0.00348046, 0.00272716, 0.00185618, 0.000929545, 0.000178455" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00348777;
      rise_capacitance : 0.00343463;
      fall_capacitance : 0.00354092;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00375785;
      rise_capacitance : 0.00375766;
      fall_capacitance : 0.00375803;
      max_transition : 1.86;
    }
  }
}
