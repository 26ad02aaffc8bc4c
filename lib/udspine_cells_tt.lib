/* CI sample, written by udspine lib from its own ngspice runs at tt; header attributes from the kit Liberty of the corner. It leaves out the setup_rising, hold_rising, removal_rising and min_pulse_width tables of sky130_fd_sc_hd__dfrtp_1, so timing analysis on it leaves flop-to-flop paths unconstrained. The library for timing analysis is lib/udspine_full_tt.lib. */
library ("udspine_cells_tt") {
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
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0021518778;
      rise_capacitance : 0.0021519333;
      fall_capacitance : 0.0021518222;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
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
