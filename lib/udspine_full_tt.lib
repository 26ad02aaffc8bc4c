/* Generated file: written by `udspine lib --corner tt --full` at commit 880676047574 from its own ngspice runs at tt, every cell and arc at zero spine length; header attributes from the kit Liberty of the corner. Rebuild it with make lib-full. */
library ("udspine_full_tt") {
  define (def_sim_opt, library, string);
  define (default_arc_mode, library, string);
  define (default_constraint_arc_mode, library, string);
  define (driver_model, library, string);
  define (leakage_sim_opt, library, string);
  define (min_pulse_width_mode, library, string);
  define (simulator, library, string);
  define (switching_power_split_model, library, string);
  define (sim_opt, timing, string);
  define (violation_delay_degrade_pct, timing, string);
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  min_pulse_width_mode : "max";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  simulation : "true";
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  switching_power_split_model : "true";
  revision : 1;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  lu_table_template ("constraint_10x12") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_11x10") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_11x13") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("constraint_12x11") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_13x11") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_14x8") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  lu_table_template ("delay_10x10") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("delay_10x11") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("delay_7x7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("delay_9x9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("width_7") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("width_9") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  cell ("sky130_fd_sc_hd__buf_2") {
    area : 5.0048;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0019206694;
      rise_capacitance : 0.0019210889;
      fall_capacitance : 0.00192025;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.315867;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.06687018, 0.06943467, 0.07185439, 0.07841971, 0.08452283, 0.1012336, 0.1172247, 0.2080175, 0.4700287, 1.236182", \
            "0.07159752, 0.07416098, 0.07658187, 0.08314311, 0.08924334, 0.1059471, 0.1219304, 0.2127454, 0.4749557, 1.241265", \
            "0.08273699, 0.08529534, 0.08770905, 0.09424796, 0.1003209, 0.1169481, 0.1328924, 0.223699, 0.4860553, 1.252417", \
            "0.107785, 0.110355, 0.1127699, 0.1192865, 0.1253237, 0.1418535, 0.1577149, 0.2484348, 0.5110857, 1.277245", \
            "0.1293113, 0.132078, 0.1346486, 0.1414848, 0.1477153, 0.1645056, 0.1804577, 0.2710574, 0.5335827, 1.300598", \
            "0.1455802, 0.1485532, 0.1512888, 0.1584383, 0.1648575, 0.1818796, 0.1978795, 0.2886163, 0.5510511, 1.317963", \
            "0.1722083, 0.1756896, 0.1788347, 0.1868342, 0.1937691, 0.2114869, 0.2276938, 0.318444, 0.5811075, 1.347536", \
            "0.1901375, 0.1940589, 0.1976012, 0.2064819, 0.2140139, 0.2325921, 0.2491078, 0.3397725, 0.6023167, 1.369282", \
            "0.2143184, 0.2190566, 0.2233169, 0.2339673, 0.2428624, 0.2638124, 0.2813453, 0.372393, 0.6345948, 1.401003", \
            "0.2251982, 0.2305309, 0.2353692, 0.2474233, 0.2574814, 0.2808918, 0.2997483, 0.3918563, 0.6535259, 1.419639" \
          );
        }
        cell_fall ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.1026667, 0.1051466, 0.1074146, 0.1131974, 0.1181534, 0.1301456, 0.1401888, 0.1869586, 0.3038972, 0.638232", \
            "0.1077808, 0.1102627, 0.1125251, 0.1182966, 0.1232571, 0.1352494, 0.145296, 0.1920749, 0.3090145, 0.6433935", \
            "0.1206388, 0.1231129, 0.125367, 0.1311247, 0.136074, 0.1480454, 0.1580868, 0.2048696, 0.3218156, 0.6560913", \
            "0.1521258, 0.15459, 0.1568358, 0.1625774, 0.1674984, 0.1794384, 0.1894686, 0.2362803, 0.3532786, 0.6876164", \
            "0.1890902, 0.1915489, 0.1937947, 0.1995261, 0.20443, 0.2163691, 0.2264066, 0.273288, 0.3903522, 0.7248374", \
            "0.2236501, 0.2262929, 0.2286896, 0.2347382, 0.2398575, 0.2520892, 0.2622515, 0.3093641, 0.4265005, 0.7609499", \
            "0.2900891, 0.2931682, 0.2959608, 0.3029727, 0.3088718, 0.3227156, 0.3338627, 0.3833172, 0.5011258, 0.8354917", \
            "0.3456032, 0.3490349, 0.3521364, 0.3599886, 0.36657, 0.3818787, 0.394022, 0.4458653, 0.5652751, 0.8993511", \
            "0.4515358, 0.455567, 0.4592513, 0.4685185, 0.4763201, 0.4944648, 0.5087062, 0.5662353, 0.688454, 1.023222", \
            "0.5403819, 0.5448436, 0.5489291, 0.5592915, 0.5680058, 0.588367, 0.6043195, 0.6673074, 0.7926935, 1.127596" \
          );
        }
        rise_transition ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.01890766, 0.02131277, 0.0236846, 0.03057838, 0.03749286, 0.05817904, 0.0793101, 0.2057901, 0.5782517, 1.669728", \
            "0.01891395, 0.02131634, 0.02368294, 0.0305775, 0.03749603, 0.05816535, 0.0793127, 0.2057921, 0.5783389, 1.669767", \
            "0.01891327, 0.021316, 0.0236935, 0.03059305, 0.03751871, 0.05819722, 0.0793268, 0.2057967, 0.5782907, 1.669419", \
            "0.01984435, 0.0221526, 0.0244513, 0.03115494, 0.03795864, 0.05843082, 0.07945446, 0.2057813, 0.5783418, 1.669551", \
            "0.02243842, 0.02463422, 0.02684043, 0.03330326, 0.03986426, 0.05977748, 0.08037466, 0.2058782, 0.5782823, 1.669637", \
            "0.02499011, 0.02713737, 0.02924106, 0.03541052, 0.04173144, 0.06109853, 0.08146271, 0.2062608, 0.5782546, 1.669892", \
            "0.0304606, 0.03259753, 0.03463862, 0.04043362, 0.04626789, 0.06433817, 0.08378745, 0.207097, 0.5787228, 1.669505", \
            "0.03519421, 0.03746322, 0.03960168, 0.04532458, 0.05087528, 0.06794704, 0.08646912, 0.2078097, 0.5790663, 1.669917", \
            "0.04423652, 0.04688715, 0.04929764, 0.05551115, 0.06105768, 0.07674644, 0.09356218, 0.2096929, 0.5797085, 1.669918", \
            "0.05167124, 0.05465547, 0.05737122, 0.0641746, 0.07011572, 0.08550801, 0.1012402, 0.2122319, 0.5801453, 1.670338" \
          );
        }
        fall_transition ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.02105248, 0.02252002, 0.02388641, 0.02750408, 0.03079123, 0.03967119, 0.04805759, 0.09530178, 0.2391605, 0.6767482", \
            "0.02104904, 0.02252274, 0.02388697, 0.02749739, 0.03079734, 0.03967686, 0.04804893, 0.09529262, 0.2391646, 0.6767401", \
            "0.02105275, 0.02252393, 0.02388847, 0.02751093, 0.03081305, 0.03969152, 0.04806613, 0.09530405, 0.2391627, 0.676773", \
            "0.0210638, 0.02254262, 0.02391656, 0.02755899, 0.03086296, 0.03977022, 0.04814318, 0.09534643, 0.2391983, 0.6767827", \
            "0.02140385, 0.0228727, 0.02424677, 0.02787214, 0.03115773, 0.04003284, 0.04836393, 0.09542753, 0.239199, 0.6767727", \
            "0.02409184, 0.02550645, 0.02680181, 0.03016954, 0.03324135, 0.04157782, 0.04956459, 0.09589641, 0.2392869, 0.6767582", \
            "0.03027538, 0.0318494, 0.03328401, 0.03692961, 0.04009168, 0.0482563, 0.05590122, 0.1000155, 0.2402919, 0.6768845", \
            "0.03563218, 0.03734386, 0.03891943, 0.04288062, 0.04626847, 0.05457621, 0.06205815, 0.1047097, 0.2425548, 0.6768888", \
            "0.04597581, 0.04794096, 0.04972223, 0.05432675, 0.05817166, 0.06742987, 0.07513377, 0.1154442, 0.2477965, 0.67859", \
            "0.05451947, 0.05662784, 0.05860853, 0.06364563, 0.06794783, 0.07809152, 0.08628734, 0.1259016, 0.2529488, 0.6799982" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__clkbuf_8") {
    area : 13.7632;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0042472333;
      rise_capacitance : 0.0042489778;
      fall_capacitance : 0.0042454889;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.909128;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.08248477, 0.08360997, 0.08469193, 0.0882086, 0.09142524, 0.1013081, 0.1100494, 0.1372638, 0.1627122, 0.3348546, 0.9324969", \
            "0.08713417, 0.08825879, 0.0893406, 0.09285771, 0.0960732, 0.1059532, 0.114696, 0.1419141, 0.1673622, 0.3395914, 0.9372819", \
            "0.09810014, 0.0992243, 0.1003055, 0.1038212, 0.1070363, 0.1169048, 0.125629, 0.1528064, 0.1782483, 0.3506289, 0.9481566", \
            "0.1240815, 0.1251987, 0.1262739, 0.1297665, 0.132959, 0.1427662, 0.1514435, 0.1785319, 0.2039471, 0.3764134, 0.974463", \
            "0.1505359, 0.1517465, 0.1529042, 0.156621, 0.1599725, 0.170099, 0.1789151, 0.20609, 0.2314893, 0.404009, 1.001863", \
            "0.1709716, 0.1723067, 0.1735763, 0.1776254, 0.1812307, 0.191906, 0.2010443, 0.2287164, 0.2542365, 0.426689, 1.024358", \
            "0.2055506, 0.2071294, 0.2086324, 0.2133976, 0.2176072, 0.2296725, 0.2395986, 0.2684143, 0.2942487, 0.4666049, 1.064617", \
            "0.2301999, 0.2319727, 0.2336609, 0.239026, 0.243748, 0.2571874, 0.2679879, 0.2981249, 0.3243428, 0.4967991, 1.094664", \
            "0.2674698, 0.2695816, 0.2715865, 0.2779928, 0.2836508, 0.2997254, 0.3124652, 0.3461314, 0.3735617, 0.5461351, 1.143604", \
            "0.2895945, 0.2919293, 0.2941688, 0.3013443, 0.3077212, 0.3258825, 0.3402705, 0.3775725, 0.4065639, 0.5797828, 1.176784" \
          );
        }
        cell_fall ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.1048641, 0.1060019, 0.1070934, 0.110607, 0.1137737, 0.1231683, 0.131108, 0.1540292, 0.1738028, 0.2964717, 0.7133099", \
            "0.110529, 0.1116662, 0.1127589, 0.1162692, 0.1194344, 0.1288285, 0.1367666, 0.1596993, 0.1794753, 0.3021485, 0.7189656", \
            "0.1239686, 0.1251047, 0.126194, 0.1297028, 0.13286, 0.142245, 0.1501731, 0.1730919, 0.1928712, 0.3155661, 0.7324106", \
            "0.155837, 0.1569718, 0.1580564, 0.161556, 0.1647068, 0.1740507, 0.1819489, 0.2048206, 0.224601, 0.3473748, 0.7641886", \
            "0.1930104, 0.1941381, 0.1952198, 0.198704, 0.20184, 0.2111536, 0.2190325, 0.2418824, 0.2616752, 0.3845473, 0.8014749", \
            "0.2283483, 0.2295414, 0.2306844, 0.2343407, 0.2376079, 0.2471399, 0.2551147, 0.2780844, 0.2979193, 0.4208352, 0.8379111", \
            "0.2968612, 0.2982475, 0.2995747, 0.3038191, 0.3075934, 0.3184964, 0.3273567, 0.3518827, 0.372424, 0.4959657, 0.9128899", \
            "0.3542981, 0.3558455, 0.3573261, 0.3620614, 0.3662683, 0.3783827, 0.3881547, 0.4144169, 0.4357525, 0.5607138, 0.9771396", \
            "0.4640687, 0.4658805, 0.467617, 0.4731974, 0.4781899, 0.4925701, 0.5041397, 0.5344667, 0.5578766, 0.6857294, 1.102347", \
            "0.55591, 0.55791, 0.559828, 0.566025, 0.5715817, 0.5877257, 0.6007304, 0.6346043, 0.6602546, 0.7916713, 1.208218" \
          );
        }
        rise_transition ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.02095779, 0.02178875, 0.02259843, 0.02538424, 0.02810777, 0.03736593, 0.04653693, 0.07916205, 0.1127602, 0.3547426, 1.205608", \
            "0.02095627, 0.02178559, 0.02260621, 0.02539955, 0.02810936, 0.03737318, 0.04654041, 0.07916159, 0.1127574, 0.3547355, 1.205796", \
            "0.0209602, 0.02178577, 0.02260648, 0.02538818, 0.02810794, 0.03737959, 0.04655223, 0.0791754, 0.1127477, 0.3547611, 1.205437", \
            "0.02115367, 0.0219802, 0.02278893, 0.02557597, 0.02829802, 0.03754598, 0.04670205, 0.079266, 0.1128177, 0.3547679, 1.205775", \
            "0.0242104, 0.02496787, 0.02570625, 0.02826738, 0.03079289, 0.03943985, 0.0481861, 0.07995762, 0.1131719, 0.3547789, 1.205461", \
            "0.02754892, 0.0283046, 0.02903516, 0.03150209, 0.0339305, 0.04225387, 0.05068361, 0.08161485, 0.1142309, 0.3548088, 1.205595", \
            "0.03422601, 0.03503001, 0.03581789, 0.03841026, 0.04078678, 0.04866242, 0.05645021, 0.0855869, 0.1170939, 0.3553115, 1.205601", \
            "0.0398136, 0.04069906, 0.04157665, 0.0443789, 0.04691495, 0.05476893, 0.06222144, 0.08976244, 0.1200818, 0.3560516, 1.205617", \
            "0.05039882, 0.05146906, 0.05250415, 0.05580427, 0.05871945, 0.06734857, 0.07478935, 0.1000257, 0.1278057, 0.3576162, 1.206259", \
            "0.05907363, 0.06025693, 0.06142424, 0.06517084, 0.06848439, 0.07799504, 0.08596068, 0.1103832, 0.1362521, 0.3594236, 1.20684" \
          );
        }
        fall_transition ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.02221799, 0.022919, 0.02359189, 0.02580296, 0.02784212, 0.03439788, 0.04056291, 0.06130118, 0.08196582, 0.2330071, 0.7804113", \
            "0.0222179, 0.02291807, 0.02358884, 0.0258012, 0.02784093, 0.03440724, 0.04056841, 0.06131558, 0.08195578, 0.2329814, 0.7804743", \
            "0.02221693, 0.02291844, 0.02359198, 0.02579846, 0.02785077, 0.03441835, 0.04057946, 0.06131602, 0.08198749, 0.2330393, 0.7803578", \
            "0.0222199, 0.0229235, 0.02360218, 0.02581275, 0.02787721, 0.03446582, 0.04065044, 0.06139151, 0.08203488, 0.2330267, 0.7805776", \
            "0.02245434, 0.02314903, 0.02383106, 0.02605471, 0.02811597, 0.03469304, 0.04086262, 0.06153877, 0.08215118, 0.2330408, 0.7804952", \
            "0.02483382, 0.02549373, 0.02612455, 0.02819318, 0.03010271, 0.03629045, 0.04213955, 0.06229492, 0.08264447, 0.2330718, 0.7803602", \
            "0.03116915, 0.03191081, 0.03261836, 0.03487893, 0.03690428, 0.04308195, 0.04863158, 0.0675246, 0.08683284, 0.2339467, 0.7803918", \
            "0.03671121, 0.03751946, 0.03829227, 0.04075048, 0.04297417, 0.0494363, 0.05503334, 0.0731271, 0.09164064, 0.2358258, 0.780557", \
            "0.04755152, 0.04846214, 0.04934904, 0.05223508, 0.05478098, 0.0621575, 0.06825839, 0.08604621, 0.1030927, 0.2406161, 0.7814957", \
            "0.05671687, 0.05770344, 0.05868124, 0.06179733, 0.06462526, 0.07285435, 0.07951794, 0.09796043, 0.114414, 0.2457066, 0.7826204" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 25.024;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0020708444;
      rise_capacitance : 0.0020710222;
      fall_capacitance : 0.0020706667;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("width_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.105138725, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.1616666667, 0.1624479167, 0.1653424878, 0.1715297856, 0.1767958616, 0.2041233333, 0.4705183333, 1.0845716667, 2.5");
        }
        fall_constraint ("width_9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.16243325, 0.2023925, 0.282311, 0.650743, 1.5");
          values ("0.2376041667, 0.2386979167, 0.2441878163, 0.2706168014, 0.2950695231, 0.3373208333, 0.4705183333, 1.0845716667, 2.5");
        }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0021518778;
      rise_capacitance : 0.0021519333;
      fall_capacitance : 0.0021518222;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_12x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          values ( \
            "0.0771484375, 0.0818359375, 0.092374707, 0.1142608105, 0.1361660027, 0.1539696324, 0.1858442873, 0.2094038786, 0.2303344439, 0.2459683936, 0.2676563251", \
            "0.0714826694, 0.07638306, 0.0870468294, 0.108839183, 0.1309070232, 0.1486495674, 0.1807426571, 0.2042191896, 0.2249627466, 0.240880214, 0.2623438251", \
            "0.0595099094, 0.064024575, 0.0748482793, 0.0968207605, 0.1189729632, 0.1370652099, 0.1688895861, 0.1924089595, 0.2128578383, 0.2287872271, 0.2503330234", \
            "0.0391840965, 0.0439848792, 0.054821991, 0.0770013874, 0.0979256554, 0.1153340321, 0.1456724911, 0.1683278199, 0.1882094452, 0.2034250791, 0.2244518473", \
            "0.0254007193, 0.0300859774, 0.0409778489, 0.0627467711, 0.0832459079, 0.0999131641, 0.1290639856, 0.1504752984, 0.1695942602, 0.1840599743, 0.2036020883", \
            "0.0166733801, 0.0211988703, 0.0319204873, 0.053676021, 0.0738092171, 0.0900846631, 0.1182527997, 0.1392305482, 0.1572833427, 0.1711179849, 0.1899353738", \
            "0.0091901312, 0.013926805, 0.0247615806, 0.0461070488, 0.0660341189, 0.0821766243, 0.109894081, 0.1301952014, 0.1480159604, 0.1612579678, 0.1791323476", \
            "0.0040315303, 0.0086436355, 0.0192976926, 0.0405994095, 0.0606822736, 0.076503584, 0.1036020891, 0.1236904839, 0.1408122871, 0.1539114393, 0.1714620433", \
            "-0.0025903172, 0.0020102775, 0.0124361509, 0.0332938759, 0.0528123857, 0.0685980129, 0.0953727748, 0.1151294516, 0.1316790696, 0.1445389798, 0.1611684069", \
            "-0.0066289422, -0.002216437, 0.0082832634, 0.028721755, 0.0480738012, 0.0637134447, 0.0904216193, 0.109597921, 0.1260333276, 0.1385706668, 0.1548231176", \
            "-0.0077105565, -0.0031376187, 0.0071244164, 0.0271808614, 0.0462741595, 0.0620932207, 0.0885361127, 0.107680915, 0.1237870498, 0.1359277366, 0.1516994068", \
            "-0.0040158982, 0.000758209, 0.010572842, 0.0303582219, 0.0488220434, 0.0645168953, 0.0910593436, 0.1095658482, 0.1255935984, 0.1373641659, 0.1527181041" \
          );
        }
        fall_constraint ("constraint_13x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          values ( \
            "0.11328125, 0.11859375, 0.1315106764, 0.1631285422, 0.2383011353, 0.3208962534, 0.3957981324, 0.4728222474, 0.543041427, 0.6082060226, 0.6692856357", \
            "0.1081531219, 0.1131785126, 0.125970439, 0.1577445548, 0.2331827729, 0.3157966012, 0.3904385591, 0.4674008558, 0.5378111704, 0.6028557456, 0.6639731357", \
            "0.0980446499, 0.1031546759, 0.1160263789, 0.1478095047, 0.2232899885, 0.3054071576, 0.3799856285, 0.4563500076, 0.5264789134, 0.5914525221, 0.6522941259", \
            "0.0780367996, 0.0828394879, 0.0957807019, 0.127390741, 0.2027665636, 0.2841493482, 0.357772082, 0.4339821173, 0.5033504182, 0.5680909695, 0.6285467048", \
            "0.0584305836, 0.0632661804, 0.0759205218, 0.1073428252, 0.1822041504, 0.2631972799, 0.3364806178, 0.4120928562, 0.4816209552, 0.5459418196, 0.6062553995", \
            "0.042449532, 0.0476295489, 0.0602785831, 0.0917760993, 0.1660120947, 0.245815299, 0.3189438445, 0.3942821515, 0.4636863661, 0.5280602942, 0.5887996486", \
            "0.0274373804, 0.0324499182, 0.045370462, 0.0766930732, 0.1507118195, 0.2298380016, 0.3024683507, 0.3778996436, 0.4470574941, 0.5110561714, 0.5716348863", \
            "0.0147167724, 0.0198685632, 0.0327860722, 0.0641913687, 0.1378001843, 0.2166175426, 0.2886590261, 0.3637850256, 0.4326790656, 0.4967697321, 0.5573680371", \
            "-0.006103427, -0.0006709736, 0.0122284106, 0.0442216009, 0.1171570982, 0.1947519471, 0.2666485463, 0.3412370779, 0.4097884833, 0.473852667, 0.5345439663", \
            "-0.0243454232, -0.0193342764, -0.0059220074, 0.0263616474, 0.0989959679, 0.1760262195, 0.2472262357, 0.3216514214, 0.3897649187, 0.4539424861, 0.5140045889", \
            "-0.0384553648, -0.0331418167, -0.019561604, 0.0127240395, 0.0853503252, 0.1617474329, 0.2325502135, 0.3063447661, 0.3747723129, 0.438154536, 0.4984250112", \
            "-0.0487957333, -0.0434833676, -0.030145947, 0.0024041397, 0.0746640215, 0.1507614672, 0.2213385873, 0.295033973, 0.362902314, 0.4264930677, 0.4864559457", \
            "-0.0567097867, -0.0511683071, -0.037791984, -0.0059290481, 0.0667123026, 0.1423358792, 0.2124379043, 0.2860454393, 0.3536759492, 0.4168862996, 0.4768756262" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_10x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          values ( \
            "-0.037109375, -0.042109375, -0.0526507882, -0.0743711106, -0.093664794, -0.1088544735, -0.1347254668, -0.1525751054, -0.1670893964, -0.1769614679, -0.1840048651, -0.1881727883", \
            "-0.0326832266, -0.037439086, -0.0484492492, -0.070052384, -0.0895505937, -0.1046866259, -0.1302822325, -0.1478377921, -0.1626268801, -0.1724882636, -0.1792380001, -0.1834852883", \
            "-0.023996886, -0.0289208243, -0.0400047028, -0.0614500456, -0.0804856571, -0.0953835141, -0.1205444899, -0.1378760989, -0.152484846, -0.1624852735, -0.1692203963, -0.1731108187", \
            "-0.00964894, -0.0146093911, -0.0255743293, -0.0471046536, -0.065836486, -0.0801835682, -0.1044939825, -0.1214119975, -0.1353857803, -0.1452409919, -0.1517017008, -0.1557333822", \
            "0.0007174334, -0.0038353086, -0.014814944, -0.0360742772, -0.0545369797, -0.0687695636, -0.0927356165, -0.1096230781, -0.1234365646, -0.1329225428, -0.1396053451, -0.1435415771", \
            "0.0082221735, 0.0034893262, -0.0070801263, -0.0279372399, -0.0466393276, -0.0606028751, -0.0847536844, -0.1013551607, -0.1148848421, -0.1244310264, -0.1309306254, -0.1350482351", \
            "0.0195982793, 0.0146536044, 0.0043067718, -0.0162857639, -0.0348245591, -0.0488368958, -0.0725071508, -0.0891258255, -0.1023576643, -0.1120238429, -0.1184644067, -0.1222483126", \
            "0.0255307358, 0.0208067531, 0.0107736368, -0.009272104, -0.0278266307, -0.0420009496, -0.0657371275, -0.0821423675, -0.0954442473, -0.1048920031, -0.1114261794, -0.115463645", \
            "0.0292672999, 0.0247702304, 0.0148352688, -0.0045028551, -0.0225644983, -0.0370602372, -0.0609491218, -0.0774043877, -0.0907186924, -0.0998544597, -0.1061623591, -0.1104096406", \
            "0.0249984167, 0.0204349513, 0.0108481442, -0.0081261127, -0.0258313895, -0.0404010565, -0.0645625826, -0.0809479566, -0.0942897144, -0.1037143549, -0.1101565349, -0.1141939316" \
          );
        }
        fall_constraint ("constraint_11x13") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.374419, 0.466527, 0.650743, 0.756900125, 0.86305725, 1.0753715, 1.28768575, 1.5");
          values ( \
            "-0.0268554688, -0.0318554688, -0.0448968819, -0.076403258, -0.1459404814, -0.1814470896, -0.214057243, -0.2713955947, -0.301682587, -0.3290718652, -0.3794016597, -0.4246716701, -0.467101469", \
            "-0.0229009962, -0.0276881056, -0.0406045187, -0.0720444886, -0.141456712, -0.1772398123, -0.2098309673, -0.2672421476, -0.2962125038, -0.3250066265, -0.3760806846, -0.4211319483, -0.463038969", \
            "-0.0136361097, -0.0182961322, -0.03080793, -0.0620896707, -0.1314756895, -0.1658572519, -0.1995051987, -0.2577357398, -0.2870265984, -0.3166472198, -0.3676871886, -0.4133895919, -0.4560125019", \
            "0.006835685, 0.0021148838, -0.010579113, -0.0417715515, -0.110570923, -0.146749486, -0.1793586894, -0.2392980505, -0.2698552755, -0.2987863931, -0.3532391322, -0.4025136139, -0.4458144533", \
            "0.0271473389, 0.0221700488, 0.008861251, -0.0219368493, -0.0908936597, -0.127214714, -0.1603184762, -0.2204630439, -0.2519402643, -0.2813260213, -0.3374754929, -0.3885109936, -0.4359889936", \
            "0.043922718, 0.0383291398, 0.0248757642, -0.0066670105, -0.0753991818, -0.1114258113, -0.1445828303, -0.2051971744, -0.2370456466, -0.2664096494, -0.3232129644, -0.3754921572, -0.4244621059", \
            "0.072237375, 0.0670435527, 0.0530060191, 0.0210290198, -0.047841999, -0.084234467, -0.1181013305, -0.1784922228, -0.2102047715, -0.2405511359, -0.2985506439, -0.3513656665, -0.4012467548", \
            "0.09258047, 0.0871219829, 0.0730889052, 0.0412192302, -0.0281774186, -0.0644518415, -0.0978295164, -0.1584113537, -0.1910153705, -0.2218414148, -0.2791659125, -0.3328504157, -0.3830712132", \
            "0.1097650289, 0.1041180291, 0.0907190554, 0.058907376, -0.0104532312, -0.0469407216, -0.0804708702, -0.1412700548, -0.1737084106, -0.2039996197, -0.2621774513, -0.3160454735, -0.3667166582", \
            "0.122183747, 0.1167592653, 0.1034946551, 0.0720577717, 0.0030603996, -0.0333277324, -0.0671713086, -0.127945515, -0.1605662211, -0.1913978306, -0.2492498576, -0.3032666745, -0.3537849051", \
            "0.1381197533, 0.1329695564, 0.1197501481, 0.0889225003, 0.0205241527, -0.0156449301, -0.0489054774, -0.1096950988, -0.1416740858, -0.1730261869, -0.2310435855, -0.2856429872, -0.3362447261" \
          );
        }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0037792861;
      rise_capacitance : 0.0037905222;
      fall_capacitance : 0.00376805;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_14x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.5");
          values ( \
            "-0.2016601562, -0.1975976562, -0.1894370437, -0.17324364, -0.1335005819, -0.0788225911, -0.0209366355, 0.2543886864", \
            "-0.2070142269, -0.2026489925, -0.1947032238, -0.1787441951, -0.1387753069, -0.0845007852, -0.027344173, 0.2462636864", \
            "-0.2191904464, -0.2149222281, -0.2072776359, -0.1911814278, -0.1518044034, -0.0984435849, -0.0418689443, 0.2276070238", \
            "-0.247060698, -0.2429921221, -0.2353759979, -0.2191857532, -0.1804661972, -0.1294773492, -0.0751522286, 0.1850794886", \
            "-0.2749042784, -0.2710557585, -0.2639496923, -0.2478973808, -0.2098558889, -0.1602796079, -0.107756981, 0.1441144002", \
            "-0.2975786181, -0.2935405133, -0.2866201856, -0.2709029736, -0.2331827592, -0.1850563011, -0.1335759559, 0.1118580808", \
            "-0.3189958919, -0.3153552939, -0.3083426651, -0.2925463163, -0.2554121214, -0.2084978052, -0.1579301526, 0.0816278339", \
            "-0.3370683985, -0.333332251, -0.3265286207, -0.3109531441, -0.2740285715, -0.2278688863, -0.1782662568, 0.056572726", \
            "-0.3524640991, -0.3489263314, -0.3421278963, -0.3268790398, -0.2899997069, -0.244586765, -0.1958997956, 0.0352372264", \
            "-0.3665314866, -0.3627327531, -0.3562334091, -0.3409822498, -0.3044374783, -0.2593752596, -0.211186234, 0.0170138536", \
            "-0.3928924923, -0.3891462258, -0.3828188974, -0.3677350441, -0.3317068773, -0.2879957544, -0.2404809958, -0.0184386315", \
            "-0.4139583366, -0.4103684478, -0.4038975451, -0.3892266541, -0.3533319233, -0.3104089377, -0.2636870009, -0.046243315", \
            "-0.4308673434, -0.4274609464, -0.4212976449, -0.4065395281, -0.3708932567, -0.3290251416, -0.2825713132, -0.0686588168", \
            "-0.4454295759, -0.4417497399, -0.4355568753, -0.4210116458, -0.3852863014, -0.3440026555, -0.2980285168, -0.0873120447" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_11x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          values ( \
            "0.2768554688, 0.2762304688, 0.2792111542, 0.2956813821, 0.34710485, 0.4101226357, 0.4700458625, 0.5331461185, 0.5912964809, 0.6987173746", \
            "0.2815079439, 0.2808458345, 0.2839515199, 0.3005711619, 0.3518510904, 0.4150644431, 0.4748896125, 0.5377813479, 0.5960780659, 0.7037173746", \
            "0.292381762, 0.2915293645, 0.2947974508, 0.311326219, 0.3627065942, 0.4257483758, 0.4856232433, 0.548749446, 0.6067214148, 0.7141695105", \
            "0.3165371657, 0.3159164157, 0.31898321, 0.3354957881, 0.3869120597, 0.4498176081, 0.5094412259, 0.5721223089, 0.6302219815, 0.7370833773", \
            "0.3412223033, 0.3402786196, 0.3433280187, 0.3600519318, 0.4115266215, 0.4742943057, 0.533381122, 0.5960930732, 0.653500222, 0.759749248", \
            "0.3611308424, 0.3602747031, 0.3635369211, 0.3802070972, 0.4315024458, 0.4937569837, 0.5527534579, 0.6149976668, 0.6724534812, 0.7782140379", \
            "0.3972886433, 0.3962362518, 0.3993980222, 0.4161695491, 0.4671083282, 0.5288593374, 0.5870514042, 0.6490064215, 0.7057140765, 0.8106033406", \
            "0.4243879145, 0.4235349077, 0.4268402091, 0.4430285275, 0.4939203593, 0.5548079423, 0.6131558898, 0.6743908437, 0.7310835317, 0.8348187571", \
            "0.4491060829, 0.4480223825, 0.4510735429, 0.4677488919, 0.5181771034, 0.5784313894, 0.635809614, 0.6969655719, 0.7530937082, 0.8565544502", \
            "0.4689181689, 0.4679602299, 0.4710317107, 0.4874239116, 0.5377088011, 0.5973915072, 0.6543054972, 0.714917444, 0.7708727338, 0.8739267394", \
            "0.4991953262, 0.498533485, 0.5016555272, 0.5179770624, 0.5672152478, 0.6260126075, 0.6815041743, 0.7415503205, 0.797310021, 0.8990340079" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        fall_constraint ("width_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          values ("0.3029166667, 0.3058854167, 0.3188222871, 0.3594713439, 0.4705183333, 1.0845716667, 2.5");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.174876;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "RESET_B";
        timing_sense : "positive_unate";
        timing_type : "clear";
        cell_fall ("delay_9x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.1605511, 0.1690054, 0.1861768, 0.2044417, 0.2201953, 0.2550138, 0.2835147, 0.420959, 0.7725269", \
            "0.1653842, 0.1738436, 0.1909909, 0.2092727, 0.2250329, 0.2598694, 0.2883743, 0.4258659, 0.7773975", \
            "0.177806, 0.1862625, 0.2033522, 0.2216286, 0.23739, 0.2722442, 0.3007624, 0.4383537, 0.7898128", \
            "0.2089968, 0.217444, 0.2344613, 0.2527156, 0.2684675, 0.3033327, 0.3318637, 0.4697662, 0.8209451", \
            "0.2843374, 0.2927281, 0.3097681, 0.3279619, 0.3437015, 0.378539, 0.4070653, 0.5456505, 0.8961089", \
            "0.3673318, 0.3763908, 0.3944296, 0.4131338, 0.4291214, 0.4641002, 0.492599, 0.6317989, 0.9817767", \
            "0.4384808, 0.4485923, 0.4686174, 0.4890423, 0.5062022, 0.5424322, 0.5710864, 0.7109306, 1.060616", \
            "0.5757337, 0.5878193, 0.611916, 0.6359588, 0.6558023, 0.6951185, 0.7244717, 0.8675766, 1.216957", \
            "0.6915269, 0.7051629, 0.7326332, 0.7597893, 0.7821053, 0.8242288, 0.8540949, 1.000611, 1.35012" \
          );
        }
        fall_transition ("delay_9x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.03181714, 0.03718613, 0.04910234, 0.06333585, 0.07568553, 0.1033606, 0.1309517, 0.2996511, 0.749118", \
            "0.0318305, 0.03720131, 0.04911701, 0.06334631, 0.07569904, 0.1033856, 0.1309829, 0.2996204, 0.74908", \
            "0.03185267, 0.03722767, 0.04914369, 0.06337195, 0.07572469, 0.1034163, 0.1310115, 0.2996249, 0.7489856", \
            "0.03186036, 0.03724243, 0.04917207, 0.06341784, 0.07577761, 0.1034546, 0.1311417, 0.2995649, 0.7487231", \
            "0.03189944, 0.03729676, 0.04927663, 0.06352715, 0.07584337, 0.1034441, 0.1316534, 0.2992209, 0.7479431", \
            "0.03623335, 0.04138683, 0.05255933, 0.06598648, 0.07763044, 0.1042456, 0.1332701, 0.2988181, 0.7473538", \
            "0.04179155, 0.04734746, 0.05902987, 0.07246774, 0.08346934, 0.1080286, 0.1376398, 0.2991125, 0.7471549", \
            "0.05274386, 0.05922761, 0.07243533, 0.08660534, 0.09660037, 0.1192544, 0.1491415, 0.3026311, 0.7471987", \
            "0.0619109, 0.06918283, 0.08394982, 0.09913255, 0.1084007, 0.130884, 0.1596437, 0.3060062, 0.7477483" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.3005963, 0.3098621, 0.3305786, 0.3774857, 0.4935007, 0.7966534, 1.59998", \
            "0.3053339, 0.3145998, 0.3353151, 0.3822255, 0.498228, 0.8014539, 1.604499", \
            "0.3163645, 0.3256303, 0.3463467, 0.3932564, 0.5092446, 0.8124141, 1.61501", \
            "0.341667, 0.3509345, 0.3716507, 0.4185478, 0.5345636, 0.8377615, 1.64075", \
            "0.3879554, 0.3972229, 0.4179409, 0.4648452, 0.5808506, 0.8839957, 1.687236", \
            "0.4511993, 0.4604723, 0.481194, 0.5281045, 0.6441227, 0.9474172, 1.750808", \
            "0.5240194, 0.5332985, 0.5540294, 0.6009359, 0.7169545, 1.020282, 1.822674" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.347251, 0.355363, 0.3718119, 0.4029433, 0.4638798, 0.600599, 0.9510702", \
            "0.3519476, 0.3600579, 0.3765001, 0.407636, 0.4685787, 0.6052884, 0.955769", \
            "0.3628043, 0.3709194, 0.387356, 0.4184824, 0.4794339, 0.6161483, 0.9665859", \
            "0.3876568, 0.3957739, 0.412199, 0.4433403, 0.5042859, 0.6410098, 0.9914683", \
            "0.4325464, 0.4406592, 0.4570952, 0.48822, 0.5491749, 0.6859085, 1.036342", \
            "0.4932776, 0.5013928, 0.5178155, 0.5489657, 0.6099127, 0.7466431, 1.097172", \
            "0.5616892, 0.5698076, 0.5862522, 0.6173926, 0.6783406, 0.8150465, 1.16559" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.0324113, 0.0407943, 0.0620031, 0.1191294, 0.2779076, 0.7076178, 1.850894", \
            "0.03241026, 0.04078476, 0.06201098, 0.1191101, 0.2778803, 0.7077654, 1.850936", \
            "0.03241969, 0.04079082, 0.06200687, 0.1191279, 0.2778957, 0.7077918, 1.851316", \
            "0.03242423, 0.04080163, 0.06201775, 0.1191406, 0.2778941, 0.7077582, 1.851092", \
            "0.03243117, 0.0408076, 0.06202339, 0.1191213, 0.277907, 0.7077487, 1.850894", \
            "0.03245993, 0.04083046, 0.0620478, 0.1191417, 0.2779591, 0.7076495, 1.850843", \
            "0.03251419, 0.0408793, 0.06208106, 0.119184, 0.2779937, 0.7078136, 1.85118" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.02989596, 0.03480583, 0.04547317, 0.06968918, 0.129287, 0.2929965, 0.7489511", \
            "0.02989405, 0.03480576, 0.04546949, 0.0696767, 0.1292885, 0.2930074, 0.7489507", \
            "0.02989565, 0.03480194, 0.0454681, 0.06967518, 0.1292919, 0.2929988, 0.7489608", \
            "0.02989484, 0.03480279, 0.04547074, 0.06967495, 0.129296, 0.2929345, 0.7489593", \
            "0.02989138, 0.03480396, 0.04546836, 0.06965539, 0.1292995, 0.2930051, 0.7489601", \
            "0.02989134, 0.03479987, 0.04546677, 0.06965055, 0.1292708, 0.2930098, 0.748929", \
            "0.02990936, 0.03481886, 0.04548081, 0.06969637, 0.1292639, 0.2930066, 0.7487717" \
          );
        }
      }
    }
  }
}
