/* Written by tests/cases/liberty/make_four_cells.py: kumo.char.liberty's text of made-up figures. */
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
    cell_leakage_power : 13.65;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 17.3;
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
            "0.002, 0.003, 0.00400001, 0.00500001, 0.00600001, 0.00700001, 0.00800001", \
            "0.00400001, 0.00600001, 0.00800001, 0.01, 0.012, 0.014, 0.016", \
            "0.00600001, 0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024", \
            "0.00800001, 0.012, 0.016, 0.02, 0.024, 0.028, 0.032", \
            "0.01, 0.015, 0.02, 0.025, 0.03, 0.035, 0.0400001", \
            "0.012, 0.018, 0.024, 0.03, 0.036, 0.0420001, 0.0480001", \
            "0.014, 0.021, 0.028, 0.035, 0.0420001, 0.0490001, 0.0560001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.004, 0.005, 0.00600001, 0.00700001, 0.00800001, 0.00900001, 0.01", \
            "0.00600001, 0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.00800001, 0.011, 0.014, 0.017, 0.02, 0.023, 0.026", \
            "0.01, 0.014, 0.018, 0.022, 0.026, 0.03, 0.034", \
            "0.012, 0.017, 0.022, 0.027, 0.032, 0.037, 0.0420001", \
            "0.014, 0.02, 0.026, 0.032, 0.038, 0.0440001, 0.0500001", \
            "0.016, 0.023, 0.03, 0.037, 0.0440001, 0.0510001, 0.0580001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.003, 0.004, 0.00500001, 0.00600001, 0.00700001, 0.00800001, 0.00900001", \
            "0.00500001, 0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017", \
            "0.00700001, 0.01, 0.013, 0.016, 0.019, 0.022, 0.025", \
            "0.00900001, 0.013, 0.017, 0.021, 0.025, 0.029, 0.033", \
            "0.011, 0.016, 0.021, 0.026, 0.031, 0.036, 0.0410001", \
            "0.013, 0.019, 0.025, 0.031, 0.037, 0.0430001, 0.0490001", \
            "0.015, 0.022, 0.029, 0.036, 0.0430001, 0.0500001, 0.0570001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.0001, -0.0002, -0.0003, -0.0004, -0.0005, -0.0006, -0.0007", \
            "0, -0.0001, -0.0002, -0.0003, -0.0004, -0.0005, -0.0006", \
            "0.0001, 0, -0.0001, -0.0002, -0.0003, -0.0004, -0.0005", \
            "0.0002, 0.0001, 0, -0.0001, -0.0002, -0.0003, -0.0004", \
            "0.0003, 0.0002, 0.0001, 0, -0.0001, -0.0002, -0.0003", \
            "0.0004, 0.0003, 0.0002, 0.0001, 0, -0.0001, -0.0002", \
            "0.0005, 0.0004, 0.0003, 0.0002, 0.0001, 0, -0.0001" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.0001, 0.0002, 0.0003, 0.0004, 0.0005, 0.0006, 0.0007", \
            "0, 0.0001, 0.0002, 0.0003, 0.0004, 0.0005, 0.0006", \
            "-0.0001, 0, 0.0001, 0.0002, 0.0003, 0.0004, 0.0005", \
            "-0.0002, -0.0001, 0, 0.0001, 0.0002, 0.0003, 0.0004", \
            "-0.0003, -0.0002, -0.0001, 0, 0.0001, 0.0002, 0.0003", \
            "-0.0004, -0.0003, -0.0002, -0.0001, 0, 0.0001, 0.0002", \
            "-0.0005, -0.0004, -0.0003, -0.0002, -0.0001, 0, 0.0001" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00245;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0025;
      max_transition : 1.86;
    }
  }
  cell (kumo_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 20.95;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 17.3;
      when : "!A&B";
    }
    leakage_power () {
      value : 24.6;
      when : "A&!B";
    }
    leakage_power () {
      value : 31.9;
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
            "0.003, 0.004, 0.00500001, 0.00600001, 0.00700001, 0.00800001, 0.00900001", \
            "0.00500001, 0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017", \
            "0.00700001, 0.01, 0.013, 0.016, 0.019, 0.022, 0.025", \
            "0.00900001, 0.013, 0.017, 0.021, 0.025, 0.029, 0.033", \
            "0.011, 0.016, 0.021, 0.026, 0.031, 0.036, 0.0410001", \
            "0.013, 0.019, 0.025, 0.031, 0.037, 0.0430001, 0.0490001", \
            "0.015, 0.022, 0.029, 0.036, 0.0430001, 0.0500001, 0.0570001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.004, 0.005, 0.00600001, 0.00700001, 0.00800001, 0.00900001, 0.01", \
            "0.00600001, 0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.00800001, 0.011, 0.014, 0.017, 0.02, 0.023, 0.026", \
            "0.01, 0.014, 0.018, 0.022, 0.026, 0.03, 0.034", \
            "0.012, 0.017, 0.022, 0.027, 0.032, 0.037, 0.0420001", \
            "0.014, 0.02, 0.026, 0.032, 0.038, 0.0440001, 0.0500001", \
            "0.016, 0.023, 0.03, 0.037, 0.0440001, 0.0510001, 0.0580001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.004, 0.005, 0.00600001, 0.00700001, 0.00800001, 0.00900001, 0.01", \
            "0.00600001, 0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.00800001, 0.011, 0.014, 0.017, 0.02, 0.023, 0.026", \
            "0.01, 0.014, 0.018, 0.022, 0.026, 0.03, 0.034", \
            "0.012, 0.017, 0.022, 0.027, 0.032, 0.037, 0.0420001", \
            "0.014, 0.02, 0.026, 0.032, 0.038, 0.0440001, 0.0500001", \
            "0.016, 0.023, 0.03, 0.037, 0.0440001, 0.0510001, 0.0580001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000101, -0.000202, -0.000303, -0.000404, -0.000505, -0.000606, -0.000707", \
            "0, -0.000101, -0.000202, -0.000303, -0.000404, -0.000505, -0.000606", \
            "0.000101, 0, -0.000101, -0.000202, -0.000303, -0.000404, -0.000505", \
            "0.000202, 0.000101, 0, -0.000101, -0.000202, -0.000303, -0.000404", \
            "0.000303, 0.000202, 0.000101, 0, -0.000101, -0.000202, -0.000303", \
            "0.000404, 0.000303, 0.000202, 0.000101, 0, -0.000101, -0.000202", \
            "0.000505, 0.000404, 0.000303, 0.000202, 0.000101, 0, -0.000101" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000101, 0.000202, 0.000303, 0.000404, 0.000505, 0.000606, 0.000707", \
            "0, 0.000101, 0.000202, 0.000303, 0.000404, 0.000505, 0.000606", \
            "-0.000101, 0, 0.000101, 0.000202, 0.000303, 0.000404, 0.000505", \
            "-0.000202, -0.000101, 0, 0.000101, 0.000202, 0.000303, 0.000404", \
            "-0.000303, -0.000202, -0.000101, 0, 0.000101, 0.000202, 0.000303", \
            "-0.000404, -0.000303, -0.000202, -0.000101, 0, 0.000101, 0.000202", \
            "-0.000505, -0.000404, -0.000303, -0.000202, -0.000101, 0, 0.000101" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000102, -0.000204, -0.000306, -0.000408, -0.00051, -0.000612, -0.000714", \
            "0, -0.000102, -0.000204, -0.000306, -0.000408, -0.00051, -0.000612", \
            "0.000102, 0, -0.000102, -0.000204, -0.000306, -0.000408, -0.00051", \
            "0.000204, 0.000102, 0, -0.000102, -0.000204, -0.000306, -0.000408", \
            "0.000306, 0.000204, 0.000102, 0, -0.000102, -0.000204, -0.000306", \
            "0.000408, 0.000306, 0.000204, 0.000102, 0, -0.000102, -0.000204", \
            "0.00051, 0.000408, 0.000306, 0.000204, 0.000102, 0, -0.000102" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000102, 0.000204, 0.000306, 0.000408, 0.00051, 0.000612, 0.000714", \
            "0, 0.000102, 0.000204, 0.000306, 0.000408, 0.00051, 0.000612", \
            "-0.000102, 0, 0.000102, 0.000204, 0.000306, 0.000408, 0.00051", \
            "-0.000204, -0.000102, 0, 0.000102, 0.000204, 0.000306, 0.000408", \
            "-0.000306, -0.000204, -0.000102, 0, 0.000102, 0.000204, 0.000306", \
            "-0.000408, -0.000306, -0.000204, -0.000102, 0, 0.000102, 0.000204", \
            "-0.00051, -0.000408, -0.000306, -0.000204, -0.000102, 0, 0.000102" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00255;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0026;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00265;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0027;
      max_transition : 1.86;
    }
  }
  cell (kumo_nand4f_1) {
    area : 16.3296;
    cell_leakage_power : 64.75;
    leakage_power () {
      value : 10;
      when : "!A&!B&!C&!D";
    }
    leakage_power () {
      value : 17.3;
      when : "!A&!B&!C&D";
    }
    leakage_power () {
      value : 24.6;
      when : "!A&!B&C&!D";
    }
    leakage_power () {
      value : 31.9;
      when : "!A&!B&C&D";
    }
    leakage_power () {
      value : 39.2;
      when : "!A&B&!C&!D";
    }
    leakage_power () {
      value : 46.5;
      when : "!A&B&!C&D";
    }
    leakage_power () {
      value : 53.8;
      when : "!A&B&C&!D";
    }
    leakage_power () {
      value : 61.1;
      when : "!A&B&C&D";
    }
    leakage_power () {
      value : 68.4;
      when : "A&!B&!C&!D";
    }
    leakage_power () {
      value : 75.7;
      when : "A&!B&!C&D";
    }
    leakage_power () {
      value : 83;
      when : "A&!B&C&!D";
    }
    leakage_power () {
      value : 90.3;
      when : "A&!B&C&D";
    }
    leakage_power () {
      value : 97.6;
      when : "A&B&!C&!D";
    }
    leakage_power () {
      value : 104.9;
      when : "A&B&!C&D";
    }
    leakage_power () {
      value : 112.2;
      when : "A&B&C&!D";
    }
    leakage_power () {
      value : 119.5;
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
            "0.004, 0.005, 0.00600001, 0.00700001, 0.00800001, 0.00900001, 0.01", \
            "0.00600001, 0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018", \
            "0.00800001, 0.011, 0.014, 0.017, 0.02, 0.023, 0.026", \
            "0.01, 0.014, 0.018, 0.022, 0.026, 0.03, 0.034", \
            "0.012, 0.017, 0.022, 0.027, 0.032, 0.037, 0.0420001", \
            "0.014, 0.02, 0.026, 0.032, 0.038, 0.0440001, 0.0500001", \
            "0.016, 0.023, 0.03, 0.037, 0.0440001, 0.0510001, 0.0580001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.01, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03", \
            "0.014, 0.018, 0.022, 0.026, 0.03, 0.034, 0.038", \
            "0.016, 0.021, 0.026, 0.031, 0.036, 0.041, 0.0460001", \
            "0.018, 0.024, 0.03, 0.036, 0.042, 0.0480001, 0.0540001", \
            "0.02, 0.027, 0.034, 0.041, 0.0480001, 0.0550001, 0.0620001" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.01, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03", \
            "0.014, 0.018, 0.022, 0.026, 0.03, 0.034, 0.038", \
            "0.016, 0.021, 0.026, 0.031, 0.036, 0.041, 0.0460001", \
            "0.018, 0.024, 0.03, 0.036, 0.042, 0.0480001, 0.0540001", \
            "0.02, 0.027, 0.034, 0.041, 0.0480001, 0.0550001, 0.0620001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.009, 0.01, 0.011, 0.012, 0.013, 0.014, 0.015", \
            "0.011, 0.013, 0.015, 0.017, 0.019, 0.021, 0.023", \
            "0.013, 0.016, 0.019, 0.022, 0.025, 0.028, 0.031", \
            "0.015, 0.019, 0.023, 0.027, 0.031, 0.035, 0.039", \
            "0.017, 0.022, 0.027, 0.032, 0.037, 0.042, 0.0470001", \
            "0.019, 0.025, 0.031, 0.037, 0.043, 0.0490001, 0.0550001", \
            "0.021, 0.028, 0.035, 0.042, 0.0490001, 0.0560001, 0.0630001" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.009, 0.01, 0.011, 0.012, 0.013, 0.014, 0.015", \
            "0.011, 0.013, 0.015, 0.017, 0.019, 0.021, 0.023", \
            "0.013, 0.016, 0.019, 0.022, 0.025, 0.028, 0.031", \
            "0.015, 0.019, 0.023, 0.027, 0.031, 0.035, 0.039", \
            "0.017, 0.022, 0.027, 0.032, 0.037, 0.042, 0.0470001", \
            "0.019, 0.025, 0.031, 0.037, 0.043, 0.0490001, 0.0550001", \
            "0.021, 0.028, 0.035, 0.042, 0.0490001, 0.0560001, 0.0630001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.01, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03", \
            "0.014, 0.018, 0.022, 0.026, 0.03, 0.034, 0.038", \
            "0.016, 0.021, 0.026, 0.031, 0.036, 0.041, 0.0460001", \
            "0.018, 0.024, 0.03, 0.036, 0.042, 0.0480001, 0.0540001", \
            "0.02, 0.027, 0.034, 0.041, 0.0480001, 0.0550001, 0.0620001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.01, 0.011, 0.012, 0.013, 0.014, 0.015, 0.016", \
            "0.012, 0.014, 0.016, 0.018, 0.02, 0.022, 0.024", \
            "0.014, 0.017, 0.02, 0.023, 0.026, 0.029, 0.032", \
            "0.016, 0.02, 0.024, 0.028, 0.032, 0.036, 0.04", \
            "0.018, 0.023, 0.028, 0.033, 0.038, 0.043, 0.0480001", \
            "0.02, 0.026, 0.032, 0.038, 0.044, 0.0500001, 0.0560001", \
            "0.022, 0.029, 0.036, 0.043, 0.0500001, 0.0570001, 0.0640001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000102, -0.000204, -0.000306, -0.000408, -0.00051, -0.000612, -0.000714", \
            "0, -0.000102, -0.000204, -0.000306, -0.000408, -0.00051, -0.000612", \
            "0.000102, 0, -0.000102, -0.000204, -0.000306, -0.000408, -0.00051", \
            "0.000204, 0.000102, 0, -0.000102, -0.000204, -0.000306, -0.000408", \
            "0.000306, 0.000204, 0.000102, 0, -0.000102, -0.000204, -0.000306", \
            "0.000408, 0.000306, 0.000204, 0.000102, 0, -0.000102, -0.000204", \
            "0.00051, 0.000408, 0.000306, 0.000204, 0.000102, 0, -0.000102" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000102, 0.000204, 0.000306, 0.000408, 0.00051, 0.000612, 0.000714", \
            "0, 0.000102, 0.000204, 0.000306, 0.000408, 0.00051, 0.000612", \
            "-0.000102, 0, 0.000102, 0.000204, 0.000306, 0.000408, 0.00051", \
            "-0.000204, -0.000102, 0, 0.000102, 0.000204, 0.000306, 0.000408", \
            "-0.000306, -0.000204, -0.000102, 0, 0.000102, 0.000204, 0.000306", \
            "-0.000408, -0.000306, -0.000204, -0.000102, 0, 0.000102, 0.000204", \
            "-0.00051, -0.000408, -0.000306, -0.000204, -0.000102, 0, 0.000102" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000103, -0.000206, -0.000309, -0.000412, -0.000515, -0.000618, -0.000721", \
            "0, -0.000103, -0.000206, -0.000309, -0.000412, -0.000515, -0.000618", \
            "0.000103, 0, -0.000103, -0.000206, -0.000309, -0.000412, -0.000515", \
            "0.000206, 0.000103, 0, -0.000103, -0.000206, -0.000309, -0.000412", \
            "0.000309, 0.000206, 0.000103, 0, -0.000103, -0.000206, -0.000309", \
            "0.000412, 0.000309, 0.000206, 0.000103, 0, -0.000103, -0.000206", \
            "0.000515, 0.000412, 0.000309, 0.000206, 0.000103, 0, -0.000103" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000103, 0.000206, 0.000309, 0.000412, 0.000515, 0.000618, 0.000721", \
            "0, 0.000103, 0.000206, 0.000309, 0.000412, 0.000515, 0.000618", \
            "-0.000103, 0, 0.000103, 0.000206, 0.000309, 0.000412, 0.000515", \
            "-0.000206, -0.000103, 0, 0.000103, 0.000206, 0.000309, 0.000412", \
            "-0.000309, -0.000206, -0.000103, 0, 0.000103, 0.000206, 0.000309", \
            "-0.000412, -0.000309, -0.000206, -0.000103, 0, 0.000103, 0.000206", \
            "-0.000515, -0.000412, -0.000309, -0.000206, -0.000103, 0, 0.000103" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000104, -0.000208, -0.000312, -0.000416, -0.00052, -0.000624, -0.000728", \
            "0, -0.000104, -0.000208, -0.000312, -0.000416, -0.00052, -0.000624", \
            "0.000104, 0, -0.000104, -0.000208, -0.000312, -0.000416, -0.00052", \
            "0.000208, 0.000104, 0, -0.000104, -0.000208, -0.000312, -0.000416", \
            "0.000312, 0.000208, 0.000104, 0, -0.000104, -0.000208, -0.000312", \
            "0.000416, 0.000312, 0.000208, 0.000104, 0, -0.000104, -0.000208", \
            "0.00052, 0.000416, 0.000312, 0.000208, 0.000104, 0, -0.000104" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000104, 0.000208, 0.000312, 0.000416, 0.00052, 0.000624, 0.000728", \
            "0, 0.000104, 0.000208, 0.000312, 0.000416, 0.00052, 0.000624", \
            "-0.000104, 0, 0.000104, 0.000208, 0.000312, 0.000416, 0.00052", \
            "-0.000208, -0.000104, 0, 0.000104, 0.000208, 0.000312, 0.000416", \
            "-0.000312, -0.000208, -0.000104, 0, 0.000104, 0.000208, 0.000312", \
            "-0.000416, -0.000312, -0.000208, -0.000104, 0, 0.000104, 0.000208", \
            "-0.00052, -0.000416, -0.000312, -0.000208, -0.000104, 0, 0.000104" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000105, -0.00021, -0.000315, -0.00042, -0.000525, -0.00063, -0.000735", \
            "0, -0.000105, -0.00021, -0.000315, -0.00042, -0.000525, -0.00063", \
            "0.000105, 0, -0.000105, -0.00021, -0.000315, -0.00042, -0.000525", \
            "0.00021, 0.000105, 0, -0.000105, -0.00021, -0.000315, -0.00042", \
            "0.000315, 0.00021, 0.000105, 0, -0.000105, -0.00021, -0.000315", \
            "0.00042, 0.000315, 0.00021, 0.000105, 0, -0.000105, -0.00021", \
            "0.000525, 0.00042, 0.000315, 0.00021, 0.000105, 0, -0.000105" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000105, 0.00021, 0.000315, 0.00042, 0.000525, 0.00063, 0.000735", \
            "0, 0.000105, 0.00021, 0.000315, 0.00042, 0.000525, 0.00063", \
            "-0.000105, 0, 0.000105, 0.00021, 0.000315, 0.00042, 0.000525", \
            "-0.00021, -0.000105, 0, 0.000105, 0.00021, 0.000315, 0.00042", \
            "-0.000315, -0.00021, -0.000105, 0, 0.000105, 0.00021, 0.000315", \
            "-0.00042, -0.000315, -0.00021, -0.000105, 0, 0.000105, 0.00021", \
            "-0.000525, -0.00042, -0.000315, -0.00021, -0.000105, 0, 0.000105" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00265;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0027;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00275;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0028;
      max_transition : 1.86;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00285;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0029;
      max_transition : 1.86;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00295;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.003;
      max_transition : 1.86;
    }
  }
  cell (kumo_nor2_1) {
    area : 9.072;
    cell_leakage_power : 20.95;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 17.3;
      when : "!A&B";
    }
    leakage_power () {
      value : 24.6;
      when : "A&!B";
    }
    leakage_power () {
      value : 31.9;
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
            "0.005, 0.006, 0.00700001, 0.00800001, 0.00900001, 0.01, 0.011", \
            "0.00700001, 0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019", \
            "0.00900001, 0.012, 0.015, 0.018, 0.021, 0.024, 0.027", \
            "0.011, 0.015, 0.019, 0.023, 0.027, 0.031, 0.035", \
            "0.013, 0.018, 0.023, 0.028, 0.033, 0.038, 0.0430001", \
            "0.015, 0.021, 0.027, 0.033, 0.039, 0.0450001, 0.0510001", \
            "0.017, 0.024, 0.031, 0.038, 0.0450001, 0.0520001, 0.0590001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.01, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03", \
            "0.014, 0.018, 0.022, 0.026, 0.03, 0.034, 0.038", \
            "0.016, 0.021, 0.026, 0.031, 0.036, 0.041, 0.0460001", \
            "0.018, 0.024, 0.03, 0.036, 0.042, 0.0480001, 0.0540001", \
            "0.02, 0.027, 0.034, 0.041, 0.0480001, 0.0550001, 0.0620001" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (kumo_delay_7x7) {
          values ( \
            "0.006, 0.007, 0.00800001, 0.00900001, 0.01, 0.011, 0.012", \
            "0.00800001, 0.01, 0.012, 0.014, 0.016, 0.018, 0.02", \
            "0.01, 0.013, 0.016, 0.019, 0.022, 0.025, 0.028", \
            "0.012, 0.016, 0.02, 0.024, 0.028, 0.032, 0.036", \
            "0.014, 0.019, 0.024, 0.029, 0.034, 0.039, 0.0440001", \
            "0.016, 0.022, 0.028, 0.034, 0.04, 0.0460001, 0.0520001", \
            "0.018, 0.025, 0.032, 0.039, 0.0460001, 0.0530001, 0.0600001" \
          );
        }
        rise_transition (kumo_delay_7x7) {
          values ( \
            "0.008, 0.009, 0.01, 0.011, 0.012, 0.013, 0.014", \
            "0.01, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022", \
            "0.012, 0.015, 0.018, 0.021, 0.024, 0.027, 0.03", \
            "0.014, 0.018, 0.022, 0.026, 0.03, 0.034, 0.038", \
            "0.016, 0.021, 0.026, 0.031, 0.036, 0.041, 0.0460001", \
            "0.018, 0.024, 0.03, 0.036, 0.042, 0.0480001, 0.0540001", \
            "0.02, 0.027, 0.034, 0.041, 0.0480001, 0.0550001, 0.0620001" \
          );
        }
        cell_fall (kumo_delay_7x7) {
          values ( \
            "0.007, 0.008, 0.00900001, 0.01, 0.011, 0.012, 0.013", \
            "0.00900001, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021", \
            "0.011, 0.014, 0.017, 0.02, 0.023, 0.026, 0.029", \
            "0.013, 0.017, 0.021, 0.025, 0.029, 0.033, 0.037", \
            "0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.0450001", \
            "0.017, 0.023, 0.029, 0.035, 0.041, 0.0470001, 0.0530001", \
            "0.019, 0.026, 0.033, 0.04, 0.0470001, 0.0540001, 0.0610001" \
          );
        }
        fall_transition (kumo_delay_7x7) {
          values ( \
            "0.009, 0.01, 0.011, 0.012, 0.013, 0.014, 0.015", \
            "0.011, 0.013, 0.015, 0.017, 0.019, 0.021, 0.023", \
            "0.013, 0.016, 0.019, 0.022, 0.025, 0.028, 0.031", \
            "0.015, 0.019, 0.023, 0.027, 0.031, 0.035, 0.039", \
            "0.017, 0.022, 0.027, 0.032, 0.037, 0.042, 0.0470001", \
            "0.019, 0.025, 0.031, 0.037, 0.043, 0.0490001, 0.0550001", \
            "0.021, 0.028, 0.035, 0.042, 0.0490001, 0.0560001, 0.0630001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000103, -0.000206, -0.000309, -0.000412, -0.000515, -0.000618, -0.000721", \
            "0, -0.000103, -0.000206, -0.000309, -0.000412, -0.000515, -0.000618", \
            "0.000103, 0, -0.000103, -0.000206, -0.000309, -0.000412, -0.000515", \
            "0.000206, 0.000103, 0, -0.000103, -0.000206, -0.000309, -0.000412", \
            "0.000309, 0.000206, 0.000103, 0, -0.000103, -0.000206, -0.000309", \
            "0.000412, 0.000309, 0.000206, 0.000103, 0, -0.000103, -0.000206", \
            "0.000515, 0.000412, 0.000309, 0.000206, 0.000103, 0, -0.000103" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000103, 0.000206, 0.000309, 0.000412, 0.000515, 0.000618, 0.000721", \
            "0, 0.000103, 0.000206, 0.000309, 0.000412, 0.000515, 0.000618", \
            "-0.000103, 0, 0.000103, 0.000206, 0.000309, 0.000412, 0.000515", \
            "-0.000206, -0.000103, 0, 0.000103, 0.000206, 0.000309, 0.000412", \
            "-0.000309, -0.000206, -0.000103, 0, 0.000103, 0.000206, 0.000309", \
            "-0.000412, -0.000309, -0.000206, -0.000103, 0, 0.000103, 0.000206", \
            "-0.000515, -0.000412, -0.000309, -0.000206, -0.000103, 0, 0.000103" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (kumo_energy_7x7) {
          values ( \
            "-0.000104, -0.000208, -0.000312, -0.000416, -0.00052, -0.000624, -0.000728", \
            "0, -0.000104, -0.000208, -0.000312, -0.000416, -0.00052, -0.000624", \
            "0.000104, 0, -0.000104, -0.000208, -0.000312, -0.000416, -0.00052", \
            "0.000208, 0.000104, 0, -0.000104, -0.000208, -0.000312, -0.000416", \
            "0.000312, 0.000208, 0.000104, 0, -0.000104, -0.000208, -0.000312", \
            "0.000416, 0.000312, 0.000208, 0.000104, 0, -0.000104, -0.000208", \
            "0.00052, 0.000416, 0.000312, 0.000208, 0.000104, 0, -0.000104" \
          );
        }
        fall_power (kumo_energy_7x7) {
          values ( \
            "0.000104, 0.000208, 0.000312, 0.000416, 0.00052, 0.000624, 0.000728", \
            "0, 0.000104, 0.000208, 0.000312, 0.000416, 0.00052, 0.000624", \
            "-0.000104, 0, 0.000104, 0.000208, 0.000312, 0.000416, 0.00052", \
            "-0.000208, -0.000104, 0, 0.000104, 0.000208, 0.000312, 0.000416", \
            "-0.000312, -0.000208, -0.000104, 0, 0.000104, 0.000208, 0.000312", \
            "-0.000416, -0.000312, -0.000208, -0.000104, 0, 0.000104, 0.000208", \
            "-0.00052, -0.000416, -0.000312, -0.000208, -0.000104, 0, 0.000104" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00275;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0028;
      max_transition : 1.86;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00285;
      rise_capacitance : 0.0028;
      fall_capacitance : 0.0029;
      max_transition : 1.86;
    }
  }
}
