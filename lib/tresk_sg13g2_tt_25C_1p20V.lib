library (tresk_sg13g2_tt_25C_1p20V) {
  comment : "tresk characterisation at tt_25C_1p20V from ngspice runs; thresholds of sg13g2_stdcell_typ_1p20V_25C.lib";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tresk_sg13g2_tt_25C_1p20V) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tresk_sg13g2_tt_25C_1p20V;
  lu_table_template (delay_sg13g2_inv_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
    index_2 ("0.0005, 0.00167827, 0.00563317, 0.0122706, 0.018908, 0.0411866, 0.0634653, 0.138245, 0.213024, 0.464023, 0.715022, 1.55751, 2.4");
  }
  lu_table_template (delay_sg13g2_nand3_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
    index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    pin (A) {
      direction : input;
      capacitance : 0.0126621;
      rise_capacitance : 0.0126623;
      fall_capacitance : 0.0126619;
      max_transition : 2.5;
      rise_capacitance_range (0.0126616, 0.0126629);
      fall_capacitance_range (0.0126614, 0.0126623);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_inv_4) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00167827, 0.00563317, 0.0122706, 0.018908, 0.0411866, 0.0634653, 0.138245, 0.213024, 0.464023, 0.715022, 1.55751, 2.4");
          values ( \
            "0.00903785, 0.0100739, 0.0132791, 0.018223, 0.0229733, 0.0385393, 0.0539524, 0.105506, 0.156983, 0.32971, 0.502422, 1.08206, 1.66171", \
            "0.0119519, 0.012887, 0.0159638, 0.0209168, 0.0257227, 0.0414224, 0.0569028, 0.108528, 0.16005, 0.33283, 0.50552, 1.08517, 1.66481", \
            "0.017401, 0.0189189, 0.0230473, 0.0281034, 0.03286, 0.0486083, 0.0641599, 0.11593, 0.167486, 0.340304, 0.513061, 1.09273, 1.67238", \
            "0.0213274, 0.023418, 0.0291112, 0.0362522, 0.0418755, 0.05757, 0.0731269, 0.124964, 0.176562, 0.349466, 0.522229, 1.10192, 1.68158", \
            "0.0241582, 0.0267221, 0.0337141, 0.0425051, 0.0494188, 0.06666, 0.082193, 0.134038, 0.185677, 0.358613, 0.531373, 1.1111, 1.69077", \
            "0.0290529, 0.0324612, 0.0419022, 0.0539396, 0.0634663, 0.0870327, 0.104423, 0.15623, 0.207878, 0.380887, 0.553686, 1.13344, 1.71312", \
            "0.0325228, 0.0365529, 0.0478743, 0.0624722, 0.0741285, 0.103103, 0.124497, 0.178536, 0.230177, 0.403193, 0.575991, 1.15577, 1.73547", \
            "0.0357217, 0.0404141, 0.0535625, 0.0707017, 0.0845229, 0.119164, 0.144811, 0.205702, 0.257339, 0.430304, 0.603143, 1.18294, 1.76263", \
            "0.0382594, 0.0435054, 0.0581862, 0.0774817, 0.0931381, 0.132722, 0.162172, 0.23192, 0.284552, 0.457509, 0.630298, 1.2101, 1.7898", \
            "0.0420322, 0.0481243, 0.0654726, 0.0883638, 0.10708, 0.155004, 0.191074, 0.276768, 0.338449, 0.511944, 0.68471, 1.26447, 1.84417", \
            "0.0453189, 0.0522331, 0.0721456, 0.0986123, 0.120365, 0.17662, 0.219436, 0.322014, 0.395829, 0.57821, 0.750913, 1.33059, 1.91026", \
            "0.0476109, 0.055234, 0.0773282, 0.10684, 0.131169, 0.19449, 0.243085, 0.360505, 0.445275, 0.644437, 0.8172, 1.39677, 1.97639", \
            "0.0504556, 0.059263, 0.0849633, 0.119522, 0.148173, 0.22329, 0.281531, 0.424331, 0.528377, 0.771158, 0.949803, 1.52926, 2.10877", \
            "0.0520105, 0.0620157, 0.0912696, 0.130797, 0.163724, 0.250575, 0.318435, 0.486712, 0.610809, 0.901592, 1.10889, 1.69041, 2.26976", \
            "0.0523811, 0.0633377, 0.0954692, 0.139234, 0.17578, 0.272595, 0.348607, 0.53862, 0.680022, 1.01356, 1.25139, 1.85167, 2.4309", \
            "0.0519411, 0.0637879, 0.0983132, 0.145769, 0.185496, 0.291062, 0.374238, 0.583282, 0.740062, 1.11232, 1.37831, 2.0129, 2.59213", \
            "0.051058, 0.0634742, 0.100224, 0.150883, 0.193456, 0.306876, 0.396503, 0.622713, 0.793291, 1.20103, 1.49326, 2.17397, 2.75342" \
          );
        }
        rise_transition (delay_sg13g2_inv_4) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00167827, 0.00563317, 0.0122706, 0.018908, 0.0411866, 0.0634653, 0.138245, 0.213024, 0.464023, 0.715022, 1.55751, 2.4");
          values ( \
            "0.00535765, 0.00652488, 0.0104728, 0.0171052, 0.0237375, 0.0460158, 0.0682992, 0.143103, 0.217795, 0.468609, 0.719311, 1.56095, 2.40263", \
            "0.00556725, 0.00655462, 0.0104887, 0.0171213, 0.0237558, 0.0460222, 0.06831, 0.143037, 0.217879, 0.46849, 0.719287, 1.56093, 2.40262", \
            "0.0101046, 0.0110502, 0.0132361, 0.0182822, 0.0241185, 0.0460255, 0.0682826, 0.143093, 0.217734, 0.468612, 0.719301, 1.56094, 2.40263", \
            "0.0141065, 0.0153953, 0.0188113, 0.0230213, 0.0276316, 0.0467176, 0.0682548, 0.143054, 0.217795, 0.468584, 0.719248, 1.56093, 2.40262", \
            "0.0175765, 0.0190692, 0.0233055, 0.0286365, 0.032775, 0.049454, 0.0692876, 0.143109, 0.217844, 0.468595, 0.719315, 1.56095, 2.40263", \
            "0.0244643, 0.0266535, 0.0324569, 0.0397334, 0.0454794, 0.0605199, 0.0768532, 0.143589, 0.217854, 0.468532, 0.719238, 1.56091, 2.40261", \
            "0.0303292, 0.0329814, 0.0401282, 0.0491355, 0.0561669, 0.073944, 0.0882958, 0.148366, 0.218381, 0.468494, 0.719287, 1.56093, 2.40262", \
            "0.0367498, 0.0397816, 0.0482855, 0.0591532, 0.0676267, 0.0886942, 0.104599, 0.158163, 0.222859, 0.468602, 0.719274, 1.56094, 2.40263", \
            "0.0425663, 0.0459289, 0.0556729, 0.0680772, 0.0778463, 0.102003, 0.12003, 0.170738, 0.231023, 0.468515, 0.719295, 1.56093, 2.40262", \
            "0.0531846, 0.0573201, 0.0689172, 0.0839684, 0.0959915, 0.125822, 0.147763, 0.201057, 0.253744, 0.472661, 0.719314, 1.56095, 2.40263", \
            "0.064985, 0.0698513, 0.0832738, 0.101068, 0.115219, 0.15105, 0.17745, 0.240236, 0.288982, 0.488061, 0.721487, 1.56094, 2.40262", \
            "0.0761421, 0.0815439, 0.0966926, 0.116644, 0.132812, 0.173667, 0.204127, 0.275786, 0.328507, 0.511354, 0.731951, 1.56095, 2.40263", \
            "0.0972934, 0.103338, 0.12118, 0.144734, 0.164319, 0.213844, 0.251257, 0.339459, 0.402884, 0.572943, 0.771086, 1.56095, 2.40263", \
            "0.121585, 0.128242, 0.148438, 0.176123, 0.198648, 0.256967, 0.301355, 0.407413, 0.483106, 0.663702, 0.83991, 1.57431, 2.40263", \
            "0.145052, 0.152176, 0.174363, 0.205143, 0.230473, 0.296233, 0.346561, 0.468221, 0.555358, 0.759493, 0.923437, 1.60875, 2.40492", \
            "0.168087, 0.175707, 0.199435, 0.232671, 0.260403, 0.332769, 0.388344, 0.523937, 0.621681, 0.848762, 1.01618, 1.65845, 2.42212", \
            "0.190759, 0.19862, 0.223779, 0.259204, 0.288863, 0.367247, 0.427771, 0.575781, 0.68337, 0.932585, 1.11316, 1.71972, 2.4531" \
          );
        }
        cell_fall (delay_sg13g2_inv_4) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00167827, 0.00563317, 0.0122706, 0.018908, 0.0411866, 0.0634653, 0.138245, 0.213024, 0.464023, 0.715022, 1.55751, 2.4");
          values ( \
            "0.00831752, 0.00915296, 0.0117225, 0.0156543, 0.0194243, 0.0317912, 0.0440488, 0.0850643, 0.126037, 0.263518, 0.400987, 0.862389, 1.32379", \
            "0.0112575, 0.0120405, 0.0145611, 0.0185504, 0.0223851, 0.0348743, 0.0471843, 0.0882617, 0.129254, 0.266758, 0.404231, 0.865641, 1.32704", \
            "0.0167512, 0.0180757, 0.021668, 0.0260886, 0.0299193, 0.0424985, 0.0548788, 0.0960627, 0.137097, 0.274644, 0.412135, 0.873559, 1.33496", \
            "0.0210772, 0.0229212, 0.027909, 0.0341558, 0.0390516, 0.0519274, 0.0643276, 0.105577, 0.146645, 0.284236, 0.421741, 0.883181, 1.34459", \
            "0.024373, 0.0266387, 0.0327978, 0.0405282, 0.046586, 0.0614744, 0.0738552, 0.115122, 0.15621, 0.293833, 0.431349, 0.892803, 1.35422", \
            "0.0302893, 0.0333696, 0.04184, 0.0525488, 0.0609812, 0.0816898, 0.0968972, 0.138439, 0.179532, 0.317189, 0.454724, 0.916199, 1.37762", \
            "0.0347767, 0.038481, 0.0487363, 0.0618616, 0.0722517, 0.0978825, 0.11666, 0.161879, 0.202936, 0.340576, 0.478117, 0.939602, 1.40103", \
            "0.0391416, 0.0434622, 0.0555583, 0.0711296, 0.0835589, 0.11439, 0.137024, 0.190226, 0.231466, 0.369041, 0.506569, 0.968044, 1.42947", \
            "0.0427924, 0.0476939, 0.061302, 0.0789796, 0.0931691, 0.128596, 0.154699, 0.215963, 0.260078, 0.397551, 0.535051, 0.99651, 1.45793", \
            "0.0488557, 0.0545756, 0.0708203, 0.0920288, 0.109196, 0.152524, 0.184721, 0.260448, 0.314459, 0.4547, 0.592102, 1.05347, 1.51487", \
            "0.054681, 0.0613124, 0.0801622, 0.104934, 0.125096, 0.176441, 0.214982, 0.306142, 0.371107, 0.524311, 0.661558, 1.12275, 1.5841", \
            "0.0596253, 0.0670089, 0.0880026, 0.115814, 0.138522, 0.196763, 0.240803, 0.345686, 0.42059, 0.593875, 0.731142, 1.1921, 1.65337", \
            "0.0676077, 0.0763207, 0.100912, 0.13378, 0.160785, 0.23063, 0.283995, 0.412666, 0.505238, 0.71892, 0.870617, 1.33101, 1.79206", \
            "0.0754833, 0.0853897, 0.11358, 0.151424, 0.182701, 0.264209, 0.326979, 0.479983, 0.591119, 0.848369, 1.0301, 1.50008, 1.96079", \
            "0.0821965, 0.0928348, 0.124041, 0.166179, 0.201105, 0.292546, 0.363377, 0.537343, 0.664747, 0.961155, 1.17037, 1.66945, 2.12975", \
            "0.087939, 0.0995095, 0.133152, 0.179027, 0.217136, 0.317329, 0.395261, 0.587833, 0.729801, 1.06196, 1.29665, 1.83905, 2.29892", \
            "0.0931302, 0.105543, 0.141363, 0.190432, 0.231405, 0.339479, 0.423826, 0.633228, 0.788445, 1.15355, 1.41212, 2.00686, 2.46828" \
          );
        }
        fall_transition (delay_sg13g2_inv_4) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00167827, 0.00563317, 0.0122706, 0.018908, 0.0411866, 0.0634653, 0.138245, 0.213024, 0.464023, 0.715022, 1.55751, 2.4");
          values ( \
            "0.00384745, 0.00473164, 0.00766242, 0.0125902, 0.0175141, 0.0340388, 0.0505795, 0.106077, 0.16156, 0.347837, 0.53408, 1.15923, 1.78435", \
            "0.00412118, 0.00482795, 0.00766379, 0.0125894, 0.017514, 0.0340438, 0.0505788, 0.106079, 0.161556, 0.347807, 0.534076, 1.15923, 1.78435", \
            "0.00786123, 0.0086009, 0.0104724, 0.0139411, 0.018094, 0.0340417, 0.0505799, 0.106075, 0.161561, 0.347838, 0.534083, 1.15923, 1.78434", \
            "0.0115693, 0.0125729, 0.0152584, 0.0187246, 0.021767, 0.0351345, 0.0506436, 0.106077, 0.161561, 0.347838, 0.534082, 1.15923, 1.78435", \
            "0.0147927, 0.0160763, 0.0193947, 0.023583, 0.0269557, 0.0382078, 0.0521839, 0.106078, 0.161559, 0.347821, 0.53408, 1.15923, 1.78435", \
            "0.0215342, 0.0232358, 0.0280933, 0.0338487, 0.0383606, 0.0497728, 0.0605479, 0.107596, 0.161559, 0.347837, 0.534075, 1.15922, 1.78433", \
            "0.0272817, 0.0295029, 0.0354701, 0.0427193, 0.0483078, 0.0621276, 0.0725902, 0.113417, 0.163175, 0.347839, 0.534083, 1.15923, 1.78434", \
            "0.0335885, 0.0361618, 0.0434908, 0.0522984, 0.0591168, 0.0756846, 0.0879616, 0.124207, 0.169302, 0.347838, 0.53404, 1.15922, 1.78433", \
            "0.0393333, 0.0424234, 0.0507463, 0.0610148, 0.0689192, 0.0881043, 0.1021, 0.137703, 0.178564, 0.348182, 0.534083, 1.15923, 1.78435", \
            "0.0500401, 0.0536216, 0.0638487, 0.0765975, 0.086556, 0.110521, 0.12781, 0.168867, 0.203301, 0.355806, 0.534118, 1.15923, 1.78435", \
            "0.0617038, 0.0662202, 0.0783188, 0.0935714, 0.105515, 0.134711, 0.155724, 0.204594, 0.240414, 0.374721, 0.540368, 1.15923, 1.78435", \
            "0.0730467, 0.07792, 0.0915219, 0.109154, 0.122846, 0.156646, 0.181085, 0.237436, 0.277921, 0.40074, 0.55478, 1.15921, 1.78434", \
            "0.0941159, 0.0996006, 0.116085, 0.137556, 0.154346, 0.196046, 0.226585, 0.296839, 0.346291, 0.466958, 0.600182, 1.1617, 1.78435", \
            "0.118184, 0.124923, 0.14387, 0.168555, 0.188742, 0.238738, 0.275657, 0.361164, 0.420885, 0.559852, 0.675025, 1.18597, 1.78448", \
            "0.141461, 0.148881, 0.169914, 0.198124, 0.220827, 0.27795, 0.320339, 0.419546, 0.488875, 0.647697, 0.763844, 1.2293, 1.79642", \
            "0.164665, 0.172133, 0.194967, 0.225666, 0.25086, 0.314541, 0.36188, 0.473534, 0.551887, 0.729849, 0.857486, 1.28642, 1.82417", \
            "0.186979, 0.195299, 0.219457, 0.252304, 0.279536, 0.349144, 0.401133, 0.524209, 0.611017, 0.807428, 0.946654, 1.35434, 1.86436" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand3_1) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.00374952;
      rise_capacitance : 0.00374967;
      fall_capacitance : 0.00374938;
      max_transition : 2.5;
      rise_capacitance_range (0.00374918, 0.00375017);
      fall_capacitance_range (0.00374901, 0.00374991);
    }
    pin (B) {
      direction : input;
      capacitance : 0.00366977;
      rise_capacitance : 0.00369422;
      fall_capacitance : 0.00364532;
      max_transition : 2.5;
      rise_capacitance_range (0.00369381, 0.00369497);
      fall_capacitance_range (0.00364428, 0.00364582);
    }
    pin (C) {
      direction : input;
      capacitance : 0.00365747;
      rise_capacitance : 0.00368528;
      fall_capacitance : 0.00362966;
      max_transition : 2.5;
      rise_capacitance_range (0.00368476, 0.00368595);
      fall_capacitance_range (0.00362846, 0.00363028);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0179461, 0.020155, 0.0255693, 0.0385821, 0.0706396, 0.110457, 0.150259, 0.249446, 0.348619, 0.595917, 0.843178", \
            "0.0206555, 0.022942, 0.028444, 0.0416128, 0.0738047, 0.113675, 0.153495, 0.252714, 0.351899, 0.599199, 0.846462", \
            "0.027772, 0.0300169, 0.0355452, 0.0488582, 0.0812375, 0.121203, 0.161063, 0.260341, 0.359548, 0.606863, 0.854138", \
            "0.0355383, 0.0384416, 0.0444239, 0.0577567, 0.0902375, 0.130283, 0.170176, 0.269509, 0.368739, 0.616052, 0.863377", \
            "0.0413252, 0.044868, 0.052427, 0.0667352, 0.0992513, 0.139347, 0.179289, 0.278625, 0.377871, 0.625266, 0.872568", \
            "0.0516419, 0.0565672, 0.0670171, 0.0867232, 0.121335, 0.161487, 0.20146, 0.300901, 0.400186, 0.647572, 0.894922", \
            "0.0592216, 0.0651777, 0.0780081, 0.102311, 0.143422, 0.183697, 0.22368, 0.323177, 0.422488, 0.669906, 0.917258", \
            "0.0664079, 0.0734395, 0.0886566, 0.117753, 0.167126, 0.210729, 0.250763, 0.350259, 0.449603, 0.697046, 0.944408", \
            "0.0720802, 0.0801987, 0.0974001, 0.130706, 0.187502, 0.237224, 0.277873, 0.3774, 0.476733, 0.724209, 0.971581", \
            "0.0810626, 0.0904874, 0.111398, 0.151824, 0.2216, 0.282815, 0.330955, 0.431725, 0.531077, 0.778578, 1.02593", \
            "0.0888237, 0.0998967, 0.12433, 0.172008, 0.255221, 0.328716, 0.386452, 0.49774, 0.597196, 0.844689, 1.09202", \
            "0.0946054, 0.107047, 0.13451, 0.188385, 0.283254, 0.367669, 0.43405, 0.56147, 0.663317, 0.910858, 1.15817", \
            "0.102317, 0.117291, 0.14961, 0.214054, 0.328688, 0.431927, 0.513631, 0.67041, 0.791939, 1.04326, 1.2906", \
            "0.107465, 0.124691, 0.162379, 0.237271, 0.371822, 0.494318, 0.591933, 0.780016, 0.92574, 1.20399, 1.45157", \
            "0.109658, 0.128825, 0.170876, 0.254918, 0.406602, 0.54562, 0.657107, 0.872989, 1.04054, 1.359, 1.61246", \
            "0.109857, 0.130751, 0.176719, 0.268799, 0.435657, 0.589361, 0.713192, 0.954139, 1.14166, 1.49801, 1.77305", \
            "0.108576, 0.131026, 0.180571, 0.279896, 0.460461, 0.627459, 0.762464, 1.0263, 1.23235, 1.62416, 1.92606" \
          );
        }
        rise_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0154653, 0.0185238, 0.0259709, 0.0445083, 0.0907469, 0.148586, 0.206431, 0.350368, 0.494319, 0.853262, 1.21238", \
            "0.0155725, 0.0184895, 0.0259812, 0.0444974, 0.0907358, 0.148575, 0.206431, 0.350384, 0.494327, 0.853256, 1.21238", \
            "0.0165923, 0.0191631, 0.0259762, 0.0445071, 0.0907437, 0.14856, 0.206428, 0.350398, 0.494332, 0.853274, 1.21237", \
            "0.0215625, 0.023477, 0.0287977, 0.044968, 0.0908263, 0.148516, 0.206324, 0.350369, 0.494279, 0.853333, 1.21233", \
            "0.0271119, 0.0292247, 0.0336231, 0.0477518, 0.0907966, 0.148598, 0.206384, 0.350304, 0.494285, 0.853294, 1.21238", \
            "0.0381567, 0.0407492, 0.0467803, 0.0587412, 0.0951213, 0.148833, 0.206301, 0.350355, 0.494265, 0.853334, 1.21234", \
            "0.0475264, 0.0508862, 0.0581442, 0.0724019, 0.103971, 0.152829, 0.207122, 0.350408, 0.494322, 0.853318, 1.21235", \
            "0.0575383, 0.0617246, 0.0704211, 0.087257, 0.118204, 0.162027, 0.212178, 0.350411, 0.494326, 0.853313, 1.21235", \
            "0.0665566, 0.0713935, 0.0814373, 0.100743, 0.134677, 0.174171, 0.220506, 0.351939, 0.494203, 0.853329, 1.21236", \
            "0.083268, 0.0886529, 0.101079, 0.124758, 0.165837, 0.204105, 0.244483, 0.363488, 0.496964, 0.853279, 1.21238", \
            "0.101057, 0.107466, 0.122248, 0.150651, 0.19966, 0.243835, 0.280804, 0.387217, 0.510585, 0.853263, 1.21238", \
            "0.117369, 0.124575, 0.141418, 0.174217, 0.230419, 0.280366, 0.320724, 0.417904, 0.532227, 0.857918, 1.21238", \
            "0.146718, 0.156216, 0.176484, 0.216123, 0.285251, 0.34633, 0.39475, 0.491918, 0.59137, 0.886691, 1.21898", \
            "0.179181, 0.190258, 0.214125, 0.261392, 0.343969, 0.417156, 0.474917, 0.58764, 0.680442, 0.944835, 1.25213", \
            "0.209396, 0.221635, 0.249112, 0.302553, 0.396922, 0.481126, 0.547394, 0.675544, 0.777534, 1.01961, 1.30475", \
            "0.238194, 0.251767, 0.282006, 0.341428, 0.446091, 0.540014, 0.614264, 0.757115, 0.869573, 1.1055, 1.37115", \
            "0.265551, 0.28061, 0.313036, 0.377842, 0.492339, 0.595156, 0.676797, 0.833683, 0.956274, 1.19917, 1.44781" \
          );
        }
        cell_fall (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0374927, 0.0421768, 0.0536105, 0.0816102, 0.150649, 0.236477, 0.322247, 0.536082, 0.749886, 1.28307, 1.81623", \
            "0.0384544, 0.0432558, 0.0549545, 0.0832764, 0.152609, 0.238573, 0.324396, 0.538288, 0.752117, 1.28532, 1.81849", \
            "0.04306, 0.0478723, 0.0596576, 0.0883367, 0.158127, 0.244299, 0.330237, 0.544261, 0.758145, 1.29141, 1.8246", \
            "0.0500394, 0.0547589, 0.0664378, 0.0951072, 0.165141, 0.251516, 0.337559, 0.551706, 0.765648, 1.29897, 1.83219", \
            "0.0575476, 0.0623244, 0.0737573, 0.10227, 0.172344, 0.258823, 0.344943, 0.559192, 0.773184, 1.30656, 1.83981", \
            "0.0712367, 0.0776441, 0.0916225, 0.120539, 0.190317, 0.276841, 0.363047, 0.577453, 0.791535, 1.32502, 1.85832", \
            "0.0820069, 0.0895298, 0.106061, 0.139262, 0.208792, 0.295173, 0.381361, 0.595816, 0.809947, 1.3435, 1.87684", \
            "0.0927814, 0.101634, 0.12069, 0.158981, 0.231714, 0.317804, 0.403887, 0.618297, 0.832444, 1.36604, 1.89942", \
            "0.102014, 0.11202, 0.13324, 0.176032, 0.254998, 0.34071, 0.426632, 0.640908, 0.855026, 1.38863, 1.92201", \
            "0.118004, 0.129509, 0.154403, 0.204919, 0.297789, 0.387196, 0.472679, 0.686498, 0.900463, 1.43397, 1.96733", \
            "0.134475, 0.147324, 0.175874, 0.234038, 0.341486, 0.442961, 0.529377, 0.742428, 0.956069, 1.48928, 2.02255", \
            "0.148718, 0.162902, 0.194563, 0.259094, 0.379072, 0.492327, 0.586259, 0.798854, 1.01206, 1.54484, 2.07794", \
            "0.173717, 0.190006, 0.226519, 0.301673, 0.442644, 0.576348, 0.686708, 0.912869, 1.12503, 1.65658, 2.18919", \
            "0.199458, 0.218168, 0.259731, 0.345241, 0.506777, 0.661301, 0.788988, 1.04742, 1.26368, 1.79337, 2.32512", \
            "0.222234, 0.242839, 0.288768, 0.383248, 0.562048, 0.734144, 0.876933, 1.16553, 1.40192, 1.93114, 2.46181", \
            "0.243051, 0.265357, 0.31522, 0.417491, 0.611439, 0.798822, 0.954905, 1.27082, 1.5287, 2.06975, 2.5992", \
            "0.262402, 0.286242, 0.339453, 0.448911, 0.656516, 0.857529, 1.02549, 1.36636, 1.64433, 2.20907, 2.73723" \
          );
        }
        fall_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0323179, 0.038146, 0.0529703, 0.0894305, 0.180542, 0.294163, 0.407771, 0.69079, 0.974001, 1.6801, 2.38625", \
            "0.0322037, 0.0381665, 0.0528423, 0.0895275, 0.180634, 0.294089, 0.407711, 0.69086, 0.97396, 1.6801, 2.38627", \
            "0.032181, 0.0380536, 0.0529554, 0.0894332, 0.180514, 0.29418, 0.407773, 0.690825, 0.974006, 1.68011, 2.38624", \
            "0.0334188, 0.0387289, 0.052686, 0.0895214, 0.180656, 0.294143, 0.407651, 0.69088, 0.973931, 1.68011, 2.38627", \
            "0.0371329, 0.0418685, 0.0545878, 0.0894011, 0.180649, 0.294186, 0.407677, 0.690891, 0.973963, 1.68012, 2.38627", \
            "0.0481236, 0.0531108, 0.0634863, 0.0934375, 0.180626, 0.294191, 0.40769, 0.690891, 0.973967, 1.68012, 2.38627", \
            "0.0568987, 0.062617, 0.0750022, 0.102023, 0.182306, 0.294204, 0.407721, 0.690888, 0.973982, 1.68012, 2.38627", \
            "0.0666688, 0.0730674, 0.0868288, 0.115176, 0.188647, 0.294816, 0.407746, 0.690875, 0.973996, 1.68013, 2.38626", \
            "0.0755663, 0.0825867, 0.0978274, 0.128912, 0.197995, 0.298744, 0.407888, 0.690887, 0.973945, 1.68012, 2.38627", \
            "0.0917121, 0.0993147, 0.117056, 0.152937, 0.222122, 0.313381, 0.415271, 0.690838, 0.973979, 1.68009, 2.38626", \
            "0.108354, 0.117868, 0.138082, 0.178735, 0.255663, 0.339512, 0.433363, 0.694055, 0.974007, 1.68012, 2.38624", \
            "0.123964, 0.134383, 0.156905, 0.202374, 0.286648, 0.370962, 0.458155, 0.70511, 0.975391, 1.68009, 2.38627", \
            "0.152667, 0.164031, 0.190432, 0.243976, 0.34253, 0.437348, 0.519835, 0.743554, 0.995035, 1.68013, 2.38626", \
            "0.183854, 0.197502, 0.227529, 0.288445, 0.402109, 0.509993, 0.600883, 0.809152, 1.04072, 1.68869, 2.38625", \
            "0.21302, 0.228304, 0.261333, 0.329135, 0.455569, 0.575518, 0.675437, 0.88694, 1.10235, 1.71618, 2.38972", \
            "0.24118, 0.257268, 0.293697, 0.367107, 0.504682, 0.635635, 0.744205, 0.969261, 1.17472, 1.75773, 2.40743", \
            "0.267967, 0.285522, 0.324237, 0.402893, 0.550581, 0.691614, 0.808368, 1.04793, 1.25392, 1.8102, 2.43729" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0221051, 0.0243135, 0.029705, 0.0428647, 0.0751289, 0.115079, 0.15493, 0.254247, 0.353478, 0.600804, 0.848126", \
            "0.0248834, 0.0271238, 0.0325949, 0.0458377, 0.0781666, 0.11814, 0.158016, 0.257329, 0.356564, 0.603922, 0.851217", \
            "0.0319191, 0.0341963, 0.0397275, 0.0530881, 0.085553, 0.125596, 0.165498, 0.264854, 0.364103, 0.611448, 0.858787", \
            "0.0407076, 0.0430921, 0.04862, 0.0620293, 0.0945826, 0.134676, 0.174609, 0.273999, 0.373265, 0.620646, 0.867962", \
            "0.0479533, 0.0509141, 0.0574498, 0.0710508, 0.103648, 0.14378, 0.183728, 0.283153, 0.382433, 0.629823, 0.877154", \
            "0.0612744, 0.0653582, 0.0743848, 0.0921634, 0.125789, 0.165972, 0.205969, 0.305409, 0.404707, 0.652157, 0.899501", \
            "0.0713673, 0.0763779, 0.0873753, 0.10925, 0.147991, 0.188236, 0.228252, 0.327704, 0.427013, 0.674497, 0.921843", \
            "0.0810507, 0.0869835, 0.100135, 0.126354, 0.172791, 0.215347, 0.255377, 0.354874, 0.45418, 0.701656, 0.949016", \
            "0.0890341, 0.095766, 0.110754, 0.140783, 0.194144, 0.242178, 0.282526, 0.382056, 0.481383, 0.728826, 0.976191", \
            "0.101705, 0.109816, 0.127952, 0.164466, 0.230031, 0.2891, 0.336098, 0.436453, 0.535784, 0.783231, 1.03059", \
            "0.113436, 0.122922, 0.14415, 0.187307, 0.265583, 0.336431, 0.392757, 0.50255, 0.601958, 0.849387, 1.09673", \
            "0.122631, 0.13327, 0.157207, 0.206076, 0.295369, 0.37671, 0.441476, 0.566767, 0.668116, 0.915616, 1.16291", \
            "0.136491, 0.148996, 0.177317, 0.235876, 0.343862, 0.443402, 0.523026, 0.677133, 0.797363, 1.04811, 1.29538", \
            "0.147789, 0.162554, 0.195272, 0.263443, 0.390262, 0.508357, 0.6035, 0.788328, 0.932429, 1.20893, 1.45643", \
            "0.155556, 0.171907, 0.208786, 0.285125, 0.428032, 0.562063, 0.67068, 0.88274, 1.04837, 1.36451, 1.61738", \
            "0.161079, 0.17885, 0.219093, 0.302723, 0.459851, 0.607973, 0.728583, 0.965245, 1.15059, 1.50427, 1.77805", \
            "0.164806, 0.183938, 0.227297, 0.317295, 0.487387, 0.648231, 0.779653, 1.03875, 1.24234, 1.63114, 1.93162" \
          );
        }
        rise_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0196844, 0.0226914, 0.0301513, 0.0488082, 0.0952383, 0.15302, 0.210881, 0.355038, 0.499014, 0.858157, 1.21722", \
            "0.0197429, 0.0226939, 0.0301898, 0.0488009, 0.0952333, 0.15303, 0.210988, 0.355059, 0.499049, 0.858116, 1.21726", \
            "0.0199091, 0.0228059, 0.0301559, 0.0488088, 0.0952211, 0.153071, 0.210785, 0.354984, 0.498964, 0.858163, 1.21725", \
            "0.0233578, 0.0257024, 0.0319301, 0.0490357, 0.0952334, 0.152998, 0.210962, 0.355062, 0.499046, 0.858129, 1.21725", \
            "0.0284858, 0.0303543, 0.0357778, 0.0510975, 0.0952563, 0.15297, 0.210943, 0.355059, 0.499037, 0.858144, 1.21724", \
            "0.03976, 0.0424591, 0.0482786, 0.0607962, 0.09874, 0.153291, 0.210931, 0.354915, 0.498981, 0.858131, 1.21727", \
            "0.0495858, 0.0527735, 0.0598643, 0.073863, 0.106936, 0.156859, 0.211512, 0.354979, 0.499016, 0.858106, 1.21727", \
            "0.0599751, 0.0639781, 0.0723122, 0.0887243, 0.120485, 0.165408, 0.216072, 0.354902, 0.498973, 0.858139, 1.21727", \
            "0.0695911, 0.0739313, 0.0834934, 0.102465, 0.136196, 0.176974, 0.224296, 0.356515, 0.499031, 0.85815, 1.21723", \
            "0.086404, 0.0919361, 0.103981, 0.127048, 0.167538, 0.206136, 0.247276, 0.367386, 0.501363, 0.85815, 1.21727", \
            "0.104418, 0.111154, 0.125565, 0.153266, 0.201569, 0.245383, 0.282735, 0.390568, 0.514527, 0.858161, 1.21726", \
            "0.120771, 0.128203, 0.144956, 0.177009, 0.232505, 0.282203, 0.322636, 0.420803, 0.53592, 0.862515, 1.21727", \
            "0.14964, 0.159023, 0.179363, 0.218954, 0.287637, 0.348318, 0.396712, 0.493933, 0.594356, 0.890833, 1.22368", \
            "0.181092, 0.191845, 0.216144, 0.263762, 0.346363, 0.419314, 0.476852, 0.589413, 0.682536, 0.948415, 1.25644", \
            "0.209531, 0.222492, 0.250139, 0.304282, 0.399304, 0.483268, 0.549421, 0.677411, 0.77935, 1.02262, 1.30867", \
            "0.236601, 0.250582, 0.281472, 0.342045, 0.448005, 0.542172, 0.616276, 0.758995, 0.871427, 1.1081, 1.37468", \
            "0.26201, 0.277593, 0.311314, 0.377396, 0.493554, 0.597043, 0.678734, 0.835585, 0.958086, 1.20129, 1.45095" \
          );
        }
        cell_fall (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0471703, 0.0517519, 0.0630378, 0.0908723, 0.159817, 0.245626, 0.331382, 0.545201, 0.758999, 1.29217, 1.82533", \
            "0.0489879, 0.0536434, 0.0651225, 0.0931934, 0.162334, 0.248215, 0.334011, 0.547872, 0.761686, 1.29487, 1.82804", \
            "0.0546677, 0.0593849, 0.0709743, 0.0993265, 0.168809, 0.254858, 0.340731, 0.554679, 0.768534, 1.30176, 1.83495", \
            "0.0617715, 0.0664744, 0.0780729, 0.10653, 0.176238, 0.262426, 0.34838, 0.562429, 0.776326, 1.3096, 1.84281", \
            "0.0688523, 0.0735429, 0.0851035, 0.113544, 0.183363, 0.269663, 0.355684, 0.569815, 0.783752, 1.31706, 1.85029", \
            "0.0833675, 0.0890095, 0.102058, 0.130649, 0.200543, 0.286987, 0.37312, 0.58742, 0.801443, 1.33486, 1.86813", \
            "0.0948142, 0.101332, 0.116089, 0.14785, 0.21782, 0.304345, 0.390545, 0.604964, 0.819059, 1.35256, 1.88587", \
            "0.106279, 0.113846, 0.130795, 0.166279, 0.238947, 0.325508, 0.411759, 0.62629, 0.840456, 1.37406, 1.90741", \
            "0.115817, 0.124426, 0.143509, 0.182738, 0.260167, 0.346779, 0.433065, 0.647659, 0.861877, 1.39555, 1.92895", \
            "0.131615, 0.141953, 0.164859, 0.211248, 0.299327, 0.389508, 0.475845, 0.690522, 0.904812, 1.43861, 1.97208", \
            "0.14709, 0.159317, 0.186175, 0.240285, 0.340817, 0.440054, 0.52803, 0.742793, 0.957126, 1.49101, 2.02453", \
            "0.160795, 0.174412, 0.20453, 0.265302, 0.377452, 0.485786, 0.579616, 0.795197, 1.00956, 1.54348, 2.07703", \
            "0.185244, 0.201119, 0.236332, 0.308036, 0.440579, 0.566309, 0.672427, 0.900182, 1.11466, 1.64863, 2.18219", \
            "0.211781, 0.229873, 0.270141, 0.352292, 0.505202, 0.650034, 0.770571, 1.02251, 1.24257, 1.77664, 2.31019", \
            "0.235841, 0.255846, 0.300309, 0.391362, 0.561453, 0.723091, 0.857043, 1.13278, 1.36816, 1.90485, 2.43838", \
            "0.2578, 0.279512, 0.327821, 0.426752, 0.612052, 0.78859, 0.934839, 1.2335, 1.48474, 2.03315, 2.56672", \
            "0.278179, 0.301453, 0.353352, 0.459473, 0.658469, 0.848446, 1.00599, 1.32648, 1.59338, 2.16142, 2.69515" \
          );
        }
        fall_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0322868, 0.0381247, 0.0529288, 0.0895159, 0.180621, 0.29407, 0.407725, 0.690852, 0.973967, 1.6801, 2.38627", \
            "0.0322402, 0.0382024, 0.0528804, 0.0895115, 0.180651, 0.294189, 0.407689, 0.69089, 0.973975, 1.68012, 2.38627", \
            "0.0322638, 0.0381638, 0.0529178, 0.0895115, 0.180602, 0.294112, 0.407749, 0.690826, 0.973984, 1.68008, 2.38626", \
            "0.0324148, 0.0382036, 0.0529826, 0.0894096, 0.180549, 0.294202, 0.407766, 0.690857, 0.974004, 1.68012, 2.38625", \
            "0.0338248, 0.0392366, 0.0531615, 0.0894797, 0.180641, 0.294197, 0.407706, 0.690889, 0.973979, 1.68012, 2.38627", \
            "0.0412559, 0.0459166, 0.0583456, 0.0914007, 0.180508, 0.294195, 0.407774, 0.690842, 0.974006, 1.68012, 2.38624", \
            "0.0484915, 0.0539047, 0.0664383, 0.0967845, 0.181606, 0.294192, 0.407682, 0.69089, 0.973963, 1.68012, 2.38627", \
            "0.0574259, 0.0628589, 0.0762147, 0.105878, 0.185809, 0.294573, 0.407623, 0.690883, 0.973935, 1.68011, 2.38627", \
            "0.0659956, 0.0721233, 0.0857723, 0.116557, 0.192306, 0.29741, 0.407853, 0.69089, 0.973954, 1.68012, 2.38627", \
            "0.0824606, 0.0888048, 0.103873, 0.136809, 0.209909, 0.307732, 0.4133, 0.690823, 0.973989, 1.68009, 2.38626", \
            "0.100383, 0.108113, 0.124718, 0.160159, 0.236179, 0.326946, 0.426348, 0.693549, 0.974006, 1.68012, 2.38625", \
            "0.11746, 0.125656, 0.143812, 0.182225, 0.261711, 0.351, 0.444565, 0.701773, 0.975394, 1.68011, 2.38627", \
            "0.147678, 0.15684, 0.177685, 0.221867, 0.310059, 0.4039, 0.492083, 0.730059, 0.990229, 1.68009, 2.38625", \
            "0.179308, 0.190031, 0.214067, 0.264651, 0.363657, 0.464744, 0.556589, 0.779711, 1.02418, 1.6876, 2.38624", \
            "0.207849, 0.219453, 0.246574, 0.303029, 0.412412, 0.521498, 0.618261, 0.840405, 1.07076, 1.70824, 2.39", \
            "0.234384, 0.247315, 0.276675, 0.338461, 0.457357, 0.574659, 0.676737, 0.905509, 1.12637, 1.73926, 2.40383", \
            "0.259367, 0.27343, 0.305214, 0.37181, 0.499446, 0.624583, 0.732369, 0.96895, 1.18855, 1.77869, 2.42625" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0239933, 0.0263697, 0.0320584, 0.0456999, 0.078543, 0.118835, 0.158904, 0.258469, 0.357847, 0.605389, 0.852805", \
            "0.0267745, 0.0291701, 0.0348855, 0.0485619, 0.0814364, 0.121737, 0.161814, 0.261382, 0.360762, 0.608313, 0.855726", \
            "0.0339345, 0.0363203, 0.0420782, 0.0558298, 0.088783, 0.129117, 0.169212, 0.268791, 0.368178, 0.615746, 0.86316", \
            "0.0431077, 0.045393, 0.0510726, 0.0648165, 0.0978337, 0.138202, 0.178311, 0.277915, 0.377306, 0.624891, 0.872296", \
            "0.0513822, 0.0541278, 0.060278, 0.0739031, 0.106934, 0.147335, 0.187454, 0.287087, 0.386494, 0.634052, 0.881487", \
            "0.0668673, 0.0705712, 0.0789362, 0.0957813, 0.12916, 0.169585, 0.209725, 0.30937, 0.408781, 0.656389, 0.903803", \
            "0.0786763, 0.0832255, 0.0934775, 0.11407, 0.15146, 0.191911, 0.232066, 0.331714, 0.431134, 0.678743, 0.926172", \
            "0.0903038, 0.0957726, 0.10788, 0.132494, 0.177104, 0.219072, 0.259243, 0.358902, 0.458337, 0.70592, 0.953342", \
            "0.0999882, 0.106209, 0.11997, 0.14814, 0.199312, 0.246147, 0.286434, 0.386132, 0.485548, 0.73311, 0.98054", \
            "0.115814, 0.12302, 0.139776, 0.174005, 0.236778, 0.294248, 0.340384, 0.440604, 0.540011, 0.787563, 1.03495", \
            "0.130663, 0.139099, 0.158707, 0.199159, 0.274036, 0.342908, 0.398118, 0.506756, 0.606245, 0.853766, 1.10112", \
            "0.142388, 0.152135, 0.174028, 0.219979, 0.30537, 0.3844, 0.447825, 0.571456, 0.67247, 0.920028, 1.16735", \
            "0.16123, 0.172352, 0.198726, 0.253333, 0.356639, 0.453275, 0.531215, 0.683136, 0.802254, 1.0526, 1.2999", \
            "0.177586, 0.190859, 0.221161, 0.284813, 0.406014, 0.520661, 0.613727, 0.795799, 0.938461, 1.21351, 1.46101", \
            "0.19042, 0.205241, 0.23872, 0.309986, 0.446524, 0.576549, 0.682785, 0.891613, 1.05553, 1.36964, 1.62202", \
            "0.200289, 0.2163, 0.253078, 0.330969, 0.480919, 0.624556, 0.742474, 0.975444, 1.15882, 1.51013, 1.78276", \
            "0.208235, 0.225607, 0.26512, 0.348895, 0.510899, 0.666797, 0.795286, 1.05022, 1.2516, 1.6377, 1.93688" \
          );
        }
        rise_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0235126, 0.0265399, 0.0339737, 0.052717, 0.0991521, 0.157134, 0.215017, 0.359058, 0.503206, 0.86249, 1.22169", \
            "0.0234788, 0.0265114, 0.0339438, 0.052714, 0.0991729, 0.157135, 0.215049, 0.3591, 0.503229, 0.862481, 1.22169", \
            "0.0232613, 0.026244, 0.0338233, 0.0526997, 0.0991768, 0.157121, 0.215047, 0.359122, 0.503241, 0.862473, 1.22169", \
            "0.0257243, 0.028224, 0.0349419, 0.0527016, 0.0992115, 0.157076, 0.215075, 0.359216, 0.503287, 0.862436, 1.22168", \
            "0.0300141, 0.0322322, 0.0381169, 0.0542855, 0.0991289, 0.15714, 0.214967, 0.35909, 0.503162, 0.8625, 1.22169", \
            "0.0414908, 0.0440572, 0.0498434, 0.0629533, 0.102149, 0.15719, 0.215085, 0.359218, 0.503288, 0.862439, 1.22168", \
            "0.0513513, 0.0545152, 0.0612895, 0.0752297, 0.109706, 0.160395, 0.215469, 0.359139, 0.50325, 0.862466, 1.22169", \
            "0.0621811, 0.0658492, 0.0740979, 0.0902639, 0.12252, 0.168435, 0.219725, 0.359254, 0.503278, 0.862494, 1.22165", \
            "0.0719529, 0.0762265, 0.0856421, 0.103934, 0.137662, 0.179638, 0.227444, 0.3605, 0.503257, 0.862504, 1.22164", \
            "0.0891278, 0.0945443, 0.105893, 0.128894, 0.169003, 0.20772, 0.249929, 0.371109, 0.505508, 0.862476, 1.22166", \
            "0.10765, 0.114048, 0.127917, 0.15548, 0.203039, 0.246872, 0.284715, 0.393759, 0.518325, 0.862498, 1.22166", \
            "0.124355, 0.131792, 0.147743, 0.179318, 0.2342, 0.283657, 0.323884, 0.423429, 0.539219, 0.866653, 1.22168", \
            "0.153557, 0.162721, 0.182466, 0.221271, 0.289522, 0.349819, 0.398189, 0.495598, 0.596908, 0.894522, 1.22789", \
            "0.18496, 0.195738, 0.21937, 0.266185, 0.348316, 0.421055, 0.478435, 0.590925, 0.684275, 0.951564, 1.26027", \
            "0.21341, 0.22585, 0.252991, 0.306615, 0.40108, 0.484959, 0.551022, 0.678863, 0.78081, 1.02528, 1.31203", \
            "0.239631, 0.253793, 0.283949, 0.343839, 0.449619, 0.54363, 0.617824, 0.760469, 0.872854, 1.11029, 1.37769", \
            "0.264942, 0.280045, 0.313086, 0.378709, 0.494726, 0.598338, 0.680047, 0.836972, 0.959585, 1.20296, 1.4537" \
          );
        }
        cell_fall (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0510788, 0.0556589, 0.0669462, 0.0947788, 0.163724, 0.249535, 0.335291, 0.54911, 0.762909, 1.29608, 1.82924", \
            "0.0534832, 0.0581445, 0.069615, 0.0976819, 0.166822, 0.252709, 0.3385, 0.552361, 0.766175, 1.29936, 1.83252", \
            "0.0598174, 0.0645023, 0.0761021, 0.104457, 0.173935, 0.259982, 0.345857, 0.559807, 0.77366, 1.30688, 1.84007", \
            "0.0670873, 0.0717739, 0.0833735, 0.111821, 0.181532, 0.267731, 0.353687, 0.567732, 0.781629, 1.3149, 1.8481", \
            "0.0740381, 0.0787139, 0.0902639, 0.118698, 0.188519, 0.274821, 0.360843, 0.574974, 0.788911, 1.32222, 1.85545", \
            "0.0887112, 0.0938938, 0.106087, 0.134456, 0.204333, 0.290773, 0.376901, 0.591195, 0.805219, 1.33864, 1.87191", \
            "0.100346, 0.106034, 0.119396, 0.149709, 0.219569, 0.30606, 0.392256, 0.60667, 0.820763, 1.35427, 1.88758", \
            "0.112179, 0.118548, 0.133311, 0.166145, 0.237864, 0.32439, 0.410625, 0.62514, 0.8393, 1.37289, 1.90625", \
            "0.122178, 0.129278, 0.14548, 0.180843, 0.256114, 0.342647, 0.428903, 0.643476, 0.857691, 1.39138, 1.92477", \
            "0.1383, 0.14682, 0.166026, 0.206571, 0.28943, 0.379178, 0.465466, 0.680119, 0.894402, 1.42819, 1.96166", \
            "0.153318, 0.163525, 0.186238, 0.233083, 0.325116, 0.421753, 0.51, 0.724703, 0.939027, 1.47291, 2.00643", \
            "0.165404, 0.1771, 0.203036, 0.255941, 0.357036, 0.460383, 0.553366, 0.769398, 0.983739, 1.51766, 2.05121", \
            "0.184796, 0.199132, 0.230772, 0.294452, 0.412787, 0.529284, 0.631452, 0.859043, 1.07344, 1.60735, 2.14092", \
            "0.205055, 0.221806, 0.258821, 0.333377, 0.470527, 0.602293, 0.715264, 0.961177, 1.18275, 1.71665, 2.25015", \
            "0.224043, 0.242658, 0.283917, 0.36746, 0.521015, 0.666942, 0.790308, 1.05402, 1.28782, 1.82622, 2.35964", \
            "0.242253, 0.262436, 0.307249, 0.398349, 0.566414, 0.725501, 0.858775, 1.13974, 1.38544, 1.936, 2.46934", \
            "0.259502, 0.281125, 0.329175, 0.426995, 0.608082, 0.779307, 0.922027, 1.21974, 1.47707, 2.04568, 2.57922" \
          );
        }
        fall_transition (delay_sg13g2_nand3_1) {
          index_1 ("0.005, 0.0121489, 0.0295192, 0.0506222, 0.0717251, 0.123001, 0.174276, 0.236571, 0.298865, 0.423453, 0.574815, 0.726176, 1.0289, 1.39667, 1.76445, 2.13222, 2.5");
          index_2 ("0.0005, 0.00124695, 0.00310976, 0.00775544, 0.0193413, 0.0337882, 0.0482352, 0.0842644, 0.120294, 0.210147, 0.3");
          values ( \
            "0.0322796, 0.0381329, 0.0529197, 0.0895201, 0.180626, 0.294077, 0.407718, 0.690857, 0.973962, 1.6801, 2.38627", \
            "0.0321935, 0.038192, 0.0528257, 0.0895264, 0.18064, 0.294176, 0.407656, 0.69089, 0.973959, 1.68012, 2.38627", \
            "0.0322682, 0.038211, 0.0528833, 0.0895179, 0.180656, 0.294175, 0.407659, 0.69089, 0.97396, 1.68012, 2.38627", \
            "0.0322553, 0.0382115, 0.052868, 0.0895243, 0.180657, 0.294157, 0.407629, 0.690885, 0.973942, 1.68012, 2.38627", \
            "0.0326166, 0.0383729, 0.0529678, 0.0894948, 0.180649, 0.294189, 0.407686, 0.690891, 0.97397, 1.68012, 2.38627", \
            "0.036865, 0.0421447, 0.0556405, 0.0903958, 0.180561, 0.294162, 0.407772, 0.690801, 0.974003, 1.68011, 2.38625", \
            "0.0418092, 0.0474582, 0.0607408, 0.0937688, 0.181075, 0.294195, 0.407771, 0.69085, 0.974005, 1.68012, 2.38625", \
            "0.0478859, 0.0537199, 0.0676122, 0.100137, 0.184254, 0.294434, 0.407699, 0.690888, 0.973972, 1.68012, 2.38627", \
            "0.0543952, 0.0601349, 0.0744436, 0.107696, 0.188919, 0.296707, 0.408022, 0.690795, 0.973998, 1.6801, 2.38625", \
            "0.0674496, 0.0739015, 0.0887505, 0.122834, 0.202089, 0.304914, 0.412594, 0.69087, 0.974, 1.68013, 2.38626", \
            "0.0840296, 0.0906341, 0.106528, 0.141622, 0.222218, 0.319683, 0.423036, 0.693917, 0.973969, 1.68012, 2.38627", \
            "0.100396, 0.107159, 0.123842, 0.160282, 0.242181, 0.338783, 0.437647, 0.701153, 0.97611, 1.68012, 2.38627", \
            "0.132366, 0.139821, 0.157652, 0.196833, 0.281981, 0.380268, 0.475789, 0.72467, 0.989755, 1.68039, 2.38626", \
            "0.168176, 0.176413, 0.195702, 0.238694, 0.328696, 0.429741, 0.526903, 0.765063, 1.0184, 1.68938, 2.38633", \
            "0.200307, 0.209156, 0.230822, 0.277119, 0.373287, 0.478103, 0.576882, 0.814827, 1.05664, 1.70842, 2.39246", \
            "0.228875, 0.238631, 0.262528, 0.313255, 0.415505, 0.524579, 0.625833, 0.866371, 1.10233, 1.73526, 2.40654", \
            "0.255327, 0.266191, 0.29172, 0.346624, 0.455747, 0.569499, 0.673322, 0.917377, 1.15357, 1.76839, 2.4271" \
          );
        }
      }
    }
  }
}
