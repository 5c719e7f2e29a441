/* bad liberty: a file cut inside a table (OBRIN's sample otherwise). */
/* expect: :148: file ends inside */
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
            "0.0425512, 0.0487872, 0.0618509, 0.0947731, 0.18482", \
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
            "0.0205879, 0.0250842, 0.0366839, 0.0704096, 0.158956", \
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
        