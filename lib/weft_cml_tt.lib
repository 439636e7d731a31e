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
    area : 235.8720 ;
    cell_leakage_power : 2498.6 ;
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
    cell_leakage_power : 2150.1 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2149.8 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 2150.4 ;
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
      capacitance : 0.007713 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000736") ;
        }
        fall_power (scalar) {
          values ("-0.000202") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007713 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000736") ;
        }
        fall_power (scalar) {
          values ("-0.000202") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.182648 ;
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
            "0.003435, 0.005039, 0.006727, 0.010176, 0.01363", \
            "0.003738, 0.005337, 0.006944, 0.010307, 0.013774", \
            "0.003986, 0.005648, 0.007256, 0.010517, 0.013916", \
            "0.004639, 0.006609, 0.008416, 0.011795, 0.015068" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004151, 0.005647, 0.007062, 0.00983, 0.0132", \
            "0.00445, 0.006096, 0.007628, 0.01057, 0.01341", \
            "0.004632, 0.006395, 0.008012, 0.01109, 0.01407", \
            "0.00488, 0.006964, 0.008859, 0.01233, 0.01558" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009148, 0.011155, 0.013972, 0.020526, 0.027493", \
            "0.010253, 0.012456, 0.015, 0.0211, 0.027822", \
            "0.011423, 0.013487, 0.01614, 0.021861, 0.028313", \
            "0.016738, 0.018507, 0.020595, 0.025612, 0.031432" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004883, 0.006744, 0.009952, 0.01701, 0.02436", \
            "0.006326, 0.008196, 0.010187, 0.01649, 0.02357", \
            "0.007727, 0.009537, 0.011558, 0.01648, 0.02317", \
            "0.01342, 0.014918, 0.016714, 0.02088, 0.02545" ) ;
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
            "0.003435, 0.005039, 0.006727, 0.010176, 0.01363", \
            "0.003738, 0.005337, 0.006944, 0.010307, 0.013774", \
            "0.003986, 0.005648, 0.007256, 0.010517, 0.013916", \
            "0.004639, 0.006609, 0.008416, 0.011795, 0.015068" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004151, 0.005647, 0.007062, 0.00983, 0.0132", \
            "0.00445, 0.006096, 0.007628, 0.01057, 0.01341", \
            "0.004632, 0.006395, 0.008012, 0.01109, 0.01407", \
            "0.00488, 0.006964, 0.008859, 0.01233, 0.01558" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009148, 0.011155, 0.013972, 0.020526, 0.027493", \
            "0.010253, 0.012456, 0.015, 0.0211, 0.027822", \
            "0.011423, 0.013487, 0.01614, 0.021861, 0.028313", \
            "0.016738, 0.018507, 0.020595, 0.025612, 0.031432" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004883, 0.006744, 0.009952, 0.01701, 0.02436", \
            "0.006326, 0.008196, 0.010187, 0.01649, 0.02357", \
            "0.007727, 0.009537, 0.011558, 0.01648, 0.02317", \
            "0.01342, 0.014918, 0.016714, 0.02088, 0.02545" ) ;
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
            "0.003182, 0.004794, 0.006491, 0.00997, 0.01342", \
            "0.003358, 0.004964, 0.006578, 0.00996, 0.01345", \
            "0.00348, 0.005147, 0.006761, 0.01004, 0.01345", \
            "0.003632, 0.005605, 0.007417, 0.01081, 0.01409" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004406, 0.005905, 0.007319, 0.010139, 0.013564", \
            "0.004831, 0.00648, 0.008012, 0.010948, 0.013803", \
            "0.005137, 0.006902, 0.00852, 0.011589, 0.014563", \
            "0.005881, 0.007964, 0.009858, 0.013321, 0.016572" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009069, 0.011144, 0.01396, 0.02051, 0.02748", \
            "0.010167, 0.012404, 0.014993, 0.02109, 0.02781", \
            "0.011356, 0.013425, 0.016092, 0.02185, 0.0283", \
            "0.016719, 0.018467, 0.02054, 0.02556, 0.0314" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004881, 0.006806, 0.010167, 0.0173, 0.024687", \
            "0.006327, 0.008192, 0.010227, 0.016743, 0.023877", \
            "0.007729, 0.009536, 0.011551, 0.016676, 0.023452", \
            "0.013414, 0.014918, 0.016715, 0.020868, 0.02544" ) ;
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
            "0.003182, 0.004794, 0.006491, 0.00997, 0.01342", \
            "0.003358, 0.004964, 0.006578, 0.00996, 0.01345", \
            "0.00348, 0.005147, 0.006761, 0.01004, 0.01345", \
            "0.003632, 0.005605, 0.007417, 0.01081, 0.01409" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004406, 0.005905, 0.007319, 0.010139, 0.013564", \
            "0.004831, 0.00648, 0.008012, 0.010948, 0.013803", \
            "0.005137, 0.006902, 0.00852, 0.011589, 0.014563", \
            "0.005881, 0.007964, 0.009858, 0.013321, 0.016572" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009069, 0.011144, 0.01396, 0.02051, 0.02748", \
            "0.010167, 0.012404, 0.014993, 0.02109, 0.02781", \
            "0.011356, 0.013425, 0.016092, 0.02185, 0.0283", \
            "0.016719, 0.018467, 0.02054, 0.02556, 0.0314" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004881, 0.006806, 0.010167, 0.0173, 0.024687", \
            "0.006327, 0.008192, 0.010227, 0.016743, 0.023877", \
            "0.007729, 0.009536, 0.011551, 0.016676, 0.023452", \
            "0.013414, 0.014918, 0.016715, 0.020868, 0.02544" ) ;
        }
      }
    }
  }
}
