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
      capacitance : 0.0030538;
      rise_capacitance : 0.003052;
      rise_capacitance_range (0.0030325, 0.0030635);
      fall_capacitance : 0.0030555;
      fall_capacitance_range (0.0030433, 0.0030633);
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
            "0.075932, 0.1773, 0.24484, 0.35624, 0.54263, 0.85318, 1.3707", \
            "0.11252, 0.21364, 0.28132, 0.39284, 0.5793, 0.8899, 1.4075", \
            "0.1451, 0.24656, 0.3143, 0.42591, 0.61244, 0.92309, 1.4407", \
            "0.19467, 0.29902, 0.36658, 0.4781, 0.66463, 0.97529, 1.4929", \
            "0.26397, 0.37453, 0.44209, 0.55371, 0.73986, 1.0503, 1.5678", \
            "0.35629, 0.4816, 0.54873, 0.65976, 0.84597, 1.1563, 1.6733", \
            "0.47755, 0.63191, 0.70028, 0.81078, 0.99634, 1.3062, 1.8232" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027388, 0.16093, 0.25725, 0.41655, 0.68331, 1.128, 1.8692", \
            "0.027297, 0.16094, 0.25724, 0.41655, 0.68331, 1.128, 1.8692", \
            "0.029028, 0.16105, 0.25721, 0.41653, 0.6833, 1.128, 1.8692", \
            "0.03752, 0.16214, 0.25766, 0.41656, 0.68332, 1.128, 1.8692", \
            "0.050362, 0.16591, 0.2599, 0.41797, 0.68397, 1.128, 1.8692", \
            "0.071062, 0.17517, 0.26484, 0.42103, 0.6863, 1.1296, 1.8698", \
            "0.10178, 0.19968, 0.2798, 0.4288, 0.6909, 1.1332, 1.8722" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081487, 0.17131, 0.22887, 0.32365, 0.4821, 0.74602, 1.1858", \
            "0.11724, 0.20707, 0.26473, 0.3596, 0.5181, 0.78206, 1.2219", \
            "0.1491, 0.23972, 0.29748, 0.39241, 0.55096, 0.81496, 1.2548", \
            "0.19639, 0.29126, 0.3489, 0.44375, 0.60226, 0.86625, 1.3061", \
            "0.25985, 0.36127, 0.41939, 0.51476, 0.67313, 0.9368, 1.3764", \
            "0.33867, 0.454, 0.5123, 0.60713, 0.76571, 1.03, 1.4691", \
            "0.43127, 0.57218, 0.63303, 0.72807, 0.88608, 1.1496, 1.5891" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026606, 0.13169, 0.20805, 0.33496, 0.54754, 0.90195, 1.4927", \
            "0.026522, 0.1317, 0.20807, 0.33496, 0.54753, 0.90195, 1.4927", \
            "0.028998, 0.13186, 0.20806, 0.33496, 0.54754, 0.90195, 1.4927", \
            "0.036158, 0.13425, 0.20913, 0.3351, 0.54753, 0.90195, 1.4927", \
            "0.048172, 0.13984, 0.2132, 0.33783, 0.54901, 0.90222, 1.4927", \
            "0.068347, 0.15117, 0.22009, 0.34224, 0.55286, 0.90521, 1.4943", \
            "0.098696, 0.17684, 0.23783, 0.35276, 0.55857, 0.90985, 1.4983" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051171, 0.0054691, 0.0054901, 0.0055011, 0.0055064, 0.005509, 0.0055106", \
            "0.0048935, 0.005236, 0.0052819, 0.0053117, 0.0053289, 0.0053389, 0.0053435", \
            "0.0048025, 0.0051612, 0.0052208, 0.0052652, 0.0052949, 0.0053128, 0.0053236", \
            "0.0048936, 0.0051561, 0.0052234, 0.0052802, 0.005323, 0.0053522, 0.0053707", \
            "0.0051178, 0.0053149, 0.0053799, 0.0054441, 0.0054991, 0.0055404, 0.0055694", \
            "0.0057676, 0.0058476, 0.0059053, 0.0059683, 0.0060288, 0.0060807, 0.0061205", \
            "0.0072948, 0.0071886, 0.0072257, 0.0072764, 0.0073343, 0.0073905, 0.0074385" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050311, 0.0053977, 0.0054198, 0.0054328, 0.0054404, 0.0054446, 0.0054469", \
            "0.004842, 0.0052262, 0.0052689, 0.0052963, 0.0053134, 0.005323, 0.005329", \
            "0.0047343, 0.0051247, 0.0051826, 0.0052235, 0.0052505, 0.005267, 0.005277", \
            "0.0048099, 0.0051285, 0.0051997, 0.0052555, 0.0052955, 0.0053216, 0.0053381", \
            "0.0050259, 0.0052693, 0.005341, 0.00541, 0.0054636, 0.0055022, 0.0055273", \
            "0.0056549, 0.0057596, 0.0058298, 0.0059019, 0.0059652, 0.0060157, 0.0060516", \
            "0.0071503, 0.0070401, 0.0070894, 0.007152, 0.0072179, 0.0072764, 0.0073228" \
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
      capacitance : 0.0039045;
      rise_capacitance : 0.0039042;
      rise_capacitance_range (0.0038346, 0.0039227);
      fall_capacitance : 0.0039048;
      fall_capacitance_range (0.0038629, 0.0039114);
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
            "0.027927, 0.12641, 0.19382, 0.30516, 0.49151, 0.80205, 1.3196", \
            "0.057127, 0.16152, 0.22917, 0.34073, 0.52723, 0.83788, 1.3555", \
            "0.074673, 0.19681, 0.26449, 0.37612, 0.56273, 0.87345, 1.3911", \
            "0.0978, 0.26767, 0.33558, 0.44719, 0.63384, 0.94463, 1.4623", \
            "0.12597, 0.38056, 0.47316, 0.5901, 0.77664, 1.0874, 1.6051", \
            "0.15801, 0.53428, 0.67574, 0.84888, 1.0627, 1.3733, 1.8908", \
            "0.19041, 0.73182, 0.94631, 1.2116, 1.5386, 1.9379, 2.4634" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019968, 0.15746, 0.2537, 0.41305, 0.67984, 1.1245, 1.8657", \
            "0.036, 0.1575, 0.25374, 0.41303, 0.67985, 1.1245, 1.8657", \
            "0.051801, 0.15991, 0.25373, 0.41302, 0.67985, 1.1245, 1.8657", \
            "0.077614, 0.18377, 0.26321, 0.41332, 0.67983, 1.1245, 1.8657", \
            "0.11828, 0.26176, 0.3219, 0.44412, 0.68454, 1.1245, 1.8657", \
            "0.18222, 0.40192, 0.47998, 0.58047, 0.76871, 1.149, 1.8657", \
            "0.28713, 0.62128, 0.74155, 0.88738, 1.0712, 1.3593, 1.9553" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025219, 0.10879, 0.16604, 0.26064, 0.41898, 0.68283, 1.1226", \
            "0.055179, 0.14573, 0.20323, 0.298, 0.45646, 0.7204, 1.1602", \
            "0.073533, 0.18203, 0.23952, 0.33436, 0.49288, 0.75687, 1.1967", \
            "0.09914, 0.25394, 0.31266, 0.40736, 0.56587, 0.82988, 1.2697", \
            "0.13277, 0.36616, 0.45055, 0.55454, 0.71259, 0.97636, 1.4161", \
            "0.17586, 0.52427, 0.65355, 0.81144, 1.006, 1.2703, 1.7093", \
            "0.23022, 0.73815, 0.93548, 1.1783, 1.4769, 1.8406, 2.2986" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016183, 0.12534, 0.20211, 0.32907, 0.54172, 0.89614, 1.4869", \
            "0.031484, 0.1254, 0.20213, 0.32906, 0.54172, 0.89614, 1.4869", \
            "0.045983, 0.12884, 0.2021, 0.32908, 0.54171, 0.89615, 1.4869", \
            "0.070704, 0.1548, 0.21443, 0.33038, 0.54169, 0.89615, 1.4869", \
            "0.11096, 0.23173, 0.27682, 0.36647, 0.55035, 0.89615, 1.4869", \
            "0.17507, 0.36456, 0.42907, 0.50972, 0.644, 0.93119, 1.4874", \
            "0.28023, 0.57719, 0.67853, 0.79972, 0.94983, 1.1586, 1.6011" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0015336, 0.0018654, 0.0018858, 0.0018988, 0.0019068, 0.001912, 0.0019146", \
            "0.0014496, 0.0017157, 0.0017793, 0.0018273, 0.0018609, 0.0018829, 0.0018964", \
            "0.0014849, 0.0016545, 0.001727, 0.0017907, 0.00184, 0.0018748, 0.0018977", \
            "0.0016206, 0.0016178, 0.0016721, 0.0017361, 0.0017972, 0.0018463, 0.001882", \
            "0.0020114, 0.0017178, 0.001704, 0.0017229, 0.0017642, 0.0018123, 0.0018557", \
            "0.0029461, 0.0021583, 0.0020233, 0.0019219, 0.0018656, 0.0018512, 0.0018641", \
            "0.0050369, 0.0034287, 0.0030638, 0.0027268, 0.0024391, 0.002223, 0.002085" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.001365, 0.0017141, 0.0017324, 0.0017439, 0.0017513, 0.0017552, 0.0017576", \
            "0.0013345, 0.0016166, 0.0016786, 0.0017231, 0.0017531, 0.0017726, 0.0017846", \
            "0.0013263, 0.0015544, 0.0016316, 0.0016941, 0.0017402, 0.001771, 0.0017908", \
            "0.0014641, 0.0015046, 0.001574, 0.0016442, 0.0017046, 0.0017501, 0.0017815", \
            "0.0018719, 0.001602, 0.0015965, 0.0016298, 0.001678, 0.0017258, 0.0017647", \
            "0.0028378, 0.0020633, 0.00193, 0.0018341, 0.0017868, 0.0017781, 0.0017881", \
            "0.0049681, 0.0034227, 0.0030459, 0.0026966, 0.0024013, 0.0021824, 0.0020412" \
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
      capacitance : 0.0024057;
      rise_capacitance : 0.0024046;
      rise_capacitance_range (0.0023948, 0.0024085);
      fall_capacitance : 0.0024068;
      fall_capacitance_range (0.0023998, 0.0024091);
    }
    pin (AF) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0024057;
      rise_capacitance : 0.0024046;
      rise_capacitance_range (0.0023948, 0.0024085);
      fall_capacitance : 0.0024068;
      fall_capacitance_range (0.0023998, 0.0024091);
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
            "0.088632, 0.19191, 0.25957, 0.37107, 0.55752, 0.86811, 1.3857", \
            "0.12562, 0.2287, 0.29649, 0.40812, 0.59463, 0.90526, 1.4228", \
            "0.16039, 0.26337, 0.33124, 0.44296, 0.62955, 0.94024, 1.4579", \
            "0.21737, 0.32272, 0.39038, 0.50204, 0.68864, 0.99937, 1.517", \
            "0.29817, 0.41038, 0.47791, 0.58925, 0.7754, 1.0859, 1.6034", \
            "0.40777, 0.53591, 0.60292, 0.71365, 0.89953, 1.2095, 1.7263", \
            "0.5538, 0.7122, 0.7809, 0.89069, 1.0754, 1.3846, 1.9009" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03162, 0.16398, 0.2601, 0.41934, 0.68611, 1.1308, 1.8719", \
            "0.031439, 0.16397, 0.26009, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.032653, 0.164, 0.26008, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.0414, 0.16497, 0.26028, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.056358, 0.16982, 0.26289, 0.42061, 0.68656, 1.1308, 1.8719", \
            "0.080654, 0.18179, 0.26971, 0.42459, 0.68912, 1.1323, 1.8724", \
            "0.11727, 0.2118, 0.28871, 0.4347, 0.69492, 1.1365, 1.8751" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094935, 0.18763, 0.24544, 0.34037, 0.49892, 0.76291, 1.2027", \
            "0.13086, 0.22355, 0.28147, 0.37647, 0.53507, 0.79909, 1.2389", \
            "0.16495, 0.25791, 0.31591, 0.411, 0.56966, 0.83372, 1.2736", \
            "0.21978, 0.31592, 0.3738, 0.46883, 0.62749, 0.89156, 1.3314", \
            "0.29463, 0.39803, 0.45632, 0.5516, 0.70973, 0.97345, 1.4131", \
            "0.38995, 0.50788, 0.56653, 0.66126, 0.81955, 1.0834, 1.5222", \
            "0.50411, 0.64824, 0.70975, 0.80455, 0.96183, 1.2246, 1.6635" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030423, 0.13579, 0.21186, 0.33859, 0.55113, 0.90551, 1.4962", \
            "0.030484, 0.13583, 0.21185, 0.3386, 0.55113, 0.90552, 1.4962", \
            "0.031858, 0.13593, 0.21188, 0.3386, 0.55113, 0.90552, 1.4962", \
            "0.039961, 0.13775, 0.21253, 0.33867, 0.55114, 0.90551, 1.4962", \
            "0.054441, 0.14485, 0.21732, 0.34122, 0.55222, 0.90557, 1.4962", \
            "0.0786, 0.15919, 0.22659, 0.34728, 0.55659, 0.90853, 1.4975", \
            "0.115, 0.19, 0.24852, 0.36057, 0.56411, 0.9142, 1.5019" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051839, 0.0055803, 0.0056102, 0.005627, 0.0056364, 0.0056409, 0.0056438", \
            "0.0050354, 0.0054166, 0.0054701, 0.005505, 0.0055256, 0.0055364, 0.0055425", \
            "0.0049279, 0.0052748, 0.005342, 0.0053924, 0.0054258, 0.0054461, 0.0054579", \
            "0.004975, 0.0052502, 0.0053263, 0.0053912, 0.0054409, 0.0054738, 0.0054945", \
            "0.0051064, 0.0053156, 0.005389, 0.0054621, 0.0055252, 0.0055728, 0.0056054", \
            "0.0055766, 0.0056476, 0.005711, 0.0057815, 0.0058506, 0.0059101, 0.0059556", \
            "0.0067197, 0.0065573, 0.0065954, 0.0066502, 0.0067146, 0.0067784, 0.0068338" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050347, 0.0054494, 0.0054804, 0.0054992, 0.0055104, 0.005517, 0.0055205", \
            "0.0048994, 0.0053154, 0.0053645, 0.0053961, 0.0054153, 0.0054268, 0.0054332", \
            "0.0047977, 0.0052003, 0.005266, 0.0053127, 0.0053434, 0.0053623, 0.0053733", \
            "0.0048344, 0.0051599, 0.0052399, 0.0053033, 0.0053486, 0.0053787, 0.0053973", \
            "0.004961, 0.0052155, 0.0052954, 0.0053735, 0.0054348, 0.0054788, 0.0055079", \
            "0.0054262, 0.0055133, 0.0055898, 0.0056705, 0.0057426, 0.0058001, 0.0058413", \
            "0.0065573, 0.0063755, 0.0064253, 0.0064925, 0.0065656, 0.0066324, 0.0066848" \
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
            "0.088632, 0.19191, 0.25957, 0.37107, 0.55752, 0.86811, 1.3857", \
            "0.12562, 0.2287, 0.29649, 0.40812, 0.59463, 0.90526, 1.4228", \
            "0.16039, 0.26337, 0.33124, 0.44296, 0.62955, 0.94024, 1.4579", \
            "0.21737, 0.32272, 0.39038, 0.50204, 0.68864, 0.99937, 1.517", \
            "0.29817, 0.41038, 0.47791, 0.58925, 0.7754, 1.0859, 1.6034", \
            "0.40777, 0.53591, 0.60292, 0.71365, 0.89953, 1.2095, 1.7263", \
            "0.5538, 0.7122, 0.7809, 0.89069, 1.0754, 1.3846, 1.9009" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03162, 0.16398, 0.2601, 0.41934, 0.68611, 1.1308, 1.8719", \
            "0.031439, 0.16397, 0.26009, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.032653, 0.164, 0.26008, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.0414, 0.16497, 0.26028, 0.41932, 0.6861, 1.1308, 1.8719", \
            "0.056358, 0.16982, 0.26289, 0.42061, 0.68656, 1.1308, 1.8719", \
            "0.080654, 0.18179, 0.26971, 0.42459, 0.68912, 1.1323, 1.8724", \
            "0.11727, 0.2118, 0.28871, 0.4347, 0.69492, 1.1365, 1.8751" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094935, 0.18763, 0.24544, 0.34037, 0.49892, 0.76291, 1.2027", \
            "0.13086, 0.22355, 0.28147, 0.37647, 0.53507, 0.79909, 1.2389", \
            "0.16495, 0.25791, 0.31591, 0.411, 0.56966, 0.83372, 1.2736", \
            "0.21978, 0.31592, 0.3738, 0.46883, 0.62749, 0.89156, 1.3314", \
            "0.29463, 0.39803, 0.45632, 0.5516, 0.70973, 0.97345, 1.4131", \
            "0.38995, 0.50788, 0.56653, 0.66126, 0.81955, 1.0834, 1.5222", \
            "0.50411, 0.64824, 0.70975, 0.80455, 0.96183, 1.2246, 1.6635" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030423, 0.13579, 0.21186, 0.33859, 0.55113, 0.90551, 1.4962", \
            "0.030484, 0.13583, 0.21185, 0.3386, 0.55113, 0.90552, 1.4962", \
            "0.031858, 0.13593, 0.21188, 0.3386, 0.55113, 0.90552, 1.4962", \
            "0.039961, 0.13775, 0.21253, 0.33867, 0.55114, 0.90551, 1.4962", \
            "0.054441, 0.14485, 0.21732, 0.34122, 0.55222, 0.90557, 1.4962", \
            "0.0786, 0.15919, 0.22659, 0.34728, 0.55659, 0.90853, 1.4975", \
            "0.115, 0.19, 0.24852, 0.36057, 0.56411, 0.9142, 1.5019" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0051839, 0.0055803, 0.0056102, 0.005627, 0.0056364, 0.0056409, 0.0056438", \
            "0.0050354, 0.0054166, 0.0054701, 0.005505, 0.0055256, 0.0055364, 0.0055425", \
            "0.0049279, 0.0052748, 0.005342, 0.0053924, 0.0054258, 0.0054461, 0.0054579", \
            "0.004975, 0.0052502, 0.0053263, 0.0053912, 0.0054409, 0.0054738, 0.0054945", \
            "0.0051064, 0.0053156, 0.005389, 0.0054621, 0.0055252, 0.0055728, 0.0056054", \
            "0.0055766, 0.0056476, 0.005711, 0.0057815, 0.0058506, 0.0059101, 0.0059556", \
            "0.0067197, 0.0065573, 0.0065954, 0.0066502, 0.0067146, 0.0067784, 0.0068338" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0050347, 0.0054494, 0.0054804, 0.0054992, 0.0055104, 0.005517, 0.0055205", \
            "0.0048994, 0.0053154, 0.0053645, 0.0053961, 0.0054153, 0.0054268, 0.0054332", \
            "0.0047977, 0.0052003, 0.005266, 0.0053127, 0.0053434, 0.0053623, 0.0053733", \
            "0.0048344, 0.0051599, 0.0052399, 0.0053033, 0.0053486, 0.0053787, 0.0053973", \
            "0.004961, 0.0052155, 0.0052954, 0.0053735, 0.0054348, 0.0054788, 0.0055079", \
            "0.0054262, 0.0055133, 0.0055898, 0.0056705, 0.0057426, 0.0058001, 0.0058413", \
            "0.0065573, 0.0063755, 0.0064253, 0.0064925, 0.0065656, 0.0066324, 0.0066848" \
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
