/* A small library in the layout of the sg13g2_io libraries */
library (small_typ) {
  comment : "hand-written test input";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 200");
    index_2 ("5, 50, 500");
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 100, 1000");
  }
  wire_load (Zero) {
    slope : 1;
    fanout_length (1, 0.01);
  }
  cell (small_buffer) {
    area : 12.5
    dont_touch : true;
    statetable ("A", "Q") {
      table : "L : - : L ,\
               H : - : H ";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "11, 12, 13", \
            "21, 22, 23" \
          );
        }
        cell_fall (slew_3) {
          values ("31, 32, 33");
        }
        rise_transition (scalar) {
          values ("-4.5");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) {
          values ("0.25");
        }
      }
    }
  }
}
