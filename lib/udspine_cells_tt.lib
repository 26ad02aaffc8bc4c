/* Written by udspine lib from its own ngspice runs at tt; header attributes from the kit Liberty of the corner. */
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
  lu_table_template ("constraint_12x11") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_13x8") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
      capacitance : 0.0019216917;
      rise_capacitance : 0.0019217944;
      fall_capacitance : 0.0019215889;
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
            "0.06687235, 0.06943721, 0.07185696, 0.07842456, 0.08452815, 0.101236, 0.1172261, 0.2079865, 0.4700319, 1.235774", \
            "0.07159768, 0.07416207, 0.0765823, 0.08314721, 0.08924499, 0.1059456, 0.1219332, 0.2127102, 0.4748249, 1.240575", \
            "0.08273668, 0.08529602, 0.08770964, 0.09425048, 0.1003232, 0.116948, 0.1328862, 0.2236704, 0.4858175, 1.251693", \
            "0.1077852, 0.1103558, 0.1127709, 0.1192883, 0.1253246, 0.141845, 0.1577225, 0.248449, 0.5109153, 1.277181", \
            "0.1293115, 0.1320786, 0.1346512, 0.141489, 0.1477214, 0.1645112, 0.1804609, 0.2710919, 0.5337259, 1.299913", \
            "0.1455762, 0.1485542, 0.1512868, 0.1584432, 0.1648666, 0.1818889, 0.1978967, 0.28862, 0.5511275, 1.317423", \
            "0.1722009, 0.1756852, 0.1788331, 0.186835, 0.1937699, 0.2114958, 0.2277022, 0.318424, 0.581066, 1.347454", \
            "0.1901362, 0.1940526, 0.1975895, 0.2064786, 0.2140079, 0.2325968, 0.2491177, 0.3397473, 0.6023275, 1.368811", \
            "0.2143117, 0.219036, 0.223299, 0.2339447, 0.2428473, 0.2638078, 0.281345, 0.3723889, 0.6345474, 1.401062", \
            "0.2251796, 0.2305214, 0.2353412, 0.2474236, 0.2574832, 0.2808813, 0.2997428, 0.3918615, 0.653449, 1.419866" \
          );
        }
        cell_fall ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.1026688, 0.1051497, 0.1074165, 0.1132019, 0.1181546, 0.130156, 0.1402037, 0.1869686, 0.3039078, 0.6382063", \
            "0.1077807, 0.1102596, 0.1125208, 0.1183042, 0.1232562, 0.1352594, 0.145309, 0.1920817, 0.3090167, 0.6433093", \
            "0.1206346, 0.1231055, 0.1253633, 0.1311315, 0.1360683, 0.1480491, 0.1580951, 0.2048717, 0.321823, 0.6561428", \
            "0.1521203, 0.1545863, 0.1568337, 0.1625768, 0.1674945, 0.1794452, 0.1894765, 0.2362812, 0.353271, 0.6876224", \
            "0.1890869, 0.1915424, 0.1937863, 0.199516, 0.2044269, 0.21637, 0.2264087, 0.2732901, 0.3903397, 0.7247402", \
            "0.2236452, 0.2262812, 0.2286758, 0.2347306, 0.2398452, 0.2520745, 0.2622457, 0.3093625, 0.4264931, 0.760918", \
            "0.2900762, 0.2931519, 0.2959376, 0.3029737, 0.3088619, 0.3227013, 0.3338676, 0.3833272, 0.5011215, 0.8354146", \
            "0.3455893, 0.3490188, 0.3521311, 0.3599733, 0.366545, 0.3818581, 0.3940203, 0.4458836, 0.5652745, 0.8993307", \
            "0.4515204, 0.4555518, 0.4592205, 0.4685078, 0.4763173, 0.4944508, 0.5087061, 0.5662321, 0.6884586, 1.023218", \
            "0.5403579, 0.5448413, 0.548914, 0.5592692, 0.5680004, 0.5883504, 0.6042906, 0.6672945, 0.7927064, 1.127628" \
          );
        }
        rise_transition ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.01891754, 0.02131393, 0.02368898, 0.03057877, 0.03750751, 0.05817764, 0.0793025, 0.2058087, 0.578419, 1.669961", \
            "0.01891901, 0.02131369, 0.02368851, 0.03057862, 0.03750214, 0.05818046, 0.07931561, 0.2058095, 0.5784237, 1.669968", \
            "0.01892036, 0.02131793, 0.02369651, 0.0305973, 0.03752643, 0.05819808, 0.079318, 0.2058077, 0.5784166, 1.669968", \
            "0.01984358, 0.02215949, 0.02445152, 0.03116879, 0.03796456, 0.05842674, 0.07945575, 0.20579, 0.5784182, 1.669767", \
            "0.02243425, 0.02465018, 0.02685073, 0.03331973, 0.03988283, 0.05977849, 0.08036863, 0.2058725, 0.5784089, 1.669907", \
            "0.024991, 0.02712445, 0.02923973, 0.03542429, 0.04174547, 0.06111192, 0.0814732, 0.2062632, 0.5784477, 1.66994", \
            "0.03045928, 0.0325984, 0.03463885, 0.04044013, 0.04628558, 0.06438363, 0.08378047, 0.2071603, 0.578726, 1.669832", \
            "0.0351988, 0.03747986, 0.0395968, 0.04533776, 0.05089629, 0.06796014, 0.08649391, 0.2077866, 0.5790453, 1.669917", \
            "0.04424582, 0.04689206, 0.04929573, 0.05551358, 0.06105504, 0.0767565, 0.09358321, 0.209692, 0.5798439, 1.670309", \
            "0.05168427, 0.05467451, 0.05737046, 0.06419092, 0.0701245, 0.08557106, 0.101237, 0.2122205, 0.5803142, 1.670457" \
          );
        }
        fall_transition ("delay_10x10") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00098231, 0.00146462, 0.00287743, 0.00429024, 0.00842872, 0.0125672, 0.0368123, 0.107832, 0.315867");
          values ( \
            "0.02105432, 0.02252683, 0.02389071, 0.02750629, 0.03080249, 0.03968973, 0.04805922, 0.09531969, 0.2391976, 0.6769147", \
            "0.02105493, 0.02252586, 0.02389076, 0.02750943, 0.03081, 0.03968871, 0.04805932, 0.09531841, 0.2392142, 0.6769524", \
            "0.02105449, 0.02252769, 0.0238913, 0.02751661, 0.03081437, 0.03970484, 0.04807878, 0.09530965, 0.2391918, 0.6768588", \
            "0.02106939, 0.02254836, 0.02392188, 0.02756161, 0.03087713, 0.03978307, 0.04815481, 0.09533701, 0.2392195, 0.6769207", \
            "0.02141172, 0.02288061, 0.0242477, 0.02786869, 0.03117996, 0.04003336, 0.04836293, 0.09542143, 0.2392113, 0.6769225", \
            "0.02409598, 0.02551021, 0.02679929, 0.03018784, 0.03325845, 0.04160645, 0.0495837, 0.09590849, 0.2392951, 0.6768492", \
            "0.03028634, 0.03185863, 0.03328875, 0.03693871, 0.04011507, 0.04829008, 0.05590125, 0.1000465, 0.2403435, 0.6769088", \
            "0.03564813, 0.03736125, 0.03892657, 0.04288594, 0.04627276, 0.05461701, 0.06205646, 0.1047431, 0.2426255, 0.6770391", \
            "0.04598649, 0.04794569, 0.0497497, 0.05432232, 0.05820623, 0.06743066, 0.07512993, 0.1154602, 0.2478407, 0.678553", \
            "0.05451931, 0.05664788, 0.0586077, 0.06367288, 0.06795351, 0.07809441, 0.08630564, 0.1259593, 0.2529436, 0.680145" \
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
      capacitance : 0.0042479361;
      rise_capacitance : 0.0042482833;
      fall_capacitance : 0.0042475889;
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
            "0.0824865, 0.08361158, 0.0846943, 0.08821243, 0.09142988, 0.1013152, 0.1100578, 0.1372696, 0.1627075, 0.3349655, 0.9326269", \
            "0.08713358, 0.08825841, 0.08934064, 0.09285865, 0.0960762, 0.1059605, 0.1147016, 0.1419136, 0.1673543, 0.3396295, 0.9372753", \
            "0.09809892, 0.09922357, 0.1003063, 0.1038227, 0.1070387, 0.1169108, 0.1256357, 0.1528132, 0.1782507, 0.350567, 0.9482698", \
            "0.1240799, 0.1251977, 0.1262726, 0.129767, 0.1329613, 0.1427728, 0.1514498, 0.1785371, 0.2039501, 0.3762947, 0.9740364", \
            "0.1505327, 0.1517432, 0.1529014, 0.1566198, 0.1599735, 0.170103, 0.1789221, 0.206096, 0.2314947, 0.4039111, 1.001826", \
            "0.1709678, 0.1723026, 0.1735727, 0.1776256, 0.1812323, 0.1919099, 0.2010512, 0.228728, 0.2542536, 0.4264616, 1.024173", \
            "0.2055421, 0.2071241, 0.2086293, 0.2133956, 0.2175974, 0.2296725, 0.2396003, 0.2684248, 0.2942573, 0.4665934, 1.064544", \
            "0.2301908, 0.2319685, 0.2336578, 0.2390208, 0.2437404, 0.2571792, 0.2679823, 0.2981311, 0.3243506, 0.4968047, 1.094295", \
            "0.2674599, 0.2695646, 0.2715757, 0.2779916, 0.2836409, 0.2997249, 0.3124657, 0.3461351, 0.3735695, 0.5461279, 1.143504", \
            "0.2895771, 0.2919201, 0.2941574, 0.3013344, 0.3077092, 0.3258868, 0.340269, 0.3775742, 0.4065697, 0.5798127, 1.176762" \
          );
        }
        cell_fall ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.1048661, 0.1060044, 0.1070952, 0.1106102, 0.1137739, 0.1231726, 0.131113, 0.1540417, 0.1738124, 0.2964753, 0.7132027", \
            "0.1105283, 0.1116661, 0.1127565, 0.1162705, 0.1194328, 0.128832, 0.1367761, 0.1597079, 0.1794829, 0.3021503, 0.7188875", \
            "0.1239664, 0.1251029, 0.1261922, 0.1297026, 0.1328596, 0.1422457, 0.1501772, 0.1730987, 0.1928759, 0.3155613, 0.7322938", \
            "0.1558333, 0.1569665, 0.1580558, 0.1615541, 0.1647023, 0.174051, 0.1819504, 0.2048269, 0.2246053, 0.3473545, 0.7641076", \
            "0.1930038, 0.1941327, 0.1952154, 0.1987021, 0.2018354, 0.2111517, 0.2190305, 0.2418888, 0.2616777, 0.3845282, 0.8013784", \
            "0.2283408, 0.2295351, 0.2306767, 0.234331, 0.237598, 0.2471336, 0.2551088, 0.2780848, 0.297919, 0.4208349, 0.8377399", \
            "0.2968461, 0.2982374, 0.2995659, 0.3038115, 0.3075834, 0.318491, 0.3273552, 0.3518839, 0.3724247, 0.4959612, 0.9127429", \
            "0.3542846, 0.3558313, 0.3573098, 0.3620438, 0.3662503, 0.3783774, 0.3881457, 0.4144108, 0.4357517, 0.5607081, 0.9771875", \
            "0.464045, 0.4658622, 0.4676013, 0.47318, 0.4781605, 0.4925706, 0.5041335, 0.5344467, 0.5578704, 0.6857213, 1.102297", \
            "0.5558871, 0.5578819, 0.5598079, 0.566012, 0.5715636, 0.5877006, 0.6007062, 0.6346081, 0.6602451, 0.791668, 1.208189" \
          );
        }
        rise_transition ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.02096506, 0.02179098, 0.02260901, 0.02540216, 0.02811849, 0.03737387, 0.04653979, 0.07915949, 0.112759, 0.3547907, 1.205781", \
            "0.02096562, 0.02179148, 0.02260881, 0.02539993, 0.02811551, 0.03737763, 0.04653359, 0.07916005, 0.11276, 0.3548042, 1.205787", \
            "0.02096524, 0.02179175, 0.02260995, 0.02540128, 0.0281193, 0.03738313, 0.04654582, 0.0791599, 0.1127527, 0.3547917, 1.205783", \
            "0.02115863, 0.0219848, 0.02279745, 0.0255806, 0.02830157, 0.03755545, 0.04670733, 0.07926529, 0.1128127, 0.3547638, 1.205914", \
            "0.02420841, 0.02496659, 0.02571317, 0.02827601, 0.0307917, 0.03945535, 0.04820186, 0.07995491, 0.1131525, 0.3547921, 1.206029", \
            "0.02754418, 0.02829472, 0.02903228, 0.03150899, 0.03392687, 0.04226275, 0.05070423, 0.08162274, 0.114218, 0.3547993, 1.205948", \
            "0.03420745, 0.03503719, 0.03582025, 0.03839478, 0.04080742, 0.0486675, 0.05647586, 0.085597, 0.1170984, 0.3553322, 1.20596", \
            "0.03981715, 0.04072563, 0.04159175, 0.04438727, 0.04690589, 0.05480213, 0.0622587, 0.08980241, 0.1200817, 0.3560345, 1.205945", \
            "0.05037811, 0.05146697, 0.05249601, 0.05579316, 0.05872436, 0.06734462, 0.0747872, 0.1000428, 0.1278319, 0.3576103, 1.206468", \
            "0.05908073, 0.06026931, 0.06142953, 0.06515114, 0.06845393, 0.07802789, 0.08590557, 0.110409, 0.1362859, 0.359425, 1.206936" \
          );
        }
        fall_transition ("delay_10x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.001123405, 0.00174681, 0.003924755, 0.0061027, 0.0137116, 0.0213205, 0.04790315, 0.0744858, 0.260225, 0.909128");
          values ( \
            "0.02221826, 0.02291542, 0.02358918, 0.0257961, 0.02785071, 0.0344071, 0.04057563, 0.06133027, 0.08197021, 0.233023, 0.780511", \
            "0.02221439, 0.02291475, 0.02358947, 0.02580208, 0.02785156, 0.03441198, 0.04057355, 0.06132975, 0.08197254, 0.2330241, 0.7805132", \
            "0.02221833, 0.02291596, 0.0235888, 0.02580007, 0.02785327, 0.03442235, 0.04058495, 0.06134111, 0.08198062, 0.2330115, 0.7806041", \
            "0.02222549, 0.02292509, 0.02360389, 0.02581394, 0.02787524, 0.034474, 0.04065469, 0.06141228, 0.08203141, 0.233031, 0.7806267", \
            "0.02245422, 0.02315739, 0.02383472, 0.0260549, 0.02811134, 0.03469835, 0.04087123, 0.06157293, 0.0821414, 0.2330714, 0.7805927", \
            "0.02483267, 0.02548876, 0.02612798, 0.02820131, 0.03011639, 0.03629428, 0.04216898, 0.06231077, 0.0826506, 0.2331072, 0.780528", \
            "0.03117197, 0.03190903, 0.03261571, 0.03487813, 0.03691656, 0.04307046, 0.04864419, 0.0675382, 0.08684209, 0.233967, 0.7806075", \
            "0.03670803, 0.03752104, 0.03829674, 0.04076886, 0.04297452, 0.04943944, 0.0550258, 0.07316325, 0.09167099, 0.2358974, 0.7806668", \
            "0.04755051, 0.04847999, 0.04936973, 0.05223534, 0.05478044, 0.06219345, 0.0682512, 0.08600585, 0.1031252, 0.2406759, 0.7815445", \
            "0.05671656, 0.05771226, 0.05867673, 0.06181369, 0.06464741, 0.07286932, 0.07951969, 0.09799372, 0.1144669, 0.2457185, 0.7827166" \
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
      capacitance : 0.0022033028;
      rise_capacitance : 0.0020710556;
      fall_capacitance : 0.00233555;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0023193;
      rise_capacitance : 0.0021521611;
      fall_capacitance : 0.0024864389;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0037802639;
      rise_capacitance : 0.0037914;
      fall_capacitance : 0.0037691278;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "recovery_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_13x8") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.5");
          values ( \
            "-0.2016601562, -0.1975976562, -0.1894833861, -0.1732796162, -0.1334311265, -0.0788490491, -0.0211419717, 0.2546097952", \
            "-0.2069726562, -0.2029101562, -0.1947958861, -0.1785921162, -0.1390561265, -0.0847865491, -0.0273919717, 0.2464847952", \
            "-0.2191601563, -0.2150976562, -0.2072958861, -0.1910921162, -0.1518686265, -0.0982240491, -0.0420794717, 0.2274222952", \
            "-0.2469726562, -0.2432226562, -0.2354208861, -0.2192171162, -0.1806186265, -0.1293177991, -0.0748919717, 0.1852347952", \
            "-0.2750094328, -0.2712594328, -0.2637701627, -0.2478788928, -0.2099054031, -0.1604795757, -0.1076162483, 0.1440730187", \
            "-0.2974212094, -0.2936712094, -0.2864944392, -0.2709156694, -0.2332546796, -0.1850788522, -0.1334655249, 0.1116612421", \
            "-0.3190664594, -0.3153164594, -0.3081396892, -0.2925609194, -0.2552720578, -0.2083462304, -0.157982903, 0.0813521483", \
            "-0.3369617094, -0.3332117094, -0.3263474392, -0.3108879256, -0.2741644359, -0.2278636085, -0.1784377811, 0.0566680546", \
            "-0.3665022094, -0.3627522094, -0.3561511142, -0.3408601819, -0.3043505421, -0.2596122147, -0.2111816499, 0.0166748671", \
            "-0.3928032998, -0.3890532998, -0.3826721489, -0.3677129576, -0.3315350588, -0.2877919545, -0.2403877961, -0.0185026174", \
            "-0.4141043902, -0.4103543902, -0.4037532951, -0.3892724743, -0.3530945755, -0.3106784353, -0.2635748344, -0.0461801018", \
            "-0.4310304807, -0.4272804807, -0.4210844413, -0.4066036204, -0.3707574627, -0.3290048045, -0.2822906677, -0.0685450863", \
            "-0.4454565711, -0.4417065711, -0.435437217, -0.4208097666, -0.3852953499, -0.344196573, -0.298097796, -0.0871600708" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "removal_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("constraint_12x11") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
          index_2 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5");
          values ( \
            "0.2768554688, 0.2762304688, 0.2791648118, 0.295616109, 0.3475234541, 0.4103496095, 0.470050765, 0.5328483827, 0.5912710004, 0.646568618, 0.6987412357", \
            "0.2815429688, 0.2809179688, 0.2838523118, 0.300616109, 0.3518984541, 0.4150371095, 0.474738265, 0.5375358827, 0.5959585004, 0.651256118, 0.7037412357", \
            "0.2924804688, 0.2915429688, 0.2947898118, 0.311241109, 0.3628359541, 0.4259746095, 0.485675765, 0.5484733827, 0.6068960004, 0.661881118, 0.7143662357", \
            "0.3165429688, 0.3159179688, 0.3188523118, 0.335616109, 0.3868984541, 0.4500371095, 0.509425765, 0.5722233827, 0.6301772504, 0.684849868, 0.7371787357", \
            "0.3412703016, 0.3403328016, 0.3435796446, 0.3600309418, 0.4116257869, 0.4741394423, 0.5335280978, 0.5957007155, 0.6536545832, 0.7080147009, 0.7598748185", \
            "0.3609976344, 0.3603726344, 0.3636194774, 0.3800707746, 0.4316656197, 0.4938667751, 0.5529429306, 0.6148811733, 0.672444416, 0.7265701587, 0.7781959014", \
            "0.3805786969, 0.3799536969, 0.3828880399, 0.3996518371, 0.4507059728, 0.5129071283, 0.5713582837, 0.6332965264, 0.6905472691, 0.7443605118, 0.7956531482", \
            "0.3970347594, 0.3964097594, 0.3993441024, 0.4159639808, 0.4672463259, 0.5288224814, 0.5872736368, 0.6488993795, 0.7058376222, 0.7596508649, 0.8106103951", \
            "0.4243218844, 0.4234090469, 0.4266558899, 0.4431071871, 0.4938385197, 0.5547896751, 0.6128131306, 0.6741263733, 0.730752116, 0.7842528587, 0.8348998889", \
            "0.4490027518, 0.4480899143, 0.451078331, 0.4678613692, 0.5182609608, 0.5785486342, 0.6357715987, 0.6967531003, 0.753378843, 0.8062161037, 0.8565313929", \
            "0.4686836191, 0.4681025227, 0.4710176247, 0.4876155514, 0.5376834019, 0.5973075933, 0.6543358257, 0.7149855864, 0.770947847, 0.8237851077, 0.8737878969", \
            "0.4992953539, 0.4983825164, 0.5016293595, 0.5177489156, 0.5671532841, 0.6258809025, 0.6814835208, 0.7414691168, 0.7970797129, 0.8492528089, 0.8989259049" \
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
            "0.1605499, 0.1690033, 0.1861752, 0.2044424, 0.2201958, 0.255014, 0.2835185, 0.420963, 0.7725261", \
            "0.1653805, 0.1738385, 0.1909969, 0.2092739, 0.2250323, 0.2598671, 0.2883785, 0.4258672, 0.7773862", \
            "0.1777991, 0.1862536, 0.2033487, 0.2216243, 0.2373851, 0.2722381, 0.3007631, 0.4383524, 0.7898005", \
            "0.2089879, 0.2174332, 0.2344568, 0.2527054, 0.2684546, 0.303319, 0.3318562, 0.4697606, 0.8209285", \
            "0.2843301, 0.2927204, 0.3097618, 0.3279544, 0.3436919, 0.37853, 0.4070589, 0.5456489, 0.8960924", \
            "0.3673178, 0.3763823, 0.3944182, 0.4131204, 0.4291077, 0.4640858, 0.4925907, 0.6317915, 0.9817442", \
            "0.4384659, 0.4485746, 0.4686112, 0.4890279, 0.5061861, 0.5424171, 0.5710779, 0.7109234, 1.060607", \
            "0.5757139, 0.5878062, 0.6118989, 0.6359331, 0.6557759, 0.6950979, 0.7244553, 0.8675626, 1.216935", \
            "0.6915084, 0.7051356, 0.7326056, 0.7597593, 0.7820686, 0.8241978, 0.8540721, 1.000595, 1.350087" \
          );
        }
        fall_transition ("delay_9x9") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.006436815, 0.00935082, 0.01708561, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.0318228, 0.03719131, 0.04910408, 0.06333699, 0.07568935, 0.1033793, 0.1309478, 0.2996607, 0.7490895", \
            "0.03183526, 0.03720869, 0.04911914, 0.06334962, 0.07570198, 0.1033934, 0.1309682, 0.2996223, 0.7491043", \
            "0.03185705, 0.03723304, 0.04914598, 0.06337497, 0.07572946, 0.1034271, 0.1310025, 0.2996208, 0.7489616", \
            "0.03186382, 0.03724718, 0.04918338, 0.0634218, 0.07578288, 0.103472, 0.1311327, 0.2995602, 0.748744", \
            "0.03190575, 0.03730264, 0.0492838, 0.0635271, 0.07585096, 0.1034473, 0.1316439, 0.2992228, 0.7478586", \
            "0.03624116, 0.04139198, 0.05256174, 0.06599203, 0.07764564, 0.1042574, 0.1332682, 0.2988405, 0.7474106", \
            "0.04180084, 0.04735717, 0.05904047, 0.07247409, 0.08346401, 0.1080397, 0.1376466, 0.2991422, 0.7471377", \
            "0.05275219, 0.05923735, 0.07245647, 0.08661314, 0.09661835, 0.1192699, 0.1491407, 0.3026483, 0.7471788", \
            "0.06192034, 0.06919661, 0.08397093, 0.09914041, 0.1083982, 0.130899, 0.1596461, 0.3060142, 0.7477525" \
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
            "0.3006088, 0.309876, 0.3305944, 0.3775009, 0.4934908, 0.7967436, 1.599526", \
            "0.3053435, 0.3146113, 0.3353283, 0.3822369, 0.4982361, 0.8014107, 1.6042", \
            "0.3163739, 0.3256425, 0.3463604, 0.3932698, 0.5092667, 0.8124882, 1.61511", \
            "0.3416728, 0.3509416, 0.3716613, 0.41857, 0.5345703, 0.8377534, 1.640565", \
            "0.3879574, 0.397227, 0.4179484, 0.4648597, 0.5808507, 0.8840017, 1.686746", \
            "0.4511997, 0.4604729, 0.4811981, 0.5281077, 0.6440995, 0.94735, 1.750117", \
            "0.5240046, 0.5332863, 0.554021, 0.600935, 0.7169204, 1.020286, 1.822697" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.3472567, 0.3553718, 0.3718114, 0.4029597, 0.4639176, 0.6006292, 0.9510536", \
            "0.3519543, 0.3600697, 0.3765146, 0.4076594, 0.4686151, 0.6053217, 0.9557511", \
            "0.3628092, 0.3709222, 0.3873617, 0.4185116, 0.4794691, 0.6161826, 0.9666232", \
            "0.3876591, 0.3957716, 0.4122178, 0.4433631, 0.5043193, 0.6410338, 0.9914726", \
            "0.4325491, 0.4406611, 0.4571084, 0.4882482, 0.5492086, 0.6859268, 1.036406", \
            "0.493266, 0.5013781, 0.5178278, 0.5489668, 0.6099294, 0.7466447, 1.097125", \
            "0.5616674, 0.5697838, 0.5862262, 0.617383, 0.6783476, 0.8150518, 1.165495" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.03242101, 0.04079902, 0.06202655, 0.1191346, 0.2778902, 0.7076887, 1.851161", \
            "0.03242115, 0.04079922, 0.06202497, 0.1191295, 0.2778903, 0.7077436, 1.851342", \
            "0.032423, 0.04080163, 0.06202608, 0.1191321, 0.277889, 0.7077482, 1.851284", \
            "0.03242935, 0.04080816, 0.06203109, 0.1191329, 0.2779134, 0.7077269, 1.851227", \
            "0.03243402, 0.04081209, 0.06203614, 0.1191368, 0.2779374, 0.7076462, 1.851135", \
            "0.03246031, 0.04083509, 0.06205587, 0.1191474, 0.2779346, 0.7077018, 1.851217", \
            "0.03252379, 0.04089132, 0.06210281, 0.1191889, 0.2779509, 0.707759, 1.851074" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
          values ( \
            "0.02989917, 0.03481007, 0.04548857, 0.06969814, 0.1292934, 0.2929984, 0.7489804", \
            "0.02989932, 0.03481013, 0.04548752, 0.06969102, 0.1292926, 0.292992, 0.7489801", \
            "0.02989928, 0.03481056, 0.04548882, 0.0696907, 0.1292982, 0.292991, 0.7489743", \
            "0.02989909, 0.03481118, 0.04548646, 0.06969151, 0.1292931, 0.2929911, 0.7489757", \
            "0.02989735, 0.03480926, 0.04548565, 0.06969652, 0.1293016, 0.292999, 0.7489107", \
            "0.02989593, 0.03480822, 0.04548354, 0.06967971, 0.1292809, 0.2929942, 0.7489112", \
            "0.02991251, 0.03482481, 0.0454966, 0.06969939, 0.1292915, 0.2929878, 0.7489636" \
          );
        }
      }
    }
  }
}
