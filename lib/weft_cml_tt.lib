/* Written by gen/liberty.tcl from build/char/tt */
library (weft_cml_tt) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1uW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  nom_process : 1 ;
  nom_voltage : 2.5 ;
  nom_temperature : 27 ;
  operating_conditions (tt) {
    process : 1 ;
    voltage : 2.5 ;
    temperature : 27 ;
  }
  default_operating_conditions : tt ;
  voltage_map (VCC, 2.5) ;
  voltage_map (VEE, 0) ;
  lu_table_template (delay_4x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }
  cell (cml_bias) {
    area : 2113.7760 ;
    cell_leakage_power : 3767.0 ;
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (VBN) {
      direction : output ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
  }
  cell (cml_buf) {
    area : 362.8800 ;
    cell_leakage_power : 2132.3 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2131.9 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 2132.7 ;
    }
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.007707 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000912") ;
        }
        fall_power (scalar) {
          values ("-0.000296") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007707 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000912") ;
        }
        fall_power (scalar) {
          values ("-0.000296") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.188852 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (Y) {
      direction : output ;
      function : "A" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.003566, 0.005185, 0.006892, 0.010358, 0.013838", \
            "0.003835, 0.005455, 0.007082, 0.01048, 0.013969", \
            "0.004048, 0.005733, 0.00736, 0.010659, 0.014091", \
            "0.004611, 0.006599, 0.008423, 0.011832, 0.015134" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004146, 0.005684, 0.007156, 0.01009, 0.01357", \
            "0.004459, 0.006138, 0.007717, 0.01077, 0.01374", \
            "0.004657, 0.006447, 0.008102, 0.01127, 0.01435", \
            "0.004945, 0.007044, 0.008957, 0.01247, 0.01577" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008629, 0.010905, 0.013866, 0.020551, 0.027583", \
            "0.009644, 0.012119, 0.014801, 0.021067, 0.027877", \
            "0.010873, 0.013121, 0.015897, 0.021775, 0.028329", \
            "0.016495, 0.018271, 0.020385, 0.025477, 0.031365" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005072, 0.007164, 0.010622, 0.01765, 0.02483", \
            "0.006525, 0.008546, 0.010735, 0.01726, 0.02416", \
            "0.007927, 0.009871, 0.012022, 0.01729, 0.02385", \
            "0.013574, 0.015132, 0.016994, 0.02127, 0.02593" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.003566, 0.005185, 0.006892, 0.010358, 0.013838", \
            "0.003835, 0.005455, 0.007082, 0.01048, 0.013969", \
            "0.004048, 0.005733, 0.00736, 0.010659, 0.014091", \
            "0.004611, 0.006599, 0.008423, 0.011832, 0.015134" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004146, 0.005684, 0.007156, 0.01009, 0.01357", \
            "0.004459, 0.006138, 0.007717, 0.01077, 0.01374", \
            "0.004657, 0.006447, 0.008102, 0.01127, 0.01435", \
            "0.004945, 0.007044, 0.008957, 0.01247, 0.01577" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008629, 0.010905, 0.013866, 0.020551, 0.027583", \
            "0.009644, 0.012119, 0.014801, 0.021067, 0.027877", \
            "0.010873, 0.013121, 0.015897, 0.021775, 0.028329", \
            "0.016495, 0.018271, 0.020385, 0.025477, 0.031365" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005072, 0.007164, 0.010622, 0.01765, 0.02483", \
            "0.006525, 0.008546, 0.010735, 0.01726, 0.02416", \
            "0.007927, 0.009871, 0.012022, 0.01729, 0.02385", \
            "0.013574, 0.015132, 0.016994, 0.02127, 0.02593" ) ;
        }
      }
    }
    pin (Y_N) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00334, 0.004966, 0.006683, 0.01017, 0.01365", \
            "0.003486, 0.005108, 0.006741, 0.01016, 0.01367", \
            "0.003576, 0.005262, 0.006893, 0.01021, 0.01365", \
            "0.003647, 0.005633, 0.007459, 0.01088, 0.01419" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004432, 0.005974, 0.007448, 0.010449, 0.013976", \
            "0.004872, 0.006555, 0.008136, 0.011187, 0.014193", \
            "0.005195, 0.006988, 0.008644, 0.011812, 0.014889", \
            "0.005977, 0.008074, 0.009985, 0.01349, 0.016793" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008619, 0.010935, 0.013887, 0.02057, 0.02759", \
            "0.009609, 0.01212, 0.014833, 0.02109, 0.02789", \
            "0.010837, 0.013098, 0.015898, 0.0218, 0.02835", \
            "0.016469, 0.018235, 0.020344, 0.02544, 0.03138" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005112, 0.007341, 0.010908, 0.018, 0.02523", \
            "0.006568, 0.008588, 0.010901, 0.01757, 0.024526", \
            "0.00797, 0.009915, 0.01206, 0.017544, 0.024176", \
            "0.013599, 0.015167, 0.017034, 0.02131, 0.025952" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00334, 0.004966, 0.006683, 0.01017, 0.01365", \
            "0.003486, 0.005108, 0.006741, 0.01016, 0.01367", \
            "0.003576, 0.005262, 0.006893, 0.01021, 0.01365", \
            "0.003647, 0.005633, 0.007459, 0.01088, 0.01419" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004432, 0.005974, 0.007448, 0.010449, 0.013976", \
            "0.004872, 0.006555, 0.008136, 0.011187, 0.014193", \
            "0.005195, 0.006988, 0.008644, 0.011812, 0.014889", \
            "0.005977, 0.008074, 0.009985, 0.01349, 0.016793" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008619, 0.010935, 0.013887, 0.02057, 0.02759", \
            "0.009609, 0.01212, 0.014833, 0.02109, 0.02789", \
            "0.010837, 0.013098, 0.015898, 0.0218, 0.02835", \
            "0.016469, 0.018235, 0.020344, 0.02544, 0.03138" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005112, 0.007341, 0.010908, 0.018, 0.02523", \
            "0.006568, 0.008588, 0.010901, 0.01757, 0.024526", \
            "0.00797, 0.009915, 0.01206, 0.017544, 0.024176", \
            "0.013599, 0.015167, 0.017034, 0.02131, 0.025952" ) ;
        }
      }
    }
  }
  cell (cml_fill_1) {
    area : 9.0720 ;
    dont_use : true ;
    is_filler_cell : true ;
    cell_leakage_power : 0 ;
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (VBN) {
      direction : input ;
      capacitance : 4.488e-05 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
  }
  cell (cml_fill_2) {
    area : 18.1440 ;
    dont_use : true ;
    is_filler_cell : true ;
    cell_leakage_power : 0 ;
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (VBN) {
      direction : input ;
      capacitance : 8.976e-05 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
  }
  cell (cml_fill_4) {
    area : 36.2880 ;
    dont_use : true ;
    is_filler_cell : true ;
    cell_leakage_power : 0 ;
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.00017952 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
  }
  cell (cml_fill_8) {
    area : 72.5760 ;
    dont_use : true ;
    is_filler_cell : true ;
    cell_leakage_power : 0 ;
    pg_pin (VCC) {
      voltage_name : VCC ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.00035904 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
  }
}
