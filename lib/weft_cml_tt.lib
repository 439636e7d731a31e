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
    cell_leakage_power : 2018.3 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2018.3 ;
    }
    leakage_power () {
      when : "!A&A_N" ;
      value : 2018.3 ;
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
      capacitance : 0.007627 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000712") ;
        }
        fall_power (scalar) {
          values ("-0.000794") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007627 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000712") ;
        }
        fall_power (scalar) {
          values ("-0.000794") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.172821 ;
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
            "0.003025, 0.004732, 0.006512, 0.010169, 0.013836", \
            "0.00331, 0.00503, 0.006731, 0.010293, 0.013967", \
            "0.003536, 0.005327, 0.007036, 0.010492, 0.014101", \
            "0.004121, 0.006239, 0.008161, 0.011734, 0.015196" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004121, 0.005707, 0.007197, 0.010162, 0.013791", \
            "0.004507, 0.006262, 0.00788, 0.010976, 0.013999", \
            "0.004783, 0.006668, 0.008379, 0.011619, 0.014754", \
            "0.005445, 0.007677, 0.009686, 0.013337, 0.016764" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008507, 0.010676, 0.013647, 0.020613, 0.028019", \
            "0.009828, 0.011952, 0.014681, 0.021173, 0.028329", \
            "0.011042, 0.013046, 0.015797, 0.021913, 0.028796", \
            "0.016303, 0.018098, 0.020272, 0.025594, 0.031803" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004568, 0.006476, 0.009855, 0.017379, 0.025195", \
            "0.005975, 0.007912, 0.010008, 0.016807, 0.024354", \
            "0.00735, 0.009227, 0.011345, 0.016716, 0.023895", \
            "0.012936, 0.014492, 0.016388, 0.020797, 0.025647" ) ;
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
            "0.003025, 0.004732, 0.006512, 0.010169, 0.013836", \
            "0.00331, 0.00503, 0.006731, 0.010293, 0.013967", \
            "0.003536, 0.005327, 0.007036, 0.010492, 0.014101", \
            "0.004121, 0.006239, 0.008161, 0.011734, 0.015196" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004121, 0.005707, 0.007197, 0.010162, 0.013791", \
            "0.004507, 0.006262, 0.00788, 0.010976, 0.013999", \
            "0.004783, 0.006668, 0.008379, 0.011619, 0.014754", \
            "0.005445, 0.007677, 0.009686, 0.013337, 0.016764" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008507, 0.010676, 0.013647, 0.020613, 0.028019", \
            "0.009828, 0.011952, 0.014681, 0.021173, 0.028329", \
            "0.011042, 0.013046, 0.015797, 0.021913, 0.028796", \
            "0.016303, 0.018098, 0.020272, 0.025594, 0.031803" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004568, 0.006476, 0.009855, 0.017379, 0.025195", \
            "0.005975, 0.007912, 0.010008, 0.016807, 0.024354", \
            "0.00735, 0.009227, 0.011345, 0.016716, 0.023895", \
            "0.012936, 0.014492, 0.016388, 0.020797, 0.025647" ) ;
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
            "0.003011, 0.004718, 0.006496, 0.010153, 0.01382", \
            "0.003298, 0.005017, 0.006718, 0.010278, 0.013951", \
            "0.003526, 0.005316, 0.007024, 0.010478, 0.014086", \
            "0.004114, 0.006231, 0.008152, 0.011724, 0.015185" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004113, 0.005696, 0.007182, 0.010139, 0.013768", \
            "0.0045, 0.006253, 0.007868, 0.010959, 0.013977", \
            "0.004776, 0.00666, 0.00837, 0.011605, 0.014737", \
            "0.005439, 0.00767, 0.009679, 0.013328, 0.016753" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008548, 0.010697, 0.013659, 0.020617, 0.028021", \
            "0.009877, 0.011977, 0.014697, 0.021179, 0.028333", \
            "0.011082, 0.013072, 0.015814, 0.021923, 0.0288", \
            "0.016323, 0.018117, 0.020289, 0.025607, 0.031812" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004558, 0.006455, 0.00983, 0.017361, 0.025179", \
            "0.005966, 0.007898, 0.009986, 0.016783, 0.024335", \
            "0.007342, 0.009214, 0.011328, 0.016689, 0.023871", \
            "0.012929, 0.014483, 0.016376, 0.02078, 0.025624" ) ;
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
            "0.003011, 0.004718, 0.006496, 0.010153, 0.01382", \
            "0.003298, 0.005017, 0.006718, 0.010278, 0.013951", \
            "0.003526, 0.005316, 0.007024, 0.010478, 0.014086", \
            "0.004114, 0.006231, 0.008152, 0.011724, 0.015185" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004113, 0.005696, 0.007182, 0.010139, 0.013768", \
            "0.0045, 0.006253, 0.007868, 0.010959, 0.013977", \
            "0.004776, 0.00666, 0.00837, 0.011605, 0.014737", \
            "0.005439, 0.00767, 0.009679, 0.013328, 0.016753" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.008548, 0.010697, 0.013659, 0.020617, 0.028021", \
            "0.009877, 0.011977, 0.014697, 0.021179, 0.028333", \
            "0.011082, 0.013072, 0.015814, 0.021923, 0.0288", \
            "0.016323, 0.018117, 0.020289, 0.025607, 0.031812" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004558, 0.006455, 0.00983, 0.017361, 0.025179", \
            "0.005966, 0.007898, 0.009986, 0.016783, 0.024335", \
            "0.007342, 0.009214, 0.011328, 0.016689, 0.023871", \
            "0.012929, 0.014483, 0.016376, 0.02078, 0.025624" ) ;
        }
      }
    }
  }
}
