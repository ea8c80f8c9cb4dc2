/* Written by tests/cases/liberty/make_cases.py with 0.069l683 at point (3, 3) of cell_rise of kumo_inv_1 from A.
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
            "0.0187295, 0.0255198, 0.0387075, 0.0646664, 0.119506, 0.241872, 0.499368", \
            "0.0275152, 0.035725, 0.0489036, 0.0749406, 0.129866, 0.25229, 0.509821", \
            "0.0381293, 0.0512131, 0.069l683, 0.0957038, 0.150677, 0.273168, 0.53074", \
            "0.0508647, 0.071281, 0.0996376, 0.137855, 0.195147, 0.317653, 0.575255", \
            "0.0643727, 0.0949805, 0.13877, 0.198857, 0.283246, 0.412179, 0.669689", \
            "0.0750971, 0.119585, 0.184859, 0.277273, 0.409954, 0.600788, 0.87227", \
            "0.0734797, 0.136725, 0.231265, 0.368504, 0.572037, 0.872234, 1.27543" \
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
            "0.022994, 0.030032, 0.04359, 0.0699595, 0.125254, 0.24828, 0.506962", \
            "0.0327963, 0.0399149, 0.0533914, 0.0798821, 0.135383, 0.258585, 0.517368", \
            "0.0462144, 0.057377, 0.073868, 0.100302, 0.155849, 0.27923, 0.538159", \
            "0.0642079, 0.0813076, 0.106882, 0.14315, 0.200039, 0.323379, 0.582429", \
            "0.088342, 0.113367, 0.151901, 0.207854, 0.289448, 0.417796, 0.676608", \
            "0.121565, 0.15717, 0.212971, 0.296541, 0.422204, 0.608656, 0.879335", \
            "0.1679, 0.2178, 0.296871, 0.417204, 0.603873, 0.89086, 1.28682" \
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
            "0.0285098, 0.0353874, 0.0488007, 0.0750904, 0.130364, 0.2534, 0.512106", \
            "0.0385118, 0.0452915, 0.0587039, 0.0851234, 0.140583, 0.263789, 0.522595", \
            "0.0552789, 0.0645853, 0.079222, 0.105567, 0.161113, 0.284473, 0.543428", \
            "0.0779836, 0.0923782, 0.115207, 0.149146, 0.205293, 0.328629, 0.587715", \
            "0.108329, 0.129776, 0.164534, 0.217006, 0.295735, 0.423008, 0.681869", \
            "0.149818, 0.180617, 0.231406, 0.310324, 0.431836, 0.615015, 0.884592", \
            "0.207134, 0.25058, 0.322923, 0.437072, 0.618254, 0.900597, 1.29325" \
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
            "0.0296997, 0.0366449, 0.0503199, 0.0774476, 0.134918, 0.263242, 0.533322", \
            "0.0387549, 0.0457504, 0.0594714, 0.0866706, 0.144196, 0.27256, 0.542662", \
            "0.0509109, 0.0598117, 0.0752354, 0.102611, 0.160234, 0.288667, 0.558813", \
            "0.0649825, 0.0778964, 0.0988748, 0.13271, 0.192561, 0.32123, 0.591485", \
            "0.074996, 0.0955097, 0.127529, 0.175756, 0.252893, 0.389159, 0.659939", \
            "0.0683212, 0.101161, 0.151699, 0.225776, 0.337625, 0.516057, 0.805254", \
            "0.0287965, 0.0772553, 0.152921, 0.265385, 0.434783, 0.693563, 1.07442" \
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
      }
    }
  }
  cell (kumo_wldrv) {
    area : 14.5152;
    cell_leakage_power : 339.622;
    pin (WL) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.15;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0153494, 0.0163964, 0.0184605, 0.0225138, 0.0309159, 0.0493088, 0.0876409", \
            "0.021767, 0.0236892, 0.0270044, 0.0323541, 0.0410473, 0.0594793, 0.0979039", \
            "0.0290155, 0.032017, 0.0372342, 0.0456837, 0.0591385, 0.0801378, 0.118579", \
            "0.0371563, 0.0416487, 0.04955, 0.0625724, 0.0836556, 0.116605, 0.162819", \
            "0.0448724, 0.0513797, 0.0628949, 0.08216, 0.114065, 0.165228, 0.237621", \
            "0.0486775, 0.0578725, 0.0742973, 0.102025, 0.14873, 0.225616, 0.337805", \
            "0.0398801, 0.0525993, 0.0755136, 0.1147, 0.181448, 0.293477, 0.461571" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0162114, 0.0173277, 0.0195239, 0.0238009, 0.0325948, 0.0517663, 0.0916587", \
            "0.0240335, 0.0258936, 0.0291075, 0.0343037, 0.0431211, 0.0623598, 0.102368", \
            "0.0339562, 0.0368793, 0.0419513, 0.0501604, 0.0632336, 0.0839718, 0.123986", \
            "0.0476525, 0.0520749, 0.0598422, 0.0726065, 0.093165, 0.125201, 0.170441", \
            "0.0669763, 0.073417, 0.0848193, 0.103863, 0.135272, 0.185306, 0.255759", \
            "0.0954504, 0.104595, 0.120929, 0.1485, 0.194771, 0.270618, 0.380504", \
            "0.139394, 0.152082, 0.174936, 0.213986, 0.280443, 0.391589, 0.557578" \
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
      rise_capacitance : 0.00241281;
      fall_capacitance : 0.00241303;
      max_transition : 1.86;
    }
  }
}
