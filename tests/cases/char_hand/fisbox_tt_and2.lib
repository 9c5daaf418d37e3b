/* fisbox_and2_1 alone, from the typical Liberty of char/char.tcl with the energy cycle whose inputs return to zero, char_hand test case */
library (fisbox_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 0.4;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (fisbox_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : fisbox_tt_1p20V_25C;
  lu_table_template (delay_gate) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  power_lut_template (energy_gate) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
  }
  lu_table_template (delay_driver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2");
  }
  power_lut_template (energy_driver) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.005, 0.02, 0.05, 0.1, 0.2");
  }
  cell (fisbox_and2_1) {
    area : 47.1744;
    cell_leakage_power : 352.832;
    leakage_power () {
      value : 266.318;
      when : "!A & !A_N & !B & !B_N & !CLK";
    }
    leakage_power () {
      value : 396.089;
      when : "CLK & A & !A_N & B & !B_N";
    }
    leakage_power () {
      value : 396.089;
      when : "CLK & A & !A_N & !B & B_N";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00132772;
      rise_capacitance : 0.00145507;
      fall_capacitance : 0.00120036;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00131997;
      rise_capacitance : 0.00145075;
      fall_capacitance : 0.00118918;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00357945;
      rise_capacitance : 0.00384608;
      fall_capacitance : 0.00331283;
    }
    pin (B_N) {
      direction : "input";
      capacitance : 0.00369479;
      rise_capacitance : 0.00401188;
      fall_capacitance : 0.0033777;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0065713;
      rise_capacitance : 0.00665885;
      fall_capacitance : 0.00648375;
    }
    pin (Q) {
      direction : "output";
      function : "CLK & A & B";
      /* side states: A=1 A_N=0 B=1 B_N=0, the slowest at each point */
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.136023, 0.149414, 0.167908, 0.200439, 0.258886", \
            "0.148318, 0.161772, 0.180342, 0.212839, 0.271224", \
            "0.162773, 0.176321, 0.194898, 0.227324, 0.285613", \
            "0.184713, 0.198279, 0.216808, 0.249046, 0.307151", \
            "0.209191, 0.22348, 0.242798, 0.275812, 0.334667" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0334252, 0.0410168, 0.0533134, 0.0815738, 0.146869", \
            "0.0337544, 0.0414067, 0.0535888, 0.0815516, 0.146788", \
            "0.034262, 0.0417004, 0.0536951, 0.0815354, 0.146695", \
            "0.0351862, 0.0423491, 0.0539199, 0.0812797, 0.146419", \
            "0.0381403, 0.0452541, 0.0565893, 0.0833902, 0.147884" \
          );
        }
        cell_fall (delay_gate) {
          values ( \
            "0.241601, 0.261337, 0.290054, 0.344082, 0.449036", \
            "0.252747, 0.272475, 0.301184, 0.355212, 0.460169", \
            "0.273669, 0.2934, 0.322101, 0.376129, 0.481073", \
            "0.317983, 0.337663, 0.366373, 0.420391, 0.525293", \
            "0.410055, 0.429666, 0.458266, 0.512139, 0.616918" \
          );
        }
        fall_transition (delay_gate) {
          values ( \
            "0.0467892, 0.0598657, 0.0816109, 0.132338, 0.254644", \
            "0.0467521, 0.0599189, 0.0816044, 0.132331, 0.254654", \
            "0.0467806, 0.059864, 0.0815959, 0.132338, 0.254645", \
            "0.0467463, 0.0599235, 0.081599, 0.132336, 0.254667", \
            "0.0463802, 0.0595991, 0.0813175, 0.132192, 0.254623" \
          );
        }
      }
      /* side states: B=1 B_N=0, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.124322, 0.137274, 0.155315, 0.187338, 0.245459", \
            "0.136338, 0.149339, 0.167366, 0.199411, 0.257551", \
            "0.153356, 0.16636, 0.1844, 0.216472, 0.274647", \
            "0.183897, 0.196927, 0.215043, 0.247195, 0.30547", \
            "0.231341, 0.245558, 0.265068, 0.298851, 0.358334" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.032019, 0.0396029, 0.0518529, 0.0803306, 0.146062", \
            "0.0320656, 0.0395716, 0.0519223, 0.0803538, 0.146107", \
            "0.0321123, 0.0395893, 0.0519948, 0.0804467, 0.146159", \
            "0.0326447, 0.0402284, 0.052416, 0.0807448, 0.146289", \
            "0.0377755, 0.0452901, 0.0572178, 0.0845893, 0.148548" \
          );
        }
      }
      /* side states: A=1 A_N=0, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.123156, 0.136054, 0.154, 0.185881, 0.243882", \
            "0.135008, 0.147903, 0.165839, 0.197733, 0.255746", \
            "0.153346, 0.166263, 0.184172, 0.216068, 0.274102", \
            "0.188095, 0.200995, 0.21892, 0.25082, 0.308906", \
            "0.241932, 0.255887, 0.275038, 0.308438, 0.367981" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0318596, 0.0392472, 0.0515208, 0.0800102, 0.145848", \
            "0.0318433, 0.0393558, 0.0515227, 0.0799766, 0.145818", \
            "0.0318649, 0.0392738, 0.0516092, 0.080008, 0.145857", \
            "0.032361, 0.0396759, 0.051876, 0.0802264, 0.145936", \
            "0.0375856, 0.0448265, 0.0565591, 0.0841465, 0.148619" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_gate) {
          values ( \
            "0.00744468, 0.00745208, 0.00755672, 0.0077384, 0.00788636", \
            "0.0073892, 0.00739328, 0.00749444, 0.0076718, 0.00781724", \
            "0.00733421, 0.00733412, 0.0074312, 0.00760352, 0.0077456", \
            "0.00729483, 0.00729044, 0.00738332, 0.00755072, 0.0076886", \
            "0.0073012, 0.00729344, 0.0073832, 0.00754712, 0.00768212" \
          );
        }
        fall_power (energy_gate) {
          values ( \
            "0.0193444, 0.0192677, 0.0192429, 0.0193052, 0.0194847", \
            "0.0194003, 0.0193115, 0.0192764, 0.0193312, 0.0195072", \
            "0.0196224, 0.0195123, 0.0194646, 0.0195131, 0.0196822", \
            "0.020024, 0.019906, 0.0198673, 0.019925, 0.0200878", \
            "0.0206323, 0.0205603, 0.0205445, 0.0206046, 0.0207506" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "CLK & ((A_N & (B | B_N)) | (B_N & (A | A_N)))";
      /* side states: A=1 A_N=0 B=0 B_N=1; A=0 A_N=1 B=1 B_N=0; A=0 A_N=1 B=0 B_N=1, the slowest at each point */
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.145696, 0.157535, 0.174121, 0.204319, 0.260737", \
            "0.157775, 0.169698, 0.186308, 0.216538, 0.272978", \
            "0.171813, 0.183779, 0.200466, 0.230706, 0.287181", \
            "0.193029, 0.205086, 0.221816, 0.252099, 0.308614", \
            "0.218353, 0.231035, 0.248488, 0.279579, 0.336993" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0310252, 0.0383096, 0.0501298, 0.0784016, 0.144272", \
            "0.0314111, 0.0384688, 0.0504057, 0.0783989, 0.144247", \
            "0.0316277, 0.0388089, 0.0504389, 0.0784898, 0.144293", \
            "0.0321786, 0.0390399, 0.0507041, 0.078404, 0.14421", \
            "0.0345943, 0.0416451, 0.0530333, 0.0805013, 0.1458" \
          );
        }
        cell_fall (delay_gate) {
          values ( \
            "0.245461, 0.265179, 0.293807, 0.347727, 0.45298", \
            "0.256625, 0.276339, 0.304968, 0.358896, 0.464149", \
            "0.277471, 0.29718, 0.325807, 0.37972, 0.484963", \
            "0.32171, 0.341365, 0.369995, 0.423912, 0.529117", \
            "0.413379, 0.433021, 0.461616, 0.515451, 0.620557" \
          );
        }
        fall_transition (delay_gate) {
          values ( \
            "0.0465691, 0.0596606, 0.0812723, 0.132121, 0.25534", \
            "0.046576, 0.059683, 0.0812613, 0.132132, 0.255328", \
            "0.046578, 0.0596734, 0.0812717, 0.132125, 0.255339", \
            "0.0465849, 0.0596894, 0.08127, 0.132147, 0.255344", \
            "0.0464367, 0.0594728, 0.0811835, 0.132134, 0.255358" \
          );
        }
      }
      /* side states: B=0 B_N=1, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.131603, 0.143408, 0.159969, 0.190233, 0.24669", \
            "0.143826, 0.155609, 0.17217, 0.202441, 0.258896", \
            "0.161389, 0.173172, 0.18974, 0.220009, 0.276474", \
            "0.193465, 0.205316, 0.221911, 0.252226, 0.308739", \
            "0.243967, 0.256791, 0.274581, 0.306268, 0.363799" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.028558, 0.0355026, 0.0476075, 0.0762889, 0.142798", \
            "0.0285418, 0.035595, 0.0476402, 0.0763465, 0.142824", \
            "0.0285306, 0.0355765, 0.047666, 0.0763711, 0.142831", \
            "0.0290987, 0.0360321, 0.0479933, 0.0765538, 0.142916", \
            "0.0330901, 0.0400731, 0.0518174, 0.0797101, 0.144725" \
          );
        }
      }
      /* side states: B=1 B_N=0; B=0 B_N=1, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.13387, 0.146249, 0.163436, 0.194213, 0.2511", \
            "0.146271, 0.158693, 0.175872, 0.206658, 0.263543", \
            "0.164088, 0.176524, 0.193708, 0.224503, 0.281401", \
            "0.19607, 0.208525, 0.225736, 0.256566, 0.313514", \
            "0.246519, 0.259882, 0.278138, 0.310185, 0.368043" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0305418, 0.0375755, 0.0494721, 0.077633, 0.143809", \
            "0.030591, 0.037644, 0.0494486, 0.0776712, 0.143849", \
            "0.0307067, 0.0377039, 0.0495787, 0.077712, 0.143855", \
            "0.0309751, 0.0380497, 0.0497616, 0.0778849, 0.143945", \
            "0.0348858, 0.0418246, 0.0533666, 0.0807099, 0.145576" \
          );
        }
      }
      /* side states: A=0 A_N=1, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.127679, 0.139828, 0.156779, 0.18745, 0.244276", \
            "0.139831, 0.151945, 0.168916, 0.199577, 0.25641", \
            "0.159, 0.171142, 0.188068, 0.218724, 0.275556", \
            "0.194351, 0.206461, 0.223426, 0.254124, 0.311034", \
            "0.247801, 0.260939, 0.279158, 0.311478, 0.369943" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0294942, 0.0365933, 0.0486705, 0.0772122, 0.143594", \
            "0.0292984, 0.0364835, 0.0486118, 0.0771693, 0.143565", \
            "0.0294644, 0.0365581, 0.0486346, 0.0771944, 0.143589", \
            "0.02969, 0.0368258, 0.0489268, 0.0773725, 0.143654", \
            "0.0337836, 0.0410556, 0.0531455, 0.0813376, 0.146387" \
          );
        }
      }
      /* side states: A=1 A_N=0; A=0 A_N=1, the slowest at each point; the input rises while CLK is high and never falls then, so the arc has no fall */
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_gate) {
          values ( \
            "0.131254, 0.143087, 0.159689, 0.189987, 0.246492", \
            "0.1434, 0.155228, 0.17182, 0.202127, 0.258629", \
            "0.162633, 0.174463, 0.191067, 0.221363, 0.277881", \
            "0.198059, 0.209959, 0.226603, 0.256978, 0.313562", \
            "0.250744, 0.263968, 0.282163, 0.314454, 0.372672" \
          );
        }
        rise_transition (delay_gate) {
          values ( \
            "0.0285949, 0.0355425, 0.0476702, 0.076345, 0.142886", \
            "0.0286403, 0.0356654, 0.0476786, 0.0763911, 0.142909", \
            "0.0285784, 0.0355379, 0.0476979, 0.0763655, 0.142899", \
            "0.0293658, 0.036251, 0.0481439, 0.0766564, 0.143023", \
            "0.0343999, 0.0414098, 0.0532198, 0.081141, 0.145793" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_gate) {
          values ( \
            "0.00729169, 0.00731396, 0.00742208, 0.0076044, 0.00775588", \
            "0.00724004, 0.00725992, 0.00736516, 0.00754364, 0.00769256", \
            "0.00719009, 0.00720676, 0.0073086, 0.00748272, 0.0076284", \
            "0.00715667, 0.00716996, 0.00726844, 0.00743828, 0.00758044", \
            "0.00716874, 0.00717944, 0.0072754, 0.0074424, 0.00758244" \
          );
        }
        fall_power (energy_gate) {
          values ( \
            "0.0194228, 0.0193498, 0.0193264, 0.019388, 0.0195665", \
            "0.0194871, 0.0194013, 0.0193652, 0.019418, 0.0195927", \
            "0.0197203, 0.0196105, 0.0195595, 0.0196026, 0.0197691", \
            "0.0201409, 0.0200168, 0.0199726, 0.0200256, 0.0201863", \
            "0.0207525, 0.0206781, 0.0206587, 0.0207157, 0.0208601" \
          );
        }
      }
    }
  }
}
