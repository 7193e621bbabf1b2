/* Made-up cells for the block timing tests. Every delay table is affine in
   slew and load, so an interpolated value is exact and easy to work by hand,
   except the table of "skewed", which has a cross term. */
library ("cases") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.011");
  }
  lu_table_template ("load_first") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("0.001, 0.011");
    index_2 ("0.1, 0.3");
  }
  lu_table_template ("setup_2x2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.3");
  }
  lu_table_template ("delay_3") {
    variable_1 : "input_net_transition";
    index_1 ("0.1, 0.2, 0.3");
  }

  /* a register: clock to Q 0.3 ns at slew 0.1 and 1 fF, setup 0.1 (D rising)
     or 0.15 (D falling) at clock and data slews of 0.1 */
  cell ("flop") {
    area : 20.0;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.002;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("setup_2x2") {
          values ("0.10, 0.12", \
                  "0.08, 0.10");
        }
        fall_constraint ("setup_2x2") {
          values ("0.15, 0.17", \
                  "0.13, 0.15");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("setup_2x2") {
          values ("0.9, 0.9", \
                  "0.9, 0.9");
        }
        fall_constraint ("setup_2x2") {
          values ("0.9, 0.9", \
                  "0.9, 0.9");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_2x2") {
          values ("0.30, 0.40", \
                  "0.32, 0.42");
        }
        cell_fall ("delay_2x2") {
          values ("0.35, 0.45", \
                  "0.37, 0.47");
        }
      }
    }
  }

  /* an inverter whose rise and fall arcs differ by 0.02 ns */
  cell ("inverter") {
    area : 2.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.06, 0.10", \
                  "0.08, 0.12");
        }
        cell_fall ("delay_2x2") {
          values ("0.04, 0.08", \
                  "0.06, 0.10");
        }
      }
    }
  }

  /* a carry stage, rising 0.2 ns slower than it falls, with one timing
     group for each side state as our adders have */
  cell ("carry") {
    area : 10.0;
    pin ("CIN") {
      direction : "input";
      capacitance : 0.005;
    }
    pin ("COUT") {
      direction : "output";
      function : "CIN";
      timing () {
        related_pin : "CIN";
        when : "A&!B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.40, 0.50", \
                  "0.50, 0.60");
        }
        cell_fall ("delay_2x2") {
          values ("0.20, 0.30", \
                  "0.30, 0.40");
        }
      }
      timing () {
        related_pin : "CIN";
        when : "!A&B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_2x2") {
          values ("0.38, 0.48", \
                  "0.48, 0.58");
        }
        cell_fall ("delay_2x2") {
          values ("0.18, 0.28", \
                  "0.28, 0.38");
        }
      }
    }
  }

  /* two groups on the same arc, the larger first in one cell and last in
     the other */
  cell ("larger_first") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.50, 0.50", \
                  "0.50, 0.50");
        }
        cell_fall ("delay_2x2") {
          values ("0.50, 0.50", \
                  "0.50, 0.50");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
        cell_fall ("delay_2x2") {
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
      }
    }
  }
  cell ("larger_last") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
        cell_fall ("delay_2x2") {
          values ("0.20, 0.20", \
                  "0.20, 0.20");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("0.50, 0.50", \
                  "0.50, 0.50");
        }
        cell_fall ("delay_2x2") {
          values ("0.50, 0.50", \
                  "0.50, 0.50");
        }
      }
    }
  }

  /* tables of other shapes: a cross term, the load on index_1, one variable */
  cell ("skewed") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_2x2") {
          values ("1.0, 2.0", \
                  "3.0, 8.0");
        }
        cell_fall ("load_first") {
          values ("1.0, 2.0", \
                  "3.0, 8.0");
        }
      }
    }
  }
  cell ("flat") {
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_3") {
          values ("0.1, 0.2, 0.4");
        }
        cell_fall ("scalar") {
          values ("0.25");
        }
      }
    }
  }
}
