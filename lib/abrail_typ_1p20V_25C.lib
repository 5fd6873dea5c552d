/* abrail_typ_1p20V_25C: abrail standard cells for IHP SG13G2, NLDM tables from ngspice on klayout-pex extracted
   netlists (abrail.simulation.characterize). Generated; do not edit. */
library (abrail_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (abrail_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : abrail_typ_1p20V_25C;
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
    cell_leakage_power : 95.954;
    leakage_power () {
      value : 108.24;
      when : "!A&!X";
    }
    leakage_power () {
      value : 83.672;
      when : "A&X";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003198;
      rise_capacitance : 0.0031962;
      rise_capacitance_range (0.0031731, 0.0032021);
      fall_capacitance : 0.0031999;
      fall_capacitance_range (0.0031842, 0.0032067);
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
            "0.049257, 0.11415, 0.15724, 0.22836, 0.34731, 0.5455, 0.87576", \
            "0.082725, 0.14763, 0.19081, 0.26203, 0.38105, 0.57929, 0.90959", \
            "0.10685, 0.1735, 0.21663, 0.28781, 0.40685, 0.6051, 0.93541", \
            "0.14108, 0.21036, 0.25359, 0.32475, 0.44366, 0.64184, 0.97213", \
            "0.1871, 0.26279, 0.30567, 0.37669, 0.4957, 0.69374, 1.0238", \
            "0.24818, 0.33678, 0.3798, 0.45044, 0.56905, 0.76702, 1.0972", \
            "0.32921, 0.44013, 0.48627, 0.55766, 0.6767, 0.87479, 1.2046" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017391, 0.10399, 0.16623, 0.26923, 0.4418, 0.72949, 1.209", \
            "0.019042, 0.10405, 0.16622, 0.26923, 0.4418, 0.72949, 1.209", \
            "0.023936, 0.10456, 0.16627, 0.2692, 0.44177, 0.72948, 1.209", \
            "0.030405, 0.10631, 0.16728, 0.26978, 0.44199, 0.72948, 1.209", \
            "0.039923, 0.11017, 0.16932, 0.27113, 0.44301, 0.73013, 1.2091", \
            "0.054205, 0.12023, 0.17509, 0.27397, 0.44485, 0.73162, 1.2102", \
            "0.076644, 0.14423, 0.19215, 0.28444, 0.45122, 0.73577, 1.2129" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053782, 0.10856, 0.14299, 0.19968, 0.29442, 0.45221, 0.71512", \
            "0.086523, 0.14177, 0.1763, 0.23304, 0.32785, 0.48567, 0.7486", \
            "0.10999, 0.16757, 0.20209, 0.25882, 0.35362, 0.51144, 0.77438", \
            "0.14165, 0.20274, 0.23763, 0.29471, 0.38929, 0.547, 0.80987", \
            "0.18211, 0.24968, 0.28468, 0.34153, 0.43654, 0.59454, 0.8571", \
            "0.23111, 0.31086, 0.34697, 0.40385, 0.49847, 0.6562, 0.91926", \
            "0.28726, 0.38709, 0.42734, 0.48638, 0.58203, 0.74029, 1.0031" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017966, 0.07999, 0.12578, 0.20219, 0.3303, 0.54395, 0.90006", \
            "0.01801, 0.080094, 0.12579, 0.20212, 0.33032, 0.54393, 0.90007", \
            "0.022441, 0.08124, 0.12618, 0.20221, 0.33032, 0.54394, 0.90008", \
            "0.028895, 0.084571, 0.12861, 0.20364, 0.33091, 0.54396, 0.90007", \
            "0.037623, 0.089997, 0.13199, 0.20601, 0.33295, 0.54554, 0.90071", \
            "0.052297, 0.10178, 0.14008, 0.21061, 0.33552, 0.54789, 0.90278", \
            "0.074727, 0.12644, 0.16002, 0.22491, 0.3449, 0.55374, 0.90664" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062185, 0.0067765, 0.0068154, 0.0068376, 0.0068498, 0.006857, 0.0068606", \
            "0.0059306, 0.0064308, 0.0065089, 0.0065655, 0.0066026, 0.0066253, 0.0066385", \
            "0.0062023, 0.0064684, 0.0065581, 0.0066307, 0.006684, 0.0067196, 0.0067413", \
            "0.0064056, 0.006665, 0.0067489, 0.0068328, 0.0069012, 0.0069514, 0.0069857", \
            "0.0071652, 0.0072779, 0.0073569, 0.007438, 0.0075152, 0.0075791, 0.0076269", \
            "0.0089942, 0.0088708, 0.0089227, 0.0089917, 0.009068, 0.0091393, 0.0091993", \
            "0.013059, 0.012515, 0.01252, 0.012554, 0.012611, 0.012677, 0.012742" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0061464, 0.0066772, 0.0067161, 0.0067401, 0.0067547, 0.0067638, 0.006769", \
            "0.0058689, 0.0063843, 0.0064571, 0.0065078, 0.0065408, 0.0065618, 0.0065747", \
            "0.006142, 0.0064622, 0.0065522, 0.0066198, 0.0066671, 0.0066977, 0.006717", \
            "0.0063179, 0.006672, 0.0067478, 0.0068372, 0.0069011, 0.0069452, 0.0069739", \
            "0.0070995, 0.0072772, 0.0073723, 0.0074664, 0.0075399, 0.0075992, 0.0076399", \
            "0.0089584, 0.0088635, 0.0089366, 0.009022, 0.0091066, 0.0091782, 0.0092316", \
            "0.013054, 0.012489, 0.012516, 0.012573, 0.012647, 0.012721, 0.012786" \
          );
        }
      }
    }
  }
  cell (abrail_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.377;
    leakage_power () {
      value : 40.659;
      when : "!A&Y";
    }
    leakage_power () {
      value : 54.095;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0040944;
      rise_capacitance : 0.0040948;
      rise_capacitance_range (0.0040081, 0.0041107);
      fall_capacitance : 0.004094;
      fall_capacitance_range (0.0039901, 0.0041212);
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
            "0.020254, 0.083405, 0.12645, 0.19751, 0.31645, 0.51462, 0.84488", \
            "0.041231, 0.11672, 0.15993, 0.23116, 0.35023, 0.54851, 0.87884", \
            "0.05236, 0.15053, 0.1937, 0.26493, 0.38404, 0.58236, 0.91274", \
            "0.066275, 0.20766, 0.26092, 0.3328, 0.45187, 0.65019, 0.98059", \
            "0.082755, 0.28568, 0.36455, 0.46255, 0.5881, 0.78636, 1.1167", \
            "0.10008, 0.38592, 0.50235, 0.64852, 0.83156, 1.0588, 1.3891", \
            "0.11441, 0.50919, 0.67638, 0.89123, 1.1646, 1.5049, 1.9257" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013261, 0.10183, 0.16404, 0.2671, 0.43973, 0.72741, 1.207", \
            "0.031342, 0.1028, 0.16409, 0.26712, 0.43973, 0.72742, 1.207", \
            "0.043812, 0.11337, 0.16733, 0.26714, 0.43973, 0.72743, 1.207", \
            "0.063285, 0.15042, 0.19301, 0.27812, 0.44022, 0.72743, 1.207", \
            "0.094613, 0.22262, 0.27096, 0.33857, 0.47275, 0.73272, 1.207", \
            "0.1458, 0.33376, 0.40531, 0.49427, 0.61007, 0.81896, 1.2326", \
            "0.23332, 0.50199, 0.60971, 0.74359, 0.9101, 1.12, 1.4449" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018327, 0.068535, 0.10274, 0.15933, 0.25398, 0.41172, 0.6746", \
            "0.040133, 0.10409, 0.13847, 0.19514, 0.28991, 0.44771, 0.71064", \
            "0.052697, 0.13935, 0.17396, 0.23061, 0.32539, 0.48322, 0.74617", \
            "0.069581, 0.19594, 0.24262, 0.30192, 0.39657, 0.55435, 0.81728", \
            "0.091604, 0.27629, 0.34618, 0.43236, 0.53977, 0.6972, 0.9599", \
            "0.11977, 0.3852, 0.48995, 0.62007, 0.78155, 0.98047, 1.2458", \
            "0.15546, 0.52898, 0.68253, 0.87705, 1.1215, 1.4227, 1.7923" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098806, 0.075787, 0.12194, 0.19841, 0.32652, 0.54021, 0.89633", \
            "0.026679, 0.077504, 0.12186, 0.19839, 0.32655, 0.5402, 0.89634", \
            "0.038126, 0.089297, 0.12701, 0.19857, 0.32655, 0.5402, 0.89634", \
            "0.057754, 0.12663, 0.15519, 0.21343, 0.32884, 0.54018, 0.89634", \
            "0.088627, 0.19325, 0.23071, 0.27875, 0.36834, 0.5513, 0.89633", \
            "0.14014, 0.29876, 0.35569, 0.4252, 0.51312, 0.64997, 0.93683", \
            "0.22804, 0.46356, 0.55184, 0.65911, 0.79009, 0.95208, 1.1713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0017004, 0.0022703, 0.0023144, 0.002343, 0.002361, 0.0023725, 0.0023794", \
            "0.0018688, 0.0020139, 0.0021089, 0.0021903, 0.0022529, 0.002296, 0.0023249", \
            "0.0020209, 0.0019892, 0.0020638, 0.0021466, 0.0022234, 0.0022833, 0.0023266", \
            "0.0025095, 0.002129, 0.0021122, 0.0021416, 0.0021965, 0.0022572, 0.0023094", \
            "0.0036659, 0.0026881, 0.0025176, 0.0023886, 0.0023236, 0.0023111, 0.0023285", \
            "0.0062126, 0.0042725, 0.0038149, 0.0033915, 0.0030305, 0.0027651, 0.0025992", \
            "0.011596, 0.0082294, 0.0072671, 0.00629, 0.0053429, 0.0044965, 0.0038079" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0015507, 0.0020495, 0.0020876, 0.0021112, 0.0021257, 0.002135, 0.0021401", \
            "0.0015992, 0.0018513, 0.0019504, 0.002027, 0.002082, 0.0021186, 0.002142", \
            "0.0017491, 0.0018041, 0.0019058, 0.0019957, 0.0020688, 0.0021221, 0.0021583", \
            "0.0022092, 0.0019215, 0.0019192, 0.0019802, 0.0020479, 0.0021085, 0.0021546", \
            "0.0033483, 0.0024068, 0.0022753, 0.0021757, 0.0021485, 0.0021574, 0.0021805", \
            "0.0058792, 0.0039164, 0.0034773, 0.0030893, 0.0027765, 0.0025602, 0.0024293", \
            "0.01125, 0.0077876, 0.0068127, 0.0058464, 0.0049385, 0.0041561, 0.0035386" \
          );
        }
      }
    }
  }
  cell (abrail_wddl_buf_1) {
    area : 14.5152;
    cell_leakage_power : 175.38;
    leakage_power () {
      value : 200.42;
      when : "!AT&!AF&!ZT&!ZF";
    }
    leakage_power () {
      value : 175.38;
      when : "!AT&AF&!ZT&ZF";
    }
    leakage_power () {
      value : 175.38;
      when : "AT&!AF&ZT&!ZF";
    }
    leakage_power () {
      value : 150.35;
      when : "AT&AF&ZT&ZF";
    }
    pin (AT) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025155;
      rise_capacitance : 0.0025145;
      rise_capacitance_range (0.0024986, 0.0025222);
      fall_capacitance : 0.0025166;
      fall_capacitance_range (0.002506, 0.0025221);
    }
    pin (AF) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025155;
      rise_capacitance : 0.0025145;
      rise_capacitance_range (0.0024986, 0.0025222);
      fall_capacitance : 0.0025166;
      fall_capacitance_range (0.002506, 0.0025221);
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
            "0.05655, 0.12262, 0.16584, 0.23701, 0.35599, 0.55419, 0.88448", \
            "0.091431, 0.15725, 0.20054, 0.27182, 0.39088, 0.58913, 0.91945", \
            "0.11895, 0.18612, 0.22932, 0.3006, 0.41969, 0.61798, 0.94832", \
            "0.15815, 0.22854, 0.27169, 0.34277, 0.4617, 0.6599, 0.99021", \
            "0.21177, 0.289, 0.33181, 0.4027, 0.52156, 0.71943, 1.0495", \
            "0.28304, 0.37392, 0.41699, 0.48725, 0.60551, 0.80318, 1.133", \
            "0.37804, 0.49135, 0.5381, 0.60886, 0.72681, 0.92407, 1.2534" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020512, 0.10569, 0.1678, 0.27084, 0.44345, 0.73112, 1.2107", \
            "0.020823, 0.10572, 0.16788, 0.27089, 0.44346, 0.73113, 1.2107", \
            "0.026611, 0.10618, 0.16798, 0.2709, 0.44346, 0.73114, 1.2107", \
            "0.033301, 0.10838, 0.16902, 0.27135, 0.44355, 0.73113, 1.2107", \
            "0.044759, 0.11358, 0.17198, 0.27307, 0.44467, 0.73169, 1.2107", \
            "0.062058, 0.12615, 0.17941, 0.27681, 0.44698, 0.73341, 1.2119", \
            "0.088914, 0.15445, 0.19993, 0.28912, 0.45372, 0.73767, 1.2147" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062403, 0.11902, 0.15365, 0.21043, 0.30525, 0.46308, 0.72602", \
            "0.096413, 0.1532, 0.1879, 0.24476, 0.33964, 0.4975, 0.76046", \
            "0.12337, 0.18187, 0.2166, 0.27347, 0.36834, 0.52623, 0.7892", \
            "0.16092, 0.22326, 0.2583, 0.31522, 0.40986, 0.56762, 0.83051", \
            "0.20962, 0.27888, 0.31414, 0.37099, 0.46589, 0.62359, 0.8861", \
            "0.26983, 0.35151, 0.38799, 0.44482, 0.53915, 0.69659, 0.95933", \
            "0.34121, 0.44265, 0.4835, 0.54239, 0.63705, 0.79428, 1.0564" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020761, 0.082667, 0.12821, 0.20444, 0.33256, 0.54616, 0.90228", \
            "0.02073, 0.08268, 0.1282, 0.20441, 0.33257, 0.54615, 0.90229", \
            "0.02517, 0.083633, 0.12862, 0.20454, 0.33253, 0.54618, 0.90228", \
            "0.032171, 0.087457, 0.13097, 0.20572, 0.33295, 0.54618, 0.90229", \
            "0.043283, 0.094375, 0.1357, 0.20892, 0.33513, 0.54757, 0.90274", \
            "0.060857, 0.10854, 0.14562, 0.21482, 0.33861, 0.55042, 0.90495", \
            "0.087458, 0.13687, 0.1687, 0.23097, 0.34855, 0.55622, 0.90903" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063576, 0.006925, 0.0069744, 0.0070041, 0.0070212, 0.0070312, 0.0070371", \
            "0.0061055, 0.0066017, 0.0066895, 0.006754, 0.0067964, 0.0068221, 0.0068372", \
            "0.0063034, 0.0066049, 0.0067044, 0.0067866, 0.0068474, 0.0068874, 0.0069125", \
            "0.0064188, 0.006681, 0.0067804, 0.0068752, 0.0069538, 0.0070113, 0.0070498", \
            "0.0069772, 0.0070751, 0.0071619, 0.0072521, 0.0073403, 0.0074143, 0.0074685", \
            "0.0083752, 0.0081781, 0.0082313, 0.0083059, 0.008391, 0.0084719, 0.0085404", \
            "0.011517, 0.010792, 0.010788, 0.010821, 0.010881, 0.010954, 0.011027" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062644, 0.006768, 0.0068126, 0.0068405, 0.0068576, 0.0068678, 0.0068742", \
            "0.0059944, 0.0065277, 0.0066114, 0.00667, 0.0067084, 0.0067328, 0.0067468", \
            "0.0060788, 0.0064756, 0.0065755, 0.006652, 0.0067058, 0.0067404, 0.0067623", \
            "0.0062547, 0.0065704, 0.0066865, 0.0067847, 0.0068579, 0.0069083, 0.0069408", \
            "0.0068209, 0.0069709, 0.0070761, 0.0071783, 0.0072641, 0.0073326, 0.0073792", \
            "0.0082591, 0.0080626, 0.0081379, 0.0082304, 0.0083251, 0.0084057, 0.008467", \
            "0.011423, 0.010652, 0.01067, 0.010726, 0.010804, 0.010887, 0.010959" \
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
            "0.05655, 0.12262, 0.16584, 0.23701, 0.35599, 0.55419, 0.88448", \
            "0.091431, 0.15725, 0.20054, 0.27182, 0.39088, 0.58913, 0.91945", \
            "0.11895, 0.18612, 0.22932, 0.3006, 0.41969, 0.61798, 0.94832", \
            "0.15815, 0.22854, 0.27169, 0.34277, 0.4617, 0.6599, 0.99021", \
            "0.21177, 0.289, 0.33181, 0.4027, 0.52156, 0.71943, 1.0495", \
            "0.28304, 0.37392, 0.41699, 0.48725, 0.60551, 0.80318, 1.133", \
            "0.37804, 0.49135, 0.5381, 0.60886, 0.72681, 0.92407, 1.2534" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020512, 0.10569, 0.1678, 0.27084, 0.44345, 0.73112, 1.2107", \
            "0.020823, 0.10572, 0.16788, 0.27089, 0.44346, 0.73113, 1.2107", \
            "0.026611, 0.10618, 0.16798, 0.2709, 0.44346, 0.73114, 1.2107", \
            "0.033301, 0.10838, 0.16902, 0.27135, 0.44355, 0.73113, 1.2107", \
            "0.044759, 0.11358, 0.17198, 0.27307, 0.44467, 0.73169, 1.2107", \
            "0.062058, 0.12615, 0.17941, 0.27681, 0.44698, 0.73341, 1.2119", \
            "0.088914, 0.15445, 0.19993, 0.28912, 0.45372, 0.73767, 1.2147" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.062403, 0.11902, 0.15365, 0.21043, 0.30525, 0.46308, 0.72602", \
            "0.096413, 0.1532, 0.1879, 0.24476, 0.33964, 0.4975, 0.76046", \
            "0.12337, 0.18187, 0.2166, 0.27347, 0.36834, 0.52623, 0.7892", \
            "0.16092, 0.22326, 0.2583, 0.31522, 0.40986, 0.56762, 0.83051", \
            "0.20962, 0.27888, 0.31414, 0.37099, 0.46589, 0.62359, 0.8861", \
            "0.26983, 0.35151, 0.38799, 0.44482, 0.53915, 0.69659, 0.95933", \
            "0.34121, 0.44265, 0.4835, 0.54239, 0.63705, 0.79428, 1.0564" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020761, 0.082667, 0.12821, 0.20444, 0.33256, 0.54616, 0.90228", \
            "0.02073, 0.08268, 0.1282, 0.20441, 0.33257, 0.54615, 0.90229", \
            "0.02517, 0.083633, 0.12862, 0.20454, 0.33253, 0.54618, 0.90228", \
            "0.032171, 0.087457, 0.13097, 0.20572, 0.33295, 0.54618, 0.90229", \
            "0.043283, 0.094375, 0.1357, 0.20892, 0.33513, 0.54757, 0.90274", \
            "0.060857, 0.10854, 0.14562, 0.21482, 0.33861, 0.55042, 0.90495", \
            "0.087458, 0.13687, 0.1687, 0.23097, 0.34855, 0.55622, 0.90903" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063576, 0.006925, 0.0069744, 0.0070041, 0.0070212, 0.0070312, 0.0070371", \
            "0.0061055, 0.0066017, 0.0066895, 0.006754, 0.0067964, 0.0068221, 0.0068372", \
            "0.0063034, 0.0066049, 0.0067044, 0.0067866, 0.0068474, 0.0068874, 0.0069125", \
            "0.0064188, 0.006681, 0.0067804, 0.0068752, 0.0069538, 0.0070113, 0.0070498", \
            "0.0069772, 0.0070751, 0.0071619, 0.0072521, 0.0073403, 0.0074143, 0.0074685", \
            "0.0083752, 0.0081781, 0.0082313, 0.0083059, 0.008391, 0.0084719, 0.0085404", \
            "0.011517, 0.010792, 0.010788, 0.010821, 0.010881, 0.010954, 0.011027" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062644, 0.006768, 0.0068126, 0.0068405, 0.0068576, 0.0068678, 0.0068742", \
            "0.0059944, 0.0065277, 0.0066114, 0.00667, 0.0067084, 0.0067328, 0.0067468", \
            "0.0060788, 0.0064756, 0.0065755, 0.006652, 0.0067058, 0.0067404, 0.0067623", \
            "0.0062547, 0.0065704, 0.0066865, 0.0067847, 0.0068579, 0.0069083, 0.0069408", \
            "0.0068209, 0.0069709, 0.0070761, 0.0071783, 0.0072641, 0.0073326, 0.0073792", \
            "0.0082591, 0.0080626, 0.0081379, 0.0082304, 0.0083251, 0.0084057, 0.008467", \
            "0.011423, 0.010652, 0.01067, 0.010726, 0.010804, 0.010887, 0.010959" \
          );
        }
      }
    }
  }
  cell (abrail_adlbl_buf_1) {
    /* four-phase dual-rail handshake cell, measured in the reactive chain of abrail.simulation.handshake; LReq edge from a real sender stage, 0.341 ns 20-80 %. Not modelled: the data rails AT/AF (an inout precharge/discharge protocol), the precharge edges, RAck's arcs, and the precharge margin, the one timing assumption (measured by the bench in every stage). */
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
          values ("0.36734, 0.39581, 0.44963, 0.52677, 0.60322, 0.67917");
        }
        fall_transition (abrail_handshake_load_6) {
          values ("0.78341, 0.86306, 1.0238, 1.2671, 1.5093, 1.7455");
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
          values ("0.36451, 0.39251, 0.44627, 0.52268, 0.59821, 0.67328");
        }
        fall_transition (abrail_handshake_load_6) {
          values ("0.80554, 0.88388, 1.0427, 1.2843, 1.5257, 1.7615");
        }
      }
    }
    pin (LReq) {
      direction : input;
      capacitance : 0.0092958;
    }
    pin (LAck) {
      direction : output;
      timing () {
        related_pin : "LReq";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (scalar) {
          values ("1.4057");
        }
        fall_transition (scalar) {
          values ("0.13429");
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
          values ("1.2249");
        }
        rise_transition (scalar) {
          values ("0.34051");
        }
      }
    }
    pin (RAck) {
      direction : input;
      capacitance : 0.0032984;
    }
  }
}
