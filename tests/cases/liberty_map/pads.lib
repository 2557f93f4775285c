/* Two pad cells of sg13g2_io for the mapping check, with area and pins only */

library (liberty_map_pads) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);

  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "input";
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.22;
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
  }

  cell (sg13g2_IOPadOut16mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (c2p) {
      direction : "input";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.005;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
    }
  }
}
