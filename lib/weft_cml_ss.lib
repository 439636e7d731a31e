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
  lu_table_template (delay_4x5) {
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
    cell_leakage_power : 1506.7 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1506.7 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 1506.7 ;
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
      capacitance : 0.008315 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000486") ;
        }
        fall_power (scalar) {
          values ("-0.000565") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008315 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000486") ;
        }
        fall_power (scalar) {
          values ("-0.000565") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.160664 ;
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
            "0.003572, 0.005603, 0.00765, 0.011624, 0.01567", \
            "0.0038, 0.005825, 0.007788, 0.011806, 0.015785", \
            "0.004008, 0.006083, 0.008056, 0.011967, 0.015994", \
            "0.004577, 0.006942, 0.009118, 0.013183, 0.017092" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005043, 0.006734, 0.008282, 0.011541, 0.015549", \
            "0.005472, 0.007386, 0.009117, 0.012358, 0.015693", \
            "0.005772, 0.007849, 0.009711, 0.013163, 0.016451", \
            "0.006444, 0.008912, 0.01114, 0.01517, 0.018902" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010027, 0.012295, 0.015522, 0.023077, 0.031155", \
            "0.012188, 0.01428, 0.016962, 0.023891, 0.031646", \
            "0.014163, 0.015976, 0.018597, 0.024932, 0.032332", \
            "0.021052, 0.022737, 0.02484, 0.030232, 0.036511" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005051, 0.00705, 0.010887, 0.019193, 0.027823", \
            "0.006783, 0.008652, 0.010919, 0.018503, 0.026797", \
            "0.008467, 0.010303, 0.012362, 0.018379, 0.026252", \
            "0.015236, 0.01681, 0.018703, 0.023061, 0.027852" ) ;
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
            "0.003572, 0.005603, 0.00765, 0.011624, 0.01567", \
            "0.0038, 0.005825, 0.007788, 0.011806, 0.015785", \
            "0.004008, 0.006083, 0.008056, 0.011967, 0.015994", \
            "0.004577, 0.006942, 0.009118, 0.013183, 0.017092" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005043, 0.006734, 0.008282, 0.011541, 0.015549", \
            "0.005472, 0.007386, 0.009117, 0.012358, 0.015693", \
            "0.005772, 0.007849, 0.009711, 0.013163, 0.016451", \
            "0.006444, 0.008912, 0.01114, 0.01517, 0.018902" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010027, 0.012295, 0.015522, 0.023077, 0.031155", \
            "0.012188, 0.01428, 0.016962, 0.023891, 0.031646", \
            "0.014163, 0.015976, 0.018597, 0.024932, 0.032332", \
            "0.021052, 0.022737, 0.02484, 0.030232, 0.036511" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005051, 0.00705, 0.010887, 0.019193, 0.027823", \
            "0.006783, 0.008652, 0.010919, 0.018503, 0.026797", \
            "0.008467, 0.010303, 0.012362, 0.018379, 0.026252", \
            "0.015236, 0.01681, 0.018703, 0.023061, 0.027852" ) ;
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
            "0.003552, 0.005583, 0.00763, 0.011605, 0.01565", \
            "0.003783, 0.005807, 0.00777, 0.011786, 0.015765", \
            "0.003992, 0.006067, 0.008038, 0.011949, 0.015975", \
            "0.004566, 0.006929, 0.009105, 0.013168, 0.017076" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00503, 0.006718, 0.008262, 0.011511, 0.015519", \
            "0.005461, 0.007373, 0.0091, 0.012336, 0.015663", \
            "0.005762, 0.007836, 0.009697, 0.013144, 0.016427", \
            "0.006435, 0.008902, 0.01113, 0.015157, 0.018886" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010059, 0.012318, 0.015537, 0.023083, 0.031157", \
            "0.012236, 0.014314, 0.016984, 0.023902, 0.031652", \
            "0.014218, 0.016012, 0.018624, 0.024947, 0.03234", \
            "0.021093, 0.022772, 0.02487, 0.030254, 0.036527" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005038, 0.007024, 0.010858, 0.019169, 0.027803", \
            "0.006771, 0.008635, 0.010889, 0.018476, 0.026772", \
            "0.008457, 0.010287, 0.012342, 0.018348, 0.026224", \
            "0.015227, 0.016798, 0.018688, 0.023038, 0.027822" ) ;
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
            "0.003552, 0.005583, 0.00763, 0.011605, 0.01565", \
            "0.003783, 0.005807, 0.00777, 0.011786, 0.015765", \
            "0.003992, 0.006067, 0.008038, 0.011949, 0.015975", \
            "0.004566, 0.006929, 0.009105, 0.013168, 0.017076" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00503, 0.006718, 0.008262, 0.011511, 0.015519", \
            "0.005461, 0.007373, 0.0091, 0.012336, 0.015663", \
            "0.005762, 0.007836, 0.009697, 0.013144, 0.016427", \
            "0.006435, 0.008902, 0.01113, 0.015157, 0.018886" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010059, 0.012318, 0.015537, 0.023083, 0.031157", \
            "0.012236, 0.014314, 0.016984, 0.023902, 0.031652", \
            "0.014218, 0.016012, 0.018624, 0.024947, 0.03234", \
            "0.021093, 0.022772, 0.02487, 0.030254, 0.036527" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005038, 0.007024, 0.010858, 0.019169, 0.027803", \
            "0.006771, 0.008635, 0.010889, 0.018476, 0.026772", \
            "0.008457, 0.010287, 0.012342, 0.018348, 0.026224", \
            "0.015227, 0.016798, 0.018688, 0.023038, 0.027822" ) ;
        }
      }
    }
  }
}
