/* Written by `ufxtalk characterise --corner ss` from ufxtalk's own ngspice runs on sg13g2_io_slow_1p08V_3p0V_125C's conditions.
   Only the header facts (units, thresholds, nominal conditions), each cell's function
   and the kit's index grid come from the kit's Liberty; every table and capacitance is measured. */
library (ufxtalk_io_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
  voltage_map (vdd,1.08);
  voltage_map (iovdd,3);
  voltage_map (iovss,0);
  voltage_map (vss,0);
  input_voltage (pad) {
    vil : 0;
    vih : 3;
    vimin : 0;
    vimax : 3;
  }
  input_voltage (core) {
    vil : 0;
    vih : 1.08;
    vimin : 0;
    vimax : 1.08;
  }
  output_voltage (pad) {
    vol : 0;
    voh : 3;
    vomin : 0;
    vomax : 3;
  }
  output_voltage (core) {
    vol : 0;
    voh : 1.08;
    vomin : 0;
    vomax : 1.08;
  }
  lu_table_template (ufxtalk_delay_19x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.1, 2.4, 2.675, 2.95, 3.5");
    index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : pad;
      capacitance : 0.115517;
      rise_capacitance : 0.115509;
      fall_capacitance : 0.115525;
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
        cell_rise (ufxtalk_delay_19x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.1, 2.4, 2.675, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.11709, 0.13131, 0.14498, 0.17157, 0.19772, 0.24949, 0.30097, 0.35232, 0.60867, 0.95026, 1.48426", \
            "0.12002, 0.13514, 0.14919, 0.17606, 0.20229, 0.25413, 0.30567, 0.35707, 0.61350, 0.95519, 1.48909", \
            "0.11800, 0.13351, 0.14839, 0.17671, 0.20331, 0.25527, 0.30683, 0.35825, 0.61472, 0.95646, 1.49035", \
            "0.10976, 0.12526, 0.14002, 0.16850, 0.19633, 0.25085, 0.30280, 0.35424, 0.61074, 0.95244, 1.48637", \
            "0.09748, 0.11309, 0.12786, 0.15623, 0.18386, 0.23826, 0.29209, 0.34483, 0.60141, 0.94308, 1.47699", \
            "0.08236, 0.09814, 0.11297, 0.14132, 0.16886, 0.22300, 0.27656, 0.32982, 0.58864, 0.93026, 1.46414", \
            "0.06054, 0.07653, 0.09148, 0.11989, 0.14737, 0.20131, 0.25466, 0.30771, 0.56923, 0.91081, 1.44460", \
            "0.03622, 0.05245, 0.06753, 0.09604, 0.12352, 0.17734, 0.23053, 0.28343, 0.54605, 0.88854, 1.42224", \
            "0.00996, 0.02643, 0.04165, 0.07028, 0.09779, 0.15153, 0.20461, 0.25739, 0.51950, 0.86407, 1.39773", \
            "-0.01790, -0.00119, 0.01419, 0.04297, 0.07051, 0.12421, 0.17719, 0.22990, 0.49159, 0.83786, 1.37144", \
            "-0.04708, -0.03012, -0.01460, 0.01434, 0.04194, 0.09561, 0.14853, 0.20117, 0.46252, 0.80933, 1.34373", \
            "-0.07739, -0.06019, -0.04451, -0.01540, 0.01225, 0.06593, 0.11882, 0.17134, 0.43244, 0.77892, 1.31483", \
            "-0.10868, -0.09124, -0.07540, -0.04612, -0.01839, 0.03531, 0.08814, 0.14061, 0.40148, 0.74767, 1.28488", \
            "-0.14084, -0.12315, -0.10716, -0.07769, -0.04988, 0.00383, 0.05662, 0.10907, 0.36972, 0.71566, 1.25400", \
            "-0.20739, -0.18921, -0.17289, -0.14306, -0.11508, -0.06127, -0.00853, 0.04385, 0.30410, 0.64967, 1.18846", \
            "-0.27646, -0.25779, -0.24114, -0.21092, -0.18275, -0.12884, -0.07612, -0.02380, 0.23614, 0.58137, 1.11975", \
            "-0.34163, -0.32250, -0.30555, -0.27497, -0.24662, -0.19258, -0.13987, -0.08760, 0.17209, 0.51707, 1.05514", \
            "-0.40834, -0.38877, -0.37150, -0.34054, -0.31199, -0.25782, -0.20511, -0.15288, 0.10654, 0.45136, 0.98911", \
            "-0.54560, -0.52517, -0.50729, -0.47555, -0.44659, -0.39209, -0.33934, -0.28719, -0.02820, 0.31626, 0.85358" \
          );
        }
        rise_transition (ufxtalk_delay_19x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.1, 2.4, 2.675, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.08248, 0.10799, 0.13383, 0.18608, 0.23879, 0.34488, 0.45140, 0.55818, 1.09312, 1.80683, 2.92217", \
            "0.08757, 0.11287, 0.13839, 0.19001, 0.24209, 0.34702, 0.45264, 0.55889, 1.09316, 1.80681, 2.92216", \
            "0.09079, 0.11655, 0.14208, 0.19354, 0.24552, 0.35039, 0.45585, 0.56164, 1.09347, 1.80682, 2.92216", \
            "0.09305, 0.11935, 0.14592, 0.19866, 0.25053, 0.35514, 0.46048, 0.56627, 1.09739, 1.80741, 2.92219", \
            "0.09582, 0.12163, 0.14771, 0.20051, 0.25392, 0.35860, 0.46384, 0.56954, 1.10076, 1.81097, 2.92238", \
            "0.09864, 0.12406, 0.14976, 0.20195, 0.25485, 0.36125, 0.46643, 0.57210, 1.10324, 1.81370, 2.92494", \
            "0.10216, 0.12720, 0.15251, 0.20403, 0.25637, 0.36240, 0.46900, 0.57464, 1.10566, 1.81631, 2.92783", \
            "0.10567, 0.13034, 0.15539, 0.20626, 0.25815, 0.36341, 0.46984, 0.57656, 1.10771, 1.81837, 2.93011", \
            "0.10912, 0.13348, 0.15823, 0.20864, 0.26007, 0.36464, 0.47062, 0.57725, 1.10937, 1.82010, 2.93201", \
            "0.11257, 0.13670, 0.16111, 0.21103, 0.26207, 0.36601, 0.47150, 0.57783, 1.11079, 1.82153, 2.93360", \
            "0.11595, 0.13980, 0.16403, 0.21348, 0.26411, 0.36751, 0.47252, 0.57853, 1.11203, 1.82281, 2.93496", \
            "0.11933, 0.14296, 0.16691, 0.21589, 0.26623, 0.36904, 0.47369, 0.57928, 1.11308, 1.82401, 2.93616", \
            "0.12264, 0.14599, 0.16981, 0.21840, 0.26832, 0.37067, 0.47491, 0.58022, 1.11406, 1.82508, 2.93719", \
            "0.12596, 0.14914, 0.17262, 0.22083, 0.27047, 0.37228, 0.47617, 0.58118, 1.11419, 1.82590, 2.93828", \
            "0.13245, 0.15531, 0.17847, 0.22590, 0.27483, 0.37568, 0.47884, 0.58330, 1.11468, 1.82753, 2.93998", \
            "0.13885, 0.16140, 0.18422, 0.23096, 0.27929, 0.37908, 0.48157, 0.58555, 1.11542, 1.82880, 2.94155", \
            "0.14455, 0.16696, 0.18950, 0.23560, 0.28333, 0.38228, 0.48408, 0.58771, 1.11622, 1.82955, 2.94279", \
            "0.15046, 0.17254, 0.19472, 0.24021, 0.28760, 0.38568, 0.48679, 0.58988, 1.11710, 1.82973, 2.94384", \
            "0.16163, 0.18333, 0.20516, 0.24957, 0.29584, 0.39229, 0.49248, 0.59453, 1.11879, 1.83027, 2.94561" \
          );
        }
        cell_fall (ufxtalk_delay_19x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.1, 2.4, 2.675, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.64639, 0.66958, 0.68957, 0.72396, 0.75396, 0.80706, 0.85527, 0.90090, 1.11547, 1.39371, 1.82499", \
            "0.65812, 0.68130, 0.70128, 0.73565, 0.76563, 0.81869, 0.86686, 0.91250, 1.12704, 1.40536, 1.83838", \
            "0.67820, 0.70138, 0.72136, 0.75572, 0.78569, 0.83874, 0.88691, 0.93254, 1.14711, 1.42552, 1.85868", \
            "0.72880, 0.75197, 0.77195, 0.80630, 0.83627, 0.88931, 0.93748, 0.98310, 1.19772, 1.47624, 1.90968", \
            "0.78559, 0.80875, 0.82872, 0.86308, 0.89304, 0.94607, 0.99424, 1.03985, 1.25450, 1.53310, 1.96668", \
            "0.84524, 0.86840, 0.88837, 0.92272, 0.95268, 1.00571, 1.05387, 1.09949, 1.31415, 1.59278, 2.02649", \
            "0.92196, 0.94512, 0.96509, 0.99944, 1.02939, 1.08241, 1.13057, 1.17618, 1.39087, 1.66954, 2.10332", \
            "1.00008, 1.02323, 1.04320, 1.07754, 1.10749, 1.16051, 1.20866, 1.25427, 1.46896, 1.74767, 2.18154", \
            "1.07904, 1.10220, 1.12217, 1.15650, 1.18645, 1.23946, 1.28761, 1.33322, 1.54792, 1.82665, 2.26058", \
            "1.15858, 1.18174, 1.20170, 1.23604, 1.26598, 1.31898, 1.36713, 1.41274, 1.62744, 1.90620, 2.34017", \
            "1.23853, 1.26168, 1.28164, 1.31597, 1.34591, 1.39891, 1.44705, 1.49266, 1.70737, 1.98614, 2.42013", \
            "1.31876, 1.34191, 1.36188, 1.39620, 1.42614, 1.47913, 1.52727, 1.57288, 1.78759, 2.06637, 2.50040", \
            "1.39923, 1.42237, 1.44234, 1.47666, 1.50660, 1.55957, 1.60771, 1.65332, 1.86804, 2.14683, 2.58088", \
            "1.47986, 1.50301, 1.52297, 1.55729, 1.58722, 1.64020, 1.68833, 1.73394, 1.94865, 2.22746, 2.66153", \
            "1.64153, 1.66469, 1.68463, 1.71894, 1.74887, 1.80183, 1.84996, 1.89556, 2.11028, 2.38911, 2.82322", \
            "1.80359, 1.82672, 1.84668, 1.88097, 1.91088, 1.96384, 2.01197, 2.05757, 2.27229, 2.55114, 2.98529", \
            "1.95236, 1.97549, 1.99545, 2.02973, 2.05964, 2.11259, 2.16071, 2.20631, 2.42104, 2.69990, 3.13407", \
            "2.10129, 2.12443, 2.14436, 2.17865, 2.20856, 2.26149, 2.30961, 2.35521, 2.56994, 2.84883, 3.28304", \
            "2.39949, 2.42262, 2.44252, 2.47679, 2.50668, 2.55961, 2.60771, 2.65331, 2.86805, 3.14696, 3.58121" \
          );
        }
        fall_transition (ufxtalk_delay_19x11) {
          index_1 ("0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 2.1, 2.4, 2.675, 2.95, 3.5");
          index_2 ("0.024, 0.036, 0.048, 0.072, 0.096, 0.144, 0.192, 0.24, 0.48, 0.8, 1.3");
          values ( \
            "0.19365, 0.21325, 0.23145, 0.26601, 0.29976, 0.36750, 0.43651, 0.50706, 0.87454, 1.38288, 2.19143", \
            "0.19365, 0.21325, 0.23143, 0.26602, 0.29976, 0.36749, 0.43656, 0.50709, 0.87461, 1.38285, 2.19141", \
            "0.19363, 0.21322, 0.23142, 0.26599, 0.29975, 0.36750, 0.43657, 0.50711, 0.87463, 1.38290, 2.19147", \
            "0.19358, 0.21318, 0.23138, 0.26596, 0.29974, 0.36747, 0.43656, 0.50709, 0.87460, 1.38287, 2.19145", \
            "0.19355, 0.21316, 0.23136, 0.26595, 0.29973, 0.36748, 0.43658, 0.50711, 0.87455, 1.38280, 2.19141", \
            "0.19353, 0.21313, 0.23132, 0.26592, 0.29970, 0.36747, 0.43659, 0.50711, 0.87463, 1.38287, 2.19144", \
            "0.19352, 0.21313, 0.23131, 0.26591, 0.29972, 0.36751, 0.43659, 0.50714, 0.87459, 1.38290, 2.19148", \
            "0.19349, 0.21313, 0.23134, 0.26594, 0.29970, 0.36753, 0.43660, 0.50711, 0.87467, 1.38295, 2.19152", \
            "0.19353, 0.21307, 0.23133, 0.26593, 0.29976, 0.36754, 0.43662, 0.50716, 0.87463, 1.38291, 2.19147", \
            "0.19351, 0.21309, 0.23134, 0.26596, 0.29978, 0.36756, 0.43668, 0.50720, 0.87463, 1.38289, 2.19133", \
            "0.19356, 0.21314, 0.23133, 0.26595, 0.29978, 0.36758, 0.43672, 0.50725, 0.87466, 1.38290, 2.19152", \
            "0.19356, 0.21314, 0.23134, 0.26601, 0.29979, 0.36759, 0.43672, 0.50728, 0.87470, 1.38297, 2.19145", \
            "0.19356, 0.21319, 0.23137, 0.26600, 0.29983, 0.36761, 0.43679, 0.50733, 0.87469, 1.38294, 2.19148", \
            "0.19358, 0.21324, 0.23143, 0.26605, 0.29991, 0.36775, 0.43684, 0.50726, 0.87468, 1.38289, 2.19145", \
            "0.19366, 0.21326, 0.23155, 0.26616, 0.29998, 0.36784, 0.43693, 0.50731, 0.87470, 1.38295, 2.19132", \
            "0.19377, 0.21335, 0.23151, 0.26624, 0.30014, 0.36797, 0.43693, 0.50741, 0.87476, 1.38289, 2.19151", \
            "0.19388, 0.21341, 0.23160, 0.26628, 0.30028, 0.36804, 0.43697, 0.50762, 0.87484, 1.38306, 2.19143", \
            "0.19401, 0.21358, 0.23173, 0.26640, 0.30046, 0.36821, 0.43724, 0.50769, 0.87490, 1.38303, 2.19156", \
            "0.19445, 0.21398, 0.23223, 0.26707, 0.30071, 0.36843, 0.43763, 0.50806, 0.87513, 1.38301, 2.19156" \
          );
        }
      }
    }
  }
}
