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
    cell_leakage_power : 2018.0 ;
    leakage_power () {
      when : "A&!A_N" ;
      value : 2017.8 ;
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
      capacitance : 0.007663 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000694") ;
        }
        fall_power (scalar) {
          values ("-0.000182") ;
        }
      }
    }
    pin (A_N) {
      direction : input ;
      capacitance : 0.007663 ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      internal_power () {
        rise_power (scalar) {
          values ("-0.000694") ;
        }
        fall_power (scalar) {
          values ("-0.000182") ;
        }
      }
    }
    pin (VBN) {
      direction : input ;
      capacitance : 0.172831 ;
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
            "0.003354, 0.00506, 0.006859, 0.010511, 0.014182", \
            "0.003657, 0.00535, 0.007055, 0.010637, 0.014306", \
            "0.003905, 0.005657, 0.007356, 0.010822, 0.014444", \
            "0.004555, 0.006622, 0.008514, 0.012062, 0.01552" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004151, 0.005716, 0.007196, 0.01014, 0.01375", \
            "0.004455, 0.00618, 0.007787, 0.01087, 0.01387", \
            "0.004642, 0.00649, 0.008186, 0.01141, 0.01455", \
            "0.004907, 0.007095, 0.009078, 0.01271, 0.01613" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009185, 0.011322, 0.014336, 0.021329, 0.028739", \
            "0.010344, 0.012636, 0.015334, 0.021869, 0.02904", \
            "0.011494, 0.013643, 0.016467, 0.022588, 0.029492", \
            "0.016639, 0.018527, 0.020773, 0.0262, 0.03243" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004814, 0.006778, 0.010235, 0.01776, 0.02558", \
            "0.006236, 0.008213, 0.010332, 0.01717, 0.02473", \
            "0.00761, 0.009536, 0.011678, 0.01706, 0.02425", \
            "0.013172, 0.014786, 0.01672, 0.02118, 0.02606" ) ;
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
            "0.003354, 0.00506, 0.006859, 0.010511, 0.014182", \
            "0.003657, 0.00535, 0.007055, 0.010637, 0.014306", \
            "0.003905, 0.005657, 0.007356, 0.010822, 0.014444", \
            "0.004555, 0.006622, 0.008514, 0.012062, 0.01552" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004151, 0.005716, 0.007196, 0.01014, 0.01375", \
            "0.004455, 0.00618, 0.007787, 0.01087, 0.01387", \
            "0.004642, 0.00649, 0.008186, 0.01141, 0.01455", \
            "0.004907, 0.007095, 0.009078, 0.01271, 0.01613" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009185, 0.011322, 0.014336, 0.021329, 0.028739", \
            "0.010344, 0.012636, 0.015334, 0.021869, 0.02904", \
            "0.011494, 0.013643, 0.016467, 0.022588, 0.029492", \
            "0.016639, 0.018527, 0.020773, 0.0262, 0.03243" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004814, 0.006778, 0.010235, 0.01776, 0.02558", \
            "0.006236, 0.008213, 0.010332, 0.01717, 0.02473", \
            "0.00761, 0.009536, 0.011678, 0.01706, 0.02425", \
            "0.013172, 0.014786, 0.01672, 0.02118, 0.02606" ) ;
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
            "0.003116, 0.00483, 0.006637, 0.01031, 0.01399", \
            "0.003299, 0.004998, 0.006711, 0.01031, 0.014", \
            "0.003427, 0.005186, 0.006891, 0.01037, 0.01401", \
            "0.003605, 0.005675, 0.007572, 0.01113, 0.0146" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004391, 0.005956, 0.007435, 0.010439, 0.014094", \
            "0.004813, 0.00654, 0.008146, 0.011225, 0.014269", \
            "0.005117, 0.006967, 0.008663, 0.011887, 0.01501", \
            "0.00585, 0.008036, 0.010018, 0.013641, 0.017057" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009104, 0.011309, 0.014326, 0.02133, 0.02873", \
            "0.010256, 0.012582, 0.015326, 0.02186, 0.02903", \
            "0.011426, 0.013584, 0.016436, 0.02258, 0.02949", \
            "0.016623, 0.01849, 0.020722, 0.02614, 0.03243" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00481, 0.006836, 0.010443, 0.018043, 0.025895", \
            "0.006234, 0.008206, 0.010393, 0.017413, 0.025022", \
            "0.007607, 0.009531, 0.011666, 0.01726, 0.024525", \
            "0.013164, 0.014781, 0.016716, 0.021169, 0.026036" ) ;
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
            "0.003116, 0.00483, 0.006637, 0.01031, 0.01399", \
            "0.003299, 0.004998, 0.006711, 0.01031, 0.014", \
            "0.003427, 0.005186, 0.006891, 0.01037, 0.01401", \
            "0.003605, 0.005675, 0.007572, 0.01113, 0.0146" ) ;
        }
        cell_fall (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.004391, 0.005956, 0.007435, 0.010439, 0.014094", \
            "0.004813, 0.00654, 0.008146, 0.011225, 0.014269", \
            "0.005117, 0.006967, 0.008663, 0.011887, 0.01501", \
            "0.00585, 0.008036, 0.010018, 0.013641, 0.017057" ) ;
        }
        rise_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.009104, 0.011309, 0.014326, 0.02133, 0.02873", \
            "0.010256, 0.012582, 0.015326, 0.02186, 0.02903", \
            "0.011426, 0.013584, 0.016436, 0.02258, 0.02949", \
            "0.016623, 0.01849, 0.020722, 0.02614, 0.03243" ) ;
        }
        fall_transition (delay_4x5) {
          index_1 ("0.01, 0.015, 0.02, 0.04") ;
          index_2 ("0.005, 0.0125, 0.02, 0.035, 0.05") ;
          values ( \
            "0.00481, 0.006836, 0.010443, 0.018043, 0.025895", \
            "0.006234, 0.008206, 0.010393, 0.017413, 0.025022", \
            "0.007607, 0.009531, 0.011666, 0.01726, 0.024525", \
            "0.013164, 0.014781, 0.016716, 0.021169, 0.026036" ) ;
        }
      }
    }
  }
}
