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
      capacitance : 0.0032018;
      rise_capacitance : 0.0032016;
      rise_capacitance_range (0.0032012, 0.0032022);
      fall_capacitance : 0.003202;
      fall_capacitance_range (0.0031998, 0.0032028);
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
            "0.050054, 0.11517, 0.15831, 0.22944, 0.34839, 0.54657, 0.87684", \
            "0.083011, 0.14797, 0.19125, 0.2625, 0.38155, 0.5798, 0.91011", \
            "0.10709, 0.17318, 0.2164, 0.28766, 0.40673, 0.605, 0.93532", \
            "0.14126, 0.21002, 0.25332, 0.32455, 0.4435, 0.64172, 0.97201", \
            "0.1873, 0.26244, 0.30541, 0.37651, 0.4956, 0.69358, 1.0237", \
            "0.24826, 0.33655, 0.37957, 0.45028, 0.56897, 0.76701, 1.0972", \
            "0.32922, 0.4401, 0.48613, 0.55753, 0.67663, 0.87479, 1.2046" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015944, 0.10373, 0.16602, 0.2691, 0.44172, 0.72944, 1.209", \
            "0.017312, 0.10375, 0.16603, 0.2691, 0.44172, 0.72944, 1.209", \
            "0.020959, 0.10419, 0.16614, 0.26911, 0.44173, 0.72945, 1.209", \
            "0.027592, 0.1058, 0.16715, 0.26972, 0.44194, 0.72946, 1.209", \
            "0.037986, 0.10933, 0.16906, 0.27109, 0.44299, 0.73013, 1.2091", \
            "0.053231, 0.1193, 0.17458, 0.27381, 0.44484, 0.73162, 1.2102", \
            "0.076117, 0.14354, 0.19169, 0.28419, 0.45116, 0.73577, 1.2129" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054927, 0.10983, 0.14433, 0.20104, 0.29579, 0.45359, 0.7165", \
            "0.086862, 0.14197, 0.17657, 0.23337, 0.32819, 0.48602, 0.74896", \
            "0.11009, 0.16729, 0.20187, 0.25866, 0.35347, 0.51131, 0.77426", \
            "0.1418, 0.20239, 0.23736, 0.29451, 0.38919, 0.54691, 0.80978", \
            "0.1822, 0.24942, 0.28443, 0.34136, 0.43645, 0.59454, 0.8571", \
            "0.23114, 0.31075, 0.34678, 0.4037, 0.49838, 0.6562, 0.91926", \
            "0.28725, 0.3871, 0.42725, 0.48627, 0.58196, 0.74029, 1.0031" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015385, 0.07966, 0.12561, 0.20203, 0.3302, 0.54388, 0.90003", \
            "0.016541, 0.079736, 0.12563, 0.20204, 0.33021, 0.54388, 0.90003", \
            "0.020168, 0.080802, 0.12604, 0.2021, 0.33022, 0.54389, 0.90004", \
            "0.026482, 0.083735, 0.12829, 0.20349, 0.33088, 0.54391, 0.90005", \
            "0.036542, 0.088942, 0.13148, 0.20583, 0.3329, 0.54554, 0.90071", \
            "0.051563, 0.10083, 0.13943, 0.21031, 0.33545, 0.54789, 0.90278", \
            "0.074275, 0.12581, 0.15956, 0.22458, 0.34482, 0.55374, 0.90664" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0064015, 0.0068997, 0.0069336, 0.0069506, 0.0069585, 0.0069622, 0.0069644", \
            "0.0060845, 0.0065173, 0.0065951, 0.0066519, 0.0066892, 0.006712, 0.0067254", \
            "0.006116, 0.0064868, 0.0065755, 0.0066486, 0.0067023, 0.0067376, 0.0067602", \
            "0.0063837, 0.0066533, 0.0067436, 0.0068275, 0.0068878, 0.0069459, 0.0069804", \
            "0.0071518, 0.0072698, 0.0073492, 0.0074335, 0.0075099, 0.0075631, 0.0076112", \
            "0.0089833, 0.0088636, 0.0089173, 0.0089878, 0.0090657, 0.0091369, 0.0091973", \
            "0.013053, 0.012509, 0.012515, 0.012551, 0.012609, 0.012677, 0.012742" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062558, 0.0067701, 0.0068042, 0.0068242, 0.0068357, 0.0068428, 0.0068474", \
            "0.0059823, 0.0064742, 0.0065472, 0.0065982, 0.0066314, 0.0066527, 0.0066658", \
            "0.0060263, 0.0064682, 0.006558, 0.0066266, 0.0066738, 0.0067051, 0.0067252", \
            "0.0063074, 0.0066489, 0.0067483, 0.0068329, 0.0068981, 0.0069425, 0.0069722", \
            "0.0070945, 0.0072697, 0.0073658, 0.0074589, 0.0075381, 0.0075989, 0.0076399", \
            "0.0089526, 0.0088566, 0.0089314, 0.0090184, 0.0091043, 0.0091773, 0.0092324", \
            "0.013048, 0.012484, 0.012511, 0.01257, 0.012645, 0.012721, 0.012786" \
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
      capacitance : 0.0040989;
      rise_capacitance : 0.0040985;
      rise_capacitance_range (0.0040979, 0.004099);
      fall_capacitance : 0.0040993;
      fall_capacitance_range (0.0040989, 0.0041019);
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
            "0.020557, 0.083797, 0.12688, 0.19799, 0.31695, 0.51514, 0.84541", \
            "0.041843, 0.11704, 0.16028, 0.23156, 0.35066, 0.54896, 0.87931", \
            "0.052716, 0.15063, 0.19383, 0.2651, 0.38424, 0.58259, 0.91298", \
            "0.066517, 0.20776, 0.26096, 0.33285, 0.45193, 0.65026, 0.98067", \
            "0.082844, 0.28575, 0.3646, 0.46257, 0.58812, 0.78636, 1.1167", \
            "0.10012, 0.38595, 0.50235, 0.64853, 0.83156, 1.0588, 1.3891", \
            "0.1144, 0.50921, 0.67638, 0.89123, 1.1646, 1.5049, 1.9257" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012079, 0.10157, 0.16391, 0.26702, 0.43965, 0.72739, 1.2069", \
            "0.0294, 0.10236, 0.16392, 0.26702, 0.43966, 0.72739, 1.2069", \
            "0.042257, 0.11283, 0.16707, 0.26703, 0.43966, 0.72739, 1.2069", \
            "0.062304, 0.14986, 0.19265, 0.2779, 0.44014, 0.7274, 1.2069", \
            "0.093934, 0.22229, 0.27063, 0.33839, 0.47269, 0.73272, 1.207", \
            "0.14539, 0.33358, 0.40521, 0.49422, 0.61007, 0.81899, 1.2326", \
            "0.23311, 0.50197, 0.60971, 0.74359, 0.9101, 1.12, 1.4449" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019004, 0.069409, 0.10369, 0.16028, 0.25496, 0.41271, 0.6756", \
            "0.040976, 0.10446, 0.13887, 0.19559, 0.29037, 0.44819, 0.71113", \
            "0.053202, 0.13954, 0.17413, 0.23081, 0.32561, 0.48346, 0.74642", \
            "0.069824, 0.19612, 0.24273, 0.30199, 0.39664, 0.55443, 0.81736", \
            "0.091709, 0.2764, 0.34627, 0.43241, 0.53979, 0.6972, 0.9599", \
            "0.11983, 0.38524, 0.48998, 0.62008, 0.78155, 0.98047, 1.2458", \
            "0.15545, 0.52899, 0.68253, 0.87705, 1.1215, 1.4227, 1.7923" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0090111, 0.075336, 0.12164, 0.19821, 0.32643, 0.54013, 0.8963", \
            "0.024793, 0.076896, 0.12165, 0.19822, 0.32644, 0.54013, 0.8963", \
            "0.037016, 0.088708, 0.12659, 0.19842, 0.32644, 0.54014, 0.8963", \
            "0.056637, 0.12605, 0.15475, 0.21318, 0.32869, 0.54015, 0.89632", \
            "0.088112, 0.19289, 0.23039, 0.27849, 0.36829, 0.5513, 0.89633", \
            "0.13971, 0.29863, 0.35559, 0.42515, 0.51312, 0.64997, 0.93683", \
            "0.22782, 0.46353, 0.55184, 0.65911, 0.79009, 0.95208, 1.1713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0018783, 0.0023258, 0.002368, 0.0023958, 0.002414, 0.0024249, 0.002432", \
            "0.001832, 0.0020796, 0.002173, 0.0022551, 0.0023182, 0.0023632, 0.0023923", \
            "0.0020168, 0.0020255, 0.0020975, 0.002179, 0.0022564, 0.0023177, 0.0023611", \
            "0.0025074, 0.0021352, 0.002127, 0.0021561, 0.0022074, 0.0022687, 0.0023216", \
            "0.0036638, 0.0026848, 0.0025155, 0.0023927, 0.0023274, 0.0023111, 0.0023285", \
            "0.0062114, 0.0042714, 0.003814, 0.0033908, 0.0030304, 0.00277, 0.0025992", \
            "0.011595, 0.008229, 0.0072669, 0.0062898, 0.0053429, 0.0044965, 0.003808" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0017178, 0.002174, 0.0022094, 0.0022321, 0.0022467, 0.0022555, 0.0022613", \
            "0.0015812, 0.0019367, 0.0020334, 0.0021108, 0.0021667, 0.0022041, 0.0022289", \
            "0.0017424, 0.0018579, 0.0019501, 0.0020378, 0.0021118, 0.0021665, 0.0022029", \
            "0.0022105, 0.0019184, 0.0019438, 0.0019996, 0.0020617, 0.0021231, 0.0021701", \
            "0.003347, 0.0024041, 0.0022677, 0.0021833, 0.0021534, 0.0021573, 0.0021805", \
            "0.0058776, 0.003915, 0.0034761, 0.0030882, 0.0027763, 0.0025595, 0.00243", \
            "0.011249, 0.0077868, 0.0068122, 0.005846, 0.0049378, 0.004156, 0.0035387" \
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
      capacitance : 0.0025186;
      rise_capacitance : 0.0025184;
      rise_capacitance_range (0.0025179, 0.0025187);
      fall_capacitance : 0.0025188;
      fall_capacitance_range (0.0025186, 0.0025193);
    }
    pin (AF) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025186;
      rise_capacitance : 0.0025184;
      rise_capacitance_range (0.0025179, 0.0025187);
      fall_capacitance : 0.0025188;
      fall_capacitance_range (0.0025186, 0.0025193);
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
            "0.057597, 0.12384, 0.16708, 0.23826, 0.35726, 0.55547, 0.88575", \
            "0.091682, 0.15762, 0.20098, 0.2723, 0.3914, 0.58967, 0.91999", \
            "0.11906, 0.18584, 0.22916, 0.30049, 0.41961, 0.61792, 0.94826", \
            "0.15834, 0.22818, 0.27145, 0.34259, 0.46157, 0.65979, 0.9901", \
            "0.21181, 0.28868, 0.33158, 0.40254, 0.52147, 0.71935, 1.0494", \
            "0.28302, 0.37375, 0.41677, 0.4871, 0.60542, 0.80318, 1.133", \
            "0.37804, 0.49134, 0.53798, 0.60873, 0.72675, 0.92407, 1.2534" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018579, 0.10551, 0.16772, 0.27077, 0.44338, 0.73109, 1.2106", \
            "0.019332, 0.10553, 0.16773, 0.27077, 0.44338, 0.73109, 1.2106", \
            "0.023505, 0.10587, 0.16777, 0.27079, 0.44339, 0.7311, 1.2106", \
            "0.031178, 0.10792, 0.16884, 0.27127, 0.4435, 0.7311, 1.2106", \
            "0.043354, 0.11282, 0.1716, 0.27299, 0.44463, 0.7317, 1.2107", \
            "0.061319, 0.12537, 0.17888, 0.27665, 0.44694, 0.73339, 1.2119", \
            "0.088387, 0.15386, 0.19939, 0.28884, 0.45366, 0.73767, 1.2147" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063514, 0.12034, 0.15504, 0.21186, 0.30669, 0.46453, 0.72748", \
            "0.096469, 0.15329, 0.18809, 0.245, 0.33989, 0.49777, 0.76074", \
            "0.12344, 0.18166, 0.21646, 0.27338, 0.36828, 0.52618, 0.78916", \
            "0.16097, 0.22294, 0.25805, 0.31504, 0.40977, 0.56753, 0.83043", \
            "0.20967, 0.27865, 0.31391, 0.37084, 0.4658, 0.62359, 0.8861", \
            "0.26984, 0.35143, 0.38782, 0.44468, 0.53907, 0.69659, 0.95933", \
            "0.34122, 0.44267, 0.48344, 0.54229, 0.63699, 0.79428, 1.0564" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018471, 0.082352, 0.12807, 0.20434, 0.33245, 0.54611, 0.90225", \
            "0.018945, 0.082413, 0.12809, 0.20435, 0.33246, 0.54611, 0.90225", \
            "0.022855, 0.083143, 0.12831, 0.20439, 0.33247, 0.54611, 0.90225", \
            "0.03021, 0.086759, 0.13067, 0.2056, 0.3329, 0.54614, 0.90226", \
            "0.042178, 0.093477, 0.13519, 0.20873, 0.33511, 0.54757, 0.90274", \
            "0.060079, 0.10776, 0.14508, 0.21453, 0.33859, 0.55042, 0.90495", \
            "0.087093, 0.13634, 0.16828, 0.23061, 0.34846, 0.55622, 0.90903" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0064719, 0.007025, 0.0070715, 0.007097, 0.0071107, 0.0071179, 0.0071219", \
            "0.0062114, 0.0066805, 0.0067689, 0.0068344, 0.0068779, 0.0069037, 0.00692", \
            "0.0062098, 0.0066087, 0.0067092, 0.0067919, 0.0068535, 0.0068944, 0.0069206", \
            "0.0063918, 0.0066745, 0.0067755, 0.0068709, 0.0069463, 0.007005, 0.0070447", \
            "0.0069633, 0.007066, 0.007153, 0.0072474, 0.0073383, 0.0074051, 0.0074575", \
            "0.0083649, 0.0081702, 0.0082252, 0.0083013, 0.0083879, 0.0084687, 0.0085383", \
            "0.011511, 0.010785, 0.010783, 0.010817, 0.010878, 0.010953, 0.011027" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062528, 0.0068277, 0.0068733, 0.0069009, 0.0069174, 0.0069279, 0.0069342", \
            "0.0060193, 0.0065519, 0.006635, 0.0066934, 0.0067316, 0.0067557, 0.0067711", \
            "0.0060255, 0.006498, 0.0065993, 0.0066768, 0.0067314, 0.0067674, 0.0067903", \
            "0.0062184, 0.0065722, 0.0066835, 0.0067798, 0.006854, 0.0069054, 0.0069391", \
            "0.0068116, 0.0069626, 0.0070676, 0.0071719, 0.0072622, 0.0073315, 0.0073793", \
            "0.0082464, 0.0080549, 0.008132, 0.0082261, 0.0083219, 0.0084046, 0.0084671", \
            "0.011418, 0.010645, 0.010664, 0.010722, 0.010802, 0.010886, 0.010959" \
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
            "0.057597, 0.12384, 0.16708, 0.23826, 0.35726, 0.55547, 0.88575", \
            "0.091682, 0.15762, 0.20098, 0.2723, 0.3914, 0.58967, 0.91999", \
            "0.11906, 0.18584, 0.22916, 0.30049, 0.41961, 0.61792, 0.94826", \
            "0.15834, 0.22818, 0.27145, 0.34259, 0.46157, 0.65979, 0.9901", \
            "0.21181, 0.28868, 0.33158, 0.40254, 0.52147, 0.71935, 1.0494", \
            "0.28302, 0.37375, 0.41677, 0.4871, 0.60542, 0.80318, 1.133", \
            "0.37804, 0.49134, 0.53798, 0.60873, 0.72675, 0.92407, 1.2534" \
          );
        }
        rise_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018579, 0.10551, 0.16772, 0.27077, 0.44338, 0.73109, 1.2106", \
            "0.019332, 0.10553, 0.16773, 0.27077, 0.44338, 0.73109, 1.2106", \
            "0.023505, 0.10587, 0.16777, 0.27079, 0.44339, 0.7311, 1.2106", \
            "0.031178, 0.10792, 0.16884, 0.27127, 0.4435, 0.7311, 1.2106", \
            "0.043354, 0.11282, 0.1716, 0.27299, 0.44463, 0.7317, 1.2107", \
            "0.061319, 0.12537, 0.17888, 0.27665, 0.44694, 0.73339, 1.2119", \
            "0.088387, 0.15386, 0.19939, 0.28884, 0.45366, 0.73767, 1.2147" \
          );
        }
        cell_fall (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063514, 0.12034, 0.15504, 0.21186, 0.30669, 0.46453, 0.72748", \
            "0.096469, 0.15329, 0.18809, 0.245, 0.33989, 0.49777, 0.76074", \
            "0.12344, 0.18166, 0.21646, 0.27338, 0.36828, 0.52618, 0.78916", \
            "0.16097, 0.22294, 0.25805, 0.31504, 0.40977, 0.56753, 0.83043", \
            "0.20967, 0.27865, 0.31391, 0.37084, 0.4658, 0.62359, 0.8861", \
            "0.26984, 0.35143, 0.38782, 0.44468, 0.53907, 0.69659, 0.95933", \
            "0.34122, 0.44267, 0.48344, 0.54229, 0.63699, 0.79428, 1.0564" \
          );
        }
        fall_transition (abrail_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018471, 0.082352, 0.12807, 0.20434, 0.33245, 0.54611, 0.90225", \
            "0.018945, 0.082413, 0.12809, 0.20435, 0.33246, 0.54611, 0.90225", \
            "0.022855, 0.083143, 0.12831, 0.20439, 0.33247, 0.54611, 0.90225", \
            "0.03021, 0.086759, 0.13067, 0.2056, 0.3329, 0.54614, 0.90226", \
            "0.042178, 0.093477, 0.13519, 0.20873, 0.33511, 0.54757, 0.90274", \
            "0.060079, 0.10776, 0.14508, 0.21453, 0.33859, 0.55042, 0.90495", \
            "0.087093, 0.13634, 0.16828, 0.23061, 0.34846, 0.55622, 0.90903" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        rise_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0064719, 0.007025, 0.0070715, 0.007097, 0.0071107, 0.0071179, 0.0071219", \
            "0.0062114, 0.0066805, 0.0067689, 0.0068344, 0.0068779, 0.0069037, 0.00692", \
            "0.0062098, 0.0066087, 0.0067092, 0.0067919, 0.0068535, 0.0068944, 0.0069206", \
            "0.0063918, 0.0066745, 0.0067755, 0.0068709, 0.0069463, 0.007005, 0.0070447", \
            "0.0069633, 0.007066, 0.007153, 0.0072474, 0.0073383, 0.0074051, 0.0074575", \
            "0.0083649, 0.0081702, 0.0082252, 0.0083013, 0.0083879, 0.0084687, 0.0085383", \
            "0.011511, 0.010785, 0.010783, 0.010817, 0.010878, 0.010953, 0.011027" \
          );
        }
        fall_power (abrail_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062528, 0.0068277, 0.0068733, 0.0069009, 0.0069174, 0.0069279, 0.0069342", \
            "0.0060193, 0.0065519, 0.006635, 0.0066934, 0.0067316, 0.0067557, 0.0067711", \
            "0.0060255, 0.006498, 0.0065993, 0.0066768, 0.0067314, 0.0067674, 0.0067903", \
            "0.0062184, 0.0065722, 0.0066835, 0.0067798, 0.006854, 0.0069054, 0.0069391", \
            "0.0068116, 0.0069626, 0.0070676, 0.0071719, 0.0072622, 0.0073315, 0.0073793", \
            "0.0082464, 0.0080549, 0.008132, 0.0082261, 0.0083219, 0.0084046, 0.0084671", \
            "0.011418, 0.010645, 0.010664, 0.010722, 0.010802, 0.010886, 0.010959" \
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
