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
  lu_table_template (delay_5x7) {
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
    cell_leakage_power : 2132.7 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2132.7 ;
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
      capacitance : 0.007742 ;
      rise_capacitance : 0.007775 ;
      fall_capacitance : 0.007708 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000925") ;
        }
        fall_power (scalar) {
          values ("-0.000845") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007742 ;
      rise_capacitance : 0.007776 ;
      fall_capacitance : 0.007709 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000845") ;
        }
        fall_power (scalar) {
          values ("-0.000925") ;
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
        cell_rise (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.003572, 0.005198, 0.0069, 0.010365, 0.013843, 0.019752, 0.025717", \
            "0.004051, 0.005738, 0.007367, 0.010666, 0.014095, 0.019908, 0.025762", \
            "0.00437, 0.006215, 0.00793, 0.011226, 0.014533, 0.020215, 0.026048", \
            "0.004817, 0.00692, 0.008848, 0.012405, 0.015771, 0.021292, 0.026893", \
            "0.005168, 0.007434, 0.009533, 0.013381, 0.016944, 0.022592, 0.028137" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.004415, 0.005955, 0.007426, 0.010413, 0.013936, 0.019807, 0.025712", \
            "0.005168, 0.006962, 0.008617, 0.011784, 0.014861, 0.020081, 0.025777", \
            "0.005623, 0.00759, 0.009382, 0.012718, 0.015923, 0.02115, 0.026278", \
            "0.006193, 0.00839, 0.010403, 0.014075, 0.017485, 0.022935, 0.028283", \
            "0.006589, 0.00892, 0.01109, 0.015062, 0.018706, 0.024397, 0.029879" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.008674, 0.010945, 0.01389, 0.020561, 0.027584, 0.039487, 0.051441", \
            "0.01091, 0.013145, 0.015914, 0.021788, 0.028336, 0.039863, 0.051702", \
            "0.013627, 0.015592, 0.017959, 0.023618, 0.029651, 0.040621, 0.052141", \
            "0.019456, 0.021081, 0.023021, 0.027666, 0.033134, 0.043207, 0.053942", \
            "0.025458, 0.026838, 0.028523, 0.032557, 0.037331, 0.04655, 0.056701" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.0051, 0.007279, 0.01083, 0.017893, 0.025113, 0.037375, 0.049802", \
            "0.007947, 0.009888, 0.012035, 0.01748, 0.024093, 0.035807, 0.04797", \
            "0.010735, 0.012477, 0.014501, 0.018954, 0.024301, 0.035224, 0.047023", \
            "0.016446, 0.017864, 0.019586, 0.023631, 0.02817, 0.03641, 0.046903", \
            "0.022317, 0.023515, 0.025012, 0.028622, 0.032824, 0.040673, 0.049125" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.003572, 0.005198, 0.0069, 0.010365, 0.013843, 0.019752, 0.025717", \
            "0.004051, 0.005738, 0.007367, 0.010666, 0.014095, 0.019908, 0.025762", \
            "0.00437, 0.006215, 0.00793, 0.011226, 0.014533, 0.020215, 0.026048", \
            "0.004817, 0.00692, 0.008848, 0.012405, 0.015771, 0.021292, 0.026893", \
            "0.005168, 0.007434, 0.009533, 0.013381, 0.016944, 0.022592, 0.028137" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.004415, 0.005955, 0.007426, 0.010413, 0.013936, 0.019807, 0.025712", \
            "0.005168, 0.006962, 0.008617, 0.011784, 0.014861, 0.020081, 0.025777", \
            "0.005623, 0.00759, 0.009382, 0.012718, 0.015923, 0.02115, 0.026278", \
            "0.006193, 0.00839, 0.010403, 0.014075, 0.017485, 0.022935, 0.028283", \
            "0.006589, 0.00892, 0.01109, 0.015062, 0.018706, 0.024397, 0.029879" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.008674, 0.010945, 0.01389, 0.020561, 0.027584, 0.039487, 0.051441", \
            "0.01091, 0.013145, 0.015914, 0.021788, 0.028336, 0.039863, 0.051702", \
            "0.013627, 0.015592, 0.017959, 0.023618, 0.029651, 0.040621, 0.052141", \
            "0.019456, 0.021081, 0.023021, 0.027666, 0.033134, 0.043207, 0.053942", \
            "0.025458, 0.026838, 0.028523, 0.032557, 0.037331, 0.04655, 0.056701" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.0051, 0.007279, 0.01083, 0.017893, 0.025113, 0.037375, 0.049802", \
            "0.007947, 0.009888, 0.012035, 0.01748, 0.024093, 0.035807, 0.04797", \
            "0.010735, 0.012477, 0.014501, 0.018954, 0.024301, 0.035224, 0.047023", \
            "0.016446, 0.017864, 0.019586, 0.023631, 0.02817, 0.03641, 0.046903", \
            "0.022317, 0.023515, 0.025012, 0.028622, 0.032824, 0.040673, 0.049125" ) ;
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
        cell_rise (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.003585, 0.005208, 0.006912, 0.010379, 0.01385, 0.019755, 0.025717", \
            "0.004074, 0.005753, 0.007379, 0.010676, 0.014109, 0.019922, 0.02577", \
            "0.004399, 0.006236, 0.007947, 0.011238, 0.014543, 0.020228, 0.026065", \
            "0.004853, 0.00695, 0.008873, 0.012423, 0.015785, 0.021303, 0.026904", \
            "0.005207, 0.007468, 0.009563, 0.013404, 0.016963, 0.022606, 0.028149" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.004444, 0.005985, 0.007455, 0.010448, 0.01398, 0.019857, 0.025766", \
            "0.005202, 0.006995, 0.008652, 0.011818, 0.014893, 0.020118, 0.02582", \
            "0.005658, 0.007625, 0.009417, 0.012754, 0.01596, 0.021184, 0.026311", \
            "0.00623, 0.008426, 0.010439, 0.014111, 0.017522, 0.022973, 0.028321", \
            "0.006627, 0.008958, 0.011127, 0.015097, 0.018742, 0.024435, 0.029918" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.008763, 0.010997, 0.013923, 0.020576, 0.027591, 0.039484, 0.051431", \
            "0.010961, 0.013199, 0.015977, 0.021825, 0.028361, 0.039876, 0.05171", \
            "0.013659, 0.015631, 0.018004, 0.023675, 0.029691, 0.040647, 0.052157", \
            "0.019468, 0.021104, 0.02305, 0.027702, 0.033181, 0.043253, 0.053975", \
            "0.02546, 0.02685, 0.028542, 0.032584, 0.037365, 0.046595, 0.056749" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005133, 0.007343, 0.010918, 0.018001, 0.02523, 0.037505, 0.049938", \
            "0.007987, 0.009927, 0.012071, 0.017551, 0.024179, 0.035914, 0.048087", \
            "0.010775, 0.012517, 0.014545, 0.018991, 0.024362, 0.03531, 0.047125", \
            "0.016484, 0.017906, 0.01963, 0.023675, 0.028212, 0.036462, 0.046983", \
            "0.022353, 0.023556, 0.025053, 0.028667, 0.032871, 0.040718, 0.049167" ) ;
        }
      }
      timing () {
        related_pin : "A_N" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.003585, 0.005208, 0.006912, 0.010379, 0.01385, 0.019755, 0.025717", \
            "0.004074, 0.005753, 0.007379, 0.010676, 0.014109, 0.019922, 0.02577", \
            "0.004399, 0.006236, 0.007947, 0.011238, 0.014543, 0.020228, 0.026065", \
            "0.004853, 0.00695, 0.008873, 0.012423, 0.015785, 0.021303, 0.026904", \
            "0.005207, 0.007468, 0.009563, 0.013404, 0.016963, 0.022606, 0.028149" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.004444, 0.005985, 0.007455, 0.010448, 0.01398, 0.019857, 0.025766", \
            "0.005202, 0.006995, 0.008652, 0.011818, 0.014893, 0.020118, 0.02582", \
            "0.005658, 0.007625, 0.009417, 0.012754, 0.01596, 0.021184, 0.026311", \
            "0.00623, 0.008426, 0.010439, 0.014111, 0.017522, 0.022973, 0.028321", \
            "0.006627, 0.008958, 0.011127, 0.015097, 0.018742, 0.024435, 0.029918" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.008763, 0.010997, 0.013923, 0.020576, 0.027591, 0.039484, 0.051431", \
            "0.010961, 0.013199, 0.015977, 0.021825, 0.028361, 0.039876, 0.05171", \
            "0.013659, 0.015631, 0.018004, 0.023675, 0.029691, 0.040647, 0.052157", \
            "0.019468, 0.021104, 0.02305, 0.027702, 0.033181, 0.043253, 0.053975", \
            "0.02546, 0.02685, 0.028542, 0.032584, 0.037365, 0.046595, 0.056749" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005133, 0.007343, 0.010918, 0.018001, 0.02523, 0.037505, 0.049938", \
            "0.007987, 0.009927, 0.012071, 0.017551, 0.024179, 0.035914, 0.048087", \
            "0.010775, 0.012517, 0.014545, 0.018991, 0.024362, 0.03531, 0.047125", \
            "0.016484, 0.017906, 0.01963, 0.023675, 0.028212, 0.036462, 0.046983", \
            "0.022353, 0.023556, 0.025053, 0.028667, 0.032871, 0.040718, 0.049167" ) ;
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
