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
      capacitance : 0.008828 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000801") ;
        }
        fall_power (scalar) {
          values ("-0.000329") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008828 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000801") ;
        }
        fall_power (scalar) {
          values ("-0.000329") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.180654 ;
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
            "0.004401, 0.008209, 0.011953, 0.015794", \
            "0.004642, 0.008383, 0.012185, 0.015952", \
            "0.004832, 0.008656, 0.012372, 0.016181", \
            "0.005295, 0.009645, 0.013553, 0.017294" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005085, 0.00831, 0.01163, 0.01551", \
            "0.005476, 0.00904, 0.01231, 0.01566", \
            "0.005731, 0.00955, 0.01298, 0.01629", \
            "0.006172, 0.010675, 0.0146, 0.01826" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009799, 0.015566, 0.022879, 0.030575", \
            "0.011509, 0.016768, 0.023578, 0.031003", \
            "0.013207, 0.018224, 0.024523, 0.031635", \
            "0.020623, 0.024526, 0.029771, 0.035779" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00583, 0.012251, 0.02003, 0.02797", \
            "0.007674, 0.012403, 0.01972, 0.02734", \
            "0.009476, 0.013603, 0.01984, 0.0271", \
            "0.016686, 0.020166, 0.02452, 0.02928" ) ;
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
            "0.004401, 0.008209, 0.011953, 0.015794", \
            "0.004642, 0.008383, 0.012185, 0.015952", \
            "0.004832, 0.008656, 0.012372, 0.016181", \
            "0.005295, 0.009645, 0.013553, 0.017294" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005085, 0.00831, 0.01163, 0.01551", \
            "0.005476, 0.00904, 0.01231, 0.01566", \
            "0.005731, 0.00955, 0.01298, 0.01629", \
            "0.006172, 0.010675, 0.0146, 0.01826" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009799, 0.015566, 0.022879, 0.030575", \
            "0.011509, 0.016768, 0.023578, 0.031003", \
            "0.013207, 0.018224, 0.024523, 0.031635", \
            "0.020623, 0.024526, 0.029771, 0.035779" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00583, 0.012251, 0.02003, 0.02797", \
            "0.007674, 0.012403, 0.01972, 0.02734", \
            "0.009476, 0.013603, 0.01984, 0.0271", \
            "0.016686, 0.020166, 0.02452, 0.02928" ) ;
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
            "0.004224, 0.008047, 0.0118, 0.01565", \
            "0.004367, 0.008113, 0.01193, 0.01572", \
            "0.004458, 0.008285, 0.01201, 0.01584", \
            "0.004521, 0.008873, 0.01279, 0.01654" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005322, 0.008543, 0.011958, 0.01587", \
            "0.005818, 0.009385, 0.012647, 0.016082", \
            "0.006177, 0.009997, 0.013428, 0.016731", \
            "0.007024, 0.01152, 0.015443, 0.019095" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009843, 0.015587, 0.02289, 0.03059", \
            "0.011497, 0.016798, 0.0236, 0.03102", \
            "0.013179, 0.018264, 0.02455, 0.03165", \
            "0.020586, 0.024488, 0.02975, 0.03581" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005848, 0.012537, 0.020372, 0.028355", \
            "0.007704, 0.012627, 0.020017, 0.027687", \
            "0.009506, 0.013613, 0.020102, 0.027424", \
            "0.016701, 0.02019, 0.024536, 0.029355" ) ;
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
            "0.004224, 0.008047, 0.0118, 0.01565", \
            "0.004367, 0.008113, 0.01193, 0.01572", \
            "0.004458, 0.008285, 0.01201, 0.01584", \
            "0.004521, 0.008873, 0.01279, 0.01654" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005322, 0.008543, 0.011958, 0.01587", \
            "0.005818, 0.009385, 0.012647, 0.016082", \
            "0.006177, 0.009997, 0.013428, 0.016731", \
            "0.007024, 0.01152, 0.015443, 0.019095" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009843, 0.015587, 0.02289, 0.03059", \
            "0.011497, 0.016798, 0.0236, 0.03102", \
            "0.013179, 0.018264, 0.02455, 0.03165", \
            "0.020586, 0.024488, 0.02975, 0.03581" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005848, 0.012537, 0.020372, 0.028355", \
            "0.007704, 0.012627, 0.020017, 0.027687", \
            "0.009506, 0.013613, 0.020102, 0.027424", \
            "0.016701, 0.02019, 0.024536, 0.029355" ) ;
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
