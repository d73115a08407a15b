/* Written by `ufxtalk characterise --corner ff` from ufxtalk's own ngspice runs on sg13g2_io_fast_1p32V_3p6V_m40C's conditions.
   Only the header facts (units, thresholds, nominal conditions), each cell's function
   and the kit's index grid come from the kit's Liberty; every table and capacitance is measured. */
library (ufxtalk_io_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
  voltage_map (vdd,1.32);
  voltage_map (iovdd,3.6);
  voltage_map (iovss,0);
  voltage_map (vss,0);
  input_voltage (pad) {
    vil : 0;
    vih : 3.6;
    vimin : 0;
    vimax : 3.6;
  }
  input_voltage (core) {
    vil : 0;
    vih : 1.32;
    vimin : 0;
    vimax : 1.32;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3.6;
    vomin : 0;
    vomax : 3.6;
  }
  output_voltage (core) {
    vol : 0;
    voh : 1.32;
    vomin : 0;
    vomax : 1.32;
  }
  lu_table_template (ufxtalk_delay_15x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.18, 0.24, 0.3, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : pad;
      capacitance : 0.107557;
      rise_capacitance : 0.107533;
      fall_capacitance : 0.107580;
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
        cell_rise (ufxtalk_delay_15x9) {
          index_1 ("0.12, 0.18, 0.24, 0.3, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.04495, 0.05709, 0.07970, 0.10101, 0.12166, 0.14214, 0.24405, 0.37972, 0.59274", \
            "0.03506, 0.04716, 0.06946, 0.09111, 0.11254, 0.13360, 0.23576, 0.37148, 0.58371", \
            "0.02333, 0.03548, 0.05767, 0.07915, 0.10041, 0.12156, 0.22505, 0.36086, 0.57263", \
            "0.01033, 0.02257, 0.04471, 0.06610, 0.08725, 0.10830, 0.21273, 0.34863, 0.56048", \
            "-0.00361, 0.00874, 0.03088, 0.05220, 0.07328, 0.09425, 0.19856, 0.33531, 0.54728", \
            "-0.03354, -0.02094, 0.00125, 0.02247, 0.04346, 0.06435, 0.16818, 0.30615, 0.51832", \
            "-0.06547, -0.05258, -0.03029, -0.00911, 0.01180, 0.03262, 0.13616, 0.27379, 0.48732", \
            "-0.10737, -0.09412, -0.07166, -0.05051, -0.02966, -0.00890, 0.09438, 0.23168, 0.44595", \
            "-0.15095, -0.13731, -0.11464, -0.09350, -0.07268, -0.05200, 0.05109, 0.18818, 0.40211", \
            "-0.24168, -0.22728, -0.20409, -0.18290, -0.16215, -0.14153, -0.03880, 0.09796, 0.31144", \
            "-0.33590, -0.32072, -0.29693, -0.27563, -0.25495, -0.23439, -0.13190, 0.00461, 0.21782", \
            "-0.43262, -0.41670, -0.39227, -0.37081, -0.35011, -0.32962, -0.22742, -0.09103, 0.12193", \
            "-0.53128, -0.51467, -0.48955, -0.46792, -0.44718, -0.42673, -0.32473, -0.18861, 0.02424", \
            "-0.63147, -0.61426, -0.58842, -0.56654, -0.54577, -0.52537, -0.42355, -0.28755, -0.07486", \
            "-1.00865, -0.98942, -0.96096, -0.93794, -0.91689, -0.89644, -0.79532, -0.65988, -0.44769" \
          );
        }
        rise_transition (ufxtalk_delay_15x9) {
          index_1 ("0.12, 0.18, 0.24, 0.3, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.03803, 0.06008, 0.10331, 0.14687, 0.19074, 0.23471, 0.45539, 0.75095, 1.21428", \
            "0.03929, 0.06069, 0.10487, 0.14858, 0.19241, 0.23640, 0.45738, 0.75264, 1.21452", \
            "0.04067, 0.06159, 0.10508, 0.14952, 0.19348, 0.23749, 0.45856, 0.75400, 1.21601", \
            "0.04209, 0.06262, 0.10550, 0.14954, 0.19411, 0.23824, 0.45937, 0.75491, 1.21719", \
            "0.04343, 0.06370, 0.10610, 0.14984, 0.19413, 0.23871, 0.45995, 0.75560, 1.21804", \
            "0.04622, 0.06592, 0.10751, 0.15060, 0.19443, 0.23876, 0.46091, 0.75674, 1.21923", \
            "0.04890, 0.06817, 0.10897, 0.15166, 0.19516, 0.23911, 0.46148, 0.75741, 1.22005", \
            "0.05210, 0.07093, 0.11102, 0.15304, 0.19617, 0.23982, 0.46141, 0.75792, 1.22078", \
            "0.05514, 0.07374, 0.11306, 0.15452, 0.19732, 0.24064, 0.46144, 0.75847, 1.22136", \
            "0.06121, 0.07913, 0.11720, 0.15785, 0.19978, 0.24258, 0.46173, 0.75840, 1.22223", \
            "0.06681, 0.08450, 0.12153, 0.16120, 0.20245, 0.24468, 0.46266, 0.75830, 1.22248", \
            "0.07170, 0.08970, 0.12584, 0.16458, 0.20538, 0.24696, 0.46345, 0.75855, 1.22243", \
            "0.07700, 0.09492, 0.13026, 0.16817, 0.20831, 0.24955, 0.46458, 0.75883, 1.22230", \
            "0.08144, 0.09976, 0.13456, 0.17180, 0.21129, 0.25219, 0.46593, 0.75927, 1.22216", \
            "0.09755, 0.11675, 0.14977, 0.18513, 0.22262, 0.26222, 0.47064, 0.76159, 1.22284" \
          );
        }
        cell_fall (ufxtalk_delay_15x9) {
          index_1 ("0.12, 0.18, 0.24, 0.3, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.28744, 0.30496, 0.33169, 0.35378, 0.37382, 0.39274, 0.48129, 0.59541, 0.77119", \
            "0.31337, 0.33089, 0.35760, 0.37969, 0.39972, 0.41866, 0.50726, 0.62160, 0.79956", \
            "0.34197, 0.35947, 0.38618, 0.40826, 0.42830, 0.44724, 0.53587, 0.65033, 0.82797", \
            "0.37183, 0.38933, 0.41602, 0.43810, 0.45813, 0.47707, 0.56575, 0.68027, 0.85786", \
            "0.40240, 0.41988, 0.44657, 0.46865, 0.48868, 0.50763, 0.59633, 0.71091, 0.88889", \
            "0.46473, 0.48221, 0.50888, 0.53095, 0.55098, 0.56992, 0.65865, 0.77331, 0.95146", \
            "0.52793, 0.54540, 0.57207, 0.59413, 0.61416, 0.63310, 0.72185, 0.83653, 1.01476", \
            "0.60757, 0.62503, 0.65169, 0.67374, 0.69377, 0.71271, 0.80148, 0.91620, 1.09455", \
            "0.68761, 0.70506, 0.73171, 0.75376, 0.77378, 0.79272, 0.88151, 0.99625, 1.17475", \
            "0.84831, 0.86575, 0.89236, 0.91440, 0.93442, 0.95337, 1.04216, 1.15700, 1.33559", \
            "1.00936, 1.02676, 1.05333, 1.07535, 1.09537, 1.11430, 1.20309, 1.31796, 1.49667", \
            "1.17019, 1.18752, 1.21407, 1.23609, 1.25609, 1.27502, 1.36380, 1.47859, 1.65721", \
            "1.32972, 1.34726, 1.37401, 1.39606, 1.41607, 1.43501, 1.52370, 1.63842, 1.81688", \
            "1.48673, 1.50508, 1.53252, 1.55480, 1.57488, 1.59384, 1.68249, 1.79714, 1.97541", \
            "2.04780, 2.06789, 2.09814, 2.12223, 2.14348, 2.16318, 2.25303, 2.36736, 2.54547" \
          );
        }
        fall_transition (ufxtalk_delay_15x9) {
          index_1 ("0.12, 0.18, 0.24, 0.3, 0.36, 0.48, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.07941, 0.09655, 0.12737, 0.15749, 0.18801, 0.21907, 0.38025, 0.60243, 0.95621", \
            "0.07927, 0.09645, 0.12728, 0.15741, 0.18795, 0.21899, 0.38020, 0.60252, 0.95606", \
            "0.07919, 0.09635, 0.12715, 0.15734, 0.18788, 0.21891, 0.38019, 0.60243, 0.95608", \
            "0.07910, 0.09628, 0.12713, 0.15730, 0.18786, 0.21893, 0.38011, 0.60246, 0.95603", \
            "0.07906, 0.09620, 0.12710, 0.15720, 0.18785, 0.21890, 0.38019, 0.60258, 0.95616", \
            "0.07899, 0.09615, 0.12700, 0.15727, 0.18778, 0.21892, 0.38005, 0.60244, 0.95612", \
            "0.07898, 0.09617, 0.12700, 0.15721, 0.18777, 0.21885, 0.38007, 0.60249, 0.95602", \
            "0.07898, 0.09617, 0.12704, 0.15726, 0.18788, 0.21888, 0.38011, 0.60232, 0.95609", \
            "0.07902, 0.09613, 0.12706, 0.15728, 0.18784, 0.21901, 0.38018, 0.60249, 0.95598", \
            "0.07915, 0.09636, 0.12725, 0.15736, 0.18809, 0.21895, 0.38004, 0.60267, 0.95585", \
            "0.07970, 0.09681, 0.12761, 0.15781, 0.18840, 0.21941, 0.38036, 0.60259, 0.95587", \
            "0.08225, 0.09887, 0.12930, 0.15906, 0.18920, 0.22015, 0.38088, 0.60294, 0.95618", \
            "0.08782, 0.10382, 0.13308, 0.16177, 0.19168, 0.22194, 0.38179, 0.60298, 0.95633", \
            "0.09363, 0.10937, 0.13797, 0.16626, 0.19560, 0.22558, 0.38337, 0.60421, 0.95644", \
            "0.11476, 0.13076, 0.15904, 0.18602, 0.21344, 0.24181, 0.39408, 0.61110, 0.96047" \
          );
        }
      }
    }
  }
}
