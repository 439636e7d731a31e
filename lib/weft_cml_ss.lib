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
    cell_leakage_power : 3396.0 ;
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
    cell_leakage_power : 1851.8 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1851.6 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 1852.1 ;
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
      capacitance : 0.008835 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000667") ;
        }
        fall_power (scalar) {
          values ("-0.000355") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008835 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000667") ;
        }
        fall_power (scalar) {
          values ("-0.000355") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.182479 ;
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
            "0.004326, 0.008089, 0.011795, 0.015594", \
            "0.004602, 0.008297, 0.012052, 0.015782", \
            "0.004817, 0.008596, 0.012268, 0.016034", \
            "0.005328, 0.009639, 0.013512, 0.017218" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005027, 0.008149, 0.01132, 0.01518", \
            "0.005409, 0.008894, 0.01207, 0.01531", \
            "0.005658, 0.009413, 0.01277, 0.01601", \
            "0.006084, 0.010548, 0.01444, 0.01805" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.01009, 0.015562, 0.02274, 0.030349", \
            "0.011839, 0.016818, 0.023481, 0.030804", \
            "0.013498, 0.018307, 0.024458, 0.031462", \
            "0.020727, 0.024582, 0.029744, 0.035668" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005615, 0.011811, 0.01968, 0.02768", \
            "0.00748, 0.0119, 0.01932, 0.02703", \
            "0.009301, 0.013276, 0.0194, 0.02679", \
            "0.016589, 0.019985, 0.02426, 0.02898" ) ;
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
            "0.004326, 0.008089, 0.011795, 0.015594", \
            "0.004602, 0.008297, 0.012052, 0.015782", \
            "0.004817, 0.008596, 0.012268, 0.016034", \
            "0.005328, 0.009639, 0.013512, 0.017218" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005027, 0.008149, 0.01132, 0.01518", \
            "0.005409, 0.008894, 0.01207, 0.01531", \
            "0.005658, 0.009413, 0.01277, 0.01601", \
            "0.006084, 0.010548, 0.01444, 0.01805" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.01009, 0.015562, 0.02274, 0.030349", \
            "0.011839, 0.016818, 0.023481, 0.030804", \
            "0.013498, 0.018307, 0.024458, 0.031462", \
            "0.020727, 0.024582, 0.029744, 0.035668" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005615, 0.011811, 0.01968, 0.02768", \
            "0.00748, 0.0119, 0.01932, 0.02703", \
            "0.009301, 0.013276, 0.0194, 0.02679", \
            "0.016589, 0.019985, 0.02426, 0.02898" ) ;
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
            "0.004112, 0.007888, 0.01161, 0.01541", \
            "0.004287, 0.007991, 0.01176, 0.01551", \
            "0.004401, 0.008188, 0.01187, 0.01565", \
            "0.004504, 0.008824, 0.01271, 0.01642" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005228, 0.008348, 0.011591, 0.015483", \
            "0.005715, 0.0092, 0.012371, 0.015673", \
            "0.006066, 0.009822, 0.013174, 0.016403", \
            "0.0069, 0.01136, 0.015244, 0.018853" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010101, 0.015557, 0.02273, 0.03034", \
            "0.011798, 0.016822, 0.02347, 0.03079", \
            "0.013457, 0.018317, 0.02445, 0.03145", \
            "0.020697, 0.024531, 0.0297, 0.03567" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.0056, 0.012012, 0.01993, 0.027962", \
            "0.00747, 0.012039, 0.019539, 0.027287", \
            "0.009292, 0.013237, 0.019594, 0.027022", \
            "0.016573, 0.019965, 0.024235, 0.028973" ) ;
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
            "0.004112, 0.007888, 0.01161, 0.01541", \
            "0.004287, 0.007991, 0.01176, 0.01551", \
            "0.004401, 0.008188, 0.01187, 0.01565", \
            "0.004504, 0.008824, 0.01271, 0.01642" ) ;
        }
        cell_fall (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005228, 0.008348, 0.011591, 0.015483", \
            "0.005715, 0.0092, 0.012371, 0.015673", \
            "0.006066, 0.009822, 0.013174, 0.016403", \
            "0.0069, 0.01136, 0.015244, 0.018853" ) ;
        }
        rise_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010101, 0.015557, 0.02273, 0.03034", \
            "0.011798, 0.016822, 0.02347, 0.03079", \
            "0.013457, 0.018317, 0.02445, 0.03145", \
            "0.020697, 0.024531, 0.0297, 0.03567" ) ;
        }
        fall_transition (delay_4x4) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.02, 0.035, 0.05") ;
          values ( \
            "0.0056, 0.012012, 0.01993, 0.027962", \
            "0.00747, 0.012039, 0.019539, 0.027287", \
            "0.009292, 0.013237, 0.019594, 0.027022", \
            "0.016573, 0.019965, 0.024235, 0.028973" ) ;
        }
      }
    }
  }
}
