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
            "0.0302989, 0.0408727, 0.0614249, 0.101948, 0.187602, 0.378773, 0.781081", \
            "0.045666, 0.0580468, 0.0786103, 0.119248, 0.205027, 0.396277, 0.798633", \
            "0.0652737, 0.0856315, 0.113194, 0.154337, 0.24018, 0.431528, 0.833935", \
            "0.0894331, 0.122284, 0.166887, 0.225897, 0.314521, 0.505848, 0.908285", \
            "0.116025, 0.167292, 0.238756, 0.33415, 0.465137, 0.664668, 1.06689", \
            "0.138716, 0.215503, 0.326091, 0.47833, 0.690233, 0.987404, 1.40768", \
            "0.141178, 0.252433, 0.416771, 0.65074, 0.987643, 1.468, 2.09617" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0181643, 0.0322516, 0.0610397, 0.118634, 0.241023, 0.514636, 1.09066", \
            "0.0263554, 0.0361788, 0.0615295, 0.118653, 0.241042, 0.514634, 1.09065", \
            "0.0441397, 0.0552454, 0.0736462, 0.12151, 0.241084, 0.514652, 1.09064", \
            "0.0734179, 0.0908154, 0.114711, 0.151115, 0.249411, 0.514761, 1.0907", \
            "0.120675, 0.149601, 0.187905, 0.238605, 0.316386, 0.533536, 1.09079", \
            "0.197851, 0.244618, 0.308239, 0.390741, 0.503067, 0.678133, 1.13321", \
            "0.329512, 0.400712, 0.5024, 0.638879, 0.822832, 1.07742, 1.44584" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0340541, 0.0465736, 0.070792, 0.118406, 0.218948, 0.443267, 0.915295", \
            "0.0511412, 0.0640667, 0.0883004, 0.136086, 0.236816, 0.461265, 0.933362", \
            "0.0760322, 0.0964812, 0.124469, 0.172128, 0.272926, 0.497515, 0.969709", \
            "0.111458, 0.144192, 0.189006, 0.248939, 0.349573, 0.574037, 1.04628", \
            "0.16188, 0.212944, 0.284331, 0.380191, 0.513169, 0.738068, 1.20978", \
            "0.235253, 0.311806, 0.422261, 0.574548, 0.787506, 1.08908, 1.56204", \
            "0.34586, 0.45668, 0.620833, 0.854805, 1.19208, 1.67495, 2.31232" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0196893, 0.0356547, 0.0675742, 0.131426, 0.267102, 0.570399, 1.20892", \
            "0.0255705, 0.0377124, 0.067589, 0.131442, 0.267113, 0.570392, 1.20891", \
            "0.0433369, 0.0542018, 0.075697, 0.132206, 0.26714, 0.570423, 1.20889", \
            "0.0727422, 0.0899892, 0.113389, 0.154024, 0.270242, 0.570509, 1.20895", \
            "0.120242, 0.14923, 0.187127, 0.236761, 0.321322, 0.577813, 1.20905", \
            "0.19732, 0.244812, 0.308612, 0.390174, 0.500139, 0.688929, 1.22649", \
            "0.327567, 0.400821, 0.504091, 0.640919, 0.82278, 1.07199, 1.46796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0023964, 0.00246065, 0.00251433, 0.00254975, 0.0025708, 0.00258196, 0.0025878", \
            "0.00233849, 0.00238996, 0.00245176, 0.00250525, 0.00254434, 0.0025677, 0.00257915", \
            "0.00233479, 0.00235619, 0.00239815, 0.00245329, 0.00250329, 0.00254263, 0.00256402", \
            "0.00242217, 0.0024039, 0.00240191, 0.00242379, 0.00246665, 0.00250492, 0.00253916", \
            "0.0027114, 0.00263355, 0.00256054, 0.00250799, 0.00248778, 0.00249948, 0.00250564", \
            "0.0034748, 0.0032987, 0.0031033, 0.00291149, 0.00274332, 0.00262661, 0.00256819", \
            "0.00531252, 0.00498965, 0.00458497, 0.00413666, 0.00367042, 0.0032392, 0.00292439" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000296382, -0.000221505, -0.000157972, -0.000115812, -9.08456e-05, -7.72791e-05, -7.12062e-05", \
            "-0.00036671, -0.000306685, -0.000232883, -0.00016726, -0.000120356, -9.22578e-05, -7.83814e-05", \
            "-0.000374807, -0.000349259, -0.000299124, -0.000231264, -0.000165424, -0.000117879, -9.16046e-05", \
            "-0.000283759, -0.000300179, -0.000299698, -0.000270717, -0.000214436, -0.000154234, -0.000113075", \
            "1.58408e-05, -5.71772e-05, -0.000129065, -0.000182266, -0.000198874, -0.000172235, -0.000132711", \
            "0.000793576, 0.000632609, 0.000446534, 0.000254794, 7.95414e-05, -4.07819e-05, -8.43166e-05", \
            "0.00264846, 0.00235382, 0.00198129, 0.00155317, 0.0010855, 0.000631991, 0.000298851" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00232293;
      rise_capacitance : 0.00232287;
      fall_capacitance : 0.00232299;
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
            "0.0369863, 0.0478995, 0.0689644, 0.11003, 0.196249, 0.388177, 0.791792", \
            "0.0537019, 0.0645763, 0.085563, 0.12682, 0.213343, 0.405523, 0.809279", \
            "0.0778598, 0.0951028, 0.120289, 0.161374, 0.247994, 0.440436, 0.844403", \
            "0.110519, 0.137824, 0.177914, 0.233816, 0.321888, 0.51427, 0.918424", \
            "0.154293, 0.195892, 0.258663, 0.347505, 0.47417, 0.672889, 1.07663", \
            "0.213822, 0.274457, 0.368582, 0.506464, 0.707661, 0.998286, 1.41756", \
            "0.296032, 0.381911, 0.517615, 0.722078, 1.03215, 1.49313, 2.11096" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0244448, 0.0388843, 0.0677575, 0.125513, 0.248266, 0.52266, 1.10032", \
            "0.0297513, 0.0410433, 0.0677698, 0.125536, 0.248272, 0.522644, 1.10032", \
            "0.0486619, 0.0585161, 0.0778299, 0.127408, 0.248283, 0.522666, 1.10029", \
            "0.0794157, 0.0949395, 0.117747, 0.15471, 0.255293, 0.522697, 1.10032", \
            "0.127797, 0.15319, 0.189805, 0.240316, 0.319379, 0.539988, 1.10052", \
            "0.205997, 0.245304, 0.304404, 0.38651, 0.501339, 0.680288, 1.14036", \
            "0.340187, 0.397589, 0.486887, 0.617333, 0.804441, 1.06828, 1.44569" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0365436, 0.0472682, 0.0680443, 0.108845, 0.194899, 0.386799, 0.790546", \
            "0.051025, 0.062192, 0.0829804, 0.123943, 0.210187, 0.402222, 0.806045", \
            "0.0707692, 0.087951, 0.113821, 0.154981, 0.241229, 0.433375, 0.837283", \
            "0.0961281, 0.122406, 0.161807, 0.218459, 0.307526, 0.499341, 0.903208", \
            "0.126548, 0.165991, 0.226037, 0.312664, 0.440125, 0.641502, 1.04437", \
            "0.158953, 0.216667, 0.306072, 0.437613, 0.632953, 0.924546, 1.3499", \
            "0.184104, 0.266479, 0.396099, 0.590596, 0.886116, 1.333, 1.95222" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0233604, 0.0367418, 0.0634442, 0.116811, 0.230194, 0.483628, 1.01718", \
            "0.0292085, 0.0394622, 0.063658, 0.116829, 0.230206, 0.483637, 1.01718", \
            "0.0464921, 0.0568406, 0.0748349, 0.119729, 0.230241, 0.483659, 1.01719", \
            "0.0752824, 0.0901841, 0.112903, 0.148814, 0.239605, 0.483746, 1.01722", \
            "0.12258, 0.145911, 0.180168, 0.229359, 0.307177, 0.50586, 1.0175", \
            "0.201413, 0.23762, 0.291369, 0.367139, 0.477592, 0.653646, 1.06829", \
            "0.337487, 0.391889, 0.474684, 0.593252, 0.764669, 1.01729, 1.38907" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0432732, 0.0540475, 0.0749283, 0.115849, 0.201876, 0.393354, 0.795892", \
            "0.0602736, 0.071019, 0.0919418, 0.132973, 0.219175, 0.410774, 0.81338", \
            "0.0897729, 0.104326, 0.126969, 0.167969, 0.254201, 0.445934, 0.848633", \
            "0.130925, 0.153923, 0.189616, 0.241707, 0.328597, 0.52018, 0.922933", \
            "0.186997, 0.222498, 0.278602, 0.361295, 0.482874, 0.679327, 1.08164", \
            "0.263199, 0.315711, 0.400769, 0.529668, 0.722781, 1.00705, 1.42322", \
            "0.368214, 0.443466, 0.567046, 0.759291, 1.05766, 1.50851, 2.11916" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.030799, 0.0453487, 0.0743198, 0.132143, 0.254812, 0.528747, 1.10515", \
            "0.0335835, 0.0463949, 0.0743605, 0.132143, 0.254825, 0.528754, 1.10515", \
            "0.0504073, 0.0603179, 0.082113, 0.133508, 0.254834, 0.52878, 1.10516", \
            "0.0820658, 0.0969571, 0.119414, 0.158237, 0.260986, 0.528848, 1.1052", \
            "0.132603, 0.156804, 0.192291, 0.242117, 0.322462, 0.545097, 1.10534", \
            "0.211416, 0.2504, 0.308569, 0.389394, 0.503235, 0.682815, 1.14448", \
            "0.338434, 0.39816, 0.489538, 0.620737, 0.807113, 1.06985, 1.44756" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.043007, 0.0534159, 0.0738885, 0.114467, 0.200384, 0.392203, 0.795912", \
            "0.0583395, 0.0688098, 0.0893884, 0.130097, 0.216132, 0.408034, 0.811787", \
            "0.0815073, 0.0955803, 0.118998, 0.159984, 0.246191, 0.438233, 0.842071", \
            "0.112949, 0.134613, 0.168223, 0.219916, 0.308869, 0.501207, 0.905238", \
            "0.149687, 0.18519, 0.238564, 0.315506, 0.433184, 0.634983, 1.03953", \
            "0.18772, 0.243715, 0.328639, 0.450348, 0.627798, 0.899209, 1.32653", \
            "0.227928, 0.30955, 0.436587, 0.62377, 0.900679, 1.30998, 1.88814" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0233817, 0.0367484, 0.0634456, 0.116805, 0.230191, 0.483627, 1.01718", \
            "0.0251223, 0.0374277, 0.0634656, 0.116831, 0.230198, 0.483634, 1.01718", \
            "0.0356554, 0.0471777, 0.069197, 0.118199, 0.230243, 0.483648, 1.01719", \
            "0.0582851, 0.0719284, 0.0951845, 0.136922, 0.236227, 0.483767, 1.0172", \
            "0.102914, 0.121185, 0.150202, 0.197065, 0.283706, 0.499453, 1.01749", \
            "0.18399, 0.210429, 0.251967, 0.314195, 0.415449, 0.607302, 1.05505", \
            "0.313534, 0.35574, 0.421897, 0.518318, 0.660992, 0.890897, 1.29298" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00322091, 0.0033242, 0.00343355, 0.00352088, 0.00357769, 0.00360985, 0.003625", \
            "0.00311498, 0.00318851, 0.00329627, 0.00341341, 0.00351255, 0.003577, 0.00361095", \
            "0.00310337, 0.0031315, 0.00319311, 0.00329405, 0.0034123, 0.00351477, 0.00357636", \
            "0.00323484, 0.00321404, 0.00320861, 0.00323849, 0.00331948, 0.00342454, 0.00351691", \
            "0.00367023, 0.0035825, 0.00348617, 0.00340318, 0.00336182, 0.00338922, 0.0034466", \
            "0.00481767, 0.00461845, 0.00437218, 0.00410463, 0.00384143, 0.0036349, 0.00353925", \
            "0.00759105, 0.00721993, 0.00671668, 0.00611692, 0.0054484, 0.00477024, 0.00422455" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000177824, 0.000251708, 0.000320124, 0.000369367, 0.000400296, 0.000417667, 0.000425461", \
            "8.38486e-05, 0.000148076, 0.000229698, 0.000305828, 0.000362923, 0.000398196, 0.000416106", \
            "7.26667e-05, 0.000100263, 0.000155275, 0.000231939, 0.000309316, 0.000367085, 0.000399608", \
            "0.000211059, 0.000189175, 0.000181942, 0.000205998, 0.000263452, 0.000329805, 0.000376767", \
            "0.000670364, 0.000579404, 0.000477909, 0.000389177, 0.000339699, 0.000343527, 0.000372687", \
            "0.00186444, 0.00166945, 0.00141777, 0.00113631, 0.000856638, 0.000634691, 0.00051574", \
            "0.00469825, 0.00435834, 0.00387601, 0.00327006, 0.00256739, 0.00184735, 0.00127179" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00328826, 0.00334336, 0.00340334, 0.00345862, 0.00350414, 0.00354105, 0.00357037", \
            "0.00319932, 0.00325205, 0.00332082, 0.00339359, 0.00346222, 0.00351566, 0.00355416", \
            "0.00317963, 0.00321117, 0.0032614, 0.00333007, 0.00340647, 0.00348043, 0.00353254", \
            "0.00328766, 0.003287, 0.00329451, 0.00332052, 0.00337316, 0.00343751, 0.00350225", \
            "0.00367739, 0.00362875, 0.00356603, 0.00350392, 0.00346325, 0.00346268, 0.00347948", \
            "0.00472245, 0.00459981, 0.00442292, 0.00420323, 0.00396546, 0.00375915, 0.00363371", \
            "0.00723661, 0.00701402, 0.00666769, 0.0061874, 0.0055834, 0.00492781, 0.00437523" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00159122, 0.00162693, 0.00166058, 0.00168476, 0.00169997, 0.00170839, 0.00171226", \
            "0.00152504, 0.00156355, 0.00160844, 0.00164751, 0.0016773, 0.00169569, 0.00170452", \
            "0.00148053, 0.00150918, 0.00155092, 0.00159995, 0.00164305, 0.00167584, 0.00169385", \
            "0.00148535, 0.00149707, 0.00151938, 0.00155592, 0.00160511, 0.00164908, 0.00168039", \
            "0.00166966, 0.00164191, 0.0016177, 0.00160541, 0.00161256, 0.00164103, 0.00167804", \
            "0.00248174, 0.00234813, 0.0021898, 0.00203241, 0.00189381, 0.00179409, 0.00174739", \
            "0.00485742, 0.00455907, 0.00414353, 0.00364629, 0.00311603, 0.00262183, 0.00225169" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00317263;
      rise_capacitance : 0.00317264;
      fall_capacitance : 0.00317262;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00292894;
      rise_capacitance : 0.00296094;
      fall_capacitance : 0.00289694;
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
            "0.0457773, 0.0564466, 0.0772958, 0.118243, 0.204435, 0.396371, 0.800006", \
            "0.0626001, 0.0731581, 0.0940403, 0.135192, 0.221646, 0.413828, 0.817607", \
            "0.0921944, 0.106407, 0.12872, 0.169784, 0.256372, 0.448792, 0.852786", \
            "0.133072, 0.155682, 0.191134, 0.24318, 0.330251, 0.522619, 0.926804", \
            "0.188424, 0.223508, 0.279449, 0.362218, 0.48407, 0.681152, 1.08499", \
            "0.26332, 0.315317, 0.400234, 0.529488, 0.72328, 1.00835, 1.42587", \
            "0.365781, 0.4402, 0.563671, 0.756656, 1.05644, 1.50897, 2.12115" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0363476, 0.0507902, 0.0796709, 0.137409, 0.260186, 0.534609, 1.11233", \
            "0.0389505, 0.0516142, 0.0796788, 0.137451, 0.260182, 0.534592, 1.11233", \
            "0.0572058, 0.0658012, 0.0872189, 0.138572, 0.260194, 0.534602, 1.1123", \
            "0.0928746, 0.105481, 0.125705, 0.163345, 0.266156, 0.534597, 1.1123", \
            "0.149822, 0.170375, 0.202246, 0.249048, 0.327553, 0.550549, 1.11233", \
            "0.240067, 0.272872, 0.324822, 0.40057, 0.510659, 0.68835, 1.15124", \
            "0.39005, 0.438879, 0.518864, 0.64033, 0.81957, 1.07786, 1.45401" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0433677, 0.0536397, 0.0739027, 0.113947, 0.198519, 0.387115, 0.783907", \
            "0.0589612, 0.0689916, 0.0892658, 0.129466, 0.214208, 0.402943, 0.799811", \
            "0.0847668, 0.0987924, 0.121275, 0.161153, 0.24594, 0.434793, 0.831758", \
            "0.118607, 0.140335, 0.175068, 0.227404, 0.313452, 0.502067, 0.899028", \
            "0.160876, 0.194012, 0.24748, 0.328206, 0.450415, 0.646766, 1.0429", \
            "0.209505, 0.25858, 0.338964, 0.46236, 0.650874, 0.936459, 1.35386", \
            "0.256418, 0.327128, 0.444607, 0.628068, 0.914339, 1.35424, 1.96729" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0340722, 0.047682, 0.0744772, 0.127512, 0.239804, 0.490613, 1.01855", \
            "0.0367805, 0.0485109, 0.0740454, 0.127461, 0.239804, 0.490623, 1.01855", \
            "0.0542984, 0.0631595, 0.0826315, 0.129036, 0.239832, 0.490631, 1.01857", \
            "0.0870907, 0.0996695, 0.120343, 0.155749, 0.247678, 0.490743, 1.0186", \
            "0.141434, 0.160845, 0.191463, 0.237805, 0.313547, 0.511731, 1.01887", \
            "0.230683, 0.261217, 0.309315, 0.380371, 0.487312, 0.659457, 1.06962", \
            "0.38142, 0.428161, 0.502616, 0.614037, 0.780136, 1.02884, 1.39402" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0652053, 0.0766265, 0.0984596, 0.140416, 0.227309, 0.419232, 0.821553", \
            "0.0806628, 0.0920107, 0.113948, 0.156301, 0.243809, 0.436269, 0.838911", \
            "0.114561, 0.126088, 0.147716, 0.189864, 0.27757, 0.470606, 0.873726", \
            "0.169528, 0.187357, 0.217078, 0.263518, 0.350786, 0.543718, 0.947254", \
            "0.250932, 0.277974, 0.323694, 0.395754, 0.507997, 0.702229, 1.10509", \
            "0.376401, 0.415675, 0.483276, 0.592631, 0.766795, 1.03598, 1.44724", \
            "0.583122, 0.63797, 0.733616, 0.891512, 1.15172, 1.56769, 2.15462" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0477466, 0.0623491, 0.0914041, 0.149299, 0.271975, 0.545742, 1.1215", \
            "0.0478261, 0.0623736, 0.0914144, 0.149308, 0.271998, 0.545736, 1.1215", \
            "0.0581737, 0.0695822, 0.0945043, 0.14945, 0.272002, 0.545774, 1.12148", \
            "0.0923659, 0.104726, 0.125012, 0.167718, 0.275369, 0.545845, 1.12154", \
            "0.147001, 0.166699, 0.198249, 0.245733, 0.329154, 0.558461, 1.12173", \
            "0.229275, 0.260419, 0.311104, 0.387358, 0.500727, 0.68603, 1.15634", \
            "0.357988, 0.404338, 0.481288, 0.60096, 0.783633, 1.05282, 1.44345" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0608502, 0.0711112, 0.0912729, 0.131212, 0.215703, 0.404251, 0.801019", \
            "0.0729329, 0.0833061, 0.103609, 0.143702, 0.228336, 0.416999, 0.813822", \
            "0.0890206, 0.10117, 0.123797, 0.164299, 0.249121, 0.437932, 0.834863", \
            "0.110369, 0.125948, 0.153203, 0.200725, 0.289978, 0.479143, 0.87628", \
            "0.128512, 0.152695, 0.19278, 0.256343, 0.363698, 0.565855, 0.963756", \
            "0.121724, 0.160354, 0.223559, 0.32082, 0.472375, 0.721945, 1.14997", \
            "0.0596007, 0.116644, 0.211523, 0.359319, 0.589164, 0.946284, 1.4812" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0351646, 0.0483094, 0.0746917, 0.127541, 0.2398, 0.490614, 1.01855", \
            "0.0358862, 0.0486733, 0.0748152, 0.127567, 0.23981, 0.490621, 1.01856", \
            "0.0433648, 0.055934, 0.0799015, 0.129755, 0.239866, 0.490648, 1.01857", \
            "0.05825, 0.0715046, 0.0967345, 0.14488, 0.247569, 0.491027, 1.01862", \
            "0.096312, 0.11176, 0.138776, 0.187131, 0.285256, 0.509398, 1.02044", \
            "0.174459, 0.194564, 0.228741, 0.284806, 0.385584, 0.597104, 1.06246", \
            "0.314457, 0.343417, 0.391877, 0.469269, 0.59544, 0.820686, 1.25873" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0784938, 0.0906225, 0.11354, 0.157004, 0.245701, 0.43951, 0.843419", \
            "0.0936255, 0.105862, 0.128995, 0.172762, 0.261893, 0.456013, 0.860101", \
            "0.127896, 0.139747, 0.162685, 0.206492, 0.295821, 0.490385, 0.89478", \
            "0.194482, 0.209968, 0.236433, 0.280329, 0.369346, 0.56383, 0.96854", \
            "0.294605, 0.317919, 0.358176, 0.423551, 0.528655, 0.722794, 1.12685", \
            "0.446319, 0.480529, 0.540534, 0.639888, 0.802499, 1.06061, 1.46949", \
            "0.687371, 0.735032, 0.820702, 0.965866, 1.21032, 1.60927, 2.18235" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0645508, 0.0796167, 0.109231, 0.16771, 0.29096, 0.565352, 1.1418", \
            "0.0643137, 0.0795237, 0.109223, 0.167698, 0.290986, 0.565369, 1.1418", \
            "0.0678871, 0.0816119, 0.109654, 0.167717, 0.290999, 0.565391, 1.14182", \
            "0.0981652, 0.109949, 0.131795, 0.179579, 0.292617, 0.5654, 1.14185", \
            "0.156243, 0.174434, 0.204215, 0.250302, 0.338601, 0.575167, 1.14202", \
            "0.24592, 0.27477, 0.322241, 0.394997, 0.505688, 0.694518, 1.17314", \
            "0.382236, 0.425886, 0.499551, 0.615092, 0.79298, 1.05838, 1.45137" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0707027, 0.080895, 0.100985, 0.140865, 0.225313, 0.413836, 0.810592", \
            "0.0849289, 0.0951882, 0.11539, 0.155389, 0.239948, 0.428561, 0.82536", \
            "0.106987, 0.118172, 0.138954, 0.17907, 0.263779, 0.452494, 0.849376", \
            "0.135924, 0.149108, 0.173273, 0.217667, 0.3045, 0.493448, 0.890445", \
            "0.166026, 0.185259, 0.218297, 0.273793, 0.37424, 0.572464, 0.969948", \
            "0.170904, 0.203011, 0.256613, 0.341007, 0.476927, 0.713391, 1.13613", \
            "0.0988981, 0.152364, 0.240614, 0.377347, 0.588691, 0.918488, 1.43055" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0352957, 0.0483841, 0.0747173, 0.127532, 0.239799, 0.490614, 1.01855", \
            "0.0354592, 0.0484736, 0.0747522, 0.127552, 0.239804, 0.490617, 1.01855", \
            "0.0397081, 0.0518111, 0.0767816, 0.128032, 0.239858, 0.490644, 1.01857", \
            "0.0498067, 0.0626183, 0.0880804, 0.137526, 0.24414, 0.490759, 1.01862", \
            "0.0782385, 0.0922352, 0.118642, 0.168817, 0.272181, 0.504553, 1.01992", \
            "0.146672, 0.164582, 0.196563, 0.251161, 0.353953, 0.575845, 1.05512", \
            "0.298063, 0.320644, 0.361582, 0.430049, 0.546515, 0.768338, 1.22206" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0866057, 0.0996164, 0.123995, 0.169494, 0.260835, 0.457662, 0.864669", \
            "0.102378, 0.11548, 0.139954, 0.185617, 0.277207, 0.474183, 0.881266", \
            "0.137036, 0.149796, 0.174113, 0.21981, 0.311483, 0.508733, 0.915975", \
            "0.210487, 0.224966, 0.249921, 0.294099, 0.385408, 0.582593, 0.98993", \
            "0.32446, 0.34597, 0.38342, 0.445024, 0.545749, 0.741879, 1.14858", \
            "0.496918, 0.528462, 0.584239, 0.677539, 0.832511, 1.08281, 1.4915", \
            "0.765906, 0.810428, 0.890397, 1.02714, 1.26056, 1.6468, 2.20918" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0798858, 0.0954779, 0.125854, 0.185175, 0.30933, 0.584855, 1.16305", \
            "0.079089, 0.0950175, 0.125643, 0.185111, 0.309352, 0.58488, 1.16306", \
            "0.0787409, 0.0940288, 0.124366, 0.184773, 0.30932, 0.5849, 1.16309", \
            "0.103575, 0.115502, 0.140144, 0.191898, 0.309559, 0.585044, 1.16314", \
            "0.163545, 0.180983, 0.209833, 0.255042, 0.348666, 0.592178, 1.16324", \
            "0.258674, 0.286047, 0.33144, 0.401804, 0.51055, 0.703487, 1.19093", \
            "0.402801, 0.444705, 0.515518, 0.627423, 0.801241, 1.0638, 1.46072" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0757086, 0.0858824, 0.105947, 0.145803, 0.230239, 0.418753, 0.815505", \
            "0.0906418, 0.100871, 0.121035, 0.161006, 0.245538, 0.434133, 0.830924", \
            "0.115107, 0.125714, 0.146023, 0.186074, 0.270761, 0.459448, 0.856314", \
            "0.149517, 0.161626, 0.184326, 0.227055, 0.31273, 0.501641, 0.898608", \
            "0.189958, 0.206198, 0.234747, 0.285131, 0.3811, 0.576555, 0.973878", \
            "0.21176, 0.23827, 0.282926, 0.355125, 0.477496, 0.703817, 1.12237", \
            "0.15084, 0.197234, 0.274568, 0.395539, 0.584376, 0.886952, 1.38026" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0353417, 0.0484058, 0.0747265, 0.127531, 0.239799, 0.490614, 1.01855", \
            "0.0354145, 0.0484493, 0.0747467, 0.127565, 0.239812, 0.490621, 1.01855", \
            "0.0376014, 0.0500324, 0.0755464, 0.127673, 0.239864, 0.490635, 1.01857", \
            "0.0451783, 0.0579343, 0.0834418, 0.133589, 0.242247, 0.490757, 1.0186", \
            "0.0654736, 0.07873, 0.104892, 0.156416, 0.26325, 0.500831, 1.01947", \
            "0.120381, 0.136009, 0.165564, 0.219453, 0.326665, 0.559114, 1.04975", \
            "0.25624, 0.27612, 0.313641, 0.378446, 0.491828, 0.71884, 1.19217" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00341473, 0.00348631, 0.00356842, 0.00364127, 0.00369427, 0.0037261, 0.00374162", \
            "0.00329613, 0.00335975, 0.00345111, 0.00355302, 0.0036449, 0.00370772, 0.00374161", \
            "0.00324707, 0.00327996, 0.00334287, 0.00343948, 0.00355166, 0.00365294, 0.00371458", \
            "0.00333639, 0.00332921, 0.00333525, 0.00337311, 0.00345764, 0.00356442, 0.00365727", \
            "0.00371464, 0.00365441, 0.00358167, 0.0035164, 0.00348764, 0.00352346, 0.00358586", \
            "0.00476805, 0.00462003, 0.00442011, 0.0041869, 0.003947, 0.00375656, 0.00366981", \
            "0.00739712, 0.00710374, 0.0066808, 0.00614572, 0.00552177, 0.00487169, 0.00434311" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00206387, 0.00210982, 0.00215838, 0.00219837, 0.00222697, 0.00224302, 0.00225025", \
            "0.00195663, 0.0020067, 0.00207219, 0.00213748, 0.00218959, 0.00222442, 0.00224174", \
            "0.00190954, 0.00193916, 0.0019915, 0.00206228, 0.00213521, 0.00219148, 0.00222466", \
            "0.00200146, 0.00199349, 0.00199734, 0.00202717, 0.00208554, 0.00215105, 0.00219859", \
            "0.00239729, 0.00233505, 0.00225932, 0.00218954, 0.00215141, 0.0021603, 0.00219118", \
            "0.00349728, 0.00334956, 0.00314468, 0.00290086, 0.00264747, 0.00244059, 0.00232893", \
            "0.00620025, 0.00592454, 0.0055143, 0.00497228, 0.00431942, 0.00363148, 0.00307238" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00582101, 0.00596921, 0.0061454, 0.0063195, 0.00646912, 0.0065879, 0.00667836", \
            "0.00553066, 0.00567036, 0.00586403, 0.00609364, 0.00632459, 0.00651291, 0.00664376", \
            "0.00539307, 0.00548716, 0.00563209, 0.0058415, 0.00610528, 0.00637266, 0.00656594", \
            "0.0055066, 0.00554885, 0.00561229, 0.00572095, 0.00591279, 0.00617672, 0.00643404", \
            "0.0060756, 0.00606053, 0.0060319, 0.00600005, 0.00600301, 0.00610904, 0.00629551", \
            "0.00764084, 0.00754889, 0.00739413, 0.00716874, 0.00688549, 0.00661698, 0.00649468", \
            "0.0114428, 0.0112435, 0.0109062, 0.0103883, 0.00965587, 0.00875113, 0.00789626" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00315466, 0.00318731, 0.00322054, 0.00324828, 0.00326724, 0.00327779, 0.00328252", \
            "0.00306368, 0.00310384, 0.00315322, 0.00320118, 0.00323927, 0.00326458, 0.00327635", \
            "0.00298906, 0.00302275, 0.0030731, 0.00313363, 0.00319194, 0.00323577, 0.00326133", \
            "0.00297489, 0.00299174, 0.00302239, 0.00307116, 0.00313576, 0.00319924, 0.00324128", \
            "0.00319083, 0.00317044, 0.00315108, 0.0031432, 0.0031578, 0.00319587, 0.00323976", \
            "0.00425766, 0.00413707, 0.00397383, 0.00379026, 0.00361328, 0.00347481, 0.00339224", \
            "0.00769733, 0.00739091, 0.00692749, 0.00631475, 0.00559798, 0.00488456, 0.00431764" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00646688, 0.0066214, 0.00678144, 0.00693731, 0.00707973, 0.00721231, 0.00732997", \
            "0.00616249, 0.00632362, 0.00650816, 0.00670205, 0.00689772, 0.00707016, 0.00721114", \
            "0.00598274, 0.00611818, 0.00628433, 0.0064821, 0.00670574, 0.00693444, 0.00711495", \
            "0.00604561, 0.00613424, 0.00624207, 0.00637742, 0.00656154, 0.00678657, 0.00701114", \
            "0.00655748, 0.00658643, 0.00661169, 0.00663343, 0.00667476, 0.00678002, 0.00692986", \
            "0.00802318, 0.0079789, 0.00789175, 0.00774436, 0.00753546, 0.00731758, 0.0071971", \
            "0.0116538, 0.0115119, 0.0112636, 0.0108604, 0.0102478, 0.00943925, 0.00863437" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0067585, 0.00678168, 0.00680622, 0.00682749, 0.00684186, 0.00684978, 0.00685321", \
            "0.00668786, 0.00671797, 0.00675609, 0.00679395, 0.00682374, 0.00684287, 0.00685151", \
            "0.006624, 0.00665031, 0.00669172, 0.00673752, 0.00677383, 0.00680776, 0.0068267", \
            "0.00658922, 0.00660664, 0.00663631, 0.00667931, 0.00672744, 0.00676213, 0.00679169", \
            "0.00666865, 0.00666597, 0.00666944, 0.006683, 0.00671461, 0.00676363, 0.00674033", \
            "0.00731069, 0.00724807, 0.00716306, 0.00706902, 0.00698337, 0.00692131, 0.00688465", \
            "0.0100034, 0.00978644, 0.00945619, 0.00902216, 0.00851689, 0.0080187, 0.00762068" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00688851, 0.00710661, 0.00731725, 0.00750618, 0.00768094, 0.00784827, 0.00800207", \
            "0.00668417, 0.00690094, 0.00711817, 0.00732406, 0.00752582, 0.00771098, 0.0078746", \
            "0.00656143, 0.00675613, 0.00696302, 0.00717269, 0.00738503, 0.00760119, 0.00778382", \
            "0.00664066, 0.00678589, 0.00694594, 0.00711457, 0.00730239, 0.00751056, 0.00770917", \
            "0.00714905, 0.00722121, 0.00729807, 0.00736994, 0.00744771, 0.00755942, 0.00768514", \
            "0.00858189, 0.00857057, 0.00853161, 0.00844309, 0.00829493, 0.00812347, 0.00800856", \
            "0.0121156, 0.0120099, 0.0118163, 0.0114872, 0.0109617, 0.0102317, 0.0094772" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0101597, 0.0101794, 0.0102006, 0.0102191, 0.0102323, 0.0102393, 0.0102422", \
            "0.0100973, 0.0101235, 0.0101535, 0.0101823, 0.0102072, 0.0102242, 0.0102315", \
            "0.0100381, 0.0100639, 0.0101009, 0.0101386, 0.0101891, 0.0102207, 0.0102385", \
            "0.0100049, 0.0100209, 0.0100488, 0.0100866, 0.01013, 0.0102185, 0.010251", \
            "0.0100376, 0.010042, 0.0100508, 0.0100701, 0.0101025, 0.0101433, 0.0102308", \
            "0.0104629, 0.0104265, 0.0103767, 0.0103222, 0.010276, 0.0102551, 0.0102244", \
            "0.0125726, 0.012417, 0.0121805, 0.0118664, 0.0114952, 0.011129, 0.0108453" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00331305;
      rise_capacitance : 0.00331303;
      fall_capacitance : 0.00331306;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00650611;
      rise_capacitance : 0.00659976;
      fall_capacitance : 0.00641246;
      max_transition : 2.97;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00613864;
      rise_capacitance : 0.00625384;
      fall_capacitance : 0.00602345;
      max_transition : 2.97;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00606698;
      rise_capacitance : 0.00620042;
      fall_capacitance : 0.00593354;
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
            "0.047562, 0.0584031, 0.0797994, 0.122327, 0.212449, 0.413726, 0.837355", \
            "0.0632295, 0.0741388, 0.0956147, 0.138233, 0.228434, 0.429758, 0.853417", \
            "0.0858613, 0.0996458, 0.123417, 0.166234, 0.256572, 0.457994, 0.881711", \
            "0.113946, 0.134221, 0.167081, 0.21975, 0.31286, 0.514654, 0.93854", \
            "0.139232, 0.172355, 0.223754, 0.300288, 0.421289, 0.63358, 1.05822", \
            "0.139162, 0.194296, 0.278461, 0.400031, 0.579962, 0.861548, 1.31275", \
            "0.0806813, 0.165933, 0.297473, 0.489587, 0.772202, 1.19194, 1.79478" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0261556, 0.040715, 0.0698959, 0.128242, 0.252145, 0.529077, 1.11205", \
            "0.0272393, 0.0410319, 0.0699413, 0.128253, 0.252169, 0.529082, 1.11205", \
            "0.0362566, 0.0491376, 0.0745486, 0.129329, 0.252195, 0.529111, 1.11206", \
            "0.0560267, 0.0712058, 0.0981266, 0.146591, 0.25798, 0.529153, 1.11207", \
            "0.0971641, 0.116964, 0.149607, 0.203672, 0.304283, 0.545686, 1.11225", \
            "0.17971, 0.206618, 0.250214, 0.317948, 0.43251, 0.653728, 1.15334", \
            "0.33443, 0.370208, 0.431228, 0.526442, 0.676541, 0.932788, 1.39449" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0559733, 0.0690875, 0.0941437, 0.142706, 0.244176, 0.469267, 0.941857", \
            "0.0729283, 0.0860868, 0.111297, 0.16008, 0.261765, 0.487032, 0.959722", \
            "0.108307, 0.122096, 0.147077, 0.195851, 0.297653, 0.523112, 0.995928", \
            "0.165432, 0.186809, 0.220882, 0.272686, 0.374166, 0.599493, 1.07242", \
            "0.252123, 0.285086, 0.33825, 0.418441, 0.539239, 0.76364, 1.23592", \
            "0.386127, 0.43558, 0.516916, 0.64198, 0.832315, 1.11762, 1.58877", \
            "0.602175, 0.673883, 0.793602, 0.982405, 1.27767, 1.7275, 2.34438" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0394235, 0.0557789, 0.088132, 0.15247, 0.288777, 0.592808, 1.23215", \
            "0.0396689, 0.0557771, 0.0881482, 0.15248, 0.288764, 0.592816, 1.23216", \
            "0.0507423, 0.0631438, 0.0908934, 0.152559, 0.288781, 0.592816, 1.23216", \
            "0.0832325, 0.097324, 0.119087, 0.167071, 0.290101, 0.592899, 1.23218", \
            "0.136773, 0.159592, 0.193389, 0.241263, 0.332986, 0.598016, 1.23228", \
            "0.221016, 0.258551, 0.314533, 0.392349, 0.502219, 0.699751, 1.24696", \
            "0.352936, 0.412316, 0.503132, 0.632427, 0.813786, 1.06813, 1.4768" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0367235, 0.0479884, 0.0697944, 0.112601, 0.202894, 0.404263, 0.827945", \
            "0.0503976, 0.0621589, 0.0839568, 0.126913, 0.217389, 0.418889, 0.842647", \
            "0.0672804, 0.0856296, 0.113116, 0.156419, 0.246912, 0.448544, 0.872378", \
            "0.0857121, 0.11381, 0.155753, 0.215895, 0.309886, 0.511266, 0.935111", \
            "0.100336, 0.142502, 0.206376, 0.298334, 0.433516, 0.646222, 1.06928", \
            "0.0975162, 0.159266, 0.254333, 0.393804, 0.600768, 0.909832, 1.35929", \
            "0.0447575, 0.133325, 0.271575, 0.477869, 0.790605, 1.2636, 1.91972" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0258253, 0.0406154, 0.069888, 0.128247, 0.252155, 0.529077, 1.11205", \
            "0.0319978, 0.0434055, 0.0700366, 0.128255, 0.25217, 0.529085, 1.11205", \
            "0.049429, 0.0615875, 0.0818605, 0.131287, 0.252182, 0.529111, 1.11206", \
            "0.0780375, 0.0947531, 0.120676, 0.16186, 0.262249, 0.529158, 1.11209", \
            "0.12502, 0.150415, 0.188276, 0.243631, 0.332722, 0.552996, 1.11224", \
            "0.202711, 0.241462, 0.299504, 0.382496, 0.505853, 0.706684, 1.16706", \
            "0.335657, 0.3934, 0.481325, 0.608652, 0.795478, 1.07664, 1.50014" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0421898, 0.0553215, 0.0803118, 0.128594, 0.229592, 0.45417, 0.926325", \
            "0.059308, 0.0720089, 0.0969692, 0.14562, 0.247117, 0.47207, 0.944435", \
            "0.0885815, 0.106235, 0.132379, 0.180787, 0.282514, 0.507927, 0.980617", \
            "0.131564, 0.159333, 0.200112, 0.257212, 0.358335, 0.583748, 1.0568", \
            "0.196614, 0.239268, 0.303082, 0.393176, 0.522255, 0.74719, 1.21969", \
            "0.299869, 0.36284, 0.45956, 0.599819, 0.803618, 1.09933, 1.57173", \
            "0.472825, 0.562996, 0.704068, 0.914413, 1.2301, 1.69681, 2.32511" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.026221, 0.0421849, 0.0741085, 0.137957, 0.273632, 0.57693, 1.21545", \
            "0.0291338, 0.0427514, 0.0741168, 0.137968, 0.273642, 0.576923, 1.21544", \
            "0.0467451, 0.0563423, 0.0798285, 0.138128, 0.273684, 0.576951, 1.21543", \
            "0.077783, 0.0930628, 0.1152, 0.157386, 0.27582, 0.577021, 1.2155", \
            "0.126871, 0.152361, 0.188351, 0.237374, 0.323873, 0.583298, 1.21567", \
            "0.204829, 0.245773, 0.305458, 0.38629, 0.497756, 0.69041, 1.23158", \
            "0.334885, 0.396451, 0.490025, 0.622512, 0.806964, 1.06311, 1.46706" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00613611, 0.00616011, 0.00618184, 0.00619866, 0.00620862, 0.00621524, 0.00621831", \
            "0.00609004, 0.0061179, 0.00614857, 0.00617554, 0.00619608, 0.00620832, 0.00621398", \
            "0.00605752, 0.00607781, 0.00610773, 0.00614215, 0.00617122, 0.00619372, 0.0062064", \
            "0.0060517, 0.00606072, 0.00607798, 0.00610485, 0.0061391, 0.00616527, 0.00618691", \
            "0.00613586, 0.00612157, 0.00611234, 0.00611329, 0.00612713, 0.00615222, 0.00616738", \
            "0.00663374, 0.00654297, 0.00644079, 0.00634637, 0.00627242, 0.0062259, 0.00620607", \
            "0.00850212, 0.00823665, 0.00788391, 0.00748784, 0.00709658, 0.0067617, 0.00652533" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "5.84761e-05, 0.000122717, 0.000191464, 0.000255107, 0.000312614, 0.000362666, 0.000404265", \
            "-7.48582e-05, -5.10042e-06, 8.22684e-05, 0.000172327, 0.000254423, 0.000323288, 0.000375916", \
            "-0.000140189, -8.84805e-05, -1.30502e-05, 8.33399e-05, 0.000187406, 0.000280006, 0.000348623", \
            "-7.28851e-05, -5.30752e-05, -1.97824e-05, 3.79833e-05, 0.000127241, 0.000230631, 0.000316381", \
            "0.000264253, 0.000240918, 0.000209097, 0.000180643, 0.000179306, 0.000226257, 0.000298307", \
            "0.00120001, 0.00111743, 0.000990288, 0.00082208, 0.000633077, 0.000476827, 0.000410382", \
            "0.00346649, 0.00330507, 0.0030435, 0.00266309, 0.00215585, 0.00157722, 0.00108924" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00435711, 0.00443053, 0.00449642, 0.00454264, 0.004571, 0.00458668, 0.00459546", \
            "0.00426744, 0.00433169, 0.00441012, 0.00448063, 0.00453459, 0.00456777, 0.00458465", \
            "0.00424744, 0.00427923, 0.00433579, 0.0044102, 0.00448046, 0.00453718, 0.00456843", \
            "0.00435295, 0.00433839, 0.00434094, 0.00437214, 0.00443128, 0.0044907, 0.00453814", \
            "0.00473035, 0.00464939, 0.00456473, 0.00449873, 0.00447115, 0.00448694, 0.00450997", \
            "0.00574267, 0.00555696, 0.00532691, 0.00508293, 0.0048563, 0.00469032, 0.00460698", \
            "0.00818593, 0.0078511, 0.00738875, 0.00682833, 0.00621107, 0.00561439, 0.00516277" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000974653, -0.000835661, -0.0006923, -0.000582633, -0.000512503, -0.000473105, -0.000454654", \
            "-0.00111281, -0.00100845, -0.00085922, -0.000703408, -0.00057841, -0.000498569, -0.000457484", \
            "-0.00115, -0.00110259, -0.00100774, -0.000861263, -0.00069769, -0.000566458, -0.000489771", \
            "-0.00103894, -0.00104707, -0.00103229, -0.000967616, -0.000835133, -0.000674789, -0.000554333", \
            "-0.00064313, -0.000712308, -0.000788601, -0.000847498, -0.000850132, -0.000761864, -0.000635562", \
            "0.000387944, 0.000230792, 3.01019e-05, -0.000197893, -0.000425251, -0.000583588, -0.000609091", \
            "0.00284735, 0.00255601, 0.00215831, 0.00166784, 0.0010877, 0.000473441, -9.07652e-06" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00334292;
      rise_capacitance : 0.00330114;
      fall_capacitance : 0.0033847;
      max_transition : 2.97;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00361684;
      rise_capacitance : 0.00361718;
      fall_capacitance : 0.00361649;
      max_transition : 2.97;
    }
  }
}
