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
    cell_leakage_power : 1506.6 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 1506.5 ;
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
      capacitance : 0.008342 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000472") ;
        }
        fall_power (scalar) {
          values ("-0.000122") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.008342 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000472") ;
        }
        fall_power (scalar) {
          values ("-0.000122") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.160673 ;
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
            "0.003964, 0.005985, 0.008049, 0.012003, 0.016053", \
            "0.004208, 0.006197, 0.008158, 0.012194, 0.01616", \
            "0.004435, 0.006465, 0.008422, 0.012338, 0.016378", \
            "0.005068, 0.007379, 0.009523, 0.013556, 0.017456" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005151, 0.006813, 0.008346, 0.0116, 0.01559", \
            "0.005532, 0.007411, 0.009125, 0.01235, 0.01567", \
            "0.005774, 0.007811, 0.009653, 0.01309, 0.01637", \
            "0.006166, 0.008591, 0.010792, 0.01479, 0.01851" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010662, 0.01301, 0.016277, 0.02386, 0.031943", \
            "0.01281, 0.014919, 0.017667, 0.024651, 0.032423", \
            "0.014666, 0.01664, 0.019253, 0.025664, 0.033091", \
            "0.021418, 0.023196, 0.025377, 0.030888, 0.037184" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00527, 0.007414, 0.011332, 0.01965, 0.02829", \
            "0.007019, 0.008932, 0.01129, 0.01893, 0.02725", \
            "0.008709, 0.010594, 0.01268, 0.01878, 0.02668", \
            "0.015471, 0.0171, 0.019029, 0.02344, 0.02826" ) ;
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
            "0.003964, 0.005985, 0.008049, 0.012003, 0.016053", \
            "0.004208, 0.006197, 0.008158, 0.012194, 0.01616", \
            "0.004435, 0.006465, 0.008422, 0.012338, 0.016378", \
            "0.005068, 0.007379, 0.009523, 0.013556, 0.017456" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005151, 0.006813, 0.008346, 0.0116, 0.01559", \
            "0.005532, 0.007411, 0.009125, 0.01235, 0.01567", \
            "0.005774, 0.007811, 0.009653, 0.01309, 0.01637", \
            "0.006166, 0.008591, 0.010792, 0.01479, 0.01851" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010662, 0.01301, 0.016277, 0.02386, 0.031943", \
            "0.01281, 0.014919, 0.017667, 0.024651, 0.032423", \
            "0.014666, 0.01664, 0.019253, 0.025664, 0.033091", \
            "0.021418, 0.023196, 0.025377, 0.030888, 0.037184" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00527, 0.007414, 0.011332, 0.01965, 0.02829", \
            "0.007019, 0.008932, 0.01129, 0.01893, 0.02725", \
            "0.008709, 0.010594, 0.01268, 0.01878, 0.02668", \
            "0.015471, 0.0171, 0.019029, 0.02344, 0.02826" ) ;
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
            "0.00378, 0.005808, 0.00788, 0.01185, 0.01591", \
            "0.003934, 0.005929, 0.007897, 0.01195, 0.01593", \
            "0.004071, 0.006107, 0.00807, 0.012, 0.01605", \
            "0.004342, 0.006657, 0.008806, 0.01285, 0.01676" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005328, 0.006989, 0.008513, 0.011847, 0.015879", \
            "0.0058, 0.00768, 0.009391, 0.012607, 0.015994", \
            "0.006132, 0.008169, 0.01001, 0.013438, 0.016709", \
            "0.00688, 0.009303, 0.011502, 0.015498, 0.019212" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010655, 0.013005, 0.016271, 0.02385, 0.03194", \
            "0.01273, 0.014915, 0.017662, 0.02464, 0.03242", \
            "0.014579, 0.01658, 0.019251, 0.02565, 0.03308", \
            "0.021384, 0.023144, 0.02532, 0.03084, 0.03718" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005254, 0.007509, 0.011533, 0.019921, 0.028597", \
            "0.007004, 0.008911, 0.0114, 0.019163, 0.027527", \
            "0.008696, 0.010574, 0.012647, 0.018969, 0.026938", \
            "0.015452, 0.017082, 0.019008, 0.023407, 0.028245" ) ;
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
            "0.00378, 0.005808, 0.00788, 0.01185, 0.01591", \
            "0.003934, 0.005929, 0.007897, 0.01195, 0.01593", \
            "0.004071, 0.006107, 0.00807, 0.012, 0.01605", \
            "0.004342, 0.006657, 0.008806, 0.01285, 0.01676" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005328, 0.006989, 0.008513, 0.011847, 0.015879", \
            "0.0058, 0.00768, 0.009391, 0.012607, 0.015994", \
            "0.006132, 0.008169, 0.01001, 0.013438, 0.016709", \
            "0.00688, 0.009303, 0.011502, 0.015498, 0.019212" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.010655, 0.013005, 0.016271, 0.02385, 0.03194", \
            "0.01273, 0.014915, 0.017662, 0.02464, 0.03242", \
            "0.014579, 0.01658, 0.019251, 0.02565, 0.03308", \
            "0.021384, 0.023144, 0.02532, 0.03084, 0.03718" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.005254, 0.007509, 0.011533, 0.019921, 0.028597", \
            "0.007004, 0.008911, 0.0114, 0.019163, 0.027527", \
            "0.008696, 0.010574, 0.012647, 0.018969, 0.026938", \
            "0.015452, 0.017082, 0.019008, 0.023407, 0.028245" ) ;
        }
      }
    }
  }
}
