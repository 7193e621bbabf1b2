/* Made-up cells for the datasheet's tests. Every table holds base + 0.1 r + 0.01 c
   at row r (slew) and column c (load), counted from 0, so the point (2, 2) reads
   base + 0.22 and each neighbour differs from it by 0.01 or more. */
library ("made") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.035, 0.1225, 0.4288, 1.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.035, 0.1225, 0.4288, 1.5");
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008");
  }
  cell ("made_inv") {
    area : 2.5;
    cell_leakage_power : 3;
    leakage_power () {
      value : 5;
      when : "!A";
    }
    leakage_power () {
      value : 1;
      when : "A";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.05;
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.11, 0.12, 0.13, 0.14, 0.15", \
            "0.21, 0.22, 0.23, 0.24, 0.25", \
            "0.31, 0.32, 0.33, 0.34, 0.35", \
            "0.41, 0.42, 0.43, 0.44, 0.45");
        }
        fall_power ("energy_5x5") {
          values ( \
            "0.03, 0.04, 0.05, 0.06, 0.07", \
            "0.13, 0.14, 0.15, 0.16, 0.17", \
            "0.23, 0.24, 0.25, 0.26, 0.27", \
            "0.33, 0.34, 0.35, 0.36, 0.37", \
            "0.43, 0.44, 0.45, 0.46, 0.47");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("delay_5x5") {
          values ( \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54");
        }
        cell_fall ("delay_5x5") {
          values ( \
            "0.50, 0.51, 0.52, 0.53, 0.54", \
            "0.60, 0.61, 0.62, 0.63, 0.64", \
            "0.70, 0.71, 0.72, 0.73, 0.74", \
            "0.80, 0.81, 0.82, 0.83, 0.84", \
            "0.90, 0.91, 0.92, 0.93, 0.94");
        }
      }
    }
  }
  cell ("made_xor") {
    area : 5;
    cell_leakage_power : 2.5;
    leakage_power () {
      value : 1;
      when : "!A&!B";
    }
    leakage_power () {
      value : 2;
      when : "!A&B";
    }
    leakage_power () {
      value : 3;
      when : "A&!B";
    }
    leakage_power () {
      value : 4;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.004;
    }
    pin ("Y") {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.05;
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("energy_5x5") {
          values ( \
            "0.05, 0.06, 0.07, 0.08, 0.09", \
            "0.15, 0.16, 0.17, 0.18, 0.19", \
            "0.25, 0.26, 0.27, 0.28, 0.29", \
            "0.35, 0.36, 0.37, 0.38, 0.39", \
            "0.45, 0.46, 0.47, 0.48, 0.49");
        }
        fall_power ("energy_5x5") {
          values ( \
            "0.01, 0.02, 0.03, 0.04, 0.05", \
            "0.11, 0.12, 0.13, 0.14, 0.15", \
            "0.21, 0.22, 0.23, 0.24, 0.25", \
            "0.31, 0.32, 0.33, 0.34, 0.35", \
            "0.41, 0.42, 0.43, 0.44, 0.45");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("energy_5x5") {
          values ( \
            "0.02, 0.03, 0.04, 0.05, 0.06", \
            "0.12, 0.13, 0.14, 0.15, 0.16", \
            "0.22, 0.23, 0.24, 0.25, 0.26", \
            "0.32, 0.33, 0.34, 0.35, 0.36", \
            "0.42, 0.43, 0.44, 0.45, 0.46");
        }
        fall_power ("energy_5x5") {
          values ( \
            "0.03, 0.04, 0.05, 0.06, 0.07", \
            "0.13, 0.14, 0.15, 0.16, 0.17", \
            "0.23, 0.24, 0.25, 0.26, 0.27", \
            "0.33, 0.34, 0.35, 0.36, 0.37", \
            "0.43, 0.44, 0.45, 0.46, 0.47");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_5x5") {
          values ( \
            "0.00, 0.01, 0.02, 0.03, 0.04", \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44");
        }
        fall_power ("energy_5x5") {
          values ( \
            "0.04, 0.05, 0.06, 0.07, 0.08", \
            "0.14, 0.15, 0.16, 0.17, 0.18", \
            "0.24, 0.25, 0.26, 0.27, 0.28", \
            "0.34, 0.35, 0.36, 0.37, 0.38", \
            "0.44, 0.45, 0.46, 0.47, 0.48");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_5x5") {
          values ( \
            "0.06, 0.07, 0.08, 0.09, 0.10", \
            "0.16, 0.17, 0.18, 0.19, 0.20", \
            "0.26, 0.27, 0.28, 0.29, 0.30", \
            "0.36, 0.37, 0.38, 0.39, 0.40", \
            "0.46, 0.47, 0.48, 0.49, 0.50");
        }
        fall_power ("energy_5x5") {
          values ( \
            "0.00, 0.01, 0.02, 0.03, 0.04", \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise ("delay_5x5") {
          values ( \
            "0.70, 0.71, 0.72, 0.73, 0.74", \
            "0.80, 0.81, 0.82, 0.83, 0.84", \
            "0.90, 0.91, 0.92, 0.93, 0.94", \
            "1.00, 1.01, 1.02, 1.03, 1.04", \
            "1.10, 1.11, 1.12, 1.13, 1.14");
        }
        cell_fall ("delay_5x5") {
          values ( \
            "0.00, 0.01, 0.02, 0.03, 0.04", \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise ("delay_5x5") {
          values ( \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54");
        }
        cell_fall ("delay_5x5") {
          values ( \
            "0.50, 0.51, 0.52, 0.53, 0.54", \
            "0.60, 0.61, 0.62, 0.63, 0.64", \
            "0.70, 0.71, 0.72, 0.73, 0.74", \
            "0.80, 0.81, 0.82, 0.83, 0.84", \
            "0.90, 0.91, 0.92, 0.93, 0.94");
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise ("delay_5x5") {
          values ( \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54", \
            "0.60, 0.61, 0.62, 0.63, 0.64");
        }
        cell_fall ("delay_5x5") {
          values ( \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54", \
            "0.60, 0.61, 0.62, 0.63, 0.64", \
            "0.70, 0.71, 0.72, 0.73, 0.74");
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise ("delay_5x5") {
          values ( \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54", \
            "0.60, 0.61, 0.62, 0.63, 0.64", \
            "0.70, 0.71, 0.72, 0.73, 0.74", \
            "0.80, 0.81, 0.82, 0.83, 0.84");
        }
        cell_fall ("delay_5x5") {
          values ( \
            "0.10, 0.11, 0.12, 0.13, 0.14", \
            "0.20, 0.21, 0.22, 0.23, 0.24", \
            "0.30, 0.31, 0.32, 0.33, 0.34", \
            "0.40, 0.41, 0.42, 0.43, 0.44", \
            "0.50, 0.51, 0.52, 0.53, 0.54");
        }
      }
    }
  }
}
