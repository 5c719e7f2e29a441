/* bad liberty: a delay at the fastest input slew of 43 fs (OBRIN's sample otherwise). */
/* expect: :56: cell sg13g2_buf_2 pin X arc A->X cell_rise: values row 1: 4\.25512e-05 is 42\.55 fs under time_unit \"1ns\", outside 1 ps to 100 ns, the range of an sg13g2 core cell's delay at a table's fastest input slew */
/* Written by OBRIN from its own ngspice runs of the IHP sg13g2 stdcell spice view, corner mos_tt_res_typ_27C_1.2V. Units, thresholds and slew_derate_from_library read from sg13g2_stdcell_typ_1p20V_25C.lib; area from the cell LEF. NLDM: ideal linear input ramps, capacitances as charge to the delay threshold. */
library (obrin_sg13g2_mos_tt_res_typ_27C_1p2V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (mos_tt_res_typ_27C_1p2V) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : mos_tt_res_typ_27C_1p2V;
  lu_table_template (obrin_delay_5x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
    index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
  }
  lu_table_template (obrin_delay_5x5_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
    index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
  }
  cell (sg13g2_buf_2) {
    area : 9.072;
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (obrin_delay_5x5_1) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0000425512, 0.0487872, 0.0618509, 0.0947731, 0.18482", \
            "0.0509708, 0.057184, 0.0701925, 0.103132, 0.19322", \
            "0.0730314, 0.0791408, 0.0920129, 0.124925, 0.215139", \
            "0.11403, 0.121595, 0.13565, 0.16875, 0.258815", \
            "0.171722, 0.181968, 0.199908, 0.234859, 0.324522" \
          );
        }
        cell_fall (obrin_delay_5x5_1) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0486847, 0.0549813, 0.0672541, 0.0950442, 0.167327", \
            "0.0566382, 0.062897, 0.0751379, 0.102952, 0.175253", \
            "0.0777706, 0.0839324, 0.0961012, 0.123986, 0.196405", \
            "0.117837, 0.125118, 0.138523, 0.16737, 0.239894", \
            "0.170946, 0.180448, 0.197148, 0.228662, 0.30196" \
          );
        }
        rise_transition (obrin_delay_5x5_1) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.0131127, 0.0184701, 0.0332879, 0.0783264, 0.208131", \
            "0.0131173, 0.0184905, 0.0333165, 0.078334, 0.208133", \
            "0.0134742, 0.0187579, 0.0334526, 0.0783573, 0.208149", \
            "0.0203359, 0.0248297, 0.0372911, 0.0795785, 0.208305", \
            "0.0326269, 0.0377175, 0.0487236, 0.0852154, 0.210127" \
          );
        }
        fall_transition (obrin_delay_5x5_1) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.001, 0.004, 0.012, 0.035, 0.1");
          values ( \
            "0.013827, 0.0183249, 0.0296057, 0.0622732, 0.157755", \
            "0.0138314, 0.0183459, 0.0296428, 0.0622842, 0.157758", \
            "0.0140027, 0.0185307, 0.0297919, 0.0623881, 0.157788", \
            "0.0203521, 0.0242927, 0.0341996, 0.0645614, 0.158223", \
            "0.0326512, 0.036847, 0.0457591, 0.0723235, 0.161877" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00235294;
      rise_capacitance : 0.0023962;
      fall_capacitance : 0.00230968;
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0125285, 0.0172563, 0.0287907, 0.062156, 0.150449", \
            "0.0150842, 0.0250842, 0.0366839, 0.0704096, 0.158956", \
            "0.0321446, 0.0411354, 0.0574559, 0.0916287, 0.180361", \
            "0.0461059, 0.0615995, 0.0905831, 0.143301, 0.234491", \
            "0.0619728, 0.0862032, 0.133171, 0.222626, 0.360084" \
          );
        }
        cell_fall (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0112596, 0.0150157, 0.0241601, 0.0506864, 0.120971", \
            "0.0193521, 0.0232809, 0.0326142, 0.0594672, 0.12994", \
            "0.0315976, 0.0395034, 0.0537948, 0.0818204, 0.152472", \
            "0.0478799, 0.0619046, 0.0877815, 0.134227, 0.209308", \
            "0.0691264, 0.0917728, 0.134945, 0.215338, 0.336609" \
          );
        }
        rise_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.00874158, 0.0147402, 0.0307443, 0.0787656, 0.206828", \
            "0.0106845, 0.0153784, 0.0307617, 0.0787724, 0.20683", \
            "0.0219914, 0.0274238, 0.0380523, 0.0793331, 0.206847", \
            "0.0402311, 0.0500049, 0.0677105, 0.101635, 0.209452", \
            "0.0709152, 0.087137, 0.117601, 0.17282, 0.26298" \
          );
        }
        fall_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.00639044, 0.0108475, 0.0227397, 0.0584192, 0.153567", \
            "0.0083664, 0.0116331, 0.022748, 0.0584258, 0.15357", \
            "0.0183651, 0.022664, 0.0306622, 0.0596084, 0.153596", \
            "0.03592, 0.0439507, 0.0580691, 0.0836189, 0.158157", \
            "0.0663775, 0.0804645, 0.105789, 0.149811, 0.216573" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00267445;
      rise_capacitance : 0.00271772;
      fall_capacitance : 0.00263118;
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0342423, 0.0433357, 0.0668303, 0.136148, 0.32005", \
            "0.0413316, 0.0505058, 0.0743521, 0.144207, 0.328472", \
            "0.0573134, 0.0672253, 0.0909536, 0.160997, 0.345733", \
            "0.0785186, 0.0935065, 0.125583, 0.200126, 0.38507", \
            "0.102984, 0.126625, 0.175641, 0.279324, 0.479152" \
          );
        }
        cell_fall (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0163412, 0.0200949, 0.0295123, 0.0565171, 0.127203", \
            "0.0247799, 0.0285756, 0.0381168, 0.0652521, 0.136007", \
            "0.0433143, 0.0489431, 0.0604755, 0.0877645, 0.158612", \
            "0.070117, 0.0801021, 0.100831, 0.142196, 0.215611", \
            "0.106116, 0.122664, 0.157823, 0.229703, 0.345019" \
          );
        }
        rise_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0248845, 0.036955, 0.0690791, 0.165321, 0.421867", \
            "0.0249187, 0.0369768, 0.069087, 0.165325, 0.421869", \
            "0.0294162, 0.039733, 0.0695467, 0.16534, 0.421881", \
            "0.0482332, 0.0592706, 0.0866322, 0.170485, 0.421894", \
            "0.0863513, 0.100076, 0.132512, 0.215725, 0.436618" \
          );
        }
        fall_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0127181, 0.0172239, 0.0291661, 0.0649118, 0.160182", \
            "0.012879, 0.0171769, 0.0291567, 0.0649173, 0.160185", \
            "0.0224362, 0.0259529, 0.0342712, 0.0656297, 0.160196", \
            "0.0435082, 0.0496678, 0.0618467, 0.0866528, 0.163837", \
            "0.0803934, 0.0915685, 0.113294, 0.15401, 0.2196" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0292751, 0.038768, 0.0625681, 0.13197, 0.31578", \
            "0.0339566, 0.0433291, 0.0675351, 0.137751, 0.322117", \
            "0.049666, 0.0608923, 0.0845673, 0.154657, 0.339542", \
            "0.0702865, 0.0883116, 0.124896, 0.200327, 0.384588", \
            "0.0972851, 0.124067, 0.18013, 0.295925, 0.496381" \
          );
        }
        cell_fall (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0132589, 0.0169064, 0.0259933, 0.0525014, 0.122781", \
            "0.0216297, 0.0253436, 0.0347127, 0.0615585, 0.132016", \
            "0.0358686, 0.0429208, 0.0562803, 0.0839596, 0.154628", \
            "0.0545924, 0.0672553, 0.0916727, 0.136815, 0.211435", \
            "0.0777096, 0.0986842, 0.140085, 0.218919, 0.33912" \
          );
        }
        rise_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.0248621, 0.0369489, 0.0690786, 0.165321, 0.421867", \
            "0.0248265, 0.0369445, 0.0690847, 0.165324, 0.421869", \
            "0.0349855, 0.0432852, 0.0705049, 0.165355, 0.421882", \
            "0.0564405, 0.0696999, 0.0969374, 0.173012, 0.421885", \
            "0.0911664, 0.111054, 0.15229, 0.237491, 0.441318" \
          );
        }
        fall_transition (obrin_delay_5x5_2) {
          index_1 ("0.005, 0.025, 0.075, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.006, 0.018, 0.05");
          values ( \
            "0.00841113, 0.0128676, 0.0247594, 0.0604385, 0.155586", \
            "0.00950419, 0.01323, 0.0247675, 0.0604456, 0.155589", \
            "0.0200325, 0.0237341, 0.0314694, 0.0613408, 0.155601", \
            "0.0399111, 0.0466772, 0.0594701, 0.0842955, 0.15975", \
            "0.0750285, 0.087135, 0.109975, 0.151593, 0.217197" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00267452;
      rise_capacitance : 0.00271464;
      fall_capacitance : 0.0026344;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00259588;
      rise_capacitance : 0.00264201;
      fall_capacitance : 0.00254976;
    }
  }
}
