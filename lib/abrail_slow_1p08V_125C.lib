/* abrail_slow_1p08V_125C: abrail standard cells for IHP SG13G2, NLDM tables from ngspice on klayout-pex extracted
   netlists (abrail.simulation.characterize). Generated; do not edit. */
library (abrail_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (abrail_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : abrail_slow_1p08V_125C;
  lu_table_template (abrail_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (abrail_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (abrail_handshake_load_6) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002, 0.004, 0.008, 0.014, 0.02, 0.026");
  }
  cell (abrail_buf_1) {
    area : 9.072;
    cell_leakage_power : 525.48;
    leakage_power () {
      value : 564.3;
      when : "!A&!X";
    }
    leakage_power () {
      value : 486.65;
      when : "A&X";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0030579;
      rise_capacitance : 0.0030577;
      rise_capacitance_range (0.0030571, 0.0030583);
      fall_capacitance : 0.0030581;
      fall_capacitance_range (0.0030559, 0.0030587);
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.076908, 0.17865, 0.24621, 0.35763, 0.54402, 0.85457, 1.3721", \
            "0.11206, 0.2136, 0.28132, 0.39288, 0.57936, 0.88997, 1.4075", \
            "0.14502, 0.24662, 0.31441, 0.42604, 0.61259, 0.92325, 1.4409", \
            "0.19474, 0.2988, 0.36641, 0.47801, 0.66455, 0.97522, 1.4928", \
            "0.2641, 0.3743, 0.44195, 0.55363, 0.73983, 1.0503, 1.5678", \
            "0.35638, 0.48142, 0.54859, 0.65969, 0.84597, 1.1563, 1.6733", \
            "0.47757, 0.63183, 0.70017, 0.81072, 0.99634, 1.3062, 1.8232" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025135, 0.16087, 0.25714, 0.41646, 0.68327, 1.128, 1.8692", \
            "0.02533, 0.16088, 0.25715, 0.41647, 0.68327, 1.128, 1.8692", \
            "0.027774, 0.1609, 0.25716, 0.41647, 0.68327, 1.128, 1.8692", \
            "0.035199, 0.16198, 0.25757, 0.4165, 0.68328, 1.128, 1.8692", \
            "0.048789, 0.16554, 0.25983, 0.41796, 0.68397, 1.128, 1.8692", \
            "0.070085, 0.17463, 0.26462, 0.42098, 0.6863, 1.1296, 1.8698", \
            "0.10128, 0.19916, 0.27947, 0.42869, 0.6909, 1.1332, 1.8722" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.082686, 0.17285, 0.23043, 0.32523, 0.48368, 0.74761, 1.1874", \
            "0.11693, 0.20713, 0.26483, 0.35971, 0.51823, 0.78219, 1.222", \
            "0.14914, 0.23978, 0.29756, 0.39252, 0.55109, 0.81509, 1.2549", \
            "0.19648, 0.29106, 0.34876, 0.44366, 0.60219, 0.86618, 1.306", \
            "0.25993, 0.36108, 0.41926, 0.51468, 0.67313, 0.9368, 1.3764", \
            "0.33874, 0.45386, 0.51219, 0.60706, 0.76571, 1.03, 1.4691", \
            "0.4313, 0.57214, 0.63294, 0.72801, 0.88608, 1.1496, 1.5891" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024643, 0.13159, 0.20799, 0.33485, 0.54748, 0.90191, 1.4927", \
            "0.024847, 0.13161, 0.208, 0.33486, 0.54748, 0.90191, 1.4927", \
            "0.027115, 0.13172, 0.20803, 0.33487, 0.54748, 0.90191, 1.4927", \
            "0.034239, 0.13393, 0.20902, 0.33503, 0.54751, 0.90192, 1.4927", \
            "0.047081, 0.13935, 0.21309, 0.33779, 0.54901, 0.90222, 1.4927", \
            "0.067662, 0.15061, 0.2198, 0.34218, 0.55286, 0.90521, 1.4943", \
            "0.098378, 0.1764, 0.23756, 0.35267, 0.55857, 0.90985, 1.4983" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051744, 0.0055475, 0.0055687, 0.005579, 0.0055846, 0.0055881, 0.0055925", \
            "0.0049138, 0.0052599, 0.0053074, 0.0053386, 0.0053578, 0.0053698, 0.0053786", \
            "0.004846, 0.005169, 0.0052285, 0.0052737, 0.0053046, 0.0053251, 0.0053393", \
            "0.0048754, 0.0051508, 0.0052186, 0.0052765, 0.005321, 0.0053525, 0.005375", \
            "0.0051078, 0.0053067, 0.0053747, 0.0054401, 0.0054938, 0.005538, 0.0055706", \
            "0.005758, 0.005841, 0.0058996, 0.0059638, 0.0060264, 0.0060806, 0.006124", \
            "0.0072865, 0.0071819, 0.0072198, 0.0072717, 0.0073312, 0.0073896, 0.0074417" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050733, 0.0054571, 0.0054796, 0.005493, 0.0055012, 0.0055077, 0.0055142", \
            "0.0048339, 0.0052162, 0.0052598, 0.0052882, 0.0053067, 0.0053189, 0.0053294", \
            "0.0047686, 0.0051392, 0.0051972, 0.0052391, 0.0052677, 0.0052872, 0.0053014", \
            "0.0047948, 0.0051217, 0.0051937, 0.0052507, 0.0052922, 0.0053213, 0.0053421", \
            "0.005016, 0.0052586, 0.0053359, 0.0054051, 0.0054612, 0.0055021, 0.0055316", \
            "0.0056453, 0.0057522, 0.0058235, 0.0058969, 0.0059627, 0.0060158, 0.0060558", \
            "0.0071415, 0.0070325, 0.0070827, 0.0071467, 0.0072145, 0.007276, 0.0073269" \
          );
        }
      }
    }
  }
  cell (abrail_inv_1) {
    area : 5.4432;
    cell_leakage_power : 301.86;
    leakage_power () {
      value : 132.96;
      when : "!A&Y";
    }
    leakage_power () {
      value : 470.76;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0039069;
      rise_capacitance : 0.0039066;
      rise_capacitance_range (0.0039061, 0.0039069);
      fall_capacitance : 0.0039073;
      fall_capacitance_range (0.0039043, 0.0039098);
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028428, 0.12713, 0.19455, 0.30592, 0.49228, 0.80283, 1.3204", \
            "0.057595, 0.16192, 0.22961, 0.3412, 0.52773, 0.83838, 1.356", \
            "0.075065, 0.19698, 0.26468, 0.37635, 0.56297, 0.8737, 1.3914", \
            "0.098023, 0.26774, 0.33565, 0.44725, 0.63391, 0.94471, 1.4624", \
            "0.12609, 0.3806, 0.4732, 0.59012, 0.77664, 1.0874, 1.6051", \
            "0.15807, 0.5343, 0.67575, 0.84888, 1.0627, 1.3733, 1.8908", \
            "0.19042, 0.73182, 0.94631, 1.2116, 1.5386, 1.9379, 2.4634" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018913, 0.15726, 0.25362, 0.41297, 0.6798, 1.1245, 1.8657", \
            "0.034037, 0.15727, 0.25362, 0.41297, 0.6798, 1.1245, 1.8657", \
            "0.050335, 0.1595, 0.25362, 0.41298, 0.6798, 1.1245, 1.8657", \
            "0.076742, 0.1834, 0.26304, 0.41322, 0.67981, 1.1245, 1.8657", \
            "0.11773, 0.26143, 0.32174, 0.44404, 0.68454, 1.1245, 1.8657", \
            "0.18195, 0.40178, 0.47991, 0.58047, 0.76876, 1.149, 1.8657", \
            "0.28702, 0.62128, 0.74155, 0.88738, 1.0712, 1.3593, 1.9553" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026464, 0.11034, 0.16762, 0.26224, 0.42059, 0.68445, 1.1242", \
            "0.055712, 0.14618, 0.20369, 0.29849, 0.45697, 0.72091, 1.1607", \
            "0.073994, 0.18224, 0.23974, 0.3346, 0.49314, 0.75714, 1.197", \
            "0.099363, 0.25408, 0.31274, 0.40744, 0.56595, 0.82997, 1.2698", \
            "0.13289, 0.36624, 0.45059, 0.55456, 0.71259, 0.97636, 1.4161", \
            "0.17592, 0.52429, 0.65356, 0.81144, 1.006, 1.2703, 1.7093", \
            "0.23024, 0.73815, 0.93548, 1.1783, 1.4769, 1.8406, 2.2986" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014884, 0.12516, 0.20196, 0.32897, 0.54165, 0.8961, 1.4869", \
            "0.029217, 0.12517, 0.20196, 0.32897, 0.54165, 0.89611, 1.4869", \
            "0.044563, 0.12854, 0.20198, 0.32898, 0.54165, 0.89611, 1.4869", \
            "0.069995, 0.15439, 0.21418, 0.33026, 0.54168, 0.89612, 1.4869", \
            "0.11051, 0.23145, 0.27663, 0.36635, 0.55035, 0.89615, 1.4869", \
            "0.17481, 0.36446, 0.42902, 0.50972, 0.644, 0.93119, 1.4874", \
            "0.28006, 0.57719, 0.67853, 0.79972, 0.94983, 1.1586, 1.6011" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0016142, 0.0019031, 0.0019233, 0.0019364, 0.0019446, 0.0019501, 0.0019543", \
            "0.0014502, 0.0017508, 0.0018146, 0.0018631, 0.0018972, 0.00192, 0.0019351", \
            "0.0014783, 0.0016732, 0.0017447, 0.0018088, 0.0018591, 0.0018942, 0.0019187", \
            "0.0016196, 0.0016263, 0.0016798, 0.0017415, 0.0018033, 0.0018532, 0.0018896", \
            "0.0020099, 0.0017165, 0.001706, 0.0017243, 0.0017633, 0.0018123, 0.0018567", \
            "0.0029445, 0.002157, 0.0020221, 0.0019211, 0.0018676, 0.0018512, 0.0018652", \
            "0.0050354, 0.0034277, 0.003063, 0.0027263, 0.002439, 0.0022231, 0.0020861" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.001513, 0.0017984, 0.0018165, 0.0018283, 0.0018367, 0.0018431, 0.0018489", \
            "0.0012957, 0.0016547, 0.0017174, 0.001763, 0.0017949, 0.0018166, 0.0018326", \
            "0.0013151, 0.001573, 0.0016494, 0.001713, 0.0017606, 0.0017941, 0.0018178", \
            "0.0014591, 0.0015128, 0.0015803, 0.0016482, 0.0017104, 0.0017581, 0.001793", \
            "0.0018666, 0.0015946, 0.0015972, 0.0016293, 0.0016758, 0.0017258, 0.0017681", \
            "0.0028325, 0.0020592, 0.001926, 0.0018312, 0.0017847, 0.0017781, 0.0017916", \
            "0.004963, 0.0034194, 0.0030433, 0.0026948, 0.0024004, 0.0021834, 0.0020453" \
          );
        }
      }
    }
  }
  cell (abrail_wddl_buf_1) {
    area : 14.5152;
    cell_leakage_power : 937.08;
    leakage_power () {
      value : 1073.9;
      when : "!AT&!AF&!ZT&!ZF";
    }
    leakage_power () {
      value : 937.08;
      when : "!AT&AF&!ZT&ZF";
    }
    leakage_power () {
      value : 937.08;
      when : "AT&!AF&ZT&!ZF";
    }
    leakage_power () {
      value : 800.21;
      when : "AT&AF&ZT&ZF";
    }
    pin (AT) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0024082;
      rise_capacitance : 0.0024081;
      rise_capacitance_range (0.0024076, 0.0024085);
      fall_capacitance : 0.0024084;
      fall_capacitance_range (0.0024067, 0.0024089);
    }
    pin (AF) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0024082;
      rise_capacitance : 0.0024081;
      rise_capacitance_range (0.0024076, 0.0024085);
      fall_capacitance : 0.0024084;
      fall_capacitance_range (0.0024067, 0.0024089);
    }
    pin (ZT) {
      direction : "output";
      function : "AT";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089751, 0.19329, 0.261, 0.37252, 0.55897, 0.86957, 1.3871", \
            "0.12529, 0.22857, 0.29642, 0.40806, 0.5946, 0.90524, 1.4228", \
            "0.1605, 0.26357, 0.33149, 0.44323, 0.62985, 0.94055, 1.4582", \
            "0.21741, 0.3225, 0.39024, 0.50196, 0.68858, 0.9993, 1.517", \
            "0.29826, 0.41019, 0.47777, 0.58918, 0.7754, 1.0859, 1.6034", \
            "0.40783, 0.53574, 0.60281, 0.71359, 0.89953, 1.2095, 1.7263", \
            "0.5538, 0.71215, 0.78081, 0.89064, 1.0754, 1.3846, 1.9009" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029492, 0.16384, 0.25999, 0.41927, 0.68605, 1.1307, 1.8719", \
            "0.029611, 0.16385, 0.26, 0.41927, 0.68605, 1.1307, 1.8719", \
            "0.030972, 0.16388, 0.26001, 0.41927, 0.68606, 1.1307, 1.8719", \
            "0.039415, 0.16475, 0.2602, 0.41929, 0.68606, 1.1308, 1.8719", \
            "0.055026, 0.16941, 0.26277, 0.42058, 0.68656, 1.1308, 1.8719", \
            "0.079963, 0.18136, 0.26956, 0.42456, 0.68912, 1.1323, 1.8724", \
            "0.11687, 0.21143, 0.2885, 0.4346, 0.69492, 1.1365, 1.8751" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09616, 0.18912, 0.24697, 0.34192, 0.50048, 0.76447, 1.2043", \
            "0.1308, 0.2237, 0.28165, 0.37668, 0.53528, 0.7993, 1.2391", \
            "0.16501, 0.25801, 0.31604, 0.41116, 0.56983, 0.8339, 1.2738", \
            "0.21974, 0.31573, 0.37368, 0.46877, 0.62743, 0.89151, 1.3314", \
            "0.29469, 0.39785, 0.45619, 0.55153, 0.70973, 0.97345, 1.4131", \
            "0.38998, 0.50776, 0.56642, 0.6612, 0.81955, 1.0834, 1.5222", \
            "0.5041, 0.64822, 0.70968, 0.80451, 0.96183, 1.2246, 1.6635" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02948, 0.13573, 0.21182, 0.33851, 0.55107, 0.90547, 1.4962", \
            "0.029601, 0.13575, 0.21182, 0.33851, 0.55107, 0.90547, 1.4962", \
            "0.030638, 0.13583, 0.21185, 0.33852, 0.55107, 0.90548, 1.4962", \
            "0.038613, 0.13755, 0.21245, 0.33862, 0.5511, 0.90549, 1.4962", \
            "0.053486, 0.14441, 0.21714, 0.34115, 0.55222, 0.90557, 1.4962", \
            "0.077957, 0.15863, 0.22633, 0.3472, 0.55659, 0.90853, 1.4975", \
            "0.11468, 0.18961, 0.24827, 0.36048, 0.56411, 0.9142, 1.5019" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052081, 0.005626, 0.0056575, 0.0056752, 0.0056863, 0.0056943, 0.0057039", \
            "0.0050191, 0.0054004, 0.0054554, 0.0054921, 0.0055152, 0.0055305, 0.0055442", \
            "0.0049436, 0.0052968, 0.0053647, 0.0054171, 0.0054535, 0.0054783, 0.0054976", \
            "0.0049398, 0.0052398, 0.0053169, 0.0053838, 0.0054361, 0.0054739, 0.0055021", \
            "0.0050912, 0.0053034, 0.0053798, 0.0054549, 0.005518, 0.0055706, 0.0056108", \
            "0.0055623, 0.0056364, 0.005701, 0.0057735, 0.0058455, 0.0059099, 0.0059629", \
            "0.0067063, 0.0065459, 0.0065851, 0.0066418, 0.0067092, 0.0067773, 0.0068401" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050523, 0.0054858, 0.0055178, 0.0055379, 0.0055518, 0.0055628, 0.0055748", \
            "0.0048769, 0.005296, 0.0053462, 0.0053795, 0.0054014, 0.0054177, 0.0054327", \
            "0.0048023, 0.005206, 0.0052724, 0.0053208, 0.0053543, 0.0053781, 0.0053977", \
            "0.0047971, 0.0051498, 0.0052313, 0.0052965, 0.0053453, 0.00538, 0.0054072", \
            "0.0049448, 0.0051989, 0.0052856, 0.0053649, 0.0054301, 0.0054788, 0.0055159", \
            "0.0054107, 0.0055006, 0.0055786, 0.0056611, 0.0057372, 0.0058001, 0.0058496", \
            "0.0065432, 0.0063624, 0.0064135, 0.0064829, 0.0065593, 0.0066307, 0.0066922" \
          );
        }
      }
    }
    pin (ZF) {
      direction : "output";
      function : "AF";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089751, 0.19329, 0.261, 0.37252, 0.55897, 0.86957, 1.3871", \
            "0.12529, 0.22857, 0.29642, 0.40806, 0.5946, 0.90524, 1.4228", \
            "0.1605, 0.26357, 0.33149, 0.44323, 0.62985, 0.94055, 1.4582", \
            "0.21741, 0.3225, 0.39024, 0.50196, 0.68858, 0.9993, 1.517", \
            "0.29826, 0.41019, 0.47777, 0.58918, 0.7754, 1.0859, 1.6034", \
            "0.40783, 0.53574, 0.60281, 0.71359, 0.89953, 1.2095, 1.7263", \
            "0.5538, 0.71215, 0.78081, 0.89064, 1.0754, 1.3846, 1.9009" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029492, 0.16384, 0.25999, 0.41927, 0.68605, 1.1307, 1.8719", \
            "0.029611, 0.16385, 0.26, 0.41927, 0.68605, 1.1307, 1.8719", \
            "0.030972, 0.16388, 0.26001, 0.41927, 0.68606, 1.1307, 1.8719", \
            "0.039415, 0.16475, 0.2602, 0.41929, 0.68606, 1.1308, 1.8719", \
            "0.055026, 0.16941, 0.26277, 0.42058, 0.68656, 1.1308, 1.8719", \
            "0.079963, 0.18136, 0.26956, 0.42456, 0.68912, 1.1323, 1.8724", \
            "0.11687, 0.21143, 0.2885, 0.4346, 0.69492, 1.1365, 1.8751" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09616, 0.18912, 0.24697, 0.34192, 0.50048, 0.76447, 1.2043", \
            "0.1308, 0.2237, 0.28165, 0.37668, 0.53528, 0.7993, 1.2391", \
            "0.16501, 0.25801, 0.31604, 0.41116, 0.56983, 0.8339, 1.2738", \
            "0.21974, 0.31573, 0.37368, 0.46877, 0.62743, 0.89151, 1.3314", \
            "0.29469, 0.39785, 0.45619, 0.55153, 0.70973, 0.97345, 1.4131", \
            "0.38998, 0.50776, 0.56642, 0.6612, 0.81955, 1.0834, 1.5222", \
            "0.5041, 0.64822, 0.70968, 0.80451, 0.96183, 1.2246, 1.6635" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02948, 0.13573, 0.21182, 0.33851, 0.55107, 0.90547, 1.4962", \
            "0.029601, 0.13575, 0.21182, 0.33851, 0.55107, 0.90547, 1.4962", \
            "0.030638, 0.13583, 0.21185, 0.33852, 0.55107, 0.90548, 1.4962", \
            "0.038613, 0.13755, 0.21245, 0.33862, 0.5511, 0.90549, 1.4962", \
            "0.053486, 0.14441, 0.21714, 0.34115, 0.55222, 0.90557, 1.4962", \
            "0.077957, 0.15863, 0.22633, 0.3472, 0.55659, 0.90853, 1.4975", \
            "0.11468, 0.18961, 0.24827, 0.36048, 0.56411, 0.9142, 1.5019" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052081, 0.005626, 0.0056575, 0.0056752, 0.0056863, 0.0056943, 0.0057039", \
            "0.0050191, 0.0054004, 0.0054554, 0.0054921, 0.0055152, 0.0055305, 0.0055442", \
            "0.0049436, 0.0052968, 0.0053647, 0.0054171, 0.0054535, 0.0054783, 0.0054976", \
            "0.0049398, 0.0052398, 0.0053169, 0.0053838, 0.0054361, 0.0054739, 0.0055021", \
            "0.0050912, 0.0053034, 0.0053798, 0.0054549, 0.005518, 0.0055706, 0.0056108", \
            "0.0055623, 0.0056364, 0.005701, 0.0057735, 0.0058455, 0.0059099, 0.0059629", \
            "0.0067063, 0.0065459, 0.0065851, 0.0066418, 0.0067092, 0.0067773, 0.0068401" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050523, 0.0054858, 0.0055178, 0.0055379, 0.0055518, 0.0055628, 0.0055748", \
            "0.0048769, 0.005296, 0.0053462, 0.0053795, 0.0054014, 0.0054177, 0.0054327", \
            "0.0048023, 0.005206, 0.0052724, 0.0053208, 0.0053543, 0.0053781, 0.0053977", \
            "0.0047971, 0.0051498, 0.0052313, 0.0052965, 0.0053453, 0.00538, 0.0054072", \
            "0.0049448, 0.0051989, 0.0052856, 0.0053649, 0.0054301, 0.0054788, 0.0055159", \
            "0.0054107, 0.0055006, 0.0055786, 0.0056611, 0.0057372, 0.0058001, 0.0058496", \
            "0.0065432, 0.0063624, 0.0064135, 0.0064829, 0.0065593, 0.0066307, 0.0066922" \
          );
        }
      }
    }
  }
  cell (abrail_adlbl_buf_1) {
    /* four-phase dual-rail handshake cell, measured in the reactive chain of abrail.simulation.handshake; LReq edge from a real sender stage, 0.53055 ns 20-80 %. Not modelled: the data rails AT/AF (an inout precharge/discharge protocol), the precharge edges, RAck's arcs, and the precharge margin, the one timing assumption (measured by the bench in every stage). */
    area : 103.4208;
    pin (AT) {
      direction : inout;
    }
    pin (AF) {
      direction : inout;
    }
    pin (ZT) {
      direction : output;
      timing () {
        related_pin : "LReq";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (abrail_handshake_load_6) {
          values ("0.61269, 0.65977, 0.74862, 0.87723, 1.0049, 1.132");
        }
        fall_transition (abrail_handshake_load_6) {
          values ("1.2846, 1.4172, 1.6848, 2.0899, 2.4934, 2.8929");
        }
      }
    }
    pin (ZF) {
      direction : output;
      timing () {
        related_pin : "LReq";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (abrail_handshake_load_6) {
          values ("0.60883, 0.65547, 0.74423, 0.87168, 0.99802, 1.1237");
        }
        fall_transition (abrail_handshake_load_6) {
          values ("1.3233, 1.4539, 1.7179, 2.1195, 2.5217, 2.9204");
        }
      }
    }
    pin (LReq) {
      direction : input;
      capacitance : 0.0090516;
    }
    pin (LAck) {
      direction : output;
      timing () {
        related_pin : "LReq";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (scalar) {
          values ("2.3541");
        }
        fall_transition (scalar) {
          values ("0.20983");
        }
      }
    }
    pin (RReq) {
      direction : output;
      timing () {
        related_pin : "LReq";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("2.0524");
        }
        rise_transition (scalar) {
          values ("0.52643");
        }
      }
    }
    pin (RAck) {
      direction : input;
      capacitance : 0.0031185;
    }
  }
}
