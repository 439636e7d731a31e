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
    cell_leakage_power : 3794.7 ;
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
    cell_leakage_power : 2147.1 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2146.7 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 2147.5 ;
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
      capacitance : 0.007701 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000727") ;
        }
        fall_power (scalar) {
          values ("-0.00029") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007701 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000727") ;
        }
        fall_power (scalar) {
          values ("-0.00029") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.190522 ;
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
            "0.003503, 0.005095, 0.006774, 0.010205, 0.013645", \
            "0.003808, 0.005401, 0.007002, 0.010355, 0.013809", \
            "0.004044, 0.005704, 0.007309, 0.010564, 0.013955", \
            "0.004639, 0.00661, 0.008418, 0.011796, 0.015065" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004086, 0.005573, 0.00699, 0.00979, 0.01324", \
            "0.004395, 0.006038, 0.007573, 0.01054, 0.01342", \
            "0.004589, 0.006351, 0.007972, 0.01107, 0.01408", \
            "0.004872, 0.006954, 0.008851, 0.01232, 0.01559" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00901, 0.011041, 0.013875, 0.02043, 0.027382", \
            "0.009964, 0.01227, 0.014851, 0.020979, 0.027696", \
            "0.011097, 0.013255, 0.015953, 0.021711, 0.028169", \
            "0.016529, 0.018297, 0.02039, 0.025421, 0.031247" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004864, 0.006775, 0.01017, 0.01731, 0.02457", \
            "0.00634, 0.008257, 0.010323, 0.01687, 0.02389", \
            "0.007765, 0.009619, 0.011699, 0.01685, 0.02354", \
            "0.013493, 0.015011, 0.016833, 0.02105, 0.02567" ) ;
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
            "0.003503, 0.005095, 0.006774, 0.010205, 0.013645", \
            "0.003808, 0.005401, 0.007002, 0.010355, 0.013809", \
            "0.004044, 0.005704, 0.007309, 0.010564, 0.013955", \
            "0.004639, 0.00661, 0.008418, 0.011796, 0.015065" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004086, 0.005573, 0.00699, 0.00979, 0.01324", \
            "0.004395, 0.006038, 0.007573, 0.01054, 0.01342", \
            "0.004589, 0.006351, 0.007972, 0.01107, 0.01408", \
            "0.004872, 0.006954, 0.008851, 0.01232, 0.01559" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00901, 0.011041, 0.013875, 0.02043, 0.027382", \
            "0.009964, 0.01227, 0.014851, 0.020979, 0.027696", \
            "0.011097, 0.013255, 0.015953, 0.021711, 0.028169", \
            "0.016529, 0.018297, 0.02039, 0.025421, 0.031247" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004864, 0.006775, 0.01017, 0.01731, 0.02457", \
            "0.00634, 0.008257, 0.010323, 0.01687, 0.02389", \
            "0.007765, 0.009619, 0.011699, 0.01685, 0.02354", \
            "0.013493, 0.015011, 0.016833, 0.02105, 0.02567" ) ;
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
            "0.003246, 0.004845, 0.006534, 0.00999, 0.01343", \
            "0.003425, 0.005024, 0.006631, 0.01, 0.01348", \
            "0.003536, 0.005201, 0.006811, 0.01008, 0.01348", \
            "0.00363, 0.005605, 0.007417, 0.01081, 0.01409" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004338, 0.005828, 0.007244, 0.010091, 0.013592", \
            "0.004775, 0.00642, 0.007955, 0.010916, 0.013816", \
            "0.005094, 0.006858, 0.008479, 0.011569, 0.014576", \
            "0.005874, 0.007955, 0.00985, 0.013319, 0.016581" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008952, 0.011041, 0.013869, 0.02042, 0.02737", \
            "0.00991, 0.012233, 0.014855, 0.02097, 0.02769", \
            "0.011051, 0.013208, 0.015917, 0.0217, 0.02816", \
            "0.016508, 0.018258, 0.020339, 0.02536, 0.03121" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004862, 0.006833, 0.010387, 0.017585, 0.024884", \
            "0.006342, 0.008253, 0.010374, 0.01711, 0.02417", \
            "0.007768, 0.009617, 0.01169, 0.017044, 0.023809", \
            "0.013489, 0.015011, 0.016832, 0.021041, 0.025654" ) ;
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
            "0.003246, 0.004845, 0.006534, 0.00999, 0.01343", \
            "0.003425, 0.005024, 0.006631, 0.01, 0.01348", \
            "0.003536, 0.005201, 0.006811, 0.01008, 0.01348", \
            "0.00363, 0.005605, 0.007417, 0.01081, 0.01409" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004338, 0.005828, 0.007244, 0.010091, 0.013592", \
            "0.004775, 0.00642, 0.007955, 0.010916, 0.013816", \
            "0.005094, 0.006858, 0.008479, 0.011569, 0.014576", \
            "0.005874, 0.007955, 0.00985, 0.013319, 0.016581" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008952, 0.011041, 0.013869, 0.02042, 0.02737", \
            "0.00991, 0.012233, 0.014855, 0.02097, 0.02769", \
            "0.011051, 0.013208, 0.015917, 0.0217, 0.02816", \
            "0.016508, 0.018258, 0.020339, 0.02536, 0.03121" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004862, 0.006833, 0.010387, 0.017585, 0.024884", \
            "0.006342, 0.008253, 0.010374, 0.01711, 0.02417", \
            "0.007768, 0.009617, 0.01169, 0.017044, 0.023809", \
            "0.013489, 0.015011, 0.016832, 0.021041, 0.025654" ) ;
        }
      }
    }
  }
}
