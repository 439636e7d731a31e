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
    area : 235.8720 ;
    cell_leakage_power : 1880.2 ;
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
    cell_leakage_power : 1604.8 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1604.6 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 1604.9 ;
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
      capacitance : 0.008393 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000498") ;
        }
        fall_power (scalar) {
          values ("-0.000132") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008393 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000498") ;
        }
        fall_power (scalar) {
          values ("-0.000132") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.169818 ;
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
            "0.004044, 0.007869, 0.011604, 0.015409", \
            "0.004295, 0.008008, 0.011792, 0.015544", \
            "0.004522, 0.008285, 0.011968, 0.015754", \
            "0.005154, 0.009388, 0.013221, 0.016912" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005128, 0.00819, 0.01122, 0.01496", \
            "0.005504, 0.008938, 0.01202, 0.01509", \
            "0.005741, 0.009445, 0.01272, 0.01585", \
            "0.006115, 0.010524, 0.01435, 0.0179" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010667, 0.015855, 0.022945, 0.030534", \
            "0.012731, 0.017274, 0.023774, 0.031044", \
            "0.014534, 0.01889, 0.024832, 0.031756", \
            "0.021371, 0.025101, 0.030187, 0.036061" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005339, 0.010999, 0.01879, 0.0269", \
            "0.007108, 0.011079, 0.01816, 0.02593", \
            "0.008826, 0.012571, 0.01812, 0.02545", \
            "0.01571, 0.019021, 0.02314, 0.02768" ) ;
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
            "0.004044, 0.007869, 0.011604, 0.015409", \
            "0.004295, 0.008008, 0.011792, 0.015544", \
            "0.004522, 0.008285, 0.011968, 0.015754", \
            "0.005154, 0.009388, 0.013221, 0.016912" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005128, 0.00819, 0.01122, 0.01496", \
            "0.005504, 0.008938, 0.01202, 0.01509", \
            "0.005741, 0.009445, 0.01272, 0.01585", \
            "0.006115, 0.010524, 0.01435, 0.0179" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010667, 0.015855, 0.022945, 0.030534", \
            "0.012731, 0.017274, 0.023774, 0.031044", \
            "0.014534, 0.01889, 0.024832, 0.031756", \
            "0.021371, 0.025101, 0.030187, 0.036061" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005339, 0.010999, 0.01879, 0.0269", \
            "0.007108, 0.011079, 0.01816, 0.02593", \
            "0.008826, 0.012571, 0.01812, 0.02545", \
            "0.01571, 0.019021, 0.02314, 0.02768" ) ;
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
            "0.003849, 0.007691, 0.01145, 0.01525", \
            "0.004004, 0.00773, 0.01153, 0.0153", \
            "0.004136, 0.007911, 0.0116, 0.0154", \
            "0.004383, 0.008627, 0.01247, 0.01617" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005318, 0.008378, 0.011482, 0.015261", \
            "0.005791, 0.009226, 0.0123, 0.015433", \
            "0.006123, 0.009827, 0.013099, 0.016219", \
            "0.006875, 0.011281, 0.015102, 0.018645" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010662, 0.015848, 0.02294, 0.03052", \
            "0.012653, 0.017268, 0.02376, 0.03103", \
            "0.014447, 0.018887, 0.02482, 0.03175", \
            "0.021333, 0.025041, 0.03014, 0.03606" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005324, 0.01121, 0.01907, 0.027215", \
            "0.007097, 0.011182, 0.018401, 0.026229", \
            "0.008815, 0.012548, 0.018306, 0.025727", \
            "0.015695, 0.019005, 0.023116, 0.027634" ) ;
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
            "0.003849, 0.007691, 0.01145, 0.01525", \
            "0.004004, 0.00773, 0.01153, 0.0153", \
            "0.004136, 0.007911, 0.0116, 0.0154", \
            "0.004383, 0.008627, 0.01247, 0.01617" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005318, 0.008378, 0.011482, 0.015261", \
            "0.005791, 0.009226, 0.0123, 0.015433", \
            "0.006123, 0.009827, 0.013099, 0.016219", \
            "0.006875, 0.011281, 0.015102, 0.018645" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010662, 0.015848, 0.02294, 0.03052", \
            "0.012653, 0.017268, 0.02376, 0.03103", \
            "0.014447, 0.018887, 0.02482, 0.03175", \
            "0.021333, 0.025041, 0.03014, 0.03606" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005324, 0.01121, 0.01907, 0.027215", \
            "0.007097, 0.011182, 0.018401, 0.026229", \
            "0.008815, 0.012548, 0.018306, 0.025727", \
            "0.015695, 0.019005, 0.023116, 0.027634" ) ;
        }
      }
    }
  }
}
