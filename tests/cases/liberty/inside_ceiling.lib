/* Written by tests/cases/liberty/make_cases.py with 18.5999 at point (3, 3) of cell_rise of kumo_inv_1 from A.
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
            "0.0381293, 0.0512131, 18.5999, 0.0957038, 0.150674, 0.273047, 0.530078", \
            "0.0508647, 0.071281, 0.0996376, 0.137855, 0.195147, 0.317653, 0.574987", \
            "0.0643727, 0.0949805, 0.13877, 0.198857, 0.283246, 0.412179, 0.669718", \
            "0.0750971, 0.119585, 0.184859, 0.277273, 0.409954, 0.600788, 0.87227", \
            "0.0734797, 0.136725, 0.231265, 0.368504, 0.572037, 0.872234, 1.27543" \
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
      }
    }
  }
}
