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
      capacitance : 0.007698 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000787") ;
        }
        fall_power (scalar) {
          values ("-0.000423") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007698 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000787") ;
        }
        fall_power (scalar) {
          values ("-0.000423") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.190545 ;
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
            "0.003507, 0.005112, 0.006806, 0.010262, 0.013731", \
            "0.003809, 0.005413, 0.007026, 0.010407, 0.013887", \
            "0.004044, 0.005713, 0.007329, 0.010609, 0.014028", \
            "0.004654, 0.006634, 0.00845, 0.011847, 0.015137" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004111, 0.005609, 0.007037, 0.00986, 0.01334", \
            "0.004426, 0.00608, 0.007625, 0.01061, 0.01351", \
            "0.004623, 0.006395, 0.008025, 0.01114, 0.01417", \
            "0.004901, 0.006992, 0.008896, 0.01238, 0.01566" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009074, 0.011112, 0.013971, 0.020581, 0.027586", \
            "0.010038, 0.012354, 0.014948, 0.021129, 0.027901", \
            "0.011174, 0.013341, 0.01606, 0.021859, 0.028372", \
            "0.016592, 0.018377, 0.020491, 0.025569, 0.031441" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004882, 0.006818, 0.010254, 0.01739, 0.02467", \
            "0.006356, 0.00829, 0.010369, 0.01693, 0.02392", \
            "0.007774, 0.009641, 0.011728, 0.01688, 0.02356", \
            "0.013448, 0.014972, 0.016793, 0.021, 0.0256" ) ;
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
            "0.003507, 0.005112, 0.006806, 0.010262, 0.013731", \
            "0.003809, 0.005413, 0.007026, 0.010407, 0.013887", \
            "0.004044, 0.005713, 0.007329, 0.010609, 0.014028", \
            "0.004654, 0.006634, 0.00845, 0.011847, 0.015137" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004111, 0.005609, 0.007037, 0.00986, 0.01334", \
            "0.004426, 0.00608, 0.007625, 0.01061, 0.01351", \
            "0.004623, 0.006395, 0.008025, 0.01114, 0.01417", \
            "0.004901, 0.006992, 0.008896, 0.01238, 0.01566" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009074, 0.011112, 0.013971, 0.020581, 0.027586", \
            "0.010038, 0.012354, 0.014948, 0.021129, 0.027901", \
            "0.011174, 0.013341, 0.01606, 0.021859, 0.028372", \
            "0.016592, 0.018377, 0.020491, 0.025569, 0.031441" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004882, 0.006818, 0.010254, 0.01739, 0.02467", \
            "0.006356, 0.00829, 0.010369, 0.01693, 0.02392", \
            "0.007774, 0.009641, 0.011728, 0.01688, 0.02356", \
            "0.013448, 0.014972, 0.016793, 0.021, 0.0256" ) ;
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
            "0.003252, 0.004864, 0.006567, 0.01005, 0.01352", \
            "0.003429, 0.005038, 0.006658, 0.01005, 0.01356", \
            "0.003539, 0.005213, 0.006834, 0.01013, 0.01356", \
            "0.003652, 0.005634, 0.007454, 0.01086, 0.01416" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004362, 0.005863, 0.007289, 0.010165, 0.013692", \
            "0.004803, 0.006459, 0.008004, 0.010984, 0.013904", \
            "0.005124, 0.006898, 0.008529, 0.011636, 0.014658", \
            "0.005894, 0.007984, 0.009886, 0.013365, 0.016637" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009015, 0.011111, 0.013965, 0.02057, 0.02758", \
            "0.009978, 0.012315, 0.01495, 0.02112, 0.02789", \
            "0.011126, 0.013291, 0.016024, 0.02185, 0.02836", \
            "0.016572, 0.018337, 0.020439, 0.02552, 0.03142" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004879, 0.006881, 0.010466, 0.017662, 0.024966", \
            "0.006357, 0.008284, 0.010425, 0.017163, 0.024202", \
            "0.007775, 0.009638, 0.011717, 0.017074, 0.023803", \
            "0.013439, 0.014965, 0.016786, 0.020982, 0.025572" ) ;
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
            "0.003252, 0.004864, 0.006567, 0.01005, 0.01352", \
            "0.003429, 0.005038, 0.006658, 0.01005, 0.01356", \
            "0.003539, 0.005213, 0.006834, 0.01013, 0.01356", \
            "0.003652, 0.005634, 0.007454, 0.01086, 0.01416" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004362, 0.005863, 0.007289, 0.010165, 0.013692", \
            "0.004803, 0.006459, 0.008004, 0.010984, 0.013904", \
            "0.005124, 0.006898, 0.008529, 0.011636, 0.014658", \
            "0.005894, 0.007984, 0.009886, 0.013365, 0.016637" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009015, 0.011111, 0.013965, 0.02057, 0.02758", \
            "0.009978, 0.012315, 0.01495, 0.02112, 0.02789", \
            "0.011126, 0.013291, 0.016024, 0.02185, 0.02836", \
            "0.016572, 0.018337, 0.020439, 0.02552, 0.03142" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004879, 0.006881, 0.010466, 0.017662, 0.024966", \
            "0.006357, 0.008284, 0.010425, 0.017163, 0.024202", \
            "0.007775, 0.009638, 0.011717, 0.017074, 0.023803", \
            "0.013439, 0.014965, 0.016786, 0.020982, 0.025572" ) ;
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
