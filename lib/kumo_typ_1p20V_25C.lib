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
            "0.0187304, 0.0255198, 0.0387029, 0.0646313, 0.119322, 0.241172, 0.49838", \
            "0.0275087, 0.0357244, 0.0489068, 0.0749366, 0.129812, 0.251971, 0.508547", \
            "0.0380851, 0.0511945, 0.0691629, 0.0956964, 0.150674, 0.273047, 0.530078", \
            "0.0507752, 0.0711752, 0.0995586, 0.137822, 0.195142, 0.317653, 0.574987", \
            "0.0640471, 0.0948476, 0.138534, 0.198731, 0.283188, 0.412186, 0.669718", \
            "0.0746465, 0.118942, 0.18419, 0.276945, 0.409637, 0.600711, 0.872288", \
            "0.0723064, 0.136121, 0.230539, 0.36706, 0.571304, 0.871488, 1.27523" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0116806, 0.0207058, 0.0393804, 0.0767358, 0.156145, 0.333651, 0.707292", \
            "0.017292, 0.0235808, 0.0398307, 0.0767497, 0.156128, 0.333638, 0.70732", \
            "0.0280718, 0.0357803, 0.0480175, 0.0789342, 0.156151, 0.33359, 0.707289", \
            "0.0456629, 0.0575514, 0.0740787, 0.098735, 0.162297, 0.333651, 0.70723", \
            "0.0736059, 0.0920394, 0.118188, 0.153096, 0.20647, 0.347294, 0.707327", \
            "0.119883, 0.147228, 0.189191, 0.244133, 0.321869, 0.442209, 0.737887", \
            "0.198471, 0.242385, 0.304304, 0.391185, 0.513237, 0.68966, 0.942972" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0204505, 0.0279318, 0.042356, 0.0706531, 0.130301, 0.263144, 0.543539", \
            "0.0304243, 0.0385106, 0.0529447, 0.0813812, 0.14124, 0.274435, 0.554111", \
            "0.0441589, 0.0569728, 0.0746827, 0.103067, 0.163027, 0.296472, 0.576691", \
            "0.0634781, 0.0836365, 0.111499, 0.149179, 0.209638, 0.343133, 0.623692", \
            "0.090738, 0.121017, 0.164384, 0.223518, 0.306813, 0.44234, 0.722863", \
            "0.130652, 0.174906, 0.23989, 0.331157, 0.462145, 0.650535, 0.935554", \
            "0.190987, 0.253946, 0.348009, 0.485283, 0.686683, 0.983315, 1.38134" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0116266, 0.0211917, 0.0403322, 0.0786043, 0.159972, 0.34181, 0.724608", \
            "0.0159973, 0.0229535, 0.0403755, 0.0786168, 0.159966, 0.341832, 0.724631", \
            "0.0267901, 0.0339335, 0.0465337, 0.0795823, 0.15997, 0.3418, 0.724686", \
            "0.0440478, 0.0551966, 0.0707378, 0.0953929, 0.163243, 0.341832, 0.724622", \
            "0.0713744, 0.0898858, 0.114495, 0.147476, 0.199166, 0.349204, 0.724684", \
            "0.11792, 0.146642, 0.185458, 0.23799, 0.310352, 0.426768, 0.741648", \
            "0.196184, 0.239095, 0.30265, 0.385151, 0.501453, 0.665313, 0.910638" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00299895, 0.00308419, 0.00315514, 0.00319844, 0.00319864, 0.00325783, 0.00325884", \
            "0.00293418, 0.00299499, 0.00307522, 0.00314684, 0.00318724, 0.00316783, 0.00325524", \
            "0.00295579, 0.00297381, 0.00301305, 0.0030818, 0.00314812, 0.00317107, 0.00309444", \
            "0.00312483, 0.00308243, 0.00306285, 0.00306163, 0.00310731, 0.00315654, 0.00312923", \
            "0.00362911, 0.00348629, 0.00336044, 0.00326574, 0.00317618, 0.00316745, 0.00317242", \
            "0.00483925, 0.00458018, 0.00431718, 0.0039868, 0.00370308, 0.00342039, 0.0032924", \
            "0.00775592, 0.0073276, 0.00667586, 0.00612348, 0.00534956, 0.00462875, 0.00394876" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000486149, -0.000385471, -0.000299448, -0.000245109, -0.00021272, -0.000192665, -0.000173205", \
            "-0.000569441, -0.000493223, -0.000397485, -0.000311664, -0.000250793, -0.000214297, -0.000193292", \
            "-0.000563124, -0.000536569, -0.000476459, -0.000391053, -0.000306672, -0.000246273, -0.000211722", \
            "-0.000407264, -0.000441831, -0.000453703, -0.000427583, -0.000362582, -0.000288682, -0.000234899", \
            "7.02632e-05, -4.72306e-05, -0.000168558, -0.00026361, -0.000309121, -0.000293761, -0.000253248", \
            "0.00131147, 0.0010487, 0.000743673, 0.000438806, 0.000155354, -5.34454e-05, -0.00014921", \
            "0.00422986, 0.00376331, 0.00317622, 0.00248675, 0.0017548, 0.00104031, 0.000497863" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00241268;
      rise_capacitance : 0.00241366;
      fall_capacitance : 0.0024117;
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
            "0.0229932, 0.030032, 0.0435844, 0.0699293, 0.125071, 0.247568, 0.505946", \
            "0.0327917, 0.0399174, 0.0533891, 0.0798807, 0.135318, 0.258247, 0.51605", \
            "0.0461881, 0.057358, 0.0738642, 0.100299, 0.155846, 0.279094, 0.537392", \
            "0.0641047, 0.0812244, 0.106826, 0.143135, 0.200057, 0.323361, 0.582157", \
            "0.0882142, 0.113213, 0.151696, 0.20772, 0.289383, 0.417761, 0.676594", \
            "0.120882, 0.156598, 0.212438, 0.29609, 0.422001, 0.608532, 0.879383", \
            "0.167354, 0.217524, 0.29651, 0.416211, 0.603005, 0.890673, 1.2867" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0155463, 0.0249213, 0.0436741, 0.0811848, 0.16091, 0.339099, 0.714152", \
            "0.0193993, 0.0266021, 0.0437228, 0.0811936, 0.160909, 0.339116, 0.714172", \
            "0.0311897, 0.0380591, 0.0506663, 0.0827089, 0.160898, 0.339084, 0.714277", \
            "0.0493923, 0.0600623, 0.076037, 0.10103, 0.166146, 0.339109, 0.714289", \
            "0.0779354, 0.0942379, 0.119374, 0.154154, 0.208124, 0.351721, 0.714192", \
            "0.125222, 0.148169, 0.18708, 0.24091, 0.319856, 0.442807, 0.743115", \
            "0.210123, 0.241979, 0.297137, 0.37934, 0.500546, 0.681016, 0.942326" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0222952, 0.0288343, 0.0414641, 0.0662085, 0.118304, 0.234286, 0.479121", \
            "0.030901, 0.0379481, 0.0505897, 0.0754641, 0.127757, 0.244031, 0.48816", \
            "0.0420407, 0.052811, 0.0690748, 0.0943432, 0.146693, 0.263188, 0.507765", \
            "0.0562016, 0.0724089, 0.0969577, 0.132429, 0.18743, 0.303854, 0.548678", \
            "0.0730837, 0.0968365, 0.133286, 0.186701, 0.266224, 0.390742, 0.635194", \
            "0.0908474, 0.124887, 0.178134, 0.257437, 0.377472, 0.558716, 0.821654", \
            "0.105078, 0.153508, 0.229681, 0.343829, 0.521346, 0.794712, 1.17947" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0141067, 0.0222937, 0.0386236, 0.0712802, 0.140637, 0.295701, 0.622127", \
            "0.0181936, 0.0243218, 0.0388976, 0.0712788, 0.14064, 0.295712, 0.622046", \
            "0.0285885, 0.0353129, 0.0464806, 0.0735, 0.140647, 0.295716, 0.621999", \
            "0.0455074, 0.0553469, 0.0698954, 0.0929227, 0.147627, 0.295717, 0.622078", \
            "0.0733589, 0.0881383, 0.109801, 0.141549, 0.191492, 0.311906, 0.622102", \
            "0.121619, 0.142436, 0.175998, 0.222696, 0.294562, 0.407482, 0.659066", \
            "0.207546, 0.237285, 0.284121, 0.358511, 0.463726, 0.626514, 0.866178" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.027172, 0.0340879, 0.0474646, 0.0736268, 0.128545, 0.250546, 0.507844", \
            "0.0372727, 0.0441572, 0.0575623, 0.083834, 0.138945, 0.261311, 0.517964", \
            "0.0541053, 0.063517, 0.0783027, 0.104561, 0.159751, 0.28233, 0.539488", \
            "0.0771945, 0.0917482, 0.114511, 0.148384, 0.204283, 0.326931, 0.584441", \
            "0.10807, 0.129811, 0.164451, 0.216641, 0.295046, 0.421741, 0.67922", \
            "0.150277, 0.182287, 0.23265, 0.310973, 0.431479, 0.613975, 0.882432", \
            "0.210915, 0.253383, 0.325675, 0.438962, 0.618882, 0.900139, 1.29136" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0199685, 0.0293923, 0.0481811, 0.0856685, 0.165218, 0.342883, 0.716669", \
            "0.0221003, 0.0302967, 0.0482148, 0.0856723, 0.165229, 0.342851, 0.716715", \
            "0.0329994, 0.0396101, 0.053742, 0.0867767, 0.165223, 0.342884, 0.716757", \
            "0.052318, 0.0624329, 0.0777831, 0.103522, 0.169992, 0.342896, 0.716738", \
            "0.0825291, 0.0982265, 0.121604, 0.155898, 0.21054, 0.354877, 0.716677", \
            "0.128532, 0.153872, 0.189846, 0.24343, 0.322325, 0.444588, 0.745201", \
            "0.203294, 0.242225, 0.295966, 0.381046, 0.50323, 0.682066, 0.942848" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0261875, 0.0325289, 0.044967, 0.0695735, 0.121585, 0.237364, 0.482093", \
            "0.035137, 0.0415761, 0.0540871, 0.0788089, 0.131006, 0.247399, 0.491118", \
            "0.0477998, 0.0565499, 0.0711463, 0.0962459, 0.148575, 0.265061, 0.509795", \
            "0.0644142, 0.0777864, 0.0985787, 0.130707, 0.185526, 0.302256, 0.547294", \
            "0.0825624, 0.103819, 0.136184, 0.183449, 0.256252, 0.380728, 0.626225", \
            "0.100706, 0.1328, 0.182679, 0.255419, 0.363443, 0.530957, 0.794499", \
            "0.118933, 0.165018, 0.237653, 0.345804, 0.510703, 0.758141, 1.11438" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0141209, 0.022291, 0.0386327, 0.0712686, 0.140648, 0.295707, 0.622081", \
            "0.0154986, 0.0229432, 0.038666, 0.0712702, 0.140647, 0.295705, 0.621982", \
            "0.0221303, 0.0294097, 0.0428268, 0.0725237, 0.140656, 0.295703, 0.622039", \
            "0.0361305, 0.0446521, 0.0593128, 0.085251, 0.145397, 0.295711, 0.622034", \
            "0.0636365, 0.0747548, 0.09268, 0.122548, 0.17674, 0.307808, 0.622074", \
            "0.113625, 0.129839, 0.154344, 0.192922, 0.257434, 0.378253, 0.650465", \
            "0.191855, 0.220026, 0.25939, 0.312923, 0.404242, 0.551349, 0.806198" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00400405, 0.00414152, 0.0042879, 0.00440256, 0.00445465, 0.00454932, 0.00456619", \
            "0.00387937, 0.00397075, 0.00411089, 0.00426648, 0.00438817, 0.00442872, 0.00455059", \
            "0.00389895, 0.00392292, 0.00399005, 0.00411647, 0.0042714, 0.00438095, 0.00436098", \
            "0.00413687, 0.0040952, 0.00406911, 0.00407434, 0.00416471, 0.00429706, 0.00434777", \
            "0.00485046, 0.00471578, 0.00455413, 0.00441619, 0.00428696, 0.00428731, 0.00434774", \
            "0.00669191, 0.00641287, 0.00597835, 0.00558038, 0.00517574, 0.00474937, 0.00454568", \
            "0.0109776, 0.0103895, 0.00972979, 0.00879589, 0.0078293, 0.00678829, 0.00575156" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "8.69902e-05, 0.000186693, 0.000279505, 0.000342706, 0.000382431, 0.000403798, 0.000420683", \
            "-2.75677e-05, 5.53896e-05, 0.000161466, 0.000260879, 0.000334343, 0.000380455, 0.000402652", \
            "-2.51795e-05, 5.74781e-06, 7.24824e-05, 0.000169568, 0.000268509, 0.000340696, 0.000383959", \
            "0.000195578, 0.000154916, 0.000132881, 0.00015196, 0.000218698, 0.000299672, 0.000360922", \
            "0.000901852, 0.000742852, 0.000585643, 0.000444729, 0.000354389, 0.000339607, 0.000364608", \
            "0.00267245, 0.0023795, 0.00200377, 0.00156882, 0.00114086, 0.000795711, 0.000599038", \
            "0.00689932, 0.00639246, 0.00567147, 0.00478039, 0.00370626, 0.00261968, 0.00175128" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00403325, 0.00409995, 0.00417008, 0.00422933, 0.00425302, 0.00433363, 0.0043506", \
            "0.00392395, 0.00398416, 0.00406628, 0.00415325, 0.00422002, 0.00423391, 0.0043398", \
            "0.00392792, 0.00395074, 0.00400076, 0.00407777, 0.00416626, 0.00422527, 0.0041802", \
            "0.00413246, 0.00411373, 0.00409999, 0.00409324, 0.00413925, 0.00420702, 0.00420899", \
            "0.00477894, 0.00470557, 0.00458106, 0.00446186, 0.00432308, 0.00427793, 0.00427617", \
            "0.00650137, 0.00632217, 0.00598035, 0.00563531, 0.00525233, 0.00481058, 0.00456054", \
            "0.0104706, 0.0101408, 0.00968036, 0.00882869, 0.00793834, 0.00691651, 0.00584808" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00194309, 0.00199408, 0.00204505, 0.00207217, 0.00206692, 0.00211997, 0.00215732", \
            "0.00185603, 0.00190869, 0.00196994, 0.00202183, 0.00204554, 0.0020516, 0.00210118", \
            "0.0017999, 0.00183665, 0.00189125, 0.00195714, 0.00203105, 0.00209501, 0.0020907", \
            "0.00182778, 0.00183259, 0.00186127, 0.0019031, 0.00196576, 0.0020333, 0.00203632", \
            "0.00218178, 0.00209644, 0.00205234, 0.00201314, 0.00200519, 0.00202914, 0.00205946", \
            "0.00351025, 0.00326351, 0.00304612, 0.00274343, 0.00250476, 0.00232263, 0.00222148", \
            "0.00726747, 0.00675448, 0.00611349, 0.00537587, 0.00447453, 0.00367112, 0.00305818" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00329842;
      rise_capacitance : 0.00329728;
      fall_capacitance : 0.00329957;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00305497;
      rise_capacitance : 0.00309139;
      fall_capacitance : 0.00301855;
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
            "0.0285102, 0.0353874, 0.0487959, 0.0750617, 0.130191, 0.252697, 0.511032", \
            "0.0385165, 0.0452927, 0.0587007, 0.0851192, 0.140541, 0.26345, 0.521254", \
            "0.0552603, 0.0645689, 0.0792267, 0.105567, 0.161112, 0.284336, 0.542685", \
            "0.0779162, 0.0923537, 0.115154, 0.149131, 0.205287, 0.32863, 0.587431", \
            "0.108125, 0.129662, 0.164419, 0.2169, 0.295723, 0.423036, 0.681824", \
            "0.149284, 0.180498, 0.23112, 0.310165, 0.431511, 0.614881, 0.884485", \
            "0.206137, 0.249302, 0.321812, 0.43581, 0.617235, 0.900207, 1.29307" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0230846, 0.0324576, 0.0512198, 0.0887466, 0.168469, 0.346663, 0.721762", \
            "0.0250985, 0.0331873, 0.0512197, 0.0887426, 0.168486, 0.346703, 0.721927", \
            "0.0369278, 0.0427288, 0.0566295, 0.0897201, 0.168491, 0.346702, 0.721922", \
            "0.0585245, 0.067303, 0.0813373, 0.106525, 0.173029, 0.346664, 0.721811", \
            "0.0918879, 0.105569, 0.127405, 0.160095, 0.213539, 0.358302, 0.72194", \
            "0.144451, 0.165717, 0.199859, 0.250095, 0.326966, 0.448305, 0.750055", \
            "0.237338, 0.267109, 0.312574, 0.392705, 0.511323, 0.687526, 0.947182" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0263591, 0.0326595, 0.0450795, 0.069592, 0.121256, 0.236257, 0.47906", \
            "0.0359272, 0.042038, 0.0544539, 0.0790928, 0.130962, 0.246296, 0.488398", \
            "0.0507228, 0.0595851, 0.0738774, 0.0983428, 0.1503, 0.265875, 0.508471", \
            "0.0698967, 0.0835175, 0.105307, 0.138315, 0.191739, 0.307302, 0.550188", \
            "0.0933771, 0.113694, 0.14661, 0.196805, 0.273373, 0.395613, 0.638278", \
            "0.120343, 0.150024, 0.198485, 0.273341, 0.389378, 0.567923, 0.827816", \
            "0.147406, 0.188305, 0.257414, 0.36673, 0.539469, 0.81064, 1.19319" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0206976, 0.029143, 0.0457545, 0.0785579, 0.147946, 0.302858, 0.628948", \
            "0.0227842, 0.0299079, 0.0454931, 0.0785028, 0.147945, 0.302831, 0.628959", \
            "0.0336873, 0.0395423, 0.0514448, 0.0797957, 0.147906, 0.302865, 0.629021", \
            "0.0532932, 0.0616375, 0.0750988, 0.0976677, 0.153822, 0.302874, 0.629053", \
            "0.0854987, 0.0974513, 0.117146, 0.147532, 0.196674, 0.318129, 0.629045", \
            "0.138459, 0.156708, 0.185884, 0.232051, 0.30161, 0.413037, 0.665158", \
            "0.230218, 0.259623, 0.302101, 0.369926, 0.473223, 0.636959, 0.873799" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0412921, 0.0486473, 0.0626613, 0.0895042, 0.144952, 0.267076, 0.524045", \
            "0.0504047, 0.0576765, 0.0717444, 0.0988771, 0.154825, 0.277658, 0.534126", \
            "0.0703202, 0.07787, 0.0917117, 0.11867, 0.174791, 0.298154, 0.555421", \
            "0.101941, 0.113316, 0.132497, 0.16281, 0.218616, 0.341998, 0.59982", \
            "0.148368, 0.165146, 0.193697, 0.239244, 0.311751, 0.436535, 0.694164", \
            "0.221466, 0.245052, 0.285436, 0.352274, 0.461076, 0.633653, 0.898113", \
            "0.346381, 0.377607, 0.43364, 0.526727, 0.683117, 0.940934, 1.31592" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0308445, 0.0402952, 0.0591137, 0.0966196, 0.176118, 0.353531, 0.726647", \
            "0.0309472, 0.0403309, 0.0591171, 0.0966166, 0.176122, 0.353507, 0.726558", \
            "0.0382981, 0.0455519, 0.06157, 0.0967699, 0.176122, 0.353499, 0.726648", \
            "0.0596628, 0.0680844, 0.0818096, 0.109632, 0.178912, 0.353541, 0.726713", \
            "0.0918617, 0.104938, 0.12592, 0.15883, 0.214641, 0.363046, 0.726603", \
            "0.138978, 0.160148, 0.1925, 0.242401, 0.319962, 0.446482, 0.751881", \
            "0.218352, 0.246866, 0.296383, 0.366121, 0.485394, 0.670629, 0.936905" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0375924, 0.043905, 0.0562753, 0.0807319, 0.132382, 0.247555, 0.490446", \
            "0.0446842, 0.0510799, 0.0635467, 0.0881302, 0.140003, 0.255453, 0.497507", \
            "0.0532106, 0.0607412, 0.0748529, 0.0998652, 0.151841, 0.267539, 0.510902", \
            "0.0639114, 0.0735281, 0.0903965, 0.119787, 0.175131, 0.291013, 0.534265", \
            "0.0708694, 0.0853629, 0.109981, 0.148944, 0.215163, 0.340182, 0.583935", \
            "0.0602287, 0.083406, 0.121122, 0.179506, 0.272153, 0.425379, 0.689254", \
            "0.0142307, 0.0468783, 0.102198, 0.189557, 0.326669, 0.542914, 0.871331" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0215115, 0.0296278, 0.0459212, 0.0785777, 0.147946, 0.302858, 0.629043", \
            "0.0221577, 0.0299373, 0.0460298, 0.0785838, 0.147939, 0.302873, 0.629056", \
            "0.0269577, 0.03492, 0.0496383, 0.0803147, 0.147958, 0.302888, 0.629045", \
            "0.0362461, 0.0445067, 0.0601127, 0.0902867, 0.153514, 0.303366, 0.628992", \
            "0.0598941, 0.0698202, 0.0863773, 0.116498, 0.177397, 0.315978, 0.630611", \
            "0.108951, 0.121487, 0.142632, 0.176645, 0.238423, 0.370723, 0.658325", \
            "0.200838, 0.210277, 0.244949, 0.289009, 0.366002, 0.507864, 0.782264" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0504102, 0.0581934, 0.0728732, 0.100644, 0.157239, 0.280526, 0.538453", \
            "0.0592119, 0.06706, 0.0818948, 0.109921, 0.166868, 0.290739, 0.547995", \
            "0.0794707, 0.0870627, 0.101753, 0.129795, 0.186956, 0.311245, 0.569279", \
            "0.118561, 0.128497, 0.145659, 0.174051, 0.230971, 0.355324, 0.613842", \
            "0.176276, 0.190829, 0.216205, 0.257749, 0.325718, 0.450131, 0.708438", \
            "0.264117, 0.285288, 0.321217, 0.38284, 0.484604, 0.650041, 0.912765", \
            "0.407509, 0.437037, 0.485902, 0.572696, 0.72048, 0.968803, 1.33449" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0425871, 0.0523381, 0.0715249, 0.109408, 0.18931, 0.36714, 0.740708", \
            "0.0424495, 0.0522878, 0.0715206, 0.109409, 0.18931, 0.367151, 0.740666", \
            "0.0453166, 0.0541088, 0.0721227, 0.109455, 0.189303, 0.367146, 0.740594", \
            "0.0651358, 0.0728057, 0.0871428, 0.118158, 0.190897, 0.367104, 0.740715", \
            "0.100848, 0.112614, 0.132472, 0.163444, 0.221829, 0.374581, 0.740703", \
            "0.154448, 0.17187, 0.202196, 0.249529, 0.325659, 0.45304, 0.76358", \
            "0.235718, 0.263897, 0.304623, 0.381397, 0.495888, 0.675626, 0.944824" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.043836, 0.050107, 0.0624271, 0.0868507, 0.13849, 0.25369, 0.496625", \
            "0.052255, 0.0585663, 0.0709634, 0.095486, 0.147288, 0.262722, 0.504845", \
            "0.0646036, 0.071531, 0.0844495, 0.109064, 0.160961, 0.276616, 0.520098", \
            "0.0800238, 0.0881356, 0.102966, 0.1303, 0.183912, 0.299634, 0.54297", \
            "0.0937063, 0.105184, 0.125312, 0.159225, 0.220869, 0.343124, 0.586607", \
            "0.0887717, 0.107587, 0.139349, 0.189911, 0.272704, 0.417297, 0.677447", \
            "0.034563, 0.0634299, 0.114707, 0.195198, 0.320887, 0.520625, 0.83329" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0215988, 0.0296806, 0.0459455, 0.0785686, 0.147938, 0.302893, 0.629044", \
            "0.0217611, 0.0297751, 0.0459769, 0.0785809, 0.147945, 0.302896, 0.62897", \
            "0.0247112, 0.0321749, 0.0475084, 0.0790425, 0.147945, 0.302854, 0.628992", \
            "0.0315413, 0.0388089, 0.0547928, 0.0854819, 0.151115, 0.302999, 0.62897", \
            "0.0486295, 0.0576995, 0.0733397, 0.104367, 0.168919, 0.312405, 0.630161", \
            "0.0912947, 0.104364, 0.121791, 0.155975, 0.218412, 0.356221, 0.653646", \
            "0.187197, 0.203574, 0.222359, 0.266589, 0.338909, 0.472311, 0.756437" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0560238, 0.0643638, 0.0799627, 0.10907, 0.167406, 0.292742, 0.552917", \
            "0.0652542, 0.073652, 0.0893562, 0.118614, 0.177178, 0.302988, 0.562373", \
            "0.0857215, 0.0939123, 0.109507, 0.138796, 0.197517, 0.323631, 0.583697", \
            "0.129361, 0.138736, 0.154895, 0.183325, 0.241786, 0.367952, 0.628425", \
            "0.195566, 0.209243, 0.232919, 0.272168, 0.337498, 0.463007, 0.723301", \
            "0.295511, 0.31484, 0.349471, 0.406879, 0.504364, 0.665269, 0.927727", \
            "0.454667, 0.48256, 0.531618, 0.611118, 0.752819, 0.993146, 1.35321" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0534175, 0.0635056, 0.083183, 0.121659, 0.20223, 0.380975, 0.756079", \
            "0.0528861, 0.063215, 0.0830651, 0.121623, 0.202229, 0.380945, 0.756084", \
            "0.0531133, 0.062902, 0.082391, 0.121429, 0.202212, 0.380992, 0.756026", \
            "0.0695783, 0.0774177, 0.0934877, 0.127039, 0.202717, 0.381011, 0.756034", \
            "0.107267, 0.118842, 0.13784, 0.167797, 0.229475, 0.386842, 0.756097", \
            "0.165656, 0.182965, 0.211816, 0.257818, 0.330902, 0.460052, 0.776718", \
            "0.250555, 0.279547, 0.323337, 0.390928, 0.503697, 0.682131, 0.952823" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0469296, 0.0531876, 0.0654994, 0.0899069, 0.141547, 0.256548, 0.499458", \
            "0.0556296, 0.06192, 0.0742924, 0.0987966, 0.150617, 0.266193, 0.507726", \
            "0.0693443, 0.0759331, 0.0884492, 0.113003, 0.164882, 0.280651, 0.523972", \
            "0.0879464, 0.0953867, 0.109282, 0.135542, 0.188269, 0.303973, 0.547347", \
            "0.10766, 0.117372, 0.134659, 0.165279, 0.223969, 0.344262, 0.587622", \
            "0.112343, 0.12721, 0.153217, 0.196646, 0.270586, 0.408504, 0.665655", \
            "0.0609747, 0.0880402, 0.130454, 0.201029, 0.312847, 0.495404, 0.795372" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0216283, 0.0296991, 0.0459535, 0.0785774, 0.14794, 0.302889, 0.628965", \
            "0.0217062, 0.0297463, 0.0459686, 0.0785722, 0.147938, 0.302879, 0.628902", \
            "0.0233841, 0.0309701, 0.0466493, 0.0787117, 0.147948, 0.302898, 0.628912", \
            "0.02867, 0.0361662, 0.0517177, 0.0827188, 0.149754, 0.302849, 0.629032", \
            "0.0424364, 0.0491353, 0.0658982, 0.0968153, 0.162899, 0.309871, 0.629775", \
            "0.0782356, 0.087506, 0.103753, 0.135344, 0.201536, 0.345562, 0.649614", \
            "0.162001, 0.173112, 0.195704, 0.233028, 0.306143, 0.442793, 0.736386" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00424876, 0.00434522, 0.00445532, 0.00455157, 0.00460053, 0.00468933, 0.00469966", \
            "0.00410335, 0.00418467, 0.00430531, 0.004442, 0.00455348, 0.0045926, 0.00471644", \
            "0.00406892, 0.00410222, 0.00417676, 0.00429941, 0.00444725, 0.00455405, 0.00453521", \
            "0.00424938, 0.00422872, 0.0042181, 0.00424068, 0.00433811, 0.00447311, 0.00452556", \
            "0.00488522, 0.00478537, 0.00466258, 0.00454824, 0.00444047, 0.00445463, 0.00452304", \
            "0.00655486, 0.00634641, 0.0060332, 0.00566746, 0.00529797, 0.00489501, 0.00471238", \
            "0.010615, 0.0103036, 0.00972145, 0.00879362, 0.00788749, 0.00690061, 0.00588902" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00235908, 0.00242247, 0.00249085, 0.00254476, 0.00259604, 0.00259094, 0.00259828", \
            "0.00222573, 0.00229145, 0.00237677, 0.00246244, 0.0025299, 0.00258521, 0.00258198", \
            "0.00217731, 0.00221116, 0.00227932, 0.00236926, 0.00246255, 0.00252968, 0.00258311", \
            "0.00233435, 0.00231405, 0.00231234, 0.00233774, 0.00240719, 0.00248792, 0.00255", \
            "0.00293353, 0.00284412, 0.00272379, 0.00260791, 0.00252416, 0.00252143, 0.00254983", \
            "0.00462108, 0.00439306, 0.00402291, 0.00365766, 0.00328643, 0.00295694, 0.00277669", \
            "0.00870664, 0.00821968, 0.0076087, 0.00675175, 0.00579203, 0.00474965, 0.00390528" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00720275, 0.00738474, 0.0075996, 0.00780509, 0.007959, 0.00811287, 0.00817549", \
            "0.00683665, 0.00700235, 0.00723935, 0.00752248, 0.00779134, 0.00797114, 0.00817428", \
            "0.00669537, 0.0067958, 0.00695841, 0.00720674, 0.00752816, 0.0078234, 0.00794986", \
            "0.00693526, 0.00696627, 0.00700372, 0.00709881, 0.00730611, 0.00761527, 0.00784901", \
            "0.00786048, 0.007816, 0.00773478, 0.00763835, 0.00753449, 0.00759645, 0.00778771", \
            "0.0103421, 0.0101601, 0.00993116, 0.00954265, 0.00907532, 0.00850307, 0.00820269", \
            "0.0161725, 0.0158085, 0.0153783, 0.0146389, 0.0134886, 0.0121246, 0.010571" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00382018, 0.00386504, 0.00391423, 0.00394074, 0.00394175, 0.00397681, 0.00398093", \
            "0.00370151, 0.00375508, 0.00382134, 0.00388547, 0.0039077, 0.00393846, 0.00398461", \
            "0.00360557, 0.00364759, 0.0037151, 0.00379621, 0.00387786, 0.00398335, 0.00394014", \
            "0.00360148, 0.00362156, 0.00366198, 0.00371652, 0.00379959, 0.00388027, 0.00389913", \
            "0.00401946, 0.00396697, 0.00390739, 0.00387228, 0.00387164, 0.00390324, 0.00394216", \
            "0.00574566, 0.00557548, 0.00526942, 0.00498683, 0.00466259, 0.00440916, 0.0042467", \
            "0.0110929, 0.0108045, 0.0100669, 0.00905046, 0.007868, 0.00668567, 0.00575138" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00793296, 0.00811298, 0.0082922, 0.00845454, 0.00858337, 0.00872937, 0.00880422", \
            "0.00752975, 0.00771794, 0.00793303, 0.00815477, 0.00835585, 0.00849633, 0.00866862", \
            "0.00731833, 0.00746801, 0.00765161, 0.00787372, 0.00812723, 0.00835303, 0.008443", \
            "0.00748527, 0.00756586, 0.00765326, 0.00777877, 0.00796388, 0.00820444, 0.00837337", \
            "0.00833906, 0.00833858, 0.0083246, 0.00827766, 0.00821378, 0.00826077, 0.0083877", \
            "0.0106604, 0.0105968, 0.0103839, 0.0101132, 0.00972983, 0.00919939, 0.00888796", \
            "0.0163623, 0.0160219, 0.0155819, 0.0151383, 0.0140986, 0.0128305, 0.0113057" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00863603, 0.00866902, 0.00870027, 0.00872815, 0.0085992, 0.0087282, 0.0087453", \
            "0.00854464, 0.00858597, 0.00863698, 0.00869615, 0.00874781, 0.00868026, 0.00881461", \
            "0.0084669, 0.00850613, 0.00856092, 0.00862532, 0.0086932, 0.00860727, 0.00848295", \
            "0.00840954, 0.00843612, 0.00846902, 0.0085209, 0.00859252, 0.00872751, 0.00888044", \
            "0.00857598, 0.00857074, 0.00857184, 0.00857261, 0.00860369, 0.00865649, 0.00872952", \
            "0.00968956, 0.00952721, 0.00933837, 0.00926526, 0.0090514, 0.00891734, 0.00884213", \
            "0.0139833, 0.0140692, 0.0134824, 0.0127532, 0.0116368, 0.0108084, 0.0101338" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00833448, 0.00858559, 0.00881931, 0.00901699, 0.00917955, 0.00934227, 0.00946775", \
            "0.00806424, 0.0083139, 0.0085643, 0.00878995, 0.00898359, 0.00912483, 0.00929975", \
            "0.00792447, 0.00814194, 0.0083717, 0.00859866, 0.00882254, 0.0090131, 0.00909934", \
            "0.00810379, 0.0082468, 0.00840072, 0.00856181, 0.00873889, 0.00893389, 0.00906213", \
            "0.0089449, 0.00899689, 0.00905097, 0.00904766, 0.00902878, 0.0090655, 0.0091461", \
            "0.0112048, 0.0111689, 0.0110418, 0.0108436, 0.0105299, 0.0100385, 0.00972203", \
            "0.0167297, 0.0166695, 0.016192, 0.0158069, 0.0148696, 0.0136739, 0.0121795" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0132115, 0.0132405, 0.0132701, 0.0132371, 0.0131559, 0.0131928, 0.0132543", \
            "0.0131257, 0.0131622, 0.0132074, 0.0132382, 0.013245, 0.0131777, 0.0134102", \
            "0.0130539, 0.0130863, 0.0131318, 0.0131871, 0.013216, 0.0131979, 0.0128677", \
            "0.0130163, 0.0130345, 0.0130726, 0.0131317, 0.0132009, 0.01323, 0.0138008", \
            "0.0130738, 0.0130854, 0.0131587, 0.0131637, 0.0132051, 0.0132666, 0.0132046", \
            "0.0138364, 0.0136811, 0.0136178, 0.0136709, 0.0135281, 0.0134579, 0.0134281", \
            "0.017318, 0.017571, 0.0171394, 0.0165866, 0.0156689, 0.0150592, 0.014535" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00343957;
      rise_capacitance : 0.00343996;
      fall_capacitance : 0.00343917;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00679053;
      rise_capacitance : 0.00690079;
      fall_capacitance : 0.00668027;
      max_transition : 1.86;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00642862;
      rise_capacitance : 0.00655824;
      fall_capacitance : 0.006299;
      max_transition : 1.86;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00636125;
      rise_capacitance : 0.00651012;
      fall_capacitance : 0.00621239;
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
            "0.0296981, 0.0366449, 0.0503159, 0.0774289, 0.134791, 0.262786, 0.532747", \
            "0.0387741, 0.0457585, 0.0594738, 0.0866714, 0.144188, 0.272435, 0.541558", \
            "0.0509479, 0.0598434, 0.0752424, 0.102613, 0.160235, 0.288669, 0.558722", \
            "0.06501, 0.0779118, 0.0988981, 0.132763, 0.192575, 0.321225, 0.591461", \
            "0.0751852, 0.0954908, 0.127487, 0.175695, 0.252946, 0.389195, 0.659908", \
            "0.0682983, 0.100816, 0.151118, 0.225249, 0.337358, 0.516098, 0.80531", \
            "0.0287769, 0.0766537, 0.15203, 0.263868, 0.433955, 0.692741, 1.07446" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0167952, 0.0262108, 0.045106, 0.0828755, 0.163098, 0.34242, 0.719762", \
            "0.017725, 0.0265544, 0.0451369, 0.0828742, 0.1631, 0.342416, 0.719772", \
            "0.02376, 0.0321407, 0.0485158, 0.0838058, 0.163119, 0.342427, 0.719757", \
            "0.0363109, 0.0462519, 0.0638716, 0.0954949, 0.167371, 0.342377, 0.719852", \
            "0.0625045, 0.0748136, 0.0957767, 0.131312, 0.19752, 0.354071, 0.719815", \
            "0.114322, 0.130151, 0.157887, 0.201295, 0.276697, 0.422877, 0.748069", \
            "0.210142, 0.231282, 0.267758, 0.325215, 0.423535, 0.592846, 0.90102" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0334015, 0.0412379, 0.056159, 0.0850123, 0.145182, 0.278403, 0.559111", \
            "0.0436415, 0.0515028, 0.0665272, 0.095549, 0.155955, 0.289605, 0.569541", \
            "0.0643177, 0.0731142, 0.0880645, 0.117085, 0.177623, 0.311555, 0.592123", \
            "0.0966137, 0.110009, 0.131377, 0.163806, 0.224169, 0.358143, 0.639088", \
            "0.144677, 0.164985, 0.197708, 0.247516, 0.323241, 0.457463, 0.738278", \
            "0.219184, 0.249308, 0.297351, 0.373172, 0.490521, 0.668783, 0.951427", \
            "0.342794, 0.383109, 0.455293, 0.564694, 0.741749, 1.01675, 1.40189" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0236968, 0.033463, 0.0528104, 0.0913165, 0.172944, 0.355099, 0.738373", \
            "0.0241544, 0.0335104, 0.0528176, 0.0913224, 0.172955, 0.355139, 0.738326", \
            "0.0322295, 0.0393559, 0.0554367, 0.0914819, 0.17293, 0.355156, 0.738403", \
            "0.0521844, 0.0613313, 0.0749752, 0.102803, 0.174744, 0.355136, 0.738384", \
            "0.0842717, 0.098477, 0.119527, 0.151012, 0.205633, 0.360919, 0.738401", \
            "0.132083, 0.156527, 0.190689, 0.240417, 0.312213, 0.433212, 0.753133", \
            "0.211608, 0.24704, 0.302999, 0.380766, 0.49605, 0.663425, 0.913958" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.0228726, 0.0301024, 0.0440538, 0.0713655, 0.128846, 0.256806, 0.526809", \
            "0.0307684, 0.0384925, 0.05241, 0.0798406, 0.137525, 0.265782, 0.535183", \
            "0.039788, 0.0516175, 0.0694742, 0.097267, 0.154996, 0.283472, 0.553283", \
            "0.049101, 0.0667518, 0.0934172, 0.132191, 0.192657, 0.321061, 0.591126", \
            "0.0555084, 0.0810057, 0.120299, 0.178243, 0.264699, 0.40139, 0.671132", \
            "0.0505346, 0.0869492, 0.143725, 0.228792, 0.357819, 0.554914, 0.843564", \
            "0.0163527, 0.0675267, 0.148134, 0.269159, 0.458354, 0.752821, 1.17055" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0165712, 0.0261478, 0.045094, 0.0828856, 0.163089, 0.342385, 0.71991", \
            "0.0209824, 0.0282414, 0.0452903, 0.0828862, 0.163102, 0.34239, 0.719881", \
            "0.0317009, 0.0400483, 0.0532665, 0.0851134, 0.163118, 0.342394, 0.719859", \
            "0.0489703, 0.0601729, 0.0777023, 0.105316, 0.17022, 0.34238, 0.719857", \
            "0.0771245, 0.0933175, 0.118576, 0.155499, 0.215774, 0.359075, 0.719911", \
            "0.123833, 0.147823, 0.185315, 0.238891, 0.322395, 0.457498, 0.75713", \
            "0.208393, 0.24077, 0.295513, 0.376717, 0.496319, 0.684429, 0.970826" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.0253069, 0.0331861, 0.0481142, 0.0768459, 0.136792, 0.269832, 0.550355", \
            "0.0356926, 0.0432738, 0.0581724, 0.0871631, 0.147508, 0.281035, 0.560917", \
            "0.0519817, 0.0631073, 0.0794816, 0.108316, 0.168861, 0.302816, 0.583327", \
            "0.0759754, 0.0930655, 0.118478, 0.154472, 0.214965, 0.349056, 0.630109", \
            "0.111871, 0.13737, 0.17623, 0.231872, 0.312722, 0.447889, 0.728897", \
            "0.170262, 0.206372, 0.263374, 0.347779, 0.472591, 0.65728, 0.941572", \
            "0.268053, 0.319618, 0.401046, 0.523675, 0.712165, 0.997894, 1.38993" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.0153527, 0.0249189, 0.0440594, 0.0823312, 0.163676, 0.345502, 0.728377", \
            "0.0177641, 0.0256011, 0.0440621, 0.0823448, 0.163695, 0.345531, 0.728408", \
            "0.0288117, 0.0350641, 0.0486182, 0.0827782, 0.163687, 0.345555, 0.728365", \
            "0.0471738, 0.0571631, 0.0718525, 0.0970129, 0.1662, 0.345521, 0.728362", \
            "0.0752348, 0.0915603, 0.114818, 0.147395, 0.200422, 0.352049, 0.72838", \
            "0.121372, 0.147061, 0.182102, 0.234959, 0.308647, 0.426868, 0.744202", \
            "0.197477, 0.236851, 0.290413, 0.371348, 0.490127, 0.658658, 0.90838" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00782869, 0.00786296, 0.00788921, 0.00790992, 0.00789816, 0.00795742, 0.00794176", \
            "0.00776763, 0.0078038, 0.00784673, 0.00788496, 0.00791304, 0.00787102, 0.00795495", \
            "0.00773269, 0.00775543, 0.0077914, 0.00783815, 0.00788063, 0.00788649, 0.00775695", \
            "0.00773479, 0.00774486, 0.00776487, 0.00779193, 0.00783838, 0.00788696, 0.00793213", \
            "0.00794022, 0.00789399, 0.00786756, 0.0078537, 0.00784975, 0.00787001, 0.0078853", \
            "0.00885047, 0.00868112, 0.00853661, 0.00832932, 0.00817692, 0.0080551, 0.00797404", \
            "0.0119616, 0.0117616, 0.011272, 0.0104113, 0.00980231, 0.00917181, 0.0087047" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000228317, -0.000154858, -7.58442e-05, -1.15859e-05, 4.23623e-05, 8.77183e-05, 0.000156128", \
            "-0.000397409, -0.000319336, -0.00022055, -0.000118783, -3.18173e-05, 3.99513e-05, 9.04499e-05", \
            "-0.000467415, -0.000415673, -0.000335434, -0.000228531, -0.000111364, -1.30056e-05, 6.12683e-05", \
            "-0.000341341, -0.000333274, -0.000315428, -0.000266874, -0.000177469, -6.64028e-05, 3.12205e-05", \
            "0.000187283, 0.00013646, 5.98055e-05, -1.62398e-05, -6.13499e-05, -4.38954e-05, 1.76588e-05", \
            "0.00162859, 0.00149184, 0.00127131, 0.000994287, 0.000669957, 0.000385811, 0.000228078", \
            "0.00506733, 0.00483431, 0.00442272, 0.00383846, 0.00303964, 0.00212361, 0.00133301" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00543527, 0.00553433, 0.00562445, 0.00568703, 0.00569963, 0.00575612, 0.00575291", \
            "0.0053297, 0.00540976, 0.00551225, 0.00561047, 0.00567539, 0.00566384, 0.00575291", \
            "0.00533723, 0.00536702, 0.00542668, 0.0055195, 0.00561214, 0.00566659, 0.0055909", \
            "0.00553857, 0.00550105, 0.00548607, 0.00549645, 0.00556017, 0.00563286, 0.00564729", \
            "0.00616662, 0.00605021, 0.00589932, 0.00576918, 0.00567498, 0.00565923, 0.00567606", \
            "0.00779713, 0.00749815, 0.00719141, 0.00677831, 0.00639863, 0.00605996, 0.00586919", \
            "0.0115934, 0.0112972, 0.0106294, 0.00965962, 0.00865306, 0.00773215, 0.00689506" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.00137247, -0.0011847, -0.000990158, -0.000844889, -0.000755497, -0.000690618, -0.000653762", \
            "-0.00153985, -0.00140365, -0.00120749, -0.00100168, -0.0008382, -0.000735536, -0.00066736", \
            "-0.00156872, -0.00151232, -0.00139077, -0.00120144, -0.000988654, -0.000819564, -0.000720882", \
            "-0.00138367, -0.00140448, -0.00139635, -0.00132174, -0.00115735, -0.000953304, -0.000795903", \
            "-0.00077455, -0.000883125, -0.00100472, -0.00110555, -0.00113339, -0.00104016, -0.000890006", \
            "0.000797278, 0.000552799, 0.00025011, -9.91587e-05, -0.000450908, -0.000714885, -0.000795987", \
            "0.004549, 0.00411778, 0.00349958, 0.00274538, 0.00187138, 0.000943049, 0.000189079" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00348778;
      rise_capacitance : 0.00343426;
      fall_capacitance : 0.00354131;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00375778;
      rise_capacitance : 0.00375684;
      fall_capacitance : 0.00375872;
      max_transition : 1.86;
    }
  }
}
