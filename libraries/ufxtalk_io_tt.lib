/* Written by `ufxtalk characterise --corner tt` from ufxtalk's own ngspice runs on sg13g2_io_typ_1p2V_3p3V_25C's conditions.
   Only the header facts (units, thresholds, nominal conditions), each cell's function
   and the kit's index grid come from the kit's Liberty; every table and capacitance is measured. */
library (ufxtalk_io_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  voltage_map (vdd,1.2);
  voltage_map (iovdd,3.3);
  voltage_map (iovss,0);
  voltage_map (vss,0);
  input_voltage (pad) {
    vil : 0;
    vih : 3.3;
    vimin : 0;
    vimax : 3.3;
  }
  input_voltage (core) {
    vil : 0;
    vih : 1.2;
    vimin : 0;
    vimax : 1.2;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.3;
    vomin : 0;
    vomax : 3.3;
  }
  output_voltage (core) {
    vol : 0;
    voh : 1.2;
    vomin : 0;
    vomax : 1.2;
  }
  lu_table_template (ufxtalk_delay_16x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95, 3.5");
    index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : pad;
      capacitance : 0.111465;
      rise_capacitance : 0.111440;
      fall_capacitance : 0.111491;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      output_voltage : core;
      max_capacitance : 1.3;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ufxtalk_delay_16x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.07384, 0.08362, 0.09270, 0.10982, 0.12637, 0.15892, 0.19122, 0.22342, 0.38404, 0.59804, 0.93255", \
            "0.06862, 0.07830, 0.08756, 0.10550, 0.12303, 0.15621, 0.18860, 0.22082, 0.38150, 0.59556, 0.92985", \
            "0.06149, 0.07116, 0.08038, 0.09815, 0.11552, 0.14977, 0.18303, 0.21538, 0.37610, 0.59014, 0.92450", \
            "0.04335, 0.05313, 0.06234, 0.08002, 0.09723, 0.13109, 0.16463, 0.19799, 0.36031, 0.57434, 0.90867", \
            "0.02178, 0.03169, 0.04097, 0.05865, 0.07580, 0.10948, 0.14281, 0.17599, 0.34032, 0.55442, 0.88876", \
            "-0.00214, 0.00793, 0.01730, 0.03503, 0.05215, 0.08573, 0.11895, 0.15200, 0.31622, 0.53181, 0.86621", \
            "-0.03441, -0.02413, -0.01465, 0.00318, 0.02032, 0.05381, 0.08692, 0.11987, 0.28361, 0.50085, 0.83527", \
            "-0.06868, -0.05818, -0.04856, -0.03062, -0.01345, 0.02000, 0.05304, 0.08590, 0.24932, 0.46629, 0.80217", \
            "-0.10449, -0.09377, -0.08402, -0.06594, -0.04874, -0.01531, 0.01768, 0.05049, 0.21363, 0.43031, 0.76739", \
            "-0.14157, -0.13062, -0.12073, -0.10249, -0.08524, -0.05181, -0.01888, 0.01389, 0.17682, 0.39326, 0.73087", \
            "-0.21869, -0.20728, -0.19710, -0.17855, -0.16116, -0.12769, -0.09482, -0.06215, 0.10043, 0.31651, 0.65364", \
            "-0.29892, -0.28706, -0.27657, -0.25766, -0.24012, -0.20659, -0.17375, -0.14116, 0.02117, 0.23697, 0.57374", \
            "-0.38158, -0.36926, -0.35845, -0.33918, -0.32145, -0.28781, -0.25500, -0.22246, -0.06045, 0.15521, 0.49168", \
            "-0.46620, -0.45342, -0.44230, -0.42263, -0.40471, -0.37094, -0.33814, -0.30563, -0.14380, 0.07160, 0.40787", \
            "-0.62541, -0.61184, -0.60014, -0.57971, -0.56139, -0.52730, -0.49451, -0.46205, -0.30058, -0.08548, 0.25042", \
            "-0.78885, -0.77455, -0.76224, -0.74101, -0.72223, -0.68778, -0.65490, -0.62252, -0.46137, -0.24657, 0.08908" \
          );
        }
        rise_transition (ufxtalk_delay_16x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.05655, 0.07298, 0.08947, 0.12277, 0.15637, 0.22405, 0.29202, 0.36031, 0.70410, 1.16396, 1.88269", \
            "0.05801, 0.07528, 0.09225, 0.12563, 0.15919, 0.22683, 0.29487, 0.36311, 0.70541, 1.16407, 1.88262", \
            "0.05914, 0.07594, 0.09296, 0.12740, 0.16111, 0.22872, 0.29674, 0.36500, 0.70755, 1.16518, 1.88262", \
            "0.06174, 0.07806, 0.09457, 0.12829, 0.16245, 0.23121, 0.29924, 0.36748, 0.71021, 1.16829, 1.88445", \
            "0.06439, 0.08034, 0.09658, 0.12969, 0.16338, 0.23175, 0.30079, 0.36911, 0.71191, 1.17020, 1.88678", \
            "0.06698, 0.08269, 0.09864, 0.13129, 0.16459, 0.23236, 0.30096, 0.36996, 0.71321, 1.17162, 1.88842", \
            "0.07022, 0.08557, 0.10128, 0.13344, 0.16630, 0.23344, 0.30159, 0.37022, 0.71434, 1.17296, 1.88994", \
            "0.07340, 0.08852, 0.10391, 0.13564, 0.16813, 0.23470, 0.30240, 0.37069, 0.71516, 1.17393, 1.89111", \
            "0.07660, 0.09140, 0.10663, 0.13785, 0.16999, 0.23607, 0.30337, 0.37137, 0.71563, 1.17470, 1.89204", \
            "0.07964, 0.09423, 0.10919, 0.14007, 0.17199, 0.23744, 0.30441, 0.37211, 0.71566, 1.17528, 1.89278", \
            "0.08571, 0.10002, 0.11470, 0.14472, 0.17593, 0.24046, 0.30665, 0.37389, 0.71605, 1.17633, 1.89411", \
            "0.09151, 0.10579, 0.11997, 0.14930, 0.17987, 0.24344, 0.30904, 0.37586, 0.71659, 1.17645, 1.89499", \
            "0.09730, 0.11135, 0.12524, 0.15411, 0.18408, 0.24685, 0.31180, 0.37803, 0.71731, 1.17647, 1.89576", \
            "0.10285, 0.11668, 0.13042, 0.15860, 0.18831, 0.25006, 0.31447, 0.38010, 0.71824, 1.17670, 1.89614", \
            "0.11244, 0.12659, 0.13972, 0.16722, 0.19581, 0.25646, 0.31941, 0.38431, 0.71998, 1.17727, 1.89620", \
            "0.12206, 0.13604, 0.14905, 0.17602, 0.20373, 0.26276, 0.32470, 0.38884, 0.72221, 1.17803, 1.89605" \
          );
        }
        cell_fall (ufxtalk_delay_16x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.43067, 0.44522, 0.45779, 0.47936, 0.49810, 0.53107, 0.56084, 0.58888, 0.71971, 0.88836, 1.14819", \
            "0.45169, 0.46625, 0.47881, 0.50038, 0.51911, 0.55208, 0.58183, 0.60989, 0.74076, 0.90953, 1.17165", \
            "0.47753, 0.49208, 0.50464, 0.52620, 0.54492, 0.57789, 0.60765, 0.63571, 0.76663, 0.93552, 1.19792", \
            "0.53504, 0.54958, 0.56213, 0.58368, 0.60240, 0.63536, 0.66512, 0.69318, 0.82416, 0.99318, 1.25585", \
            "0.59599, 0.61052, 0.62307, 0.64461, 0.66332, 0.69628, 0.72604, 0.75410, 0.88511, 1.05419, 1.31700", \
            "0.65852, 0.67306, 0.68560, 0.70713, 0.72585, 0.75880, 0.78855, 0.81662, 0.94765, 1.11676, 1.37969", \
            "0.73788, 0.75240, 0.76495, 0.78648, 0.80519, 0.83813, 0.86789, 0.89595, 1.02700, 1.19615, 1.45916", \
            "0.81799, 0.83251, 0.84505, 0.86658, 0.88528, 0.91822, 0.94797, 0.97604, 1.10709, 1.27630, 1.53937", \
            "0.89855, 0.91307, 0.92562, 0.94714, 0.96584, 0.99877, 1.02852, 1.05658, 1.18765, 1.35688, 1.62000", \
            "0.97942, 0.99395, 1.00648, 1.02800, 1.04669, 1.07963, 1.10938, 1.13744, 1.26851, 1.43775, 1.70094", \
            "1.14175, 1.15625, 1.16880, 1.19030, 1.20899, 1.24191, 1.27165, 1.29971, 1.43080, 1.60009, 1.86334", \
            "1.30453, 1.31904, 1.33157, 1.35307, 1.37176, 1.40467, 1.43441, 1.46247, 1.59357, 1.76287, 2.02618", \
            "1.46759, 1.48210, 1.49462, 1.51612, 1.53479, 1.56770, 1.59743, 1.62549, 1.75661, 1.92593, 2.18931", \
            "1.63083, 1.64530, 1.65781, 1.67929, 1.69796, 1.73086, 1.76059, 1.78865, 1.91977, 2.08911, 2.35256", \
            "1.92997, 1.94441, 1.95691, 1.97838, 1.99704, 2.02994, 2.05966, 2.08771, 2.21881, 2.38816, 2.65157", \
            "2.22774, 2.24233, 2.25491, 2.27646, 2.29519, 2.32812, 2.35787, 2.38591, 2.51694, 2.68620, 2.94953" \
          );
        }
        fall_transition (ufxtalk_delay_16x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.5, 1.8, 2.1, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.12311, 0.13563, 0.14711, 0.16876, 0.18972, 0.23149, 0.27394, 0.31727, 0.54297, 0.85568, 1.35367", \
            "0.12306, 0.13556, 0.14705, 0.16870, 0.18967, 0.23144, 0.27390, 0.31725, 0.54300, 0.85551, 1.35380", \
            "0.12298, 0.13548, 0.14700, 0.16865, 0.18958, 0.23141, 0.27387, 0.31718, 0.54295, 0.85563, 1.35382", \
            "0.12289, 0.13541, 0.14691, 0.16855, 0.18953, 0.23134, 0.27386, 0.31718, 0.54297, 0.85568, 1.35379", \
            "0.12284, 0.13535, 0.14686, 0.16852, 0.18950, 0.23133, 0.27383, 0.31717, 0.54298, 0.85569, 1.35371", \
            "0.12279, 0.13531, 0.14683, 0.16851, 0.18944, 0.23131, 0.27385, 0.31714, 0.54295, 0.85557, 1.35369", \
            "0.12277, 0.13530, 0.14679, 0.16842, 0.18948, 0.23131, 0.27386, 0.31718, 0.54294, 0.85566, 1.35373", \
            "0.12280, 0.13531, 0.14683, 0.16847, 0.18948, 0.23130, 0.27387, 0.31718, 0.54288, 0.85565, 1.35383", \
            "0.12277, 0.13533, 0.14685, 0.16848, 0.18952, 0.23137, 0.27385, 0.31723, 0.54300, 0.85558, 1.35385", \
            "0.12280, 0.13528, 0.14685, 0.16851, 0.18958, 0.23139, 0.27382, 0.31719, 0.54300, 0.85570, 1.35366", \
            "0.12286, 0.13541, 0.14693, 0.16862, 0.18964, 0.23148, 0.27407, 0.31738, 0.54296, 0.85569, 1.35362", \
            "0.12295, 0.13555, 0.14700, 0.16878, 0.18976, 0.23168, 0.27411, 0.31744, 0.54317, 0.85562, 1.35375", \
            "0.12316, 0.13564, 0.14716, 0.16878, 0.19002, 0.23184, 0.27432, 0.31753, 0.54319, 0.85572, 1.35376", \
            "0.12342, 0.13597, 0.14753, 0.16912, 0.19031, 0.23207, 0.27443, 0.31764, 0.54317, 0.85575, 1.35366", \
            "0.12579, 0.13795, 0.14940, 0.17078, 0.19155, 0.23311, 0.27538, 0.31861, 0.54350, 0.85606, 1.35401", \
            "0.13303, 0.14492, 0.15530, 0.17618, 0.19598, 0.23640, 0.27796, 0.32074, 0.54438, 0.85659, 1.35428" \
          );
        }
      }
    }
  }
}
