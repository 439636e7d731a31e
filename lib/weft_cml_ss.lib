/* Written by gen/liberty.tcl from build/char/ss */
library (weft_cml_ss) {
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
  nom_voltage : 2.375 ;
  nom_temperature : 125 ;
  operating_conditions (ss) {
    process : 1 ;
    voltage : 2.375 ;
    temperature : 125 ;
  }
  default_operating_conditions : ss ;
  voltage_map (VCC, 2.375) ;
  voltage_map (VEE, 0) ;
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }
  cell (cml_bias) {
    area : 2113.7760 ;
    cell_leakage_power : 3359.1 ;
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
    cell_leakage_power : 1833.1 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1832.8 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 1833.4 ;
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
      capacitance : 0.00882 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000685") ;
        }
        fall_power (scalar) {
          values ("-0.000448") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.00882 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000685") ;
        }
        fall_power (scalar) {
          values ("-0.000448") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.182188 ;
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
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004331, 0.008126, 0.01186, 0.01569", \
            "0.004602, 0.008323, 0.012112, 0.01587", \
            "0.004814, 0.008617, 0.012319, 0.016117", \
            "0.005332, 0.009664, 0.013559, 0.01729" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005056, 0.008198, 0.01141, 0.0153", \
            "0.005446, 0.008952, 0.01215, 0.01542", \
            "0.005699, 0.009476, 0.01285, 0.01611", \
            "0.006128, 0.010612, 0.01451, 0.01814" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010151, 0.015671, 0.022912, 0.030582", \
            "0.011915, 0.016928, 0.02365, 0.031035", \
            "0.01358, 0.018417, 0.024624, 0.03169", \
            "0.020819, 0.024702, 0.029914, 0.035886" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005626, 0.011901, 0.01978, 0.0278", \
            "0.007489, 0.011968, 0.01939, 0.0271", \
            "0.009303, 0.013301, 0.01945, 0.02681", \
            "0.016531, 0.019938, 0.02421, 0.02892" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004331, 0.008126, 0.01186, 0.01569", \
            "0.004602, 0.008323, 0.012112, 0.01587", \
            "0.004814, 0.008617, 0.012319, 0.016117", \
            "0.005332, 0.009664, 0.013559, 0.01729" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005056, 0.008198, 0.01141, 0.0153", \
            "0.005446, 0.008952, 0.01215, 0.01542", \
            "0.005699, 0.009476, 0.01285, 0.01611", \
            "0.006128, 0.010612, 0.01451, 0.01814" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010151, 0.015671, 0.022912, 0.030582", \
            "0.011915, 0.016928, 0.02365, 0.031035", \
            "0.01358, 0.018417, 0.024624, 0.03169", \
            "0.020819, 0.024702, 0.029914, 0.035886" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005626, 0.011901, 0.01978, 0.0278", \
            "0.007489, 0.011968, 0.01939, 0.0271", \
            "0.009303, 0.013301, 0.01945, 0.02681", \
            "0.016531, 0.019938, 0.02421, 0.02892" ) ;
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
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004119, 0.007928, 0.01168, 0.01551", \
            "0.004289, 0.008021, 0.01182, 0.0156", \
            "0.004402, 0.008214, 0.01192, 0.01574", \
            "0.004514, 0.008855, 0.01276, 0.0165" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005256, 0.008393, 0.011678, 0.015599", \
            "0.005749, 0.009256, 0.012446, 0.015783", \
            "0.006104, 0.009881, 0.013252, 0.016497", \
            "0.006935, 0.011415, 0.015312, 0.018934" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010161, 0.015665, 0.0229, 0.03057", \
            "0.011874, 0.016929, 0.02364, 0.03102", \
            "0.013536, 0.018426, 0.02461, 0.03167", \
            "0.020787, 0.02465, 0.02987, 0.03588" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00561, 0.012102, 0.020035, 0.028085", \
            "0.007478, 0.012108, 0.019615, 0.027357", \
            "0.009292, 0.013259, 0.019644, 0.02705", \
            "0.01651, 0.019916, 0.02418, 0.028898" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004119, 0.007928, 0.01168, 0.01551", \
            "0.004289, 0.008021, 0.01182, 0.0156", \
            "0.004402, 0.008214, 0.01192, 0.01574", \
            "0.004514, 0.008855, 0.01276, 0.0165" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005256, 0.008393, 0.011678, 0.015599", \
            "0.005749, 0.009256, 0.012446, 0.015783", \
            "0.006104, 0.009881, 0.013252, 0.016497", \
            "0.006935, 0.011415, 0.015312, 0.018934" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010161, 0.015665, 0.0229, 0.03057", \
            "0.011874, 0.016929, 0.02364, 0.03102", \
            "0.013536, 0.018426, 0.02461, 0.03167", \
            "0.020787, 0.02465, 0.02987, 0.03588" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00561, 0.012102, 0.020035, 0.028085", \
            "0.007478, 0.012108, 0.019615, 0.027357", \
            "0.009292, 0.013259, 0.019644, 0.02705", \
            "0.01651, 0.019916, 0.02418, 0.028898" ) ;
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
