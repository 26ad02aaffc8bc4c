/* --------------------------------------------------------------------------- */
/* kit_histograms_made_up.lib  made-up dfrtp_1 constraints written by its test */
/* --------------------------------------------------------------------------- */
library ("kit_histograms_made_up") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  lu_table_template ("constraint_7x8") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    variable_2 : "constrained_pin_transition";
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("constraint_7") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    pin ("CLK") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_7") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          values ("0.1868, 0.2342, 0.329, 0.645, 1.277, 1.909, 2.541");
        }
        fall_constraint ("constraint_7") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          values ("0.2421, 0.2904, 0.387, 0.709, 1.353, 1.997, 2.641");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "0.0617113, 0.0628926, 0.0699804, 0.084156, 0.1136885, 0.131408, 0.17866, 0.237725", \
            "0.0603052, 0.0614904, 0.0686016, 0.082824, 0.112454, 0.130232, 0.17764, 0.2369", \
            "0.057493, 0.058686, 0.065844, 0.08016, 0.109985, 0.12788, 0.1756, 0.23525", \
            "0.048119, 0.049338, 0.056652, 0.07128, 0.101755, 0.12004, 0.1688, 0.22975", \
            "0.029371, 0.030642, 0.038268, 0.05352, 0.085295, 0.10436, 0.1552, 0.21875", \
            "0.010623, 0.011946, 0.019884, 0.03576, 0.068835, 0.08868, 0.1416, 0.20775", \
            "-0.008125, -0.00675, 0.0015, 0.018, 0.052375, 0.073, 0.128, 0.19675" \
          );
        }
        fall_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "0.0955079, 0.0975358, 0.1097032, 0.134038, 0.1847355, 0.215154, 0.29627, 0.397665", \
            "0.0939416, 0.0959632, 0.1080928, 0.132352, 0.182892, 0.213216, 0.29408, 0.39516", \
            "0.090809, 0.092818, 0.104872, 0.12898, 0.179205, 0.20934, 0.2897, 0.39015", \
            "0.080367, 0.082334, 0.094136, 0.11774, 0.166915, 0.19642, 0.2751, 0.37345", \
            "0.059483, 0.061366, 0.072664, 0.09526, 0.142335, 0.17058, 0.2459, 0.34005", \
            "0.038599, 0.040398, 0.051192, 0.07278, 0.117755, 0.14474, 0.2167, 0.30665", \
            "0.017715, 0.01943, 0.02972, 0.0503, 0.093175, 0.1189, 0.1875, 0.27325" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "-0.0292492, -0.0302084, -0.0359636, -0.047474, -0.071454, -0.085842, -0.12421, -0.17217", \
            "-0.0271168, -0.0280736, -0.0338144, -0.045296, -0.069216, -0.083568, -0.12184, -0.16968", \
            "-0.022852, -0.023804, -0.029516, -0.04094, -0.06474, -0.07902, -0.1171, -0.1647", \
            "-0.008636, -0.009572, -0.015188, -0.02642, -0.04982, -0.06386, -0.1013, -0.1481", \
            "0.019796, 0.018892, 0.013468, 0.00262, -0.01998, -0.03354, -0.0697, -0.1149", \
            "0.048228, 0.047356, 0.042124, 0.03166, 0.00986, -0.00322, -0.0381, -0.0817", \
            "0.07666, 0.07582, 0.07078, 0.0607, 0.0397, 0.0271, -0.0065, -0.0485" \
          );
        }
        fall_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "-0.0415881, -0.0433562, -0.0539648, -0.075182, -0.1193845, -0.145906, -0.21663, -0.305035", \
            "-0.0380424, -0.0398048, -0.0503792, -0.071528, -0.115588, -0.142024, -0.21252, -0.30064", \
            "-0.030951, -0.032702, -0.043208, -0.06422, -0.107995, -0.13426, -0.2043, -0.29185", \
            "-0.007313, -0.009026, -0.019304, -0.03986, -0.082685, -0.10838, -0.1769, -0.26255", \
            "0.039963, 0.038326, 0.028504, 0.00886, -0.032065, -0.05662, -0.1221, -0.20395", \
            "0.087239, 0.085678, 0.076312, 0.05758, 0.018555, -0.00486, -0.0673, -0.14535", \
            "0.134515, 0.13303, 0.12412, 0.1063, 0.069175, 0.0469, -0.0125, -0.08675" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "-0.2133369, -0.2108038, -0.1956052, -0.165208, -0.1018805, -0.063884, 0.03744, 0.164095", \
            "-0.2189376, -0.2163952, -0.2011408, -0.170632, -0.107072, -0.068936, 0.03276, 0.15988", \
            "-0.230139, -0.227578, -0.212212, -0.18148, -0.117455, -0.07904, 0.0234, 0.15145", \
            "-0.267477, -0.264854, -0.249116, -0.21764, -0.152065, -0.11272, -0.0078, 0.12335", \
            "-0.342153, -0.339406, -0.322924, -0.28996, -0.221285, -0.18008, -0.0702, 0.06715", \
            "-0.416829, -0.413958, -0.396732, -0.36228, -0.290505, -0.24744, -0.1326, 0.01095", \
            "-0.491505, -0.48851, -0.47054, -0.4346, -0.359725, -0.3148, -0.195, -0.04525" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_7x8") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          index_2 ("0.01, 0.02, 0.08, 0.2, 0.45, 0.6, 1, 1.5");
          values ( \
            "0.2960683, 0.2987266, 0.3146764, 0.346576, 0.4130335, 0.452908, 0.55924, 0.692155", \
            "0.3002932, 0.3029464, 0.3188656, 0.350704, 0.417034, 0.456832, 0.56296, 0.69562", \
            "0.308743, 0.311386, 0.327244, 0.35896, 0.425035, 0.46468, 0.5704, 0.70255", \
            "0.336909, 0.339518, 0.355172, 0.38648, 0.451705, 0.49084, 0.5952, 0.72565", \
            "0.393241, 0.395782, 0.411028, 0.44152, 0.505045, 0.54316, 0.6448, 0.77185", \
            "0.449573, 0.452046, 0.466884, 0.49656, 0.558385, 0.59548, 0.6944, 0.81805", \
            "0.505905, 0.50831, 0.52274, 0.5516, 0.611725, 0.6478, 0.744, 0.86425" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        fall_constraint ("constraint_7") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          values ("0.0166666667, 0.0666666667, 0.1666666667, 0.5, 1.1666666667, 1.8333333333, 2.5");
        }
        rise_constraint ("constraint_7") {
          index_1 ("0.01, 0.04, 0.1, 0.3, 0.7, 1.1, 1.5");
          values ("0.1582, 0.2038, 0.295, 0.599, 1.207, 1.815, 2.423");
        }
      }
    }
  }
}
