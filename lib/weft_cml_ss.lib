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
  lu_table_template (delay_5x7) {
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
    cell_leakage_power : 1833.4 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1833.4 ;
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
      capacitance : 0.008993 ;
      rise_capacitance : 0.009006 ;
      fall_capacitance : 0.008979 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.00081") ;
        }
        fall_power (scalar) {
          values ("-0.000734") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008994 ;
      rise_capacitance : 0.009008 ;
      fall_capacitance : 0.00898 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000734") ;
        }
        fall_power (scalar) {
          values ("-0.00081") ;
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
        cell_rise (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.004405, 0.006288, 0.008217, 0.011959, 0.015798, 0.022313, 0.028884", \
            "0.004834, 0.00679, 0.008661, 0.012378, 0.016186, 0.022508, 0.028951", \
            "0.005103, 0.00722, 0.009195, 0.012957, 0.016662, 0.022951, 0.029297", \
            "0.005453, 0.007825, 0.010024, 0.014099, 0.017935, 0.02414, 0.030346", \
            "0.005721, 0.008254, 0.010623, 0.015007, 0.019079, 0.025495, 0.031716" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005303, 0.006967, 0.008523, 0.011913, 0.015825, 0.022323, 0.028848", \
            "0.006147, 0.008145, 0.009969, 0.0134, 0.016704, 0.022624, 0.028945", \
            "0.006644, 0.008849, 0.010854, 0.014545, 0.01804, 0.023688, 0.029444", \
            "0.007245, 0.0097, 0.011964, 0.016096, 0.019905, 0.025915, 0.03174", \
            "0.00764, 0.010234, 0.012666, 0.017141, 0.02125, 0.027618, 0.033676" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.009833, 0.012337, 0.015586, 0.022887, 0.030578, 0.043639, 0.056827", \
            "0.013232, 0.015523, 0.018242, 0.024533, 0.031641, 0.044215, 0.057172", \
            "0.016869, 0.01882, 0.021243, 0.026989, 0.033439, 0.045316, 0.057855", \
            "0.024457, 0.02609, 0.028038, 0.032771, 0.03845, 0.04893, 0.060466", \
            "0.032167, 0.033568, 0.035273, 0.039365, 0.044244, 0.053808, 0.064353" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005836, 0.008496, 0.012438, 0.020252, 0.028223, 0.041755, 0.055403", \
            "0.009481, 0.011436, 0.013592, 0.020026, 0.027325, 0.040187, 0.05352", \
            "0.013061, 0.014822, 0.016876, 0.021421, 0.02777, 0.039787, 0.052673", \
            "0.020318, 0.021766, 0.02352, 0.027634, 0.032262, 0.041487, 0.053044", \
            "0.027721, 0.028943, 0.030473, 0.034162, 0.038441, 0.046444, 0.055742" ) ;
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
            "0.004405, 0.006288, 0.008217, 0.011959, 0.015798, 0.022313, 0.028884", \
            "0.004834, 0.00679, 0.008661, 0.012378, 0.016186, 0.022508, 0.028951", \
            "0.005103, 0.00722, 0.009195, 0.012957, 0.016662, 0.022951, 0.029297", \
            "0.005453, 0.007825, 0.010024, 0.014099, 0.017935, 0.02414, 0.030346", \
            "0.005721, 0.008254, 0.010623, 0.015007, 0.019079, 0.025495, 0.031716" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005303, 0.006967, 0.008523, 0.011913, 0.015825, 0.022323, 0.028848", \
            "0.006147, 0.008145, 0.009969, 0.0134, 0.016704, 0.022624, 0.028945", \
            "0.006644, 0.008849, 0.010854, 0.014545, 0.01804, 0.023688, 0.029444", \
            "0.007245, 0.0097, 0.011964, 0.016096, 0.019905, 0.025915, 0.03174", \
            "0.00764, 0.010234, 0.012666, 0.017141, 0.02125, 0.027618, 0.033676" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.009833, 0.012337, 0.015586, 0.022887, 0.030578, 0.043639, 0.056827", \
            "0.013232, 0.015523, 0.018242, 0.024533, 0.031641, 0.044215, 0.057172", \
            "0.016869, 0.01882, 0.021243, 0.026989, 0.033439, 0.045316, 0.057855", \
            "0.024457, 0.02609, 0.028038, 0.032771, 0.03845, 0.04893, 0.060466", \
            "0.032167, 0.033568, 0.035273, 0.039365, 0.044244, 0.053808, 0.064353" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005836, 0.008496, 0.012438, 0.020252, 0.028223, 0.041755, 0.055403", \
            "0.009481, 0.011436, 0.013592, 0.020026, 0.027325, 0.040187, 0.05352", \
            "0.013061, 0.014822, 0.016876, 0.021421, 0.02777, 0.039787, 0.052673", \
            "0.020318, 0.021766, 0.02352, 0.027634, 0.032262, 0.041487, 0.053044", \
            "0.027721, 0.028943, 0.030473, 0.034162, 0.038441, 0.046444, 0.055742" ) ;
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
            "0.004419, 0.006301, 0.008234, 0.011971, 0.015804, 0.022314, 0.028883", \
            "0.004859, 0.006807, 0.008676, 0.012392, 0.016204, 0.022521, 0.028959", \
            "0.005135, 0.007244, 0.009214, 0.012971, 0.016676, 0.022969, 0.029313", \
            "0.005492, 0.007858, 0.010051, 0.014119, 0.017952, 0.024155, 0.030361", \
            "0.005764, 0.008292, 0.010656, 0.015033, 0.0191, 0.025512, 0.031731" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005332, 0.006995, 0.008548, 0.011954, 0.015874, 0.022378, 0.028907", \
            "0.006182, 0.008179, 0.010003, 0.013433, 0.016734, 0.022666, 0.028994", \
            "0.006682, 0.008886, 0.010891, 0.014582, 0.018076, 0.02372, 0.029483", \
            "0.007286, 0.009739, 0.012003, 0.016134, 0.019944, 0.025953, 0.031778", \
            "0.007682, 0.010274, 0.012706, 0.01718, 0.021289, 0.027657, 0.033716" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.009918, 0.012385, 0.015618, 0.0229, 0.030582, 0.043632, 0.056812", \
            "0.013295, 0.015591, 0.018304, 0.02457, 0.031665, 0.044227, 0.057177", \
            "0.016913, 0.018869, 0.0213, 0.027044, 0.033478, 0.04534, 0.057871", \
            "0.024481, 0.026122, 0.028076, 0.032819, 0.038509, 0.048975, 0.060499", \
            "0.032178, 0.033588, 0.0353, 0.039401, 0.044289, 0.053865, 0.064402" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005861, 0.008578, 0.012546, 0.020374, 0.028356, 0.0419, 0.055553", \
            "0.009514, 0.011471, 0.013626, 0.020108, 0.027427, 0.040308, 0.053652", \
            "0.013097, 0.01486, 0.016913, 0.021459, 0.027843, 0.039887, 0.052788", \
            "0.020355, 0.021805, 0.023559, 0.027673, 0.032299, 0.041549, 0.053131", \
            "0.027757, 0.028982, 0.030513, 0.034203, 0.038482, 0.046484, 0.0558" ) ;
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
            "0.004419, 0.006301, 0.008234, 0.011971, 0.015804, 0.022314, 0.028883", \
            "0.004859, 0.006807, 0.008676, 0.012392, 0.016204, 0.022521, 0.028959", \
            "0.005135, 0.007244, 0.009214, 0.012971, 0.016676, 0.022969, 0.029313", \
            "0.005492, 0.007858, 0.010051, 0.014119, 0.017952, 0.024155, 0.030361", \
            "0.005764, 0.008292, 0.010656, 0.015033, 0.0191, 0.025512, 0.031731" ) ;
        }
        cell_fall (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005332, 0.006995, 0.008548, 0.011954, 0.015874, 0.022378, 0.028907", \
            "0.006182, 0.008179, 0.010003, 0.013433, 0.016734, 0.022666, 0.028994", \
            "0.006682, 0.008886, 0.010891, 0.014582, 0.018076, 0.02372, 0.029483", \
            "0.007286, 0.009739, 0.012003, 0.016134, 0.019944, 0.025953, 0.031778", \
            "0.007682, 0.010274, 0.012706, 0.01718, 0.021289, 0.027657, 0.033716" ) ;
        }
        rise_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.009918, 0.012385, 0.015618, 0.0229, 0.030582, 0.043632, 0.056812", \
            "0.013295, 0.015591, 0.018304, 0.02457, 0.031665, 0.044227, 0.057177", \
            "0.016913, 0.018869, 0.0213, 0.027044, 0.033478, 0.04534, 0.057871", \
            "0.024481, 0.026122, 0.028076, 0.032819, 0.038509, 0.048975, 0.060499", \
            "0.032178, 0.033588, 0.0353, 0.039401, 0.044289, 0.053865, 0.064402" ) ;
        }
        fall_transition (delay_5x7) {
          index_1 ("0.01, 0.02, 0.03, 0.05, 0.07") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05, 0.075, 0.1") ;
          values ( \
            "0.005861, 0.008578, 0.012546, 0.020374, 0.028356, 0.0419, 0.055553", \
            "0.009514, 0.011471, 0.013626, 0.020108, 0.027427, 0.040308, 0.053652", \
            "0.013097, 0.01486, 0.016913, 0.021459, 0.027843, 0.039887, 0.052788", \
            "0.020355, 0.021805, 0.023559, 0.027673, 0.032299, 0.041549, 0.053131", \
            "0.027757, 0.028982, 0.030513, 0.034203, 0.038482, 0.046484, 0.0558" ) ;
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
