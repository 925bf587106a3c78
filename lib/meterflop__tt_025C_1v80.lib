/* meterflop__tt_025C_1v80: Liberty of the meterflop cells at tt_025C_1v80.
   Made by: tclsh flow/characterize.tcl <cell> tt_025C_1v80 (ngspice 45, one session per cell),
            then tclsh flow/liberty.tcl tt_025C_1v80.
   Models: sky130A /opt/pdk/sky130A/libs.tech/combined/continuous, section tt (FETs), 25 C, 1.80 V.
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
library (meterflop__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.80;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.80;
  }
  default_operating_conditions : tt_025C_1v80;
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
    cell_leakage_power : 0.04470;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.00631;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.02547;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.02547;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.04462;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.04478;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.06393;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 0.06393;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.08309;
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
      capacitance : 0.00554;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00723");
        }
        fall_constraint (scalar) {
          values ("0.07832");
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
      capacitance : 0.00553;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01992");
        }
        fall_constraint (scalar) {
          values ("0.07832");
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
      capacitance : 0.00548;
      min_pulse_width_high : 0.20272;
      min_pulse_width_low : 0.22820;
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
          values ("0.06600, 0.08906, 0.13420, 0.24131, 0.50815", \
            "0.07528, 0.09870, 0.14438, 0.25193, 0.51899", \
            "0.09559, 0.12253, 0.16835, 0.27628, 0.54390", \
            "0.11720, 0.15813, 0.22368, 0.34438, 0.61202", \
            "0.11725, 0.17487, 0.26870, 0.44062, 0.75020");
        }
        fall_transition (delay_5x5) {
          values ("0.08840, 0.11694, 0.17970, 0.33151, 0.70943", \
            "0.08550, 0.11553, 0.17931, 0.33128, 0.70938", \
            "0.09861, 0.12428, 0.18131, 0.33068, 0.70908", \
            "0.13920, 0.17060, 0.22719, 0.35295, 0.70851", \
            "0.20691, 0.24561, 0.31376, 0.45283, 0.76556");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.10629, 0.14381, 0.21654, 0.38805, 0.81424", \
            "0.12048, 0.15828, 0.23179, 0.40431, 0.83122", \
            "0.15712, 0.19394, 0.26726, 0.44052, 0.86857", \
            "0.25143, 0.29762, 0.37258, 0.54427, 0.97259", \
            "0.38300, 0.45098, 0.56135, 0.75958, 1.18506");
        }
        rise_transition (delay_5x5) {
          values ("0.11629, 0.16875, 0.27478, 0.52978, 1.16842", \
            "0.11718, 0.16919, 0.27512, 0.52990, 1.16845", \
            "0.12131, 0.16998, 0.27581, 0.53033, 1.16858", \
            "0.17215, 0.20912, 0.29512, 0.53199, 1.16916", \
            "0.25367, 0.30737, 0.39449, 0.59031, 1.18425");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("19.35252, 23.66208, 32.00994, 51.67116, 99.96480", \
            "18.76356, 23.13162, 31.59360, 51.38928, 99.74880", \
            "18.41490, 22.70196, 31.15980, 51.07608, 99.50580", \
            "18.59760, 22.66974, 30.90042, 50.66514, 98.75016", \
            "19.79460, 23.69304, 31.61808, 50.97402, 96.46254");
        }
        fall_power (power_5x5) {
          values ("6.20215, 2.57591, -1.00000, -1.00000, -1.00000", \
            "5.49475, 2.04451, -1.00000, -1.00000, -1.00000", \
            "4.83437, 1.38391, -1.00000, -1.00000, -1.00000", \
            "4.42091, 0.79492, -1.00000, -1.00000, -1.00000", \
            "5.18285, 1.23458, -1.00000, -1.00000, -1.00000");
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
          values ("0.06740, 0.09100, 0.13630, 0.24360, 0.51180", \
            "0.07670, 0.10040, 0.14650, 0.25420, 0.52260", \
            "0.09680, 0.12370, 0.16990, 0.27830, 0.54730", \
            "0.11940, 0.16010, 0.22530, 0.34570, 0.61520", \
            "0.12090, 0.17800, 0.27120, 0.44250, 0.75340");
        }
        fall_transition (delay_5x5) {
          values ("0.09290, 0.12240, 0.18420, 0.33480, 0.71280", \
            "0.09060, 0.12100, 0.18380, 0.33470, 0.71290", \
            "0.10320, 0.12860, 0.18560, 0.33390, 0.71270", \
            "0.14360, 0.17430, 0.22980, 0.35550, 0.71260", \
            "0.21050, 0.24880, 0.31630, 0.45470, 0.76960");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.10560, 0.14280, 0.21520, 0.38650, 0.81250", \
            "0.12020, 0.15770, 0.23080, 0.40300, 0.82970", \
            "0.15710, 0.19370, 0.26670, 0.43950, 0.86720", \
            "0.25220, 0.29790, 0.37240, 0.54380, 0.97160", \
            "0.38530, 0.45250, 0.56200, 0.75940, 1.18450");
        }
        rise_transition (delay_5x5) {
          values ("0.11940, 0.17180, 0.27770, 0.53270, 1.17140", \
            "0.12030, 0.17220, 0.27810, 0.53290, 1.17140", \
            "0.12440, 0.17350, 0.27890, 0.53330, 1.17150", \
            "0.17430, 0.21190, 0.29820, 0.53520, 1.17210", \
            "0.25730, 0.31010, 0.39670, 0.59320, 1.18620");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("33.06096, 37.24182, 45.43524, 64.93050, 113.01480", \
            "32.66964, 36.86184, 45.11952, 64.70298, 112.81140", \
            "32.47686, 36.60930, 44.86590, 64.52514, 112.60980", \
            "32.83038, 36.78570, 44.83710, 64.33902, 111.92400", \
            "34.11864, 37.92942, 45.71532, 64.78128, 109.73880");
        }
        fall_power (power_5x5) {
          values ("6.18012, 2.57872, -1.00000, -1.00000, -1.00000", \
            "5.53937, 2.09920, -1.00000, -1.00000, -1.00000", \
            "4.91467, 1.48378, -1.00000, -1.00000, -1.00000", \
            "4.51832, 0.89465, -1.00000, -1.00000, -1.00000", \
            "5.24455, 1.31096, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_dcvsl_xor2_1) {
    area : 21.2704;
    cell_leakage_power : 0.10675;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.00485;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.08444;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.08444;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.16403;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.04947;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.12907;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 0.12907;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.20866;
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
      capacitance : 0.00388;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00039");
        }
        fall_constraint (scalar) {
          values ("0.06563");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.27832");
        }
        fall_constraint (scalar) {
          values ("-0.18945");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00480;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02578");
        }
        fall_constraint (scalar) {
          values ("0.04785");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.23730");
        }
        fall_constraint (scalar) {
          values ("-0.14160");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00506;
      min_pulse_width_high : 0.20272;
      min_pulse_width_low : 0.25938;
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
          values ("0.08051, 0.10289, 0.14694, 0.25172, 0.51256", \
            "0.08849, 0.11106, 0.15523, 0.25995, 0.52089", \
            "0.10131, 0.12516, 0.16996, 0.27493, 0.53601", \
            "0.11598, 0.14629, 0.19899, 0.31130, 0.57339", \
            "0.10919, 0.15205, 0.22291, 0.35962, 0.64509");
        }
        fall_transition (delay_5x5) {
          values ("0.07021, 0.10113, 0.16233, 0.30919, 0.67754", \
            "0.07088, 0.10146, 0.16247, 0.30912, 0.67756", \
            "0.07660, 0.10451, 0.16376, 0.30919, 0.67756", \
            "0.10650, 0.13340, 0.18710, 0.32051, 0.67886", \
            "0.16130, 0.19030, 0.24650, 0.37700, 0.70792");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.13156, 0.16877, 0.24162, 0.41369, 0.84044", \
            "0.14841, 0.18578, 0.25877, 0.43104, 0.85791", \
            "0.18665, 0.22387, 0.29686, 0.46928, 0.89633", \
            "0.29280, 0.33226, 0.40428, 0.57604, 1.00280", \
            "0.45127, 0.50920, 0.60731, 0.79279, 1.21772");
        }
        rise_transition (delay_5x5) {
          values ("0.15288, 0.20595, 0.31213, 0.56769, 1.20737", \
            "0.15288, 0.20571, 0.31214, 0.56769, 1.20736", \
            "0.15342, 0.20502, 0.31190, 0.56763, 1.20735", \
            "0.18856, 0.23087, 0.32344, 0.56751, 1.20507", \
            "0.27569, 0.32605, 0.41048, 0.61606, 1.20965");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("20.01762, 24.08670, 32.20182, 51.64398, 99.66060", \
            "19.84662, 23.92308, 32.05296, 51.51096, 99.49140", \
            "19.80756, 23.87862, 32.01246, 51.48936, 99.36180", \
            "20.08332, 24.08058, 32.12748, 51.52428, 98.82882", \
            "21.21876, 25.08498, 32.92398, 52.02702, 96.54264");
        }
        fall_power (power_5x5) {
          values ("2.39384, -1.00000, -1.00000, -1.00000, -1.00000", \
            "2.22788, -1.00000, -1.00000, -1.00000, -1.00000", \
            "2.17796, -1.00000, -1.00000, -1.00000, -1.00000", \
            "2.10726, -1.00000, -1.00000, -1.00000, -1.00000", \
            "2.56768, -1.00000, -1.00000, -1.00000, -1.00000");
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
          values ("0.07280, 0.09520, 0.13920, 0.24370, 0.50140", \
            "0.07980, 0.10280, 0.14720, 0.25190, 0.50950", \
            "0.09170, 0.11640, 0.16150, 0.26650, 0.52400", \
            "0.10330, 0.13500, 0.18940, 0.30320, 0.56080", \
            "0.09260, 0.13780, 0.21130, 0.35020, 0.62820");
        }
        fall_transition (delay_5x5) {
          values ("0.06910, 0.09950, 0.16070, 0.30750, 0.67570", \
            "0.06850, 0.09920, 0.16030, 0.30760, 0.67570", \
            "0.07790, 0.10470, 0.16280, 0.30770, 0.67570", \
            "0.10730, 0.13430, 0.18840, 0.32100, 0.67790", \
            "0.16220, 0.19120, 0.24740, 0.37830, 0.71110");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.13530, 0.17270, 0.24570, 0.41800, 0.84480", \
            "0.15160, 0.18920, 0.26260, 0.43510, 0.86220", \
            "0.18910, 0.22660, 0.30000, 0.47290, 0.90040", \
            "0.29490, 0.33450, 0.40680, 0.57900, 1.00640", \
            "0.45270, 0.51090, 0.60930, 0.79520, 1.22060");
        }
        rise_transition (delay_5x5) {
          values ("0.15090, 0.20410, 0.31070, 0.56640, 1.20620", \
            "0.15090, 0.20390, 0.31070, 0.56650, 1.20630", \
            "0.15100, 0.20330, 0.31040, 0.56640, 1.20620", \
            "0.18640, 0.22870, 0.32170, 0.56610, 1.20380", \
            "0.27390, 0.32470, 0.40930, 0.61460, 1.20430");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("32.71356, 36.79938, 44.92836, 64.37052, 112.38480", \
            "32.42610, 36.53730, 44.70228, 64.18656, 112.18860", \
            "32.28012, 36.37890, 44.55396, 64.08090, 112.01580", \
            "32.49918, 36.50598, 44.57232, 64.01124, 111.43800", \
            "33.62742, 37.49112, 45.33210, 64.48356, 109.18800");
        }
        fall_power (power_5x5) {
          values ("0.98569, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.78326, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.61973, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.59213, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.22314, -1.00000, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_edcvsl_xor2_1) {
    area : 22.5216;
    cell_leakage_power : 0.15216;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.00595;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.08602;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.08737;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.16377;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.11251;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.24499;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 0.24634;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.27034;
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
          values ("-0.05625");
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
      capacitance : 0.00318;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.01992");
        }
        fall_constraint (scalar) {
          values ("-0.04609");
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
      capacitance : 0.00649;
      min_pulse_width_high : 0.33703;
      min_pulse_width_low : 0.26717;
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
          values ("0.08960, 0.12810, 0.20240, 0.37870, 0.82620", \
            "0.09750, 0.13590, 0.21020, 0.38630, 0.83350", \
            "0.11440, 0.15310, 0.22730, 0.40320, 0.84990", \
            "0.13900, 0.18850, 0.27230, 0.45090, 0.89730", \
            "0.15440, 0.22120, 0.33030, 0.53930, 0.99620");
        }
        fall_transition (delay_5x5) {
          values ("0.10350, 0.15450, 0.25480, 0.49670, 1.11150", \
            "0.10340, 0.15430, 0.25470, 0.49620, 1.11070", \
            "0.11210, 0.15840, 0.25460, 0.49540, 1.10950", \
            "0.14640, 0.19070, 0.27600, 0.49990, 1.10810", \
            "0.20560, 0.25450, 0.34590, 0.55260, 1.12300");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.08125, 0.11168, 0.17082, 0.31073, 0.65862", \
            "0.09683, 0.12753, 0.18696, 0.32723, 0.67534", \
            "0.13430, 0.16430, 0.22352, 0.36399, 0.71242", \
            "0.21594, 0.25906, 0.32756, 0.46722, 0.81529", \
            "0.32420, 0.38724, 0.48960, 0.67255, 1.02358");
        }
        rise_transition (delay_5x5) {
          values ("0.09042, 0.13330, 0.22112, 0.43143, 0.95768", \
            "0.09032, 0.13352, 0.22107, 0.43136, 0.95766", \
            "0.09912, 0.13691, 0.22092, 0.43128, 0.95763", \
            "0.15242, 0.18567, 0.25188, 0.43724, 0.95761", \
            "0.22704, 0.27890, 0.36018, 0.51818, 0.97485");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("17.27550, 21.41676, 29.58048, 49.03056, 97.11144", \
            "16.85525, 21.01302, 29.21778, 48.71754, 96.80526", \
            "16.66548, 20.79450, 29.00142, 48.54546, 96.60348", \
            "17.09591, 21.03516, 29.05650, 48.47166, 96.14772", \
            "18.62748, 22.38030, 30.10248, 49.04208, 94.78422");
        }
        fall_power (power_5x5) {
          values ("0.66083, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.43926, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.23704, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.34925, -1.00000, -1.00000, -1.00000, -1.00000", \
            "1.31686, -1.00000, -1.00000, -1.00000, -1.00000");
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
          values ("0.13630, 0.15150, 0.19700, 0.31980, 0.63330", \
            "0.13960, 0.15760, 0.20440, 0.32780, 0.64150", \
            "0.15410, 0.17120, 0.21750, 0.33990, 0.65350", \
            "0.16420, 0.18510, 0.23610, 0.36240, 0.67590", \
            "0.14580, 0.17740, 0.24080, 0.38440, 0.71240");
        }
        fall_transition (delay_5x5) {
          values ("0.11290, 0.13860, 0.21150, 0.39000, 0.83860", \
            "0.10750, 0.13830, 0.21100, 0.38980, 0.83840", \
            "0.11020, 0.14070, 0.21160, 0.39010, 0.83850", \
            "0.12340, 0.15780, 0.22720, 0.39840, 0.84050", \
            "0.15100, 0.19000, 0.26320, 0.43500, 0.86370");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.14430, 0.17720, 0.24020, 0.38520, 0.73800", \
            "0.15970, 0.19290, 0.25610, 0.40140, 0.75430", \
            "0.19560, 0.22890, 0.29230, 0.43800, 0.79110", \
            "0.30160, 0.33470, 0.39600, 0.54100, 0.89390", \
            "0.46490, 0.51200, 0.59390, 0.75250, 1.10260");
        }
        rise_transition (delay_5x5) {
          values ("0.17200, 0.21460, 0.30070, 0.50890, 1.03380", \
            "0.17130, 0.21430, 0.30050, 0.50880, 1.03380", \
            "0.16870, 0.21190, 0.29970, 0.50870, 1.03370", \
            "0.19830, 0.23450, 0.31090, 0.50840, 1.03350", \
            "0.28900, 0.33030, 0.40120, 0.56720, 1.04000");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("41.21640, 45.28350, 53.38350, 72.76536, 120.85560", \
            "40.91580, 45.01008, 53.13528, 72.54198, 120.62160", \
            "40.70214, 44.80362, 52.96068, 72.41832, 120.47400", \
            "40.95504, 44.95896, 52.99794, 72.34236, 120.05820", \
            "42.36750, 46.19106, 53.92206, 72.75996, 118.61280");
        }
        fall_power (power_5x5) {
          values ("5.69767, 1.65395, -1.00000, -1.00000, -1.00000", \
            "4.95625, 1.05097, -1.00000, -1.00000, -1.00000", \
            "4.64616, 0.77893, -1.00000, -1.00000, -1.00000", \
            "4.25335, 0.32674, -1.00000, -1.00000, -1.00000", \
            "4.69618, 0.74583, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_errlatch_1) {
    area : 20.0192;
    cell_leakage_power : 0.09222;
    leakage_power () {
      when : "!E&!CLK&!CLR_B&!Q";
      value : 0.13254;
    }
    leakage_power () {
      when : "!E&CLK&!CLR_B&!Q";
      value : 0.13254;
    }
    leakage_power () {
      when : "E&!CLK&!CLR_B&!Q";
      value : 0.13255;
    }
    leakage_power () {
      when : "E&CLK&!CLR_B&!Q";
      value : 0.13270;
    }
    leakage_power () {
      when : "!E&!CLK&CLR_B&!Q";
      value : 0.13278;
    }
    leakage_power () {
      when : "!E&CLK&CLR_B&!Q";
      value : 0.13407;
    }
    leakage_power () {
      when : "E&!CLK&CLR_B&!Q";
      value : 0.13382;
    }
    leakage_power () {
      when : "!E&!CLK&CLR_B&Q";
      value : 0.02085;
    }
    leakage_power () {
      when : "!E&CLK&CLR_B&Q";
      value : 0.02085;
    }
    leakage_power () {
      when : "E&!CLK&CLR_B&Q";
      value : 0.02085;
    }
    leakage_power () {
      when : "E&CLK&CLR_B&Q";
      value : 0.02085;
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
      capacitance : 0.00060;
      min_pulse_width_high : 0.17692;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00102;
      min_pulse_width_high : 0.17318;
    }
    pin (CLR_B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00182;
      min_pulse_width_low : 0.19564;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_falling;
        rise_constraint (scalar) {
          values ("0.18848");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : recovery_falling;
        rise_constraint (scalar) {
          values ("0.19824");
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
          values ("0.20058, 0.22770, 0.27602, 0.38096, 0.62783", \
            "0.21198, 0.23904, 0.28735, 0.39228, 0.63920", \
            "0.24054, 0.26727, 0.31542, 0.42027, 0.66735", \
            "0.32245, 0.34993, 0.39869, 0.50413, 0.75193", \
            "0.46240, 0.49230, 0.54481, 0.65537, 0.90857");
        }
        rise_transition (delay_5x5) {
          values ("0.08467, 0.10880, 0.15710, 0.27445, 0.57473", \
            "0.08484, 0.10887, 0.15714, 0.27435, 0.57475", \
            "0.08464, 0.10868, 0.15672, 0.27455, 0.57483", \
            "0.08590, 0.11036, 0.15821, 0.27512, 0.57485", \
            "0.09365, 0.11750, 0.16417, 0.27941, 0.57651");
        }
      }
      timing () {
        related_pin : "E";
        timing_type : preset;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.19463, 0.22163, 0.27003, 0.37513, 0.62213", \
            "0.20840, 0.23540, 0.28370, 0.38870, 0.63580", \
            "0.24490, 0.27180, 0.31990, 0.42470, 0.67190", \
            "0.35377, 0.38097, 0.42937, 0.53447, 0.78197", \
            "0.54080, 0.57070, 0.62320, 0.73350, 0.98590");
        }
        rise_transition (delay_5x5) {
          values ("0.08490, 0.10880, 0.15700, 0.27440, 0.57480", \
            "0.08480, 0.10870, 0.15700, 0.27450, 0.57480", \
            "0.08490, 0.10880, 0.15710, 0.27450, 0.57480", \
            "0.08690, 0.11050, 0.15790, 0.27470, 0.57480", \
            "0.09300, 0.11680, 0.16310, 0.27820, 0.57560");
        }
      }
      timing () {
        related_pin : "CLR_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          values ("0.21263, 0.22853, 0.25433, 0.30493, 0.41313", \
            "0.22950, 0.24530, 0.27120, 0.32190, 0.43010", \
            "0.26740, 0.28310, 0.30910, 0.35980, 0.46800", \
            "0.37297, 0.38887, 0.41487, 0.46577, 0.57427", \
            "0.54200, 0.56010, 0.58880, 0.64330, 0.75440");
        }
        fall_transition (delay_5x5) {
          values ("0.05350, 0.06520, 0.08600, 0.13520, 0.26070", \
            "0.05320, 0.06490, 0.08610, 0.13520, 0.26090", \
            "0.05310, 0.06440, 0.08600, 0.13500, 0.26090", \
            "0.05370, 0.06530, 0.08660, 0.13550, 0.26090", \
            "0.06570, 0.07600, 0.09660, 0.14350, 0.26530");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("27.97812, 29.43540, 31.87584, 36.87444, 47.73240", \
            "28.22328, 29.58030, 32.04198, 37.03662, 47.90700", \
            "29.38788, 30.77460, 33.17184, 38.14668, 49.04820", \
            "34.14312, 35.56692, 37.99764, 42.99552, 54.00360", \
            "43.90956, 45.41544, 47.99178, 53.27532, 64.72440");
        }
      }
      internal_power () {
        related_pin : "E";
        rise_power (power_5x5) {
          values ("27.94932, 29.38662, 31.83930, 36.86292, 47.75760", \
            "28.29420, 29.64150, 32.10822, 37.11816, 48.02400", \
            "29.79684, 31.19832, 33.58188, 38.55366, 49.48200", \
            "36.30744, 37.65888, 40.03146, 44.95680, 55.92060", \
            "48.81744, 50.26212, 52.85718, 58.06656, 69.43140");
        }
      }
      internal_power () {
        related_pin : "CLR_B";
        fall_power (power_5x5) {
          values ("27.24228, 27.49464, 27.76284, 28.16838, 28.52568", \
            "27.01170, 27.29520, 27.60084, 27.99936, 28.35162", \
            "27.04734, 27.22572, 27.50670, 27.90522, 28.27818", \
            "27.01548, 27.11628, 27.43272, 27.82224, 28.26216", \
            "27.72972, 27.75240, 27.98460, 28.30122, 28.75158");
        }
      }
    }
  }
  cell (me_npmix_xor2_1) {
    area : 20.0192;
    cell_leakage_power : 6730.67056;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 0.00290;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 0.00281;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 0.00281;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 0.00253;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.10675;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.20413;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 53844.84000;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.20254;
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
      capacitance : 0.00163;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.02070");
        }
        fall_constraint (scalar) {
          values ("-0.01055");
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
      capacitance : 0.00473;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00801");
        }
        fall_constraint (scalar) {
          values ("-0.02070");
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
      capacitance : 0.00577;
      min_pulse_width_high : 0.51223;
      min_pulse_width_low : 0.29055;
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
          values ("0.11074, 0.13855, 0.19328, 0.32414, 0.65274", \
            "0.11692, 0.14423, 0.19847, 0.32875, 0.65677", \
            "0.12880, 0.15414, 0.20609, 0.33328, 0.65803", \
            "0.14525, 0.17122, 0.22242, 0.34479, 0.65723", \
            "0.15090, 0.18192, 0.23824, 0.36361, 0.67051");
        }
        fall_transition (delay_5x5) {
          values ("0.11163, 0.14951, 0.22577, 0.41364, 0.89235", \
            "0.10648, 0.14236, 0.21783, 0.40429, 0.88131", \
            "0.10008, 0.13220, 0.20109, 0.38053, 0.85031", \
            "0.11411, 0.14082, 0.19745, 0.34670, 0.77918", \
            "0.15645, 0.18342, 0.23594, 0.36345, 0.72159");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.12342, 0.15311, 0.21084, 0.34670, 0.68312", \
            "0.13850, 0.16845, 0.22652, 0.36281, 0.69948", \
            "0.17475, 0.20442, 0.26239, 0.39891, 0.73597", \
            "0.27511, 0.30851, 0.36650, 0.50165, 0.83809", \
            "0.41863, 0.46719, 0.55119, 0.71201, 1.04661");
        }
        rise_transition (delay_5x5) {
          values ("0.17805, 0.22323, 0.31297, 0.52543, 1.03900", \
            "0.17784, 0.22312, 0.31294, 0.52547, 1.03900", \
            "0.17920, 0.22282, 0.31271, 0.52543, 1.03899", \
            "0.22190, 0.25742, 0.33292, 0.52821, 1.03891", \
            "0.32772, 0.36718, 0.43560, 0.59909, 1.02066");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("37.23138, 41.34078, 49.49478, 68.95134, 117.51120", \
            "36.85590, 40.99680, 49.20300, 68.72076, 117.26460", \
            "36.69264, 40.80276, 49.00518, 68.55282, 116.95860", \
            "37.20384, 41.17428, 49.19220, 68.48550, 115.96500", \
            "39.12678, 42.88068, 50.43600, 68.43204, 112.51980");
        }
        fall_power (power_5x5) {
          values ("4.61034, 2.31392, -1.00000, -1.00000, -1.00000", \
            "3.58159, 1.26254, -1.00000, -1.00000, -1.00000", \
            "2.11979, -0.86742, -1.00000, -1.00000, -1.00000", \
            "1.00690, -1.00000, -1.00000, -1.00000, -1.00000", \
            "0.96241, -1.00000, -1.00000, -1.00000, -1.00000");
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
          values ("0.15100, 0.19650, 0.28220, 0.47830, 0.94710", \
            "0.17010, 0.21170, 0.29420, 0.48770, 0.95460", \
            "0.19930, 0.23380, 0.31070, 0.50000, 0.96330", \
            "0.22700, 0.25830, 0.33320, 0.51780, 0.97410", \
            "0.19360, 0.23790, 0.32490, 0.52360, 0.96880");
        }
        fall_transition (delay_5x5) {
          values ("0.25780, 0.33110, 0.46620, 0.77020, 1.49010", \
            "0.27990, 0.34200, 0.46750, 0.76460, 1.48030", \
            "0.30740, 0.34880, 0.45670, 0.74280, 1.45140", \
            "0.30620, 0.32480, 0.41210, 0.67540, 1.36090", \
            "0.23000, 0.26700, 0.35250, 0.58040, 1.19050");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.15880, 0.18820, 0.24580, 0.38170, 0.71870", \
            "0.17460, 0.20410, 0.26190, 0.39800, 0.73500", \
            "0.21110, 0.24050, 0.29830, 0.43450, 0.77160", \
            "0.31650, 0.34560, 0.40230, 0.53770, 0.87400", \
            "0.48100, 0.52350, 0.59930, 0.74920, 1.08260");
        }
        rise_transition (delay_5x5) {
          values ("0.21490, 0.25860, 0.34470, 0.54740, 1.05140", \
            "0.21450, 0.25840, 0.34460, 0.54730, 1.05140", \
            "0.21270, 0.25700, 0.34410, 0.54720, 1.05140", \
            "0.24220, 0.27950, 0.35580, 0.54770, 1.05120", \
            "0.34360, 0.38000, 0.44580, 0.60760, 1.02110");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("38.34018, 42.38298, 50.47722, 69.88086, 119.69640", \
            "38.02338, 42.08436, 50.20686, 69.64272, 119.67840", \
            "37.87938, 41.92830, 50.05332, 69.50412, 119.81880", \
            "38.25216, 42.19848, 50.18886, 69.42168, 120.09420", \
            "39.87738, 43.63884, 51.21342, 69.10272, 119.77200");
        }
        fall_power (power_5x5) {
          values ("7.30724, 6.44787, 4.34225, -1.00000, -1.00000", \
            "7.34026, 6.37688, 4.16241, -1.00000, -1.00000", \
            "7.26602, 6.10666, 3.62021, -1.00000, -1.00000", \
            "6.56248, 4.75718, 1.59752, -1.00000, -1.00000", \
            "4.13995, 1.77134, -1.00000, -1.00000, -1.00000");
        }
      }
    }
  }
  cell (me_ssdl_xor2_1) {
    area : 36.2848;
    cell_leakage_power : 57684.73456;
    leakage_power () {
      when : "!CLK&!A&!B";
      value : 115163.28000;
    }
    leakage_power () {
      when : "!CLK&!A&B";
      value : 115210.44000;
    }
    leakage_power () {
      when : "!CLK&A&!B";
      value : 115851.78000;
    }
    leakage_power () {
      when : "!CLK&A&B";
      value : 115251.84000;
    }
    leakage_power () {
      when : "CLK&!A&!B";
      value : 0.11514;
    }
    leakage_power () {
      when : "CLK&!A&B";
      value : 0.13379;
    }
    leakage_power () {
      when : "CLK&A&!B";
      value : 0.13379;
    }
    leakage_power () {
      when : "CLK&A&B";
      value : 0.15374;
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
      capacitance : 0.00421;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.20020");
        }
        fall_constraint (scalar) {
          values ("0.21289");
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
      capacitance : 0.00357;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.16465");
        }
        fall_constraint (scalar) {
          values ("0.18750");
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
      capacitance : 0.01168;
      min_pulse_width_high : 0.10928;
      min_pulse_width_low : 0.13469;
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
          values ("0.03433, 0.05138, 0.08433, 0.16133, 0.34799", \
            "0.04276, 0.06074, 0.09410, 0.17084, 0.35731", \
            "0.05137, 0.07555, 0.11340, 0.19045, 0.37690", \
            "0.05200, 0.08979, 0.14500, 0.24147, 0.43409", \
            "0.02289, 0.07921, 0.16054, 0.29767, 0.53738");
        }
        fall_transition (delay_5x5) {
          values ("0.02678, 0.05000, 0.09395, 0.19663, 0.45120", \
            "0.03120, 0.05200, 0.09343, 0.19600, 0.45080", \
            "0.04580, 0.06340, 0.10010, 0.19630, 0.45030", \
            "0.07360, 0.09660, 0.13760, 0.22400, 0.45640", \
            "0.11870, 0.15070, 0.20200, 0.30160, 0.51790");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.06699, 0.10459, 0.17751, 0.34885, 0.77423", \
            "0.08356, 0.12070, 0.19399, 0.36592, 0.79167", \
            "0.12295, 0.15925, 0.23163, 0.40363, 0.82983", \
            "0.20279, 0.25818, 0.34004, 0.51017, 0.93579", \
            "0.31951, 0.39842, 0.51913, 0.72715, 1.15091");
        }
        rise_transition (delay_5x5) {
          values ("0.06973, 0.12444, 0.23138, 0.48671, 1.12478", \
            "0.07034, 0.12440, 0.23147, 0.48673, 1.12478", \
            "0.08304, 0.12832, 0.23112, 0.48659, 1.12473", \
            "0.12951, 0.17477, 0.25658, 0.48825, 1.12469", \
            "0.18734, 0.25593, 0.35488, 0.55143, 1.01146");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("499.88880, 504.10800, 512.32680, 531.82620, 580.30740", \
            "493.46100, 497.65140, 505.90620, 525.46860, 573.99300", \
            "480.60360, 484.69320, 492.88140, 512.45640, 561.02220", \
            "445.95180, 449.84880, 457.81560, 477.19080, 525.60540", \
            "377.37360, 381.07980, 388.77840, 407.78280, 455.35140");
        }
        fall_power (power_5x5) {
          values ("-1.00000, -1.00000, -1.00000, -1.00000, -1.00000", \
            "-0.66050, -1.00000, -1.00000, -1.00000, -1.00000", \
            "3.57061, -0.36648, -1.00000, -1.00000, -1.00000", \
            "16.33613, 12.26959, 4.21616, -1.00000, -1.00000", \
            "43.26642, 38.92662, 30.58200, 10.98522, -1.00000");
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
          values ("0.03090, 0.04830, 0.08150, 0.15830, 0.34460", \
            "0.03930, 0.05790, 0.09120, 0.16780, 0.35390", \
            "0.04770, 0.07260, 0.11070, 0.18780, 0.37400", \
            "0.04730, 0.08610, 0.14210, 0.23910, 0.43150", \
            "0.01750, 0.07490, 0.15700, 0.29480, 0.53430");
        }
        fall_transition (delay_5x5) {
          values ("0.02470, 0.04890, 0.09250, 0.19520, 0.45000", \
            "0.03010, 0.05070, 0.09170, 0.19480, 0.44960", \
            "0.04410, 0.06260, 0.09920, 0.19510, 0.44920", \
            "0.07230, 0.09610, 0.13720, 0.22340, 0.45570", \
            "0.11840, 0.15000, 0.20180, 0.30160, 0.51980");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.06370, 0.10100, 0.17380, 0.34510, 0.77040", \
            "0.08020, 0.11740, 0.19050, 0.36220, 0.78790", \
            "0.11950, 0.15600, 0.22840, 0.40010, 0.82620", \
            "0.19830, 0.25440, 0.33700, 0.50700, 0.93240", \
            "0.31340, 0.39340, 0.51510, 0.72400, 1.14760");
        }
        rise_transition (delay_5x5) {
          values ("0.06730, 0.12110, 0.22820, 0.48370, 1.12180", \
            "0.06680, 0.12120, 0.22810, 0.48370, 1.12170", \
            "0.08050, 0.12590, 0.22790, 0.48360, 1.12170", \
            "0.12640, 0.17250, 0.25420, 0.48530, 1.12160", \
            "0.18310, 0.25240, 0.35250, 0.54910, 1.12640");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ("500.58900, 504.80280, 513.01440, 532.50660, 580.97160", \
            "494.30160, 498.47940, 506.71620, 526.26240, 574.75980", \
            "481.54140, 485.61300, 493.78320, 513.33480, 561.86100", \
            "446.88060, 450.76680, 458.71920, 478.07460, 526.43160", \
            "378.28080, 381.97260, 389.65680, 408.63420, 456.12180");
        }
        fall_power (power_5x5) {
          values ("-1.00000, -1.00000, -1.00000, -1.00000, -1.00000", \
            "-0.80757, -1.00000, -1.00000, -1.00000, -1.00000", \
            "3.46838, -0.48825, -1.00000, -1.00000, -1.00000", \
            "16.33811, 12.22889, 4.14117, -1.00000, -1.00000", \
            "43.45074, 39.05712, 30.66282, 11.01762, -1.00000");
        }
      }
    }
  }
}
