/* meterflop__ss_100C_1v60: Liberty of the meterflop cells at ss_100C_1v60.
   Made by: tclsh flow/characterize.tcl <cell> ss_100C_1v60 (ngspice 45, one session per cell),
            then tclsh flow/liberty.tcl ss_100C_1v60.
   Models: sky130A /opt/pdk/sky130A/libs.tech/combined/continuous, section ss (FETs), 100 C, 1.60 V.
   Netlists: Magic 8.3 extraction with R and C of each cell's layout (build/<cell>/<cell>.pex.spice).
   Delay thresholds 50 %; transitions 20-80 %; index_1 = input transition (ns), index_2 = load (pF).
   Setup: bisection, pass = CLK-to-output within 1.1x its settled value and no false transition (other output above 0.5 VDD).
   Hold (to falling CLK): no false transition on either output before precharge. A value at the end of a search range is a bound.
   Internal power (fJ): supply energy of the half cycle less 0.5 C_load VDD^2. Leakage at gmin 1e-15.
   Set/clear latches (flow/char/seqlatch.tcl): arcs CLK->Q (E high) and E->Q (CLK high), timing_type preset,
   and CLR_B->Q, timing_type clear; internal energy = supply energy of the arc less C_load VDD^2 when Q rises.
   min_pulse_width_high of CLK (E high) and of E (CLK high): shortest overlap that sets Q (above 0.9 VDD 5 ns later);
   min_pulse_width_low of CLR_B: shortest low pulse that clears Q (below 0.1 VDD 5 ns later); bisection, edges 0.05 ns.
   Recovery of CLR_B (rising) to CLK or E falling: shortest time from its 50 % to the end of the overlap that still sets Q.
   Leakage per state E CLK CLR_B Q (operating points); cell_leakage_power is the mean over the states Q can hold. */
library (meterflop__ss_100C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.60;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.60;
  }
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.06000, 0.15000, 0.40000, 0.90000");
    index_2 ("0.00050, 0.00300, 0.00800, 0.02000, 0.05000");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.06000, 0.15000, 0.40000, 0.90000");
    index_2 ("0.00050, 0.00300, 0.00800, 0.02000, 0.05000");
  }
  cell (me_dcsl_xor2_1) {
    area : 26.2752;
    cell_leakage_power : 0.41344;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.05194;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.23274;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.23274;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.41354;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.41333;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.59413;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 0.59413;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.77493;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00545;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00469");
        }
        fall_constraint (scalar) {
          values ("0.11133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00544;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.02246");
        }
        fall_constraint (scalar) {
          values ("0.10371");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00541;
      min_pulse_width_high : 0.32535;
      min_pulse_width_low : 0.31392;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.11260, 0.15020, 0.22662, 0.41072, 0.86731", \
            "0.12340, 0.16200, 0.23917, 0.42370, 0.88059", \
            "0.14840, 0.18824, 0.26700, 0.45237, 0.90994", \
            "0.20689, 0.25972, 0.34511, 0.53097, 0.98956", \
            "0.26872, 0.34493, 0.46681, 0.68919, 1.14920");
        }
        fall_transition (delay_5x5) {
          values ("0.15460, 0.20060, 0.30474, 0.55886, 1.18993", \
            "0.15250, 0.19980, 0.30450, 0.55874, 1.18990", \
            "0.15240, 0.19760, 0.30342, 0.55827, 1.18978", \
            "0.19100, 0.23227, 0.32082, 0.55781, 1.18893", \
            "0.26425, 0.31755, 0.41297, 0.61879, 1.19346");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.14577, 0.19649, 0.29528, 0.52960, 1.10776", \
            "0.16047, 0.21198, 0.31178, 0.54706, 1.12568", \
            "0.19695, 0.24824, 0.34867, 0.58523, 1.16468", \
            "0.30296, 0.35602, 0.45524, 0.69199, 1.27184", \
            "0.45432, 0.53764, 0.66864, 0.91091, 1.49510");
        }
        rise_transition (delay_5x5) {
          values ("0.15813, 0.22918, 0.37221, 0.71617, 1.59814", \
            "0.15849, 0.22954, 0.37244, 0.71625, 1.60260", \
            "0.15893, 0.23018, 0.37291, 0.71651, 1.60002", \
            "0.19726, 0.25224, 0.37859, 0.71717, 1.59527", \
            "0.30666, 0.36356, 0.46191, 0.76428, 1.59194");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("15.48144, 18.83152, 25.37040, 40.85648, 77.00064", \
            "15.14107, 18.55632, 25.17056, 40.72880, 76.76576", \
            "14.82440, 18.24496, 24.92304, 40.59088, 76.33792", \
            "14.63637, 17.95920, 24.57200, 40.28048, 74.74144", \
            "14.89938, 18.09840, 24.55216, 40.19632, 69.24256");
        }
        fall_power (power_5x5) {
          values ("4.78931, 1.90659, -1.00000, -1.00000, -1.00000", \
            "4.42534, 1.64059, -1.00000, -1.00000, -1.00000", \
            "3.90632, 1.18397, -1.00000, -1.00000, -1.00000", \
            "3.35827, 0.60198, -1.00000, -1.00000, -1.00000", \
            "3.30878, 0.39008, -1.00000, -1.00000, -1.00000");
        }
      }
    }
    pin (X_N) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.11190, 0.15160, 0.22940, 0.41370, 0.88340", \
            "0.12330, 0.16370, 0.24200, 0.42680, 0.89710", \
            "0.14950, 0.19050, 0.26960, 0.45520, 0.92710", \
            "0.20970, 0.26200, 0.34700, 0.53340, 1.00900", \
            "0.27310, 0.34860, 0.46970, 0.69130, 1.17570");
        }
        fall_transition (delay_5x5) {
          values ("0.15780, 0.20770, 0.31130, 0.56350, 1.20640", \
            "0.15620, 0.20720, 0.31120, 0.56350, 1.20690", \
            "0.15730, 0.20490, 0.30990, 0.56300, 1.20810", \
            "0.19740, 0.23860, 0.32640, 0.56270, 1.21130", \
            "0.27110, 0.32310, 0.41760, 0.62290, 1.22690");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.14440, 0.19470, 0.29320, 0.52730, 1.10600", \
            "0.15960, 0.21070, 0.31000, 0.54490, 1.12410", \
            "0.19650, 0.24740, 0.34740, 0.58340, 1.16330", \
            "0.30300, 0.35570, 0.45450, 0.69080, 1.27100", \
            "0.45630, 0.53860, 0.66860, 0.91020, 1.49390");
        }
        rise_transition (delay_5x5) {
          values ("0.16230, 0.23330, 0.37620, 0.72030, 1.59730", \
            "0.16260, 0.23370, 0.37640, 0.72030, 1.60390", \
            "0.16310, 0.23440, 0.37700, 0.72050, 1.60160", \
            "0.20130, 0.25660, 0.38300, 0.72130, 1.59740", \
            "0.31090, 0.36730, 0.46590, 0.76630, 1.59460");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("26.45216, 29.71408, 36.15360, 51.52144, 87.51392", \
            "26.19552, 29.50000, 35.99248, 51.41424, 87.29536", \
            "25.99488, 29.29952, 35.83440, 51.32624, 86.90880", \
            "25.92848, 29.15008, 35.62480, 51.12560, 85.47120", \
            "26.26464, 29.38432, 35.70704, 50.94688, 80.65760");
        }
        fall_power (power_5x5) {
          values ("4.70330, 1.84389, -1.00000, -1.00000, -1.00000", \
            "4.39781, 1.62514, -1.00000, -1.00000, -1.00000", \
            "3.92267, 1.20173, -1.00000, -1.00000, -1.00000", \
            "3.41614, 0.65778, -1.00000, -1.00000, -1.00000", \
            "3.37339, 0.45774, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_dcvsl_xor2_1) {
    area : 21.2704;
    cell_leakage_power : 0.92910;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.04442;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.73187;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.73187;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 1.41932;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.43888;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 1.12634;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 1.12634;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 1.81378;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00386;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.01055");
        }
        fall_constraint (scalar) {
          values ("0.08086");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.47656");
        }
        fall_constraint (scalar) {
          values ("-0.33301");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00476;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.05371");
        }
        fall_constraint (scalar) {
          values ("0.04023");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.34668");
        }
        fall_constraint (scalar) {
          values ("-0.21680");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00499;
      min_pulse_width_high : 0.34287;
      min_pulse_width_low : 0.36848;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.13644, 0.17502, 0.25106, 0.43244, 0.88514", \
            "0.14938, 0.18824, 0.26448, 0.44600, 0.89877", \
            "0.17117, 0.21044, 0.28711, 0.46889, 0.92184", \
            "0.21962, 0.26361, 0.34404, 0.52664, 0.98002", \
            "0.27858, 0.33391, 0.43073, 0.63352, 1.09130");
        }
        fall_transition (delay_5x5) {
          values ("0.11802, 0.17119, 0.27572, 0.52717, 1.15609", \
            "0.11811, 0.17120, 0.27573, 0.52717, 1.15608", \
            "0.11920, 0.17121, 0.27586, 0.52715, 1.15604", \
            "0.14240, 0.18890, 0.28420, 0.52866, 1.15610", \
            "0.19420, 0.24250, 0.33720, 0.56200, 1.16250");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.17736, 0.22862, 0.32874, 0.56494, 1.14565", \
            "0.19504, 0.24644, 0.34672, 0.58306, 1.16369", \
            "0.23423, 0.28568, 0.38618, 0.62278, 1.20329", \
            "0.34517, 0.39592, 0.49615, 0.73284, 1.31265", \
            "0.53094, 0.60143, 0.71761, 0.95449, 1.53390");
        }
        rise_transition (delay_5x5) {
          values ("0.20141, 0.27314, 0.41677, 0.76172, 1.62354", \
            "0.20115, 0.27318, 0.41677, 0.76176, 1.62547", \
            "0.20037, 0.27278, 0.41659, 0.76174, 1.62778", \
            "0.22083, 0.28327, 0.41782, 0.76156, 1.62869", \
            "0.32015, 0.37574, 0.48366, 0.78338, 1.62216");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("16.02992, 19.23408, 25.63376, 40.97072, 76.61760", \
            "15.92592, 19.13712, 25.54336, 40.88752, 76.35952", \
            "15.86416, 19.08480, 25.50576, 40.86560, 75.91216", \
            "15.84064, 19.04496, 25.45424, 40.81088, 74.26848", \
            "16.06672, 19.21392, 25.54992, 40.77392, 68.31568");
        }
        fall_power (power_5x5) {
          values ("1.76630, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.65357, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.56746, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.47598, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.48222, -1.00000, -1.00000, -1.00000, -1.00000");
        }
      }
    }
    pin (X_N) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.12290, 0.16170, 0.23790, 0.41910, 0.85160", \
            "0.13480, 0.17400, 0.25050, 0.43190, 0.86530", \
            "0.15580, 0.19540, 0.27240, 0.45430, 0.88870", \
            "0.19950, 0.24560, 0.32850, 0.51140, 0.94710", \
            "0.25240, 0.31120, 0.41130, 0.61710, 1.06040");
        }
        fall_transition (delay_5x5) {
          values ("0.11640, 0.16880, 0.27340, 0.52460, 1.15340", \
            "0.11640, 0.16890, 0.27350, 0.52460, 1.15340", \
            "0.11890, 0.16900, 0.27350, 0.52460, 1.15340", \
            "0.14340, 0.19040, 0.28560, 0.52740, 1.15340", \
            "0.19430, 0.24270, 0.33860, 0.56360, 1.16890");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.18250, 0.23400, 0.33440, 0.57090, 1.15210", \
            "0.19970, 0.25150, 0.35220, 0.58890, 1.17020", \
            "0.23800, 0.29000, 0.39110, 0.62820, 1.20960", \
            "0.34820, 0.39930, 0.50010, 0.73760, 1.31880", \
            "0.53360, 0.60440, 0.72110, 0.95840, 1.53480");
        }
        rise_transition (delay_5x5) {
          values ("0.19880, 0.27120, 0.41500, 0.76020, 1.62490", \
            "0.19870, 0.27110, 0.41500, 0.76020, 1.62370", \
            "0.19810, 0.27060, 0.41470, 0.76010, 1.62240", \
            "0.21750, 0.28050, 0.41570, 0.75990, 1.62070", \
            "0.31720, 0.37330, 0.48120, 0.77950, 1.61550");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("26.25088, 29.45984, 35.85792, 51.18560, 87.00752", \
            "26.08560, 29.31136, 35.72960, 51.07696, 86.75072", \
            "25.94400, 29.18592, 35.63104, 51.01312, 86.31424", \
            "25.84640, 29.06496, 35.49776, 50.89792, 84.76272", \
            "26.03616, 29.18704, 35.54080, 50.85248, 79.29072");
        }
        fall_power (power_5x5) {
          values ("0.75149, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.63868, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.50461, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.35701, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.38194, -1.00000, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_edcvsl_xor2_1) {
    area : 22.5216;
    cell_leakage_power : 1.32327;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.05584;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.74498;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.75619;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 1.41953;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 1.00984;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 2.10752;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 2.11874;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 2.37354;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00445;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00215");
        }
        fall_constraint (scalar) {
          values ("-0.08164");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00314;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.03262");
        }
        fall_constraint (scalar) {
          values ("-0.06387");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00639;
      min_pulse_width_high : 0.52975;
      min_pulse_width_low : 0.35289;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.23240, 0.33970, 0.54570, 1.03810, 2.34970", \
            "0.24320, 0.34830, 0.55330, 1.04450, 2.35440", \
            "0.26190, 0.36520, 0.56860, 1.05730, 2.36430", \
            "0.31230, 0.41460, 0.61460, 1.09720, 2.39990", \
            "0.38910, 0.50580, 0.71680, 1.19520, 2.50730");
        }
        fall_transition (delay_5x5) {
          values ("0.27700, 0.41810, 0.69320, 1.35330, 1.54327", \
            "0.28140, 0.41830, 0.69120, 1.34940, 1.54342", \
            "0.28250, 0.41700, 0.68720, 1.34130, 1.54368", \
            "0.29710, 0.42130, 0.67980, 1.32490, 1.54441", \
            "0.34710, 0.46580, 0.69980, 1.31460, 1.54590");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.10645, 0.14642, 0.22441, 0.40925, 0.84937", \
            "0.12284, 0.16310, 0.24136, 0.42651, 0.86622", \
            "0.16045, 0.20055, 0.27904, 0.46459, 0.90347", \
            "0.25448, 0.30445, 0.38473, 0.57018, 1.00587", \
            "0.37148, 0.45004, 0.57237, 0.78358, 1.20947");
        }
        rise_transition (delay_5x5) {
          values ("0.11788, 0.17428, 0.28822, 0.56223, 1.24727", \
            "0.11788, 0.17421, 0.28836, 0.56224, 1.24728", \
            "0.12060, 0.17406, 0.28833, 0.56222, 1.24727", \
            "0.17330, 0.21224, 0.30484, 0.56223, 1.25058", \
            "0.27407, 0.32834, 0.41378, 0.61877, 1.25347");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("13.87640, 17.11424, 23.52720, 38.84112, 74.25776", \
            "13.60574, 16.86496, 23.30288, 38.63936, 73.95168", \
            "13.39370, 16.66912, 23.14016, 38.51440, 73.57152", \
            "13.32346, 16.53504, 22.98032, 38.35792, 72.43632", \
            "13.66592, 16.78304, 23.09200, 38.23168, 68.81632");
        }
        fall_power (power_5x5) {
          values ("0.48910, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.28332, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.12911, -1.00000, -1.00000, -1.00000, -1.00000", \
            "-0.00667, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.16467, -1.00000, -1.00000, -1.00000, -1.00000");
        }
      }
    }
    pin (X_N) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.19520, 0.23300, 0.31730, 0.52550, 1.06170", \
            "0.20820, 0.24630, 0.33070, 0.53910, 1.07550", \
            "0.23180, 0.26960, 0.35390, 0.56160, 1.09780", \
            "0.27850, 0.31720, 0.40140, 0.60920, 1.14460", \
            "0.32350, 0.36900, 0.46430, 0.68750, 1.22540");
        }
        fall_transition (delay_5x5) {
          values ("0.16290, 0.21780, 0.34110, 0.64180, 1.39790", \
            "0.16390, 0.21820, 0.34180, 0.64210, 1.39840", \
            "0.16670, 0.22040, 0.34340, 0.64320, 1.39990", \
            "0.17950, 0.23400, 0.35180, 0.64510, 1.40290", \
            "0.21000, 0.26940, 0.38860, 0.67000, 1.41560");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.18070, 0.22500, 0.30910, 0.50180, 0.95880", \
            "0.19680, 0.24130, 0.32560, 0.51850, 0.97520", \
            "0.23350, 0.27820, 0.36290, 0.55620, 1.01250", \
            "0.34150, 0.38400, 0.46800, 0.66150, 1.11700", \
            "0.52540, 0.58350, 0.68160, 0.87510, 1.32720");
        }
        rise_transition (delay_5x5) {
          values ("0.21330, 0.26950, 0.38220, 0.65400, 1.33770", \
            "0.21290, 0.26910, 0.38220, 0.65390, 1.33770", \
            "0.20900, 0.26720, 0.38160, 0.65380, 1.33770", \
            "0.22440, 0.27530, 0.38160, 0.65270, 1.33970", \
            "0.32340, 0.36970, 0.45440, 0.68330, 1.32840");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("32.58016, 35.77328, 42.14848, 57.40672, 93.49408", \
            "32.39296, 35.59584, 41.97840, 57.24416, 93.23488", \
            "32.22592, 35.45024, 41.85808, 57.14416, 92.92304", \
            "32.08816, 35.28800, 41.67776, 56.95312, 91.94768", \
            "32.22736, 35.33408, 41.58560, 56.65952, 88.40304");
        }
        fall_power (power_5x5) {
          values ("3.05773, -0.16157, -1.00000, -1.00000, -1.00000", \
            "2.78046, -0.36011, -1.00000, -1.00000, -1.00000", \
            "2.55565, -0.52082, -1.00000, -1.00000, -1.00000", \
            "2.22486, -0.86245, -1.00000, -1.00000, -1.00000", \
            "2.21162, -0.94566, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_errlatch_1) {
    area : 20.0192;
    cell_leakage_power : 0.81413;
    leakage_power () {
      when : "!E&!CLK&!CLR_B&!Q";
      value : 1.16268;
    }
    leakage_power () {
      when : "!E&CLK&!CLR_B&!Q";
      value : 1.16442;
    }
    leakage_power () {
      when : "E&!CLK&!CLR_B&!Q";
      value : 1.16516;
    }
    leakage_power () {
      when : "E&CLK&!CLR_B&!Q";
      value : 1.17104;
    }
    leakage_power () {
      when : "!E&!CLK&CLR_B&!Q";
      value : 1.16300;
    }
    leakage_power () {
      when : "!E&CLK&CLR_B&!Q";
      value : 1.16903;
    }
    leakage_power () {
      when : "E&!CLK&CLR_B&!Q";
      value : 1.16901;
    }
    leakage_power () {
      when : "!E&!CLK&CLR_B&Q";
      value : 0.19777;
    }
    leakage_power () {
      when : "!E&CLK&CLR_B&Q";
      value : 0.19777;
    }
    leakage_power () {
      when : "E&!CLK&CLR_B&Q";
      value : 0.19777;
    }
    leakage_power () {
      when : "E&CLK&CLR_B&Q";
      value : 0.19777;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    latch (IQ,IQN) {
      preset : "(E&CLK)";
      clear : "!CLR_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
    }
    pin (E) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00061;
      min_pulse_width_high : 0.28923;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00099;
      min_pulse_width_high : 0.28923;
    }
    pin (CLR_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00177;
      min_pulse_width_low : 0.26677;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (scalar) {
          values ("0.31055");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : recovery_falling;
        rise_constraint (scalar) {
          values ("0.32031");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.33840, 0.37808, 0.44735, 0.59249, 0.92375", \
            "0.35298, 0.39264, 0.46190, 0.60705, 0.93833", \
            "0.38414, 0.42373, 0.49286, 0.63802, 0.96945", \
            "0.48323, 0.52249, 0.59129, 0.73642, 1.06833", \
            "0.68471, 0.72616, 0.79751, 0.94527, 1.27963");
        }
        rise_transition (delay_5x5) {
          values ("0.12094, 0.15243, 0.21436, 0.36367, 0.74632", \
            "0.12095, 0.15244, 0.21434, 0.36361, 0.74631", \
            "0.12079, 0.15229, 0.21436, 0.36378, 0.74631", \
            "0.12054, 0.15238, 0.21425, 0.36374, 0.74638", \
            "0.12571, 0.15681, 0.21793, 0.36510, 0.74651");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.32773, 0.36733, 0.43653, 0.58193, 0.91333", \
            "0.34280, 0.38250, 0.45170, 0.59700, 0.92850", \
            "0.38020, 0.41980, 0.48890, 0.63410, 0.96580", \
            "0.50157, 0.54077, 0.60947, 0.75437, 1.08637", \
            "0.75590, 0.79650, 0.86680, 1.01340, 1.34690");
        }
        rise_transition (delay_5x5) {
          values ("0.12010, 0.15220, 0.21410, 0.36370, 0.74630", \
            "0.11970, 0.15220, 0.21400, 0.36380, 0.74640", \
            "0.12020, 0.15210, 0.21410, 0.36380, 0.74630", \
            "0.12060, 0.15230, 0.21420, 0.36370, 0.74640", \
            "0.12480, 0.15560, 0.21600, 0.36440, 0.74650");
        }
      }
      timing () {
        related_pin : "CLR_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          values ("0.30783, 0.33013, 0.36753, 0.44173, 0.60363", \
            "0.32520, 0.34750, 0.38490, 0.45910, 0.62100", \
            "0.36400, 0.38640, 0.42370, 0.49800, 0.66000", \
            "0.47357, 0.49577, 0.53307, 0.60747, 0.76967", \
            "0.67750, 0.70110, 0.73990, 0.81560, 0.97860");
        }
        fall_transition (delay_5x5) {
          values ("0.07480, 0.09260, 0.12460, 0.20090, 0.39650", \
            "0.07460, 0.09220, 0.12480, 0.20080, 0.39650", \
            "0.07550, 0.09220, 0.12510, 0.20110, 0.39640", \
            "0.07580, 0.09230, 0.12530, 0.20130, 0.39640", \
            "0.08230, 0.09870, 0.13040, 0.20430, 0.39770");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("22.92016, 23.92000, 25.63552, 28.97872, 35.87040", \
            "22.95024, 23.96016, 25.67040, 29.01536, 35.91040", \
            "23.25920, 24.25328, 25.95008, 29.29168, 36.19840", \
            "25.14320, 26.11200, 27.76992, 31.08576, 38.03200", \
            "29.97776, 30.96336, 32.71216, 36.13344, 43.22400");
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (power_5x5) {
          values ("22.88896, 23.89760, 25.61648, 28.97952, 35.89760", \
            "22.92848, 23.93808, 25.65280, 29.01264, 35.93440", \
            "23.34992, 24.34480, 26.04496, 29.39440, 36.32640", \
            "25.88112, 26.84144, 28.48704, 31.78688, 38.73760", \
            "32.39584, 33.39728, 35.08368, 38.42688, 45.44000");
        }
      }
      internal_power () {
        related_pin : "CLR_B";
        fall_power (power_5x5) {
          values ("21.53232, 21.71744, 21.94688, 22.24976, 22.52800", \
            "21.43088, 21.59344, 21.83328, 22.13056, 22.40432", \
            "21.34288, 21.52128, 21.74672, 22.04992, 22.33344", \
            "21.27072, 21.39744, 21.62160, 21.92032, 22.22992", \
            "21.34896, 21.44944, 21.63904, 21.91824, 22.26896");
        }
      }
    }
  }
  cell (me_npmix_xor2_1) {
    area : 20.0192;
    cell_leakage_power : 362.83612;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.03633;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.03564;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.03602;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.03533;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.90222;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 1.73075;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 2898.19200;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 1.72064;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00162;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.03848");
        }
        fall_constraint (scalar) {
          values ("-0.02832");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00471;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02578");
        }
        fall_constraint (scalar) {
          values ("-0.02832");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00568;
      min_pulse_width_high : 0.92102;
      min_pulse_width_low : 0.39186;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.17556, 0.21946, 0.30646, 0.51533, 1.04011", \
            "0.18561, 0.22904, 0.31559, 0.52402, 1.04847", \
            "0.20574, 0.24723, 0.33125, 0.53660, 1.05826", \
            "0.25469, 0.29399, 0.37162, 0.56485, 1.07230", \
            "0.32099, 0.36327, 0.44465, 0.63481, 1.11331");
        }
        fall_transition (delay_5x5) {
          values ("0.18011, 0.24059, 0.36469, 0.66924, 1.44147", \
            "0.17580, 0.23541, 0.35798, 0.66091, 1.43200", \
            "0.16530, 0.22230, 0.34036, 0.63723, 1.40240", \
            "0.17071, 0.21623, 0.31666, 0.58545, 1.32213", \
            "0.20789, 0.25179, 0.34101, 0.56454, 1.21526");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.16037, 0.19924, 0.27508, 0.45367, 0.89340", \
            "0.17598, 0.21513, 0.29132, 0.47024, 0.91011", \
            "0.21229, 0.25152, 0.32800, 0.50740, 0.94767", \
            "0.31841, 0.35703, 0.43258, 0.61174, 1.05227", \
            "0.47758, 0.53669, 0.63632, 0.82461, 1.26180");
        }
        rise_transition (delay_5x5) {
          values ("0.22956, 0.28840, 0.40504, 0.68271, 1.35267", \
            "0.22948, 0.28825, 0.40517, 0.68271, 1.35267", \
            "0.22826, 0.28761, 0.40505, 0.68271, 1.35262", \
            "0.25876, 0.30805, 0.41249, 0.68243, 1.33104", \
            "0.38161, 0.42242, 0.50357, 0.72786, 1.30210");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("30.59264, 33.81504, 40.22768, 55.53040, 94.91424", \
            "30.35824, 33.60640, 40.04576, 55.36832, 94.67232", \
            "30.16960, 33.42976, 39.89744, 55.23024, 94.21232", \
            "30.12912, 33.33440, 39.73216, 54.87232, 92.30688", \
            "30.45376, 33.43648, 39.30960, 52.86592, 88.11600");
        }
        fall_power (power_5x5) {
          values ("3.10246, 0.61674, -1.00000, -1.00000, -1.00000", \
            "2.75410, 0.15594, -1.00000, -1.00000, -1.00000", \
            "2.16941, -0.47464, -1.00000, -1.00000, -1.00000", \
            "1.10862, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.59913, -1.00000, -1.00000, -1.00000, -1.00000");
        }
      }
    }
    pin (X_N) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.26220, 0.35200, 0.52850, 0.93300, 1.72220", \
            "0.28710, 0.37370, 0.54680, 0.94790, 1.72820", \
            "0.34740, 0.42420, 0.58590, 0.97440, 1.73320", \
            "0.48750, 0.52170, 0.65730, 1.02230, 1.72180", \
            "0.56220, 0.59030, 0.72190, 1.06850, 1.64860");
        }
        fall_transition (delay_5x5) {
          values ("0.46610, 0.62750, 0.93980, 1.63060, 2.80390", \
            "0.50050, 0.65030, 0.95050, 1.63020, 2.78260", \
            "0.61130, 0.72210, 0.98240, 1.62370, 2.72670", \
            "0.87330, 0.83660, 0.99840, 1.56720, 2.54530", \
            "0.82840, 0.74970, 0.88090, 1.38580, 2.14850");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.20590, 0.24460, 0.32040, 0.49920, 0.93900", \
            "0.22210, 0.26090, 0.33700, 0.51600, 0.95570", \
            "0.25910, 0.29800, 0.37430, 0.55350, 0.99320", \
            "0.36490, 0.40340, 0.47940, 0.65840, 1.09800", \
            "0.55110, 0.60220, 0.69110, 0.87170, 1.29230");
        }
        rise_transition (delay_5x5) {
          values ("0.28120, 0.33880, 0.45130, 0.71430, 1.36630", \
            "0.28080, 0.33850, 0.45110, 0.71420, 1.36630", \
            "0.27850, 0.33730, 0.45070, 0.71420, 1.36620", \
            "0.29370, 0.34580, 0.45170, 0.71330, 1.32500", \
            "0.39900, 0.43890, 0.52510, 0.72100, 1.30440");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("31.04864, 34.23328, 40.61136, 55.86208, 105.45280", \
            "30.86032, 34.05584, 40.44576, 55.69888, 105.64960", \
            "30.70784, 33.91424, 40.32080, 55.56512, 106.41600", \
            "30.61920, 33.79200, 40.15136, 55.19280, 107.91840", \
            "30.79920, 33.78800, 39.64240, 55.04384, 106.57120");
        }
        fall_power (power_5x5) {
          values ("5.21147, 4.49520, 2.90848, -1.00000, -1.00000", \
            "5.21901, 4.47082, 2.85053, -1.00000, -1.00000", \
            "5.54691, 4.66483, 2.87246, -1.00000, -1.00000", \
            "6.07350, 4.85051, 2.61434, -1.00000, -1.00000", \
            "5.72424, 3.96026, 1.19451, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_ssdl_xor2_1) {
    area : 36.2848;
    cell_leakage_power : 32403.36894;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 64726.08000;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 64745.12000;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 64980.96000;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 64769.92000;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 1.04108;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 1.21788;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 1.21788;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 1.39469;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00412;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.29922");
        }
        fall_constraint (scalar) {
          values ("0.30430");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00344;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.24590");
        }
        fall_constraint (scalar) {
          values ("0.26367");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-2.49317");
        }
        fall_constraint (scalar) {
          values ("-2.49317");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.01152;
      min_pulse_width_high : 0.17352;
      min_pulse_width_low : 0.20482;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.05521, 0.08424, 0.14070, 0.26990, 0.58236", \
            "0.06888, 0.09844, 0.15494, 0.28384, 0.59609", \
            "0.09019, 0.12330, 0.17947, 0.30775, 0.61971", \
            "0.12553, 0.17206, 0.24269, 0.37723, 0.68947", \
            "0.15658, 0.22670, 0.32731, 0.50101, 0.83471");
        }
        fall_transition (delay_5x5) {
          values ("0.04540, 0.08407, 0.15804, 0.32980, 0.75450", \
            "0.04630, 0.08405, 0.15763, 0.32910, 0.75420", \
            "0.05840, 0.08960, 0.15760, 0.32740, 0.75330", \
            "0.08640, 0.12110, 0.18270, 0.33500, 0.75240", \
            "0.13690, 0.17960, 0.25030, 0.39880, 0.77670");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.09166, 0.14256, 0.24216, 0.47710, 1.06021", \
            "0.10824, 0.15949, 0.25970, 0.49520, 1.07862", \
            "0.14770, 0.19824, 0.29847, 0.53446, 1.11845", \
            "0.24211, 0.30760, 0.40834, 0.64373, 1.22814", \
            "0.36592, 0.46806, 0.61522, 0.86521, 1.45150");
        }
        rise_transition (delay_5x5) {
          values ("0.09458, 0.16822, 0.31317, 0.65754, 1.51812", \
            "0.09421, 0.16804, 0.31300, 0.65752, 1.51806", \
            "0.09986, 0.16744, 0.31261, 0.65738, 1.52150", \
            "0.15188, 0.20355, 0.32357, 0.65673, 1.49354", \
            "0.23596, 0.31036, 0.41700, 0.69047, 1.34116");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("286.78560, 290.08000, 296.53440, 311.90720, 349.45280", \
            "283.00640, 286.32000, 292.81280, 308.22240, 345.73280", \
            "275.44960, 278.73120, 285.23200, 300.68160, 338.08800", \
            "255.17760, 258.35680, 264.78240, 280.21120, 317.08800", \
            "215.39680, 218.49440, 224.79840, 240.12000, 274.49280");
        }
        fall_power (power_5x5) {
          values ("-1.00000, -1.00000, -1.00000, -1.00000, -1.00000", \
            "-0.91459, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.25006, -1.00000, -1.00000, -1.00000, -1.00000", \
            "7.79504, 4.67107, -1.00000, -1.00000, -1.00000", \
            "21.59504, 18.38160, 12.00608, -1.00000, -1.00000");
        }
      }
    }
    pin (X_N) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.05000;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_fall (delay_5x5) {
          values ("0.04990, 0.07910, 0.13530, 0.26440, 0.57510", \
            "0.06320, 0.09310, 0.14940, 0.27820, 0.58870", \
            "0.08410, 0.11810, 0.17440, 0.30260, 0.61280", \
            "0.11810, 0.16620, 0.23780, 0.37280, 0.68280", \
            "0.14690, 0.21930, 0.32150, 0.49620, 0.82740");
        }
        fall_transition (delay_5x5) {
          values ("0.04360, 0.08140, 0.15620, 0.32750, 0.75270", \
            "0.04450, 0.08140, 0.15570, 0.32700, 0.75230", \
            "0.05690, 0.08790, 0.15560, 0.32550, 0.75160", \
            "0.08400, 0.11950, 0.18170, 0.33340, 0.75070", \
            "0.13520, 0.17770, 0.24940, 0.39800, 0.78390");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.08660, 0.13750, 0.23700, 0.47180, 1.05490", \
            "0.10360, 0.15470, 0.25470, 0.49010, 1.07340", \
            "0.14340, 0.19360, 0.29370, 0.52950, 1.11330", \
            "0.23630, 0.30280, 0.40390, 0.63910, 1.22320", \
            "0.35750, 0.46140, 0.61000, 0.86080, 1.44630");
        }
        rise_transition (delay_5x5) {
          values ("0.09100, 0.16370, 0.30890, 0.65340, 1.51400", \
            "0.09070, 0.16390, 0.30900, 0.65340, 1.51400", \
            "0.09640, 0.16400, 0.30860, 0.65330, 1.51770", \
            "0.14880, 0.20120, 0.32020, 0.65270, 1.51380", \
            "0.23100, 0.30720, 0.41440, 0.68730, 1.51370");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("287.76160, 291.05440, 297.50560, 312.87520, 350.41280", \
            "284.08960, 287.39200, 293.87360, 309.27520, 346.77440", \
            "276.59680, 279.86720, 286.35360, 301.78880, 339.17440", \
            "256.33440, 259.50240, 265.91680, 281.32800, 318.17440", \
            "216.54080, 219.63200, 225.92480, 241.22080, 275.55200");
        }
        fall_power (power_5x5) {
          values ("-1.00000, -1.00000, -1.00000, -1.00000, -1.00000", \
            "-1.00000, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.10158, -1.00000, -1.00000, -1.00000, -1.00000", \
            "7.70083, 4.55693, -1.00000, -1.00000, -1.00000", \
            "21.58800, 18.34640, 11.94368, -1.00000, -1.00000");
        }
      }
    }
  }
}
