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
            "0.221594, 0.278159, 0.388398, 0.606434, 1.06705, 2.0826, 4.2625", \
            "0.390086, 0.448418, 0.558982, 0.778028, 1.24061, 2.27043, 4.42651", \
            "0.675067, 0.774203, 0.902204, 1.12122, 1.58504, 2.61779, 4.78648", \
            "1.1522, 1.33454, 1.56248, 1.84471, 2.30857, 3.34341, 5.51701", \
            "1.93834, 2.28658, 2.70596, 3.21163, 3.8524, 4.89009, 7.06715", \
            "3.16277, 3.83487, 4.62456, 5.55822, 6.70453, 8.16745, 10.352", \
            "4.9065, 6.21863, 7.76479, 9.53512, 11.6571, 14.2878, 17.3909" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.0916618, 0.166479, 0.316317, 0.615967, 1.25259, 2.67476, 5.67226", \
            "0.117007, 0.174766, 0.316389, 0.615893, 1.25259, 2.67588, 5.67147", \
            "0.215608, 0.258687, 0.355584, 0.619495, 1.25256, 2.67583, 5.67238", \
            "0.413604, 0.480114, 0.568974, 0.735016, 1.26773, 2.67569, 5.67218", \
            "0.820505, 0.919122, 1.05358, 1.2283, 1.55559, 2.71488, 5.67186", \
            "1.65493, 1.80721, 2.01453, 2.27012, 2.63101, 3.34357, 5.76619", \
            "3.3507, 3.63188, 3.93376, 4.35367, 4.88384, 5.68175, 7.14486" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.278472, 0.369595, 0.546498, 0.895098, 1.63131, 3.25843, 6.73174", \
            "0.452308, 0.542676, 0.720284, 1.07068, 1.80957, 3.4542, 6.90443", \
            "0.791629, 0.895865, 1.07192, 1.42263, 2.16346, 3.81198, 7.27401", \
            "1.38648, 1.57758, 1.81728, 2.16736, 2.9078, 4.55944, 8.02744", \
            "2.42169, 2.77792, 3.21881, 3.74671, 4.50326, 6.15313, 9.62618", \
            "4.17111, 4.84774, 5.67619, 6.64141, 7.84109, 9.54485, 13.0137", \
            "7.08299, 8.39884, 9.95038, 11.7699, 13.9777, 16.7178, 20.3067" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.145698, 0.265406, 0.504941, 0.984089, 2.0021, 4.27804, 9.06833", \
            "0.150784, 0.265574, 0.505004, 0.984134, 2.00223, 4.27774, 9.06909", \
            "0.226829, 0.302802, 0.509407, 0.984174, 2.00219, 4.27795, 9.06873", \
            "0.443824, 0.510522, 0.630705, 1.01004, 2.00257, 4.27805, 9.06903", \
            "0.875727, 0.986767, 1.12213, 1.33221, 2.08563, 4.27857, 9.06903", \
            "1.75202, 1.93027, 2.13668, 2.41351, 2.82253, 4.46757, 9.06958", \
            "3.48418, 3.8186, 4.19121, 4.61481, 5.21459, 6.08132, 9.50088" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000749125, 0.000761758, 0.00076811, 0.000769056, 0.000759615, 0.000776054, 0.000778853", \
            "0.000731267, 0.000746276, 0.000759181, 0.000766654, 0.000766093, 0.000758832, 0.000778791", \
            "0.000722629, 0.000726868, 0.000743637, 0.000756571, 0.00076195, 0.000739989, 0.000742068", \
            "0.000701538, 0.00071678, 0.000729397, 0.000738683, 0.000752522, 0.000755041, 0.00070234", \
            "0.000699391, 0.000705789, 0.000729266, 0.000745566, 0.000729825, 0.000744824, 0.000739883", \
            "0.000687751, 0.000680032, 0.000742089, 0.00075201, 0.000779829, 0.000712568, 0.000728087", \
            "0.000702147, 0.000693479, 0.000666886, 0.000786194, 0.000776153, 0.000841252, 0.000674611" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-7.45736e-05, -5.67066e-05, -4.22273e-05, -3.29847e-05, -2.72125e-05, -2.09655e-05, -2.10835e-05", \
            "-9.45954e-05, -7.7602e-05, -5.99086e-05, -4.50073e-05, -3.44139e-05, -2.7463e-05, -2.47549e-05", \
            "-0.00011011, -9.53834e-05, -7.8976e-05, -6.1367e-05, -4.5123e-05, -3.44541e-05, -2.75354e-05", \
            "-0.000121461, -0.000109186, -9.60684e-05, -8.0134e-05, -6.18713e-05, -4.52977e-05, -3.44204e-05", \
            "-0.000129181, -0.000118995, -0.000107997, -9.65936e-05, -8.04387e-05, -6.14341e-05, -4.5275e-05", \
            "-0.000127229, -0.000124451, -0.00011441, -0.000105964, -9.5877e-05, -7.94332e-05, -6.11345e-05", \
            "-0.000107504, -0.000110492, -0.000110467, -0.000106423, -0.00010116, -9.28737e-05, -7.81285e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00226264;
      rise_capacitance : 0.00226246;
      fall_capacitance : 0.00226282;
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
            "0.257961, 0.315735, 0.427537, 0.647039, 1.10918, 2.12611, 4.30832", \
            "0.426715, 0.48394, 0.596241, 0.817201, 1.28183, 2.31367, 4.47274", \
            "0.737313, 0.819406, 0.937462, 1.15837, 1.6246, 2.66036, 4.83166", \
            "1.2632, 1.41146, 1.61559, 1.88058, 2.346, 3.38429, 5.56176", \
            "2.1439, 2.42275, 2.79501, 3.27223, 3.89004, 4.92857, 7.11025", \
            "3.55893, 4.08959, 4.79306, 5.66488, 6.76703, 8.20832, 10.3924", \
            "5.71468, 6.7558, 8.09739, 9.72414, 11.767, 14.3518, 17.4337" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.126294, 0.201254, 0.351177, 0.651055, 1.28827, 2.71294, 5.71166", \
            "0.13773, 0.203873, 0.351206, 0.651082, 1.28834, 2.71224, 5.70957", \
            "0.230781, 0.269673, 0.378829, 0.651916, 1.28828, 2.71187, 5.71142", \
            "0.436351, 0.49377, 0.573969, 0.755053, 1.30022, 2.71209, 5.7109", \
            "0.851539, 0.935321, 1.06493, 1.2351, 1.56862, 2.74447, 5.71028", \
            "1.69444, 1.82965, 2.00847, 2.27882, 2.63491, 3.35867, 5.79827", \
            "3.38693, 3.63097, 3.94595, 4.33843, 4.88826, 5.68046, 7.16353" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.321597, 0.411073, 0.584845, 0.926836, 1.64798, 3.24881, 6.64609", \
            "0.473053, 0.562004, 0.736593, 1.0804, 1.80446, 3.4147, 6.78663", \
            "0.77331, 0.875046, 1.04707, 1.39043, 2.11599, 3.73049, 7.11877", \
            "1.29106, 1.45848, 1.69833, 2.05188, 2.77426, 4.38987, 7.78486", \
            "2.17138, 2.46409, 2.86902, 3.41047, 4.19566, 5.80188, 9.19688", \
            "3.61013, 4.14007, 4.86005, 5.78292, 7.03236, 8.82772, 12.2012", \
            "5.87441, 6.87096, 8.1939, 9.8542, 12.0076, 14.9024, 18.7136" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189276, 0.300405, 0.52257, 0.966858, 1.91082, 4.02095, 8.46317", \
            "0.193604, 0.300445, 0.522576, 0.966803, 1.91074, 4.02113, 8.46375", \
            "0.27049, 0.345366, 0.534019, 0.966795, 1.91089, 4.02107, 8.46292", \
            "0.485672, 0.56112, 0.686543, 1.0236, 1.91119, 4.02078, 8.46292", \
            "0.915821, 1.02121, 1.18618, 1.42679, 2.08021, 4.02345, 8.46372", \
            "1.79283, 1.94365, 2.16846, 2.50008, 3.01291, 4.41373, 8.46978", \
            "3.5471, 3.82568, 4.17575, 4.62689, 5.34438, 6.48091, 9.36129" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.277319, 0.334819, 0.446837, 0.66711, 1.1301, 2.1477, 4.32985", \
            "0.446528, 0.504057, 0.616699, 0.838114, 1.3033, 2.33584, 4.49432", \
            "0.772354, 0.844588, 0.958949, 1.18056, 1.64715, 2.68306, 4.85379", \
            "1.33452, 1.46361, 1.64992, 1.90349, 2.36964, 3.40795, 5.58465", \
            "2.29033, 2.52896, 2.86905, 3.31479, 3.91583, 4.95372, 7.13416", \
            "3.86045, 4.30908, 4.93378, 5.75088, 6.81994, 8.23595, 10.4182", \
            "6.33546, 7.18491, 8.37266, 9.91327, 11.8728, 14.4082, 17.4646" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.142658, 0.218084, 0.368632, 0.669365, 1.30768, 2.73302, 5.73192", \
            "0.147795, 0.218672, 0.368772, 0.669431, 1.30761, 2.73221, 5.73037", \
            "0.221845, 0.270705, 0.388722, 0.669911, 1.30736, 2.73264, 5.73159", \
            "0.413841, 0.478802, 0.563036, 0.758641, 1.31769, 2.73296, 5.73084", \
            "0.79144, 0.900839, 1.03669, 1.21894, 1.56837, 2.76227, 5.73002", \
            "1.5574, 1.73284, 1.96381, 2.23835, 2.61652, 3.3602, 5.81428", \
            "3.14093, 3.4223, 3.80799, 4.23984, 4.85164, 5.66515, 7.1662" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.366378, 0.453026, 0.624385, 0.964849, 1.68566, 3.28407, 6.68119", \
            "0.540031, 0.626824, 0.798768, 1.14033, 1.86343, 3.47223, 6.85388", \
            "0.877929, 0.964965, 1.13689, 1.47891, 2.20274, 3.81612, 7.19887", \
            "1.5063, 1.63667, 1.83963, 2.184, 2.90939, 4.52524, 7.91876", \
            "2.61652, 2.84542, 3.17912, 3.6574, 4.41277, 6.03263, 9.43258", \
            "4.49332, 4.92244, 5.53814, 6.35573, 7.48527, 9.22226, 12.6318", \
            "7.53383, 8.41669, 9.58895, 11.1286, 13.1219, 15.7853, 19.4828" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.189228, 0.300362, 0.522541, 0.966814, 1.91087, 4.02092, 8.46344", \
            "0.189379, 0.300374, 0.522557, 0.966755, 1.91076, 4.02091, 8.46343", \
            "0.208713, 0.308849, 0.522936, 0.966747, 1.91069, 4.02079, 8.46339", \
            "0.332673, 0.421239, 0.589827, 0.982851, 1.91109, 4.02074, 8.46344", \
            "0.614044, 0.73534, 0.915903, 1.21771, 1.98241, 4.02146, 8.46344", \
            "1.21034, 1.38695, 1.66114, 2.007, 2.59035, 4.22428, 8.46431", \
            "2.48239, 2.7932, 3.22624, 3.69386, 4.38318, 5.63722, 8.95175" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00100702, 0.00102817, 0.00104442, 0.00105324, 0.00105006, 0.00106887, 0.00107357", \
            "0.000977275, 0.000997828, 0.00102162, 0.00104099, 0.00105012, 0.00104943, 0.00107302", \
            "0.000957575, 0.000968702, 0.000991887, 0.00101687, 0.00103559, 0.00102452, 0.00103299", \
            "0.000946146, 0.000958713, 0.000959896, 0.000985109, 0.00101181, 0.001029, 0.000986836", \
            "0.0009409, 0.000924164, 0.000949101, 0.000971632, 0.000975237, 0.00100436, 0.00101386", \
            "0.000931762, 0.000936061, 0.00094409, 0.000981873, 0.00100732, 0.000958566, 0.0009878", \
            "0.000962157, 0.000971934, 0.000895927, 0.000995204, 0.00102197, 0.00107132, 0.000921691" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "7.70019e-05, 9.53268e-05, 0.000111771, 0.00012292, 0.000130546, 0.000137775, 0.000135085", \
            "4.91805e-05, 6.7952e-05, 8.87889e-05, 0.00010706, 0.000120482, 0.000129602, 0.000131449", \
            "2.66763e-05, 4.34277e-05, 6.33942e-05, 8.555e-05, 0.000106409, 0.000120211, 0.000129228", \
            "1.19407e-05, 2.5514e-05, 4.02279e-05, 6.04895e-05, 8.42024e-05, 0.000105872, 0.000120202", \
            "1.39906e-06, 1.27971e-05, 2.4688e-05, 3.76997e-05, 5.95624e-05, 8.45178e-05, 0.00010578", \
            "1.24362e-05, 1.55209e-05, 1.19422e-05, 2.4942e-05, 3.92333e-05, 6.10721e-05, 8.50064e-05", \
            "4.94494e-05, 4.35159e-05, 3.11621e-05, 2.79988e-05, 3.47465e-05, 4.53418e-05, 6.38994e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.000966297, 0.000981087, 0.000994849, 0.00100598, 0.00100798, 0.00103361, 0.00104913", \
            "0.000944237, 0.000961127, 0.000981094, 0.000999374, 0.00101146, 0.00101686, 0.00104714", \
            "0.000924892, 0.000940102, 0.000961143, 0.000984487, 0.00100323, 0.000996337, 0.00101048", \
            "0.000913711, 0.000936751, 0.000934692, 0.000962811, 0.000989114, 0.00100718, 0.000969601", \
            "0.000901307, 0.000907702, 0.000925593, 0.000951499, 0.000962802, 0.00099209, 0.00100275", \
            "0.00092102, 0.000931274, 0.000911341, 0.000966731, 0.000997053, 0.000956861, 0.00098672", \
            "0.000952865, 0.000967606, 0.000889827, 0.000969223, 0.00102565, 0.00107251, 0.000931133" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000468997, 0.000475893, 0.000481274, 0.000486955, 0.000484281, 0.000498681, 0.000505662", \
            "0.000455659, 0.000463617, 0.000472736, 0.000480682, 0.00048481, 0.000485253, 0.000494505", \
            "0.000445016, 0.000451215, 0.000459735, 0.000470177, 0.000477732, 0.000472386, 0.00047926", \
            "0.000443281, 0.000440335, 0.000448761, 0.000457718, 0.000469092, 0.000482667, 0.000490192", \
            "0.000426549, 0.000439699, 0.000445194, 0.000445592, 0.000456024, 0.000467897, 0.000476663", \
            "0.000412611, 0.00043247, 0.000426704, 0.000438794, 0.000445255, 0.000458059, 0.000469898", \
            "0.000409115, 0.000411561, 0.000451464, 0.000414431, 0.000435304, 0.000447809, 0.000460054" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00307704;
      rise_capacitance : 0.00307682;
      fall_capacitance : 0.00307725;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00279715;
      rise_capacitance : 0.00285138;
      fall_capacitance : 0.00274293;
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
            "0.306099, 0.36265, 0.47355, 0.692606, 1.15465, 2.17155, 4.35366", \
            "0.474506, 0.531126, 0.642692, 0.863222, 1.32768, 2.35958, 4.51863", \
            "0.807764, 0.872762, 0.983818, 1.20455, 1.67071, 2.70633, 4.87792", \
            "1.38925, 1.50646, 1.68086, 1.92644, 2.39199, 3.4302, 5.60804", \
            "2.38352, 2.59637, 2.91466, 3.34665, 3.93753, 4.97444, 7.15639", \
            "4.01568, 4.41588, 5.00694, 5.7984, 6.85257, 8.25599, 10.4384", \
            "6.59843, 7.37334, 8.49297, 9.99682, 11.9222, 14.4376, 17.4854" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.188737, 0.26368, 0.41351, 0.71329, 1.35065, 2.77431, 5.77328", \
            "0.192073, 0.263869, 0.413532, 0.713223, 1.35061, 2.775, 5.77312", \
            "0.263021, 0.311329, 0.431543, 0.713345, 1.35042, 2.7749, 5.77267", \
            "0.486508, 0.532232, 0.60262, 0.79997, 1.35922, 2.77486, 5.77204", \
            "0.925047, 0.998571, 1.10403, 1.25969, 1.6077, 2.80474, 5.77285", \
            "1.80883, 1.92516, 2.09139, 2.31467, 2.66385, 3.39592, 5.8532", \
            "3.59676, 3.76287, 4.05758, 4.37786, 4.93049, 5.71452, 7.20366" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.385506, 0.472505, 0.643575, 0.981802, 1.6957, 3.27884, 6.64405", \
            "0.537604, 0.624814, 0.796939, 1.13699, 1.85393, 3.44847, 6.78785", \
            "0.853595, 0.938009, 1.10863, 1.44885, 2.1675, 3.76678, 7.12256", \
            "1.43358, 1.56565, 1.77324, 2.11202, 2.82841, 4.42914, 7.79231", \
            "2.42465, 2.65391, 2.99962, 3.49867, 4.25354, 5.84644, 9.21031", \
            "4.07623, 4.48108, 5.09023, 5.93605, 7.12662, 8.88178, 12.2258", \
            "6.74517, 7.51396, 8.6156, 10.1331, 12.1832, 14.9989, 18.7597" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.28265, 0.393603, 0.614623, 1.05603, 1.99365, 4.08916, 8.50051", \
            "0.279851, 0.39259, 0.614489, 1.05599, 1.99365, 4.0889, 8.50078", \
            "0.325781, 0.415179, 0.616902, 1.05595, 1.99359, 4.08899, 8.50036", \
            "0.544727, 0.607669, 0.741017, 1.09691, 1.99363, 4.08928, 8.5002", \
            "1.00123, 1.09066, 1.2323, 1.46592, 2.14458, 4.08935, 8.50059", \
            "1.91183, 2.03897, 2.24332, 2.54726, 3.05069, 4.46453, 8.50616", \
            "3.76381, 3.94486, 4.26473, 4.69622, 5.39697, 6.50733, 9.38583" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.387748, 0.447912, 0.563742, 0.788192, 1.25521, 2.27576, 4.45993", \
            "0.550861, 0.61126, 0.728376, 0.955225, 1.42601, 2.4629, 4.62348", \
            "0.888484, 0.948145, 1.06464, 1.29211, 1.76549, 2.8076, 4.98257", \
            "1.53351, 1.62796, 1.77617, 2.00915, 2.4825, 3.52815, 5.71045", \
            "2.64379, 2.81422, 3.08417, 3.47159, 4.02371, 5.06787, 7.25539", \
            "4.51711, 4.82559, 5.32043, 6.01805, 7.00013, 8.34854, 10.5343", \
            "7.60152, 8.19022, 9.1081, 10.3932, 12.1979, 14.6029, 17.5868" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.219675, 0.29528, 0.446095, 0.747159, 1.38607, 2.81141, 5.81034", \
            "0.220007, 0.29546, 0.446116, 0.747165, 1.3861, 2.81204, 5.81107", \
            "0.245644, 0.309909, 0.449367, 0.747558, 1.38617, 2.81216, 5.81072", \
            "0.42097, 0.470772, 0.565813, 0.797091, 1.38826, 2.81222, 5.81104", \
            "0.792707, 0.885033, 1.01268, 1.18768, 1.59351, 2.83159, 5.81115", \
            "1.54568, 1.69087, 1.90848, 2.19031, 2.58355, 3.35601, 5.87376", \
            "3.04662, 3.3518, 3.69934, 4.18045, 4.77215, 5.6118, 7.16827" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.530671, 0.616533, 0.786335, 1.12391, 1.83814, 3.42899, 6.79546", \
            "0.676837, 0.763025, 0.933809, 1.27265, 1.98891, 3.58645, 6.93624", \
            "0.968822, 1.05491, 1.22566, 1.56511, 2.28321, 3.88402, 7.23898", \
            "1.51499, 1.6222, 1.81536, 2.15996, 2.87918, 4.48138, 7.8478", \
            "2.48238, 2.64735, 2.91991, 3.36367, 4.13986, 5.74718, 9.11793", \
            "4.08336, 4.36655, 4.84163, 5.53055, 6.60659, 8.41458, 11.8008", \
            "6.53572, 7.07862, 7.96801, 9.22657, 11.005, 13.6129, 17.5161" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.283924, 0.394106, 0.614693, 1.05597, 1.9936, 4.08906, 8.50055", \
            "0.283914, 0.394101, 0.614703, 1.05601, 1.99366, 4.08893, 8.50039", \
            "0.293408, 0.398431, 0.615181, 1.05601, 1.99348, 4.0892, 8.50089", \
            "0.377551, 0.479564, 0.67407, 1.07991, 1.99384, 4.08892, 8.50072", \
            "0.594914, 0.718401, 0.927317, 1.29262, 2.09894, 4.0963, 8.50089", \
            "1.12185, 1.28206, 1.53989, 1.94262, 2.69052, 4.38898, 8.52709", \
            "2.22858, 2.50769, 2.90434, 3.44539, 4.25214, 5.80884, 9.24559" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.422386, 0.485404, 0.605598, 0.836151, 1.3107, 2.33964, 4.53176", \
            "0.58567, 0.649201, 0.770605, 1.00299, 1.48058, 2.52511, 4.69291", \
            "0.924842, 0.98683, 1.10757, 1.34077, 1.82062, 2.86981, 5.05185", \
            "1.60893, 1.69265, 1.82961, 2.0595, 2.53884, 3.59132, 5.78026", \
            "2.81195, 2.95625, 3.19476, 3.5516, 4.08271, 5.13315, 7.32656", \
            "4.87188, 5.12951, 5.55107, 6.18818, 7.10922, 8.41849, 10.6072", \
            "8.33469, 8.80471, 9.58293, 10.7472, 12.414, 14.7454, 17.6664" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.262602, 0.339511, 0.491718, 0.793744, 1.43385, 2.86189, 5.8642", \
            "0.262126, 0.339322, 0.491605, 0.793742, 1.43387, 2.86163, 5.86293", \
            "0.269907, 0.340602, 0.490027, 0.793834, 1.4339, 2.86132, 5.86417", \
            "0.414299, 0.461472, 0.570053, 0.823973, 1.43373, 2.86108, 5.86392", \
            "0.75773, 0.844512, 0.979903, 1.15581, 1.59725, 2.87467, 5.86354", \
            "1.43343, 1.5799, 1.8161, 2.12317, 2.52546, 3.36667, 5.92146", \
            "2.77512, 3.05342, 3.49648, 3.98824, 4.67057, 5.56251, 7.15735" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.606676, 0.692074, 0.861425, 1.19859, 1.91243, 3.50118, 6.87382", \
            "0.765242, 0.850937, 1.02107, 1.35926, 2.07502, 3.67246, 7.02198", \
            "1.08176, 1.16725, 1.33742, 1.6762, 2.39383, 3.99314, 7.35104", \
            "1.68943, 1.78345, 1.95922, 2.29801, 3.01556, 4.61688, 7.98564", \
            "2.77548, 2.90256, 3.13013, 3.53048, 4.27616, 5.8796, 9.24879", \
            "4.61373, 4.8256, 5.19416, 5.78062, 6.75607, 8.50816, 11.887", \
            "7.56923, 7.96757, 8.64472, 9.68568, 11.2684, 13.6821, 17.501" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284098, 0.39406, 0.614676, 1.05594, 1.99353, 4.08893, 8.5001", \
            "0.284221, 0.394116, 0.614694, 1.05593, 1.99358, 4.08921, 8.50095", \
            "0.285414, 0.394432, 0.615084, 1.05611, 1.99363, 4.0893, 8.50022", \
            "0.325146, 0.427947, 0.635775, 1.0619, 1.99395, 4.08894, 8.50062", \
            "0.46878, 0.5903, 0.803109, 1.19706, 2.05441, 4.09031, 8.50032", \
            "0.852639, 0.998365, 1.25856, 1.68703, 2.51743, 4.31412, 8.52015", \
            "1.66015, 1.94193, 2.32602, 2.90321, 3.83239, 5.5361, 9.13276" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.44098, 0.507846, 0.63394, 0.872318, 1.35648, 2.39591, 4.59898", \
            "0.606486, 0.673605, 0.800435, 1.0401, 1.52677, 2.58144, 4.76021", \
            "0.948972, 1.01396, 1.13946, 1.37932, 1.86783, 2.92679, 5.11866", \
            "1.65798, 1.73752, 1.86743, 2.10049, 2.58741, 3.64948, 5.84803", \
            "2.92138, 3.06018, 3.28134, 3.61755, 4.13473, 5.1922, 7.39571", \
            "5.10193, 5.33834, 5.73371, 6.3209, 7.20444, 8.48098, 10.6767", \
            "8.84564, 9.27461, 9.96727, 11.0327, 12.6032, 14.8727, 17.742" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.300431, 0.379283, 0.533746, 0.838138, 1.47959, 2.90868, 5.91501", \
            "0.298032, 0.377764, 0.533075, 0.83789, 1.47957, 2.90938, 5.91522", \
            "0.293511, 0.370702, 0.5275, 0.836163, 1.47944, 2.90947, 5.91453", \
            "0.412324, 0.465019, 0.585166, 0.850227, 1.4772, 2.90942, 5.91373", \
            "0.748209, 0.831825, 0.95694, 1.14582, 1.61582, 2.91469, 5.91464", \
            "1.36804, 1.53329, 1.7543, 2.07398, 2.48149, 3.37355, 5.96512", \
            "2.62587, 2.90558, 3.31668, 3.86158, 4.58127, 5.50781, 7.14216" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.639311, 0.724549, 0.893848, 1.23088, 1.94473, 3.53272, 6.90858", \
            "0.813157, 0.89865, 1.06855, 1.40685, 2.12325, 3.71694, 7.06886", \
            "1.14578, 1.23115, 1.40104, 1.73961, 2.45688, 4.05933, 7.41137", \
            "1.7924, 1.88038, 2.05081, 2.38892, 3.10624, 4.70731, 8.08291", \
            "2.96724, 3.07861, 3.28381, 3.65971, 4.38972, 5.99142, 9.36054", \
            "5.00123, 5.17006, 5.46578, 5.9791, 6.88865, 8.59869, 11.9729", \
            "8.36902, 8.66927, 9.20291, 10.085, 11.4616, 13.7386, 17.4912" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.284084, 0.394131, 0.61472, 1.05594, 1.99361, 4.08908, 8.5017", \
            "0.284239, 0.394166, 0.614651, 1.05601, 1.99364, 4.08897, 8.501", \
            "0.284822, 0.394821, 0.61476, 1.056, 1.99363, 4.0888, 8.50022", \
            "0.30473, 0.408021, 0.622144, 1.05739, 1.99393, 4.08923, 8.50005", \
            "0.400614, 0.527396, 0.730403, 1.1407, 2.02685, 4.08986, 8.50056", \
            "0.698687, 0.828952, 1.06677, 1.52965, 2.38129, 4.2558, 8.51341", \
            "1.30153, 1.58117, 1.94574, 2.55228, 3.45357, 5.30394, 9.04425" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00106183, 0.00107435, 0.00108548, 0.00109205, 0.00108815, 0.00110453, 0.0011115", \
            "0.00103337, 0.00104817, 0.00106665, 0.00108287, 0.00109079, 0.00108959, 0.0011136", \
            "0.00100537, 0.00101942, 0.00103809, 0.0010603, 0.0010774, 0.0010666, 0.00107477", \
            "0.000989423, 0.00100471, 0.00100341, 0.00102872, 0.00105404, 0.00107102, 0.00102962", \
            "0.000968054, 0.000990346, 0.000994327, 0.000998792, 0.00101727, 0.00104583, 0.00105574", \
            "0.000976132, 0.000997878, 0.000953259, 0.0010026, 0.00103008, 0.000999659, 0.00102901", \
            "0.000992736, 0.00100903, 0.000972185, 0.000978696, 0.001063, 0.00109432, 0.000962504" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000661197, 0.000672387, 0.000684797, 0.000694753, 0.000704778, 0.000708666, 0.000699439", \
            "0.00063279, 0.000646183, 0.000662432, 0.000678077, 0.000690718, 0.00070129, 0.000696082", \
            "0.000607309, 0.000619663, 0.000636573, 0.000656399, 0.000676132, 0.00068869, 0.000700451", \
            "0.000590499, 0.000593277, 0.000610744, 0.000630169, 0.000653052, 0.000674256, 0.000687829", \
            "0.00058071, 0.000577888, 0.000596214, 0.000606631, 0.0006273, 0.000652248, 0.000673567", \
            "0.000562611, 0.000570443, 0.000590235, 0.000598999, 0.000601662, 0.000627438, 0.000651907", \
            "0.000586933, 0.000589104, 0.000608839, 0.000576648, 0.00058854, 0.000605732, 0.000629061" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0016813, 0.00172141, 0.00176484, 0.00180628, 0.00183844, 0.00188057, 0.00192255", \
            "0.00161487, 0.00165781, 0.00171296, 0.00177183, 0.00182415, 0.001864, 0.00192032", \
            "0.00156004, 0.00159822, 0.00165092, 0.00171643, 0.00178435, 0.00182618, 0.00187602", \
            "0.00152923, 0.00155312, 0.00159426, 0.00165471, 0.00172946, 0.00180453, 0.00181694", \
            "0.00150731, 0.00153294, 0.00158173, 0.00159437, 0.00166565, 0.00174822, 0.0018172", \
            "0.00148392, 0.00151469, 0.0015229, 0.0015799, 0.00164763, 0.00167764, 0.00176055", \
            "0.0015238, 0.00153273, 0.00159499, 0.00153903, 0.00169221, 0.00174808, 0.00167264" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000955806, 0.000962441, 0.00096992, 0.000975808, 0.000971466, 0.000989905, 0.00098054", \
            "0.000935061, 0.000943496, 0.000953886, 0.000962749, 0.000969321, 0.000975731, 0.000977322", \
            "0.00091987, 0.000927027, 0.000937452, 0.000949766, 0.000963514, 0.000969239, 0.000970506", \
            "0.000912761, 0.00090973, 0.00092105, 0.000932757, 0.000947309, 0.000964633, 0.00096623", \
            "0.000887453, 0.00090421, 0.000909476, 0.000913347, 0.000928727, 0.000944779, 0.000957428", \
            "0.000907716, 0.000894826, 0.000906086, 0.000911943, 0.000913049, 0.000928333, 0.00094481", \
            "0.000915206, 0.000892885, 0.000874642, 0.000905316, 0.0008945, 0.000920385, 0.000932152" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00174113, 0.00178462, 0.00183126, 0.0018786, 0.00192283, 0.00197639, 0.00203638", \
            "0.00168182, 0.00172865, 0.00178459, 0.00184391, 0.00190092, 0.00195004, 0.00201723", \
            "0.00162893, 0.00167395, 0.00173121, 0.00179775, 0.00186628, 0.00191372, 0.00197287", \
            "0.00159704, 0.00162711, 0.00168174, 0.0017458, 0.00182316, 0.00190018, 0.00191871", \
            "0.00158273, 0.00160278, 0.00168022, 0.0016877, 0.00177063, 0.00185743, 0.0019296", \
            "0.00157845, 0.00158182, 0.00164066, 0.00167317, 0.00174842, 0.00179916, 0.00188723", \
            "0.00163229, 0.00161611, 0.00173085, 0.00162278, 0.00180123, 0.00186529, 0.00181242" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00192048, 0.00192532, 0.00193011, 0.0019321, 0.00191305, 0.00189687, 0.00194445", \
            "0.00190349, 0.00190961, 0.00191717, 0.00192619, 0.00190417, 0.0019358, 0.00193769", \
            "0.00189698, 0.00190398, 0.00191345, 0.00192391, 0.00193335, 0.00199003, 0.00192272", \
            "0.00187633, 0.00188439, 0.00188917, 0.00189299, 0.00190705, 0.00188994, 0.00190615", \
            "0.00188748, 0.00187349, 0.00188864, 0.00188338, 0.00189295, 0.00190448, 0.00197344", \
            "0.0018535, 0.00189116, 0.00184524, 0.00187466, 0.00186633, 0.00187867, 0.00189054", \
            "0.00186186, 0.00189995, 0.00181698, 0.00190357, 0.00185093, 0.00188113, 0.00188869" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0018088, 0.00186433, 0.00192395, 0.00198517, 0.00204129, 0.00211319, 0.0021904", \
            "0.00176762, 0.00182442, 0.00188928, 0.00195696, 0.00202382, 0.00208594, 0.00216705", \
            "0.00172867, 0.00178388, 0.00184997, 0.00192274, 0.00199717, 0.00205334, 0.00212323", \
            "0.00170203, 0.00174411, 0.00181059, 0.00188292, 0.00196581, 0.00204772, 0.00207465", \
            "0.00168901, 0.00172592, 0.0018143, 0.00183064, 0.00192432, 0.00201691, 0.00209365", \
            "0.00172057, 0.00171577, 0.0018036, 0.00182349, 0.00189774, 0.00196921, 0.00206341", \
            "0.00178919, 0.00176755, 0.00188337, 0.00177156, 0.00194919, 0.00202816, 0.00199887" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.00282176, 0.00282571, 0.00282933, 0.0028302, 0.00281418, 0.00276747, 0.00288068", \
            "0.00280828, 0.00281366, 0.00282041, 0.00281877, 0.00280999, 0.00279856, 0.00284712", \
            "0.00279742, 0.00280215, 0.00280965, 0.00281693, 0.00283102, 0.00290025, 0.00282979", \
            "0.0027871, 0.00280094, 0.00281037, 0.00282149, 0.00283356, 0.0028547, 0.00302663", \
            "0.00278509, 0.00279404, 0.0028132, 0.00282101, 0.00283057, 0.00284289, 0.00280911", \
            "0.00272369, 0.00278275, 0.00275402, 0.00281223, 0.00282827, 0.00284657, 0.00286002", \
            "0.00267357, 0.00274765, 0.00272152, 0.00282418, 0.00279042, 0.00282115, 0.00282855" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321676;
      rise_capacitance : 0.00321623;
      fall_capacitance : 0.0032173;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00613681;
      rise_capacitance : 0.00630095;
      fall_capacitance : 0.00597267;
      max_transition : 21.6;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00575386;
      rise_capacitance : 0.0059459;
      fall_capacitance : 0.00556182;
      max_transition : 21.6;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00566748;
      rise_capacitance : 0.00588229;
      fall_capacitance : 0.00545266;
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
            "0.326195, 0.388558, 0.512363, 0.759, 1.28182, 2.44089, 4.90917", \
            "0.496735, 0.559283, 0.683549, 0.931046, 1.45557, 2.62392, 5.07286", \
            "0.813392, 0.882731, 1.00781, 1.2557, 1.78109, 2.95322, 5.40895", \
            "1.36208, 1.46899, 1.64317, 1.91689, 2.44421, 3.61804, 6.08368", \
            "2.28491, 2.47738, 2.76411, 3.18901, 3.83808, 5.02278, 7.49443", \
            "3.75745, 4.1118, 4.64305, 5.3847, 6.42474, 7.96023, 10.4696", \
            "5.91054, 6.62042, 7.64795, 9.06649, 10.9058, 13.418, 16.7576" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134654, 0.214845, 0.375486, 0.696554, 1.37873, 2.90256, 6.11151", \
            "0.135425, 0.215247, 0.375505, 0.696617, 1.37875, 2.90336, 6.113", \
            "0.16208, 0.233192, 0.381375, 0.696819, 1.37873, 2.90336, 6.11151", \
            "0.266159, 0.345634, 0.482991, 0.747917, 1.38336, 2.90299, 6.11186", \
            "0.482835, 0.608693, 0.790799, 1.06106, 1.57088, 2.92868, 6.11298", \
            "0.945083, 1.13683, 1.42307, 1.79386, 2.35323, 3.40051, 6.19216", \
            "1.97923, 2.32797, 2.79194, 3.37261, 4.06959, 5.19156, 7.32596" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.412338, 0.506672, 0.68876, 1.0438, 1.78686, 3.42083, 6.90062", \
            "0.582848, 0.677504, 0.86075, 1.21782, 1.96407, 3.6161, 7.07246", \
            "0.933571, 1.02738, 1.21024, 1.56811, 2.31669, 3.973, 7.44175", \
            "1.64487, 1.76596, 1.95467, 2.31064, 3.05926, 4.71917, 8.19436", \
            "2.91376, 3.13552, 3.46435, 3.9071, 4.65197, 6.31111, 9.79251", \
            "5.13052, 5.5393, 6.13497, 6.94242, 8.01768, 9.70105, 13.1772", \
            "9.00026, 9.7315, 10.8464, 12.3171, 14.3009, 16.9052, 20.4721" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.248041, 0.37058, 0.613746, 1.09735, 2.12132, 4.40337, 9.20341", \
            "0.248259, 0.370672, 0.613776, 1.09739, 2.12136, 4.40455, 9.20371", \
            "0.261029, 0.37426, 0.614234, 1.09747, 2.12133, 4.40426, 9.20297", \
            "0.414655, 0.489684, 0.668992, 1.10361, 2.12159, 4.40428, 9.2033", \
            "0.806583, 0.922016, 1.06588, 1.34288, 2.1722, 4.40509, 9.20394", \
            "1.59067, 1.78315, 2.02811, 2.34708, 2.82747, 4.56156, 9.20477", \
            "3.16663, 3.50782, 3.96319, 4.49233, 5.09745, 6.08401, 9.5984" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.265166, 0.329805, 0.455405, 0.703158, 1.22609, 2.38624, 4.85464", \
            "0.415559, 0.479714, 0.605834, 0.854701, 1.37976, 2.54809, 4.99246", \
            "0.679678, 0.773002, 0.911052, 1.15936, 1.68525, 2.85699, 5.31616", \
            "1.10992, 1.26941, 1.49316, 1.804, 2.3294, 3.50139, 5.96626", \
            "1.8014, 2.08664, 2.47553, 2.9855, 3.69857, 4.88007, 7.34393", \
            "2.81514, 3.35384, 4.05963, 4.95461, 6.14245, 7.78556, 10.2743", \
            "4.09812, 5.14964, 6.48901, 8.1575, 10.249, 13.0011, 16.5033" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.134441, 0.214879, 0.375557, 0.696668, 1.3788, 2.90326, 6.11273", \
            "0.148985, 0.218808, 0.375416, 0.696497, 1.37873, 2.90296, 6.11224", \
            "0.241676, 0.293545, 0.410907, 0.70042, 1.37855, 2.90326, 6.11303", \
            "0.435484, 0.506473, 0.619235, 0.820648, 1.40048, 2.90335, 6.11316", \
            "0.831027, 0.929406, 1.08365, 1.30912, 1.70803, 2.96011, 6.11173", \
            "1.654, 1.79746, 2.00295, 2.29993, 2.77748, 3.65166, 6.25707", \
            "3.33383, 3.57332, 3.88548, 4.27833, 4.94535, 5.97401, 7.79178" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.336246, 0.43052, 0.611482, 0.963564, 1.70238, 3.33143, 6.80556", \
            "0.506614, 0.59934, 0.78065, 1.13546, 1.87823, 3.52564, 6.9775", \
            "0.857643, 0.94942, 1.12824, 1.48286, 2.22837, 3.88089, 7.3459", \
            "1.50141, 1.65897, 1.87273, 2.22343, 2.96801, 4.62486, 8.0966", \
            "2.62853, 2.92148, 3.31333, 3.80913, 4.5595, 6.21346, 9.69165", \
            "4.5591, 5.11183, 5.83582, 6.7454, 7.90427, 9.60145, 13.0746", \
            "7.8431, 8.88365, 10.2505, 11.9556, 14.0852, 16.7818, 20.3637" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.195974, 0.31571, 0.555266, 1.03436, 2.05247, 4.32827, 9.11937", \
            "0.196176, 0.315842, 0.555276, 1.03438, 2.05244, 4.32807, 9.11896", \
            "0.243314, 0.334768, 0.555578, 1.03444, 2.05238, 4.32802, 9.11937", \
            "0.454805, 0.511633, 0.650874, 1.05216, 2.05271, 4.32825, 9.11919", \
            "0.900124, 0.995347, 1.11864, 1.34117, 2.12359, 4.32858, 9.11863", \
            "1.78624, 1.94039, 2.15046, 2.40485, 2.83408, 4.50349, 9.12063", \
            "3.51648, 3.81657, 4.19629, 4.61342, 5.19787, 6.08677, 9.53816" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.0018429, 0.00184655, 0.00184788, 0.00184644, 0.00183546, 0.00184592, 0.00186823", \
            "0.00183499, 0.0018399, 0.00184508, 0.00184799, 0.00184499, 0.00183475, 0.00185593", \
            "0.00182304, 0.00183266, 0.00183881, 0.00184462, 0.00184948, 0.00185874, 0.0018219", \
            "0.00183221, 0.00183333, 0.00182449, 0.00183788, 0.00184436, 0.00183358, 0.00182056", \
            "0.00183938, 0.00181164, 0.00184557, 0.00185764, 0.00183425, 0.00184189, 0.00184044", \
            "0.00179962, 0.00176827, 0.00185613, 0.00178658, 0.00186986, 0.00182032, 0.00182992", \
            "0.00179634, 0.00177133, 0.0018644, 0.00177686, 0.00173246, 0.0018775, 0.00179008" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-3.64851e-05, -1.54439e-05, 8.55535e-06, 3.15674e-05, 5.40462e-05, 8.09749e-05, 9.78406e-05", \
            "-6.80464e-05, -4.53661e-05, -1.74298e-05, 1.19682e-05, 4.05256e-05, 6.80458e-05, 8.75539e-05", \
            "-9.31185e-05, -7.2267e-05, -4.45927e-05, -1.17701e-05, 2.4033e-05, 5.51518e-05, 8.35963e-05", \
            "-0.000110999, -9.37385e-05, -6.81143e-05, -3.77169e-05, -3.43085e-07, 3.85213e-05, 7.12826e-05", \
            "-0.000124678, -0.000106225, -8.60146e-05, -5.88007e-05, -2.51405e-05, 1.5572e-05, 5.46057e-05", \
            "-0.000115866, -0.000107862, -9.41172e-05, -7.15025e-05, -4.36453e-05, -7.87464e-06, 3.223e-05", \
            "-8.59764e-05, -8.25302e-05, -8.36347e-05, -6.70974e-05, -4.83288e-05, -2.21531e-05, 1.08876e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "0.00135078, 0.00136519, 0.00137501, 0.00137831, 0.00136823, 0.00138395, 0.00138453", \
            "0.00132622, 0.00134408, 0.00136069, 0.00137219, 0.00137398, 0.00136199, 0.00138692", \
            "0.00130949, 0.00131765, 0.00133981, 0.00135796, 0.00136893, 0.00136396, 0.0013379", \
            "0.00128137, 0.0013057, 0.0013216, 0.00133508, 0.00135505, 0.00136508, 0.00134334", \
            "0.00126222, 0.001306, 0.00130256, 0.00133996, 0.00132814, 0.00135112, 0.00135548", \
            "0.00129593, 0.00130168, 0.00126909, 0.00126158, 0.00134749, 0.00131594, 0.00134238", \
            "0.00132412, 0.00131527, 0.00135699, 0.00122246, 0.00124507, 0.00136844, 0.00128658" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "-0.000275968, -0.000244204, -0.000212426, -0.000188768, -0.000171999, -0.000157301, -0.00015682", \
            "-0.00031242, -0.000285739, -0.000252134, -0.000218042, -0.000190335, -0.000170903, -0.000161734", \
            "-0.000337734, -0.000317789, -0.000290699, -0.000256184, -0.000218652, -0.000189505, -0.000170299", \
            "-0.000353774, -0.00034169, -0.000321001, -0.000294119, -0.000257849, -0.000218409, -0.000189326", \
            "-0.000364412, -0.000357212, -0.00034152, -0.000322751, -0.00029537, -0.000257221, -0.000218384", \
            "-0.000365994, -0.000361424, -0.000351227, -0.000338389, -0.000321749, -0.000293855, -0.000256799", \
            "-0.000333919, -0.000337401, -0.000342577, -0.000337189, -0.000329742, -0.000316505, -0.000291561" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00321548;
      rise_capacitance : 0.00313581;
      fall_capacitance : 0.00329514;
      max_transition : 21.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00353415;
      rise_capacitance : 0.00353333;
      fall_capacitance : 0.00353497;
      max_transition : 21.6;
    }
  }
}
