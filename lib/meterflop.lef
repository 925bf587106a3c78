# meterflop.lef: abstracts of the meterflop cells, written by Magic 8.3 `lef write`
# (tclsh flow/lef_lib.tcl); read after the sky130_fd_sc_hd tech LEF.
VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE meterflop_dh
  SYMMETRY X Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END meterflop_dh

MACRO me_dcsl_xor2_1
  CLASS CORE ;
  FOREIGN me_dcsl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.105 3.995 1.275 ;
        RECT 5.205 1.105 5.685 1.275 ;
        RECT 8.115 1.105 8.595 1.275 ;
      LAYER met1 ;
        RECT 3.750 1.060 4.070 1.320 ;
        RECT 5.130 1.060 5.450 1.320 ;
        RECT 8.350 1.060 8.670 1.320 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 3.975 1.535 4.455 1.705 ;
        RECT 4.285 1.275 4.455 1.535 ;
        RECT 8.425 1.535 8.905 1.705 ;
        RECT 8.425 1.445 8.595 1.535 ;
        RECT 4.285 1.105 4.765 1.275 ;
      LAYER met1 ;
        RECT 4.210 1.290 4.530 2.000 ;
        RECT 8.350 1.505 8.670 2.000 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 2.595 1.105 3.075 1.275 ;
      LAYER met1 ;
        RECT 0.990 0.720 1.310 1.735 ;
        RECT 2.830 0.720 3.150 1.305 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.319200 ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.125 3.075 2.465 ;
        RECT 0.605 1.105 1.085 1.275 ;
        RECT 2.445 0.255 2.615 0.595 ;
      LAYER met1 ;
        RECT 0.530 1.075 0.850 2.000 ;
        RECT 2.370 0.395 2.690 2.000 ;
        RECT 2.830 1.740 3.150 2.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.319200 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.125 1.235 2.465 ;
        RECT 3.055 1.535 3.535 1.705 ;
        RECT 1.525 0.255 1.695 0.595 ;
      LAYER met1 ;
        RECT 0.990 2.080 1.310 2.340 ;
        RECT 1.450 0.395 1.770 2.340 ;
        RECT 3.290 1.505 3.610 2.340 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 9.660 2.805 ;
        RECT 0.605 2.135 0.775 2.635 ;
        RECT 1.525 2.135 1.695 2.635 ;
        RECT 2.445 2.135 2.615 2.635 ;
        RECT 3.365 2.135 3.535 2.635 ;
        RECT 8.425 2.135 8.595 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.085 4.455 0.585 ;
        RECT 6.125 0.085 6.295 0.585 ;
        RECT 8.425 0.085 8.595 0.585 ;
        RECT 0.000 -0.085 9.660 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.660 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 3.750 1.260 4.070 1.320 ;
        RECT 5.130 1.260 5.450 1.320 ;
        RECT 8.350 1.260 8.670 1.320 ;
        RECT 3.750 1.120 8.670 1.260 ;
        RECT 3.750 1.060 4.070 1.120 ;
        RECT 5.130 1.060 5.450 1.120 ;
        RECT 8.350 1.060 8.670 1.120 ;
        RECT 4.210 1.940 4.530 2.000 ;
        RECT 8.350 1.940 8.670 2.000 ;
        RECT 4.210 1.800 8.670 1.940 ;
        RECT 4.210 1.740 4.530 1.800 ;
        RECT 8.350 1.740 8.670 1.800 ;
        RECT 0.990 0.920 1.310 0.980 ;
        RECT 2.830 0.920 3.150 0.980 ;
        RECT 0.990 0.780 3.150 0.920 ;
        RECT 0.990 0.720 1.310 0.780 ;
        RECT 2.830 0.720 3.150 0.780 ;
        RECT 0.530 1.940 0.850 2.000 ;
        RECT 2.370 1.940 2.690 2.000 ;
        RECT 2.830 1.940 3.150 2.000 ;
        RECT 0.530 1.800 3.150 1.940 ;
        RECT 0.530 1.740 0.850 1.800 ;
        RECT 2.370 1.740 2.690 1.800 ;
        RECT 2.830 1.740 3.150 1.800 ;
        RECT 0.990 2.280 1.310 2.340 ;
        RECT 1.450 2.280 1.770 2.340 ;
        RECT 3.290 2.280 3.610 2.340 ;
        RECT 0.990 2.140 3.610 2.280 ;
        RECT 0.990 2.080 1.310 2.140 ;
        RECT 1.450 2.080 1.770 2.140 ;
        RECT 3.290 2.080 3.610 2.140 ;
      LAYER li1 ;
        RECT 7.965 2.125 8.135 2.465 ;
        RECT 8.885 2.125 9.055 2.465 ;
        RECT 4.745 1.535 5.225 1.705 ;
        RECT 5.815 1.535 6.295 1.705 ;
        RECT 6.585 1.535 7.065 1.705 ;
        RECT 6.125 1.275 6.295 1.535 ;
        RECT 6.125 1.105 6.605 1.275 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.065 0.255 1.235 0.585 ;
        RECT 2.905 0.255 3.075 0.585 ;
        RECT 3.365 0.255 3.535 0.595 ;
        RECT 3.825 0.255 3.995 0.585 ;
        RECT 4.745 0.255 4.915 0.585 ;
        RECT 5.205 0.255 5.375 0.595 ;
        RECT 5.665 0.255 5.835 0.585 ;
        RECT 6.585 0.255 6.755 0.585 ;
        RECT 7.045 0.255 7.215 0.595 ;
        RECT 7.965 0.255 8.135 0.595 ;
        RECT 8.885 0.255 9.055 0.595 ;
      LAYER met1 ;
        RECT 4.670 1.400 4.990 1.735 ;
        RECT 0.530 0.380 0.850 0.640 ;
        RECT 3.290 0.395 3.610 0.980 ;
        RECT 5.130 0.380 5.450 0.640 ;
        RECT 6.050 0.380 6.370 1.520 ;
        RECT 6.510 1.400 6.830 1.735 ;
        RECT 6.970 0.395 7.290 0.980 ;
        RECT 7.890 0.395 8.210 2.325 ;
        RECT 8.810 0.380 9.130 2.325 ;
      LAYER met2 ;
        RECT 4.670 1.600 4.990 1.660 ;
        RECT 6.510 1.600 6.830 1.660 ;
        RECT 7.890 1.600 8.210 1.660 ;
        RECT 4.670 1.460 8.210 1.600 ;
        RECT 4.670 1.400 4.990 1.460 ;
        RECT 6.510 1.400 6.830 1.460 ;
        RECT 7.890 1.400 8.210 1.460 ;
        RECT 3.290 0.920 3.610 0.980 ;
        RECT 6.970 0.920 7.290 0.980 ;
        RECT 3.290 0.780 7.290 0.920 ;
        RECT 3.290 0.720 3.610 0.780 ;
        RECT 6.970 0.720 7.290 0.780 ;
        RECT 0.530 0.580 0.850 0.640 ;
        RECT 5.130 0.580 5.450 0.640 ;
        RECT 0.530 0.440 5.450 0.580 ;
        RECT 0.530 0.380 0.850 0.440 ;
        RECT 5.130 0.380 5.450 0.440 ;
        RECT 6.050 0.580 6.370 0.640 ;
        RECT 8.810 0.580 9.130 0.640 ;
        RECT 6.050 0.440 9.130 0.580 ;
        RECT 6.050 0.380 6.370 0.440 ;
        RECT 8.810 0.380 9.130 0.440 ;
  END
END me_dcsl_xor2_1

MACRO me_dcvsl_xor2_1
  CLASS CORE ;
  FOREIGN me_dcvsl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.216000 ;
    PORT
      LAYER li1 ;
        RECT 0.755 1.105 1.235 1.275 ;
        RECT 4.285 1.105 4.765 1.275 ;
      LAYER met1 ;
        RECT 0.990 1.060 1.310 1.320 ;
        RECT 4.210 1.060 4.530 1.320 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.291000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 1.065 1.445 1.235 1.535 ;
        RECT 2.445 1.105 3.845 1.275 ;
      LAYER met1 ;
        RECT 0.990 1.505 1.310 2.340 ;
        RECT 2.370 1.075 2.690 2.340 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.535 5.225 1.705 ;
        RECT 6.275 1.105 6.755 1.275 ;
      LAYER met1 ;
        RECT 4.670 0.380 4.990 1.735 ;
        RECT 6.510 0.380 6.830 1.305 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.285200 ;
    PORT
      LAYER li1 ;
        RECT 5.205 2.125 5.375 2.465 ;
        RECT 5.665 1.535 6.145 1.705 ;
        RECT 2.905 0.255 3.075 0.595 ;
      LAYER met1 ;
        RECT 2.830 0.395 3.150 2.340 ;
        RECT 5.130 2.080 5.450 2.340 ;
        RECT 5.590 1.505 5.910 2.340 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.285200 ;
    PORT
      LAYER li1 ;
        RECT 6.125 2.125 6.295 2.465 ;
        RECT 5.205 1.105 5.685 1.275 ;
        RECT 3.825 0.255 3.995 0.595 ;
      LAYER met1 ;
        RECT 3.750 0.395 4.070 1.660 ;
        RECT 5.130 1.075 5.450 1.660 ;
        RECT 6.050 1.400 6.370 2.325 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.820 2.805 ;
        RECT 1.065 2.135 1.235 2.635 ;
        RECT 4.745 2.135 4.915 2.635 ;
        RECT 5.665 2.135 5.835 2.635 ;
        RECT 6.585 2.135 6.755 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 0.585 ;
        RECT 5.205 0.085 5.375 0.585 ;
        RECT 5.665 0.085 5.835 0.585 ;
        RECT 6.125 0.085 6.295 0.585 ;
        RECT 0.000 -0.085 7.820 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 0.990 1.260 1.310 1.320 ;
        RECT 4.210 1.260 4.530 1.320 ;
        RECT 0.990 1.120 4.530 1.260 ;
        RECT 0.990 1.060 1.310 1.120 ;
        RECT 4.210 1.060 4.530 1.120 ;
        RECT 0.990 2.280 1.310 2.340 ;
        RECT 2.370 2.280 2.690 2.340 ;
        RECT 0.990 2.140 2.690 2.280 ;
        RECT 0.990 2.080 1.310 2.140 ;
        RECT 2.370 2.080 2.690 2.140 ;
        RECT 4.670 0.580 4.990 0.640 ;
        RECT 6.510 0.580 6.830 0.640 ;
        RECT 4.670 0.440 6.830 0.580 ;
        RECT 4.670 0.380 4.990 0.440 ;
        RECT 6.510 0.380 6.830 0.440 ;
        RECT 2.830 2.280 3.150 2.340 ;
        RECT 5.130 2.280 5.450 2.340 ;
        RECT 5.590 2.280 5.910 2.340 ;
        RECT 2.830 2.140 5.910 2.280 ;
        RECT 2.830 2.080 3.150 2.140 ;
        RECT 5.130 2.080 5.450 2.140 ;
        RECT 5.590 2.080 5.910 2.140 ;
        RECT 3.750 1.600 4.070 1.660 ;
        RECT 5.130 1.600 5.450 1.660 ;
        RECT 6.050 1.600 6.370 1.660 ;
        RECT 3.750 1.460 6.370 1.600 ;
        RECT 3.750 1.400 4.070 1.460 ;
        RECT 5.130 1.400 5.450 1.460 ;
        RECT 6.050 1.400 6.370 1.460 ;
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.465 ;
        RECT 1.525 2.125 1.695 2.465 ;
        RECT 3.055 1.535 4.305 1.705 ;
        RECT 6.585 1.535 7.065 1.705 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 2.445 0.255 2.615 0.595 ;
        RECT 3.365 0.255 3.535 0.595 ;
        RECT 4.285 0.255 4.455 0.595 ;
        RECT 4.745 0.255 4.915 0.585 ;
        RECT 6.585 0.255 6.755 0.585 ;
        RECT 7.045 0.255 7.215 0.595 ;
      LAYER met1 ;
        RECT 0.530 0.395 0.850 2.325 ;
        RECT 1.450 0.395 1.770 2.325 ;
        RECT 3.290 1.400 3.610 1.735 ;
        RECT 6.510 1.505 6.830 2.000 ;
        RECT 2.370 0.380 2.690 0.640 ;
        RECT 3.290 0.395 3.610 0.980 ;
        RECT 4.210 0.380 4.530 0.640 ;
        RECT 6.970 0.395 7.290 0.980 ;
      LAYER met2 ;
        RECT 0.530 1.940 0.850 2.000 ;
        RECT 6.510 1.940 6.830 2.000 ;
        RECT 0.530 1.800 6.830 1.940 ;
        RECT 0.530 1.740 0.850 1.800 ;
        RECT 6.510 1.740 6.830 1.800 ;
        RECT 1.450 1.600 1.770 1.660 ;
        RECT 3.290 1.600 3.610 1.660 ;
        RECT 1.450 1.460 3.610 1.600 ;
        RECT 1.450 1.400 1.770 1.460 ;
        RECT 3.290 1.400 3.610 1.460 ;
        RECT 3.290 0.920 3.610 0.980 ;
        RECT 6.970 0.920 7.290 0.980 ;
        RECT 3.290 0.780 7.290 0.920 ;
        RECT 3.290 0.720 3.610 0.780 ;
        RECT 6.970 0.720 7.290 0.780 ;
        RECT 2.370 0.580 2.690 0.640 ;
        RECT 4.210 0.580 4.530 0.640 ;
        RECT 2.370 0.440 4.530 0.580 ;
        RECT 2.370 0.380 2.690 0.440 ;
        RECT 4.210 0.380 4.530 0.440 ;
  END
END me_dcvsl_xor2_1

MACRO me_dlymon_1
  CLASS CORE ;
  FOREIGN me_dlymon_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 0.755 1.105 1.235 1.275 ;
      LAYER met1 ;
        RECT 0.990 1.075 1.310 1.735 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.155 2.465 ;
        RECT 1.985 0.255 2.155 0.595 ;
      LAYER met1 ;
        RECT 1.910 0.395 2.230 2.325 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 1.525 2.135 1.695 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.085 1.695 0.585 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.465 ;
        RECT 1.065 2.135 1.235 2.465 ;
        RECT 1.525 1.105 2.005 1.275 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.065 0.255 1.235 0.585 ;
      LAYER met1 ;
        RECT 0.530 0.380 0.850 2.325 ;
        RECT 1.450 0.380 1.770 1.305 ;
      LAYER met2 ;
        RECT 0.530 0.580 0.850 0.640 ;
        RECT 1.450 0.580 1.770 0.640 ;
        RECT 0.530 0.440 1.770 0.580 ;
        RECT 0.530 0.380 0.850 0.440 ;
        RECT 1.450 0.380 1.770 0.440 ;
  END
END me_dlymon_1

MACRO me_edcvsl_xor2_1
  CLASS CORE ;
  FOREIGN me_edcvsl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 4.435 1.535 4.915 1.705 ;
        RECT 4.745 1.445 4.915 1.535 ;
      LAYER met1 ;
        RECT 0.990 1.505 1.310 2.340 ;
        RECT 4.670 1.505 4.990 2.340 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.268500 ;
    PORT
      LAYER li1 ;
        RECT 2.135 1.535 3.385 1.705 ;
        RECT 2.905 1.445 3.075 1.535 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.314250 ;
    PORT
      LAYER li1 ;
        RECT 5.355 1.535 6.755 1.705 ;
        RECT 6.585 1.275 6.755 1.535 ;
        RECT 2.595 1.105 3.075 1.275 ;
        RECT 6.585 1.105 7.065 1.275 ;
      LAYER met1 ;
        RECT 2.830 1.075 3.150 2.000 ;
        RECT 5.590 1.505 5.910 2.000 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    ANTENNADIFFAREA 0.287200 ;
    PORT
      LAYER li1 ;
        RECT 6.125 2.125 6.295 2.465 ;
        RECT 7.195 1.535 7.675 1.705 ;
        RECT 6.125 0.255 6.295 0.595 ;
      LAYER met1 ;
        RECT 6.050 0.395 6.370 2.325 ;
        RECT 7.430 1.505 7.750 2.000 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.141000 ;
    ANTENNADIFFAREA 0.287200 ;
    PORT
      LAYER li1 ;
        RECT 7.045 2.125 7.215 2.465 ;
        RECT 5.665 1.105 6.145 1.275 ;
        RECT 7.045 0.255 7.215 0.595 ;
      LAYER met1 ;
        RECT 5.590 0.380 5.910 1.305 ;
        RECT 6.970 0.380 7.290 2.325 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 8.280 2.805 ;
        RECT 2.905 2.135 3.075 2.635 ;
        RECT 4.745 2.135 4.915 2.635 ;
        RECT 5.665 2.135 5.835 2.635 ;
        RECT 6.585 2.135 6.755 2.635 ;
        RECT 7.505 2.135 7.675 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.085 3.075 0.585 ;
        RECT 4.745 0.085 4.915 0.585 ;
        RECT 0.000 -0.085 8.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 0.990 2.280 1.310 2.340 ;
        RECT 4.670 2.280 4.990 2.340 ;
        RECT 0.990 2.140 4.990 2.280 ;
        RECT 0.990 2.080 1.310 2.140 ;
        RECT 4.670 2.080 4.990 2.140 ;
        RECT 2.830 1.940 3.150 2.000 ;
        RECT 5.590 1.940 5.910 2.000 ;
        RECT 2.830 1.800 5.910 1.940 ;
        RECT 2.830 1.740 3.150 1.800 ;
        RECT 5.590 1.740 5.910 1.800 ;
        RECT 6.050 1.940 6.370 2.000 ;
        RECT 7.430 1.940 7.750 2.000 ;
        RECT 6.050 1.800 7.750 1.940 ;
        RECT 6.050 1.740 6.370 1.800 ;
        RECT 7.430 1.740 7.750 1.800 ;
        RECT 5.590 0.580 5.910 0.640 ;
        RECT 6.970 0.580 7.290 0.640 ;
        RECT 5.590 0.440 7.290 0.580 ;
        RECT 5.590 0.380 5.910 0.440 ;
        RECT 6.970 0.380 7.290 0.440 ;
      LAYER li1 ;
        RECT 3.365 2.125 3.535 2.465 ;
        RECT 4.285 2.125 4.455 2.465 ;
        RECT 0.755 1.105 1.235 1.275 ;
        RECT 1.675 1.105 2.155 1.275 ;
        RECT 4.745 1.105 5.225 1.275 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.065 0.255 1.235 0.585 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 1.985 0.255 2.155 0.585 ;
        RECT 2.445 0.255 2.615 0.595 ;
        RECT 3.365 0.255 3.535 0.595 ;
        RECT 4.285 0.255 4.455 0.595 ;
        RECT 5.205 0.255 5.375 0.585 ;
        RECT 5.665 0.255 5.835 0.585 ;
        RECT 7.505 0.255 7.675 0.595 ;
      LAYER met1 ;
        RECT 0.530 0.395 0.850 1.660 ;
        RECT 0.990 0.720 1.310 1.305 ;
        RECT 1.450 0.395 1.770 1.320 ;
        RECT 1.910 0.380 2.230 1.305 ;
        RECT 2.370 0.395 2.690 1.660 ;
        RECT 3.290 0.395 3.610 2.325 ;
        RECT 4.210 0.380 4.530 2.325 ;
        RECT 4.670 1.060 4.990 1.320 ;
        RECT 7.430 0.395 7.750 1.320 ;
      LAYER met2 ;
        RECT 0.530 1.600 0.850 1.660 ;
        RECT 2.370 1.600 2.690 1.660 ;
        RECT 0.530 1.460 2.690 1.600 ;
        RECT 0.530 1.400 0.850 1.460 ;
        RECT 2.370 1.400 2.690 1.460 ;
        RECT 1.450 1.260 1.770 1.320 ;
        RECT 4.670 1.260 4.990 1.320 ;
        RECT 7.430 1.260 7.750 1.320 ;
        RECT 1.450 1.120 7.750 1.260 ;
        RECT 1.450 1.060 1.770 1.120 ;
        RECT 4.670 1.060 4.990 1.120 ;
        RECT 7.430 1.060 7.750 1.120 ;
        RECT 0.990 0.920 1.310 0.980 ;
        RECT 3.290 0.920 3.610 0.980 ;
        RECT 0.990 0.780 3.610 0.920 ;
        RECT 0.990 0.720 1.310 0.780 ;
        RECT 3.290 0.720 3.610 0.780 ;
        RECT 1.910 0.580 2.230 0.640 ;
        RECT 4.210 0.580 4.530 0.640 ;
        RECT 1.910 0.440 4.530 0.580 ;
        RECT 1.910 0.380 2.230 0.440 ;
        RECT 4.210 0.380 4.530 0.440 ;
  END
END me_edcvsl_xor2_1

MACRO me_err4_1
  CLASS CORE ;
  FOREIGN me_err4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.580 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 0.755 1.105 1.235 1.275 ;
        RECT 6.275 1.105 6.755 1.275 ;
      LAYER met1 ;
        RECT 0.990 1.060 1.310 1.320 ;
        RECT 6.510 1.060 6.830 1.320 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 6.585 1.535 7.065 1.705 ;
        RECT 1.065 1.445 1.235 1.535 ;
      LAYER met1 ;
        RECT 0.990 1.505 1.310 2.000 ;
        RECT 6.510 1.505 6.830 2.000 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.105 7.525 1.275 ;
        RECT 9.035 1.105 9.515 1.275 ;
      LAYER met1 ;
        RECT 6.970 1.060 7.290 1.320 ;
        RECT 9.270 1.060 9.590 1.320 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236250 ;
    PORT
      LAYER li1 ;
        RECT 7.505 1.535 7.985 1.705 ;
        RECT 9.345 1.535 9.825 1.705 ;
        RECT 9.345 1.445 9.515 1.535 ;
      LAYER met1 ;
        RECT 7.430 1.505 7.750 2.000 ;
        RECT 9.270 1.505 9.590 2.000 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.316500 ;
    PORT
      LAYER li1 ;
        RECT 4.895 1.535 5.375 1.705 ;
        RECT 5.205 1.275 5.375 1.535 ;
        RECT 5.205 1.105 5.685 1.275 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.320700 ;
    PORT
      LAYER li1 ;
        RECT 5.665 2.125 5.835 2.465 ;
        RECT 4.435 1.105 4.765 1.275 ;
        RECT 4.515 0.935 4.685 1.105 ;
        RECT 2.445 0.765 5.835 0.935 ;
        RECT 2.445 0.255 2.615 0.765 ;
      LAYER met1 ;
        RECT 5.590 0.735 5.910 2.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.523900 ;
    PORT
      LAYER li1 ;
        RECT 4.745 2.125 4.915 2.465 ;
        RECT 5.815 1.535 6.295 1.705 ;
        RECT 6.585 0.255 6.755 0.595 ;
        RECT 7.505 0.255 7.675 0.595 ;
      LAYER met1 ;
        RECT 4.670 0.380 4.990 2.325 ;
        RECT 6.050 0.380 6.370 1.735 ;
        RECT 6.510 0.380 6.830 0.640 ;
        RECT 7.430 0.380 7.750 0.640 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 10.580 2.805 ;
        RECT 1.065 2.135 1.235 2.635 ;
        RECT 4.285 2.135 4.455 2.635 ;
        RECT 5.205 2.135 5.375 2.635 ;
        RECT 6.125 2.135 6.295 2.635 ;
        RECT 9.345 2.135 9.515 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 10.580 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.770 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 0.585 ;
        RECT 5.205 0.085 5.375 0.585 ;
        RECT 9.345 0.085 9.515 0.585 ;
        RECT 0.000 -0.085 10.580 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 0.990 1.260 1.310 1.320 ;
        RECT 6.510 1.260 6.830 1.320 ;
        RECT 0.990 1.120 6.830 1.260 ;
        RECT 0.990 1.060 1.310 1.120 ;
        RECT 6.510 1.060 6.830 1.120 ;
        RECT 0.990 1.940 1.310 2.000 ;
        RECT 6.510 1.940 6.830 2.000 ;
        RECT 0.990 1.800 6.830 1.940 ;
        RECT 0.990 1.740 1.310 1.800 ;
        RECT 6.510 1.740 6.830 1.800 ;
        RECT 6.970 1.260 7.290 1.320 ;
        RECT 9.270 1.260 9.590 1.320 ;
        RECT 6.970 1.120 9.590 1.260 ;
        RECT 6.970 1.060 7.290 1.120 ;
        RECT 9.270 1.060 9.590 1.120 ;
        RECT 7.430 1.940 7.750 2.000 ;
        RECT 9.270 1.940 9.590 2.000 ;
        RECT 7.430 1.800 9.590 1.940 ;
        RECT 7.430 1.740 7.750 1.800 ;
        RECT 9.270 1.740 9.590 1.800 ;
        RECT 4.670 0.580 4.990 0.640 ;
        RECT 6.050 0.580 6.370 0.640 ;
        RECT 6.510 0.580 6.830 0.640 ;
        RECT 7.430 0.580 7.750 0.640 ;
        RECT 4.670 0.440 7.750 0.580 ;
        RECT 4.670 0.380 4.990 0.440 ;
        RECT 6.050 0.380 6.370 0.440 ;
        RECT 6.510 0.380 6.830 0.440 ;
        RECT 7.430 0.380 7.750 0.440 ;
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.465 ;
        RECT 1.525 2.125 1.695 2.465 ;
        RECT 8.885 2.125 9.055 2.465 ;
        RECT 9.805 2.125 9.975 2.465 ;
        RECT 2.905 1.535 3.385 1.705 ;
        RECT 3.825 1.535 4.305 1.705 ;
        RECT 2.445 1.105 2.925 1.275 ;
        RECT 3.365 1.105 3.845 1.275 ;
        RECT 6.125 0.765 8.135 0.935 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 2.905 0.255 3.075 0.585 ;
        RECT 3.365 0.255 3.535 0.585 ;
        RECT 3.825 0.255 3.995 0.585 ;
        RECT 4.285 0.255 4.455 0.585 ;
        RECT 4.745 0.255 4.915 0.585 ;
        RECT 5.665 0.255 5.835 0.585 ;
        RECT 6.125 0.255 6.295 0.765 ;
        RECT 7.045 0.255 7.215 0.765 ;
        RECT 7.965 0.255 8.135 0.765 ;
        RECT 8.885 0.255 9.055 0.595 ;
        RECT 9.805 0.255 9.975 0.595 ;
      LAYER met1 ;
        RECT 0.530 0.380 0.850 2.325 ;
        RECT 1.450 0.395 1.770 2.325 ;
        RECT 2.370 0.380 2.690 1.305 ;
        RECT 2.830 0.720 3.150 1.735 ;
        RECT 3.750 1.400 4.070 1.735 ;
        RECT 3.290 0.720 3.610 1.305 ;
        RECT 8.810 0.395 9.130 2.325 ;
        RECT 9.730 0.395 10.050 2.325 ;
      LAYER met2 ;
        RECT 3.750 1.600 4.070 1.660 ;
        RECT 9.730 1.600 10.050 1.660 ;
        RECT 3.750 1.460 10.050 1.600 ;
        RECT 3.750 1.400 4.070 1.460 ;
        RECT 9.730 1.400 10.050 1.460 ;
        RECT 1.450 0.920 1.770 0.980 ;
        RECT 2.830 0.920 3.150 0.980 ;
        RECT 1.450 0.780 3.150 0.920 ;
        RECT 1.450 0.720 1.770 0.780 ;
        RECT 2.830 0.720 3.150 0.780 ;
        RECT 3.290 0.920 3.610 0.980 ;
        RECT 8.810 0.920 9.130 0.980 ;
        RECT 3.290 0.780 9.130 0.920 ;
        RECT 3.290 0.720 3.610 0.780 ;
        RECT 8.810 0.720 9.130 0.780 ;
        RECT 0.530 0.580 0.850 0.640 ;
        RECT 2.370 0.580 2.690 0.640 ;
        RECT 0.530 0.440 2.690 0.580 ;
        RECT 0.530 0.380 0.850 0.440 ;
        RECT 2.370 0.380 2.690 0.440 ;
  END
END me_err4_1

MACRO me_errlatch_1
  CLASS CORE ;
  FOREIGN me_errlatch_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE meterflop_dh ;
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 1.085 1.275 ;
    END
  END E
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.545 1.705 ;
        RECT 1.065 1.445 1.235 1.535 ;
    END
  END CLK
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 4.165 1.085 4.335 ;
    END
  END CLR_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.489000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 4.845 1.695 5.185 ;
        RECT 1.985 2.975 2.155 3.315 ;
        RECT 2.905 2.975 3.075 3.315 ;
        RECT 2.445 1.535 2.925 1.705 ;
      LAYER met1 ;
        RECT 1.450 4.800 1.770 5.060 ;
        RECT 1.910 3.115 2.230 5.060 ;
        RECT 2.830 3.115 3.150 5.060 ;
        RECT 2.370 1.060 2.690 1.735 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.805 1.235 3.305 ;
        RECT 2.445 2.805 2.615 3.305 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 2.445 2.135 2.615 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
    PORT
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
        RECT 1.065 4.855 1.235 5.355 ;
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.305 ;
    END
    PORT
      LAYER pwell ;
        RECT 0.000 4.135 3.680 5.440 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 1.450 5.000 1.770 5.060 ;
        RECT 1.910 5.000 2.230 5.060 ;
        RECT 2.830 5.000 3.150 5.060 ;
        RECT 1.450 4.860 3.150 5.000 ;
        RECT 1.450 4.800 1.770 4.860 ;
        RECT 1.910 4.800 2.230 4.860 ;
        RECT 2.830 4.800 3.150 4.860 ;
        RECT 2.370 1.260 2.690 1.320 ;
        RECT 2.920 1.260 3.060 4.800 ;
        RECT 2.370 1.120 3.060 1.260 ;
        RECT 2.370 1.060 2.690 1.120 ;
      LAYER li1 ;
        RECT 0.605 4.845 0.775 5.185 ;
        RECT 2.135 4.165 2.465 4.335 ;
        RECT 2.215 3.905 2.385 4.165 ;
        RECT 1.065 3.735 1.545 3.905 ;
        RECT 2.215 3.735 2.925 3.905 ;
        RECT 0.605 2.975 0.775 3.315 ;
        RECT 2.905 2.125 3.075 2.465 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.065 0.255 1.235 0.585 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 2.445 0.255 2.615 0.595 ;
        RECT 2.905 0.255 3.075 0.595 ;
      LAYER met1 ;
        RECT 0.530 4.800 0.850 5.060 ;
        RECT 0.530 3.115 0.850 4.380 ;
        RECT 0.990 3.705 1.310 4.380 ;
        RECT 2.370 3.705 2.690 4.380 ;
        RECT 0.530 0.395 0.850 0.980 ;
        RECT 1.450 0.380 1.770 0.640 ;
        RECT 2.370 0.380 2.690 0.640 ;
        RECT 2.830 0.395 3.150 2.325 ;
      LAYER met2 ;
        RECT 0.530 5.000 0.850 5.060 ;
        RECT 0.160 4.860 0.850 5.000 ;
        RECT 0.160 0.580 0.300 4.860 ;
        RECT 0.530 4.800 0.850 4.860 ;
        RECT 0.530 4.320 0.850 4.380 ;
        RECT 0.990 4.320 1.310 4.380 ;
        RECT 2.370 4.320 2.690 4.380 ;
        RECT 0.530 4.180 2.690 4.320 ;
        RECT 0.530 4.120 0.850 4.180 ;
        RECT 0.990 4.120 1.310 4.180 ;
        RECT 2.370 4.120 2.690 4.180 ;
        RECT 0.620 0.980 0.760 4.120 ;
        RECT 0.530 0.920 0.850 0.980 ;
        RECT 2.830 0.920 3.150 0.980 ;
        RECT 0.530 0.780 3.150 0.920 ;
        RECT 0.530 0.720 0.850 0.780 ;
        RECT 2.830 0.720 3.150 0.780 ;
        RECT 1.450 0.580 1.770 0.640 ;
        RECT 2.370 0.580 2.690 0.640 ;
        RECT 0.160 0.440 2.690 0.580 ;
        RECT 1.450 0.380 1.770 0.440 ;
        RECT 2.370 0.380 2.690 0.440 ;
  END
END me_errlatch_1

MACRO me_npmix_xor2_1
  CLASS CORE ;
  FOREIGN me_npmix_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.177000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.535 4.305 1.705 ;
        RECT 3.825 1.445 3.995 1.535 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.354000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.535 2.005 1.705 ;
        RECT 3.055 1.105 3.535 1.275 ;
      LAYER met1 ;
        RECT 0.530 1.060 0.850 1.735 ;
        RECT 3.290 1.060 3.610 1.320 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.258750 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.535 2.925 1.705 ;
        RECT 2.135 1.105 2.615 1.275 ;
        RECT 4.435 1.105 4.915 1.275 ;
      LAYER met1 ;
        RECT 2.370 1.075 2.690 2.340 ;
        RECT 4.670 1.075 4.990 2.340 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.611450 ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.125 3.075 2.465 ;
        RECT 5.665 2.125 5.835 2.465 ;
        RECT 5.665 1.535 6.605 1.705 ;
        RECT 2.905 0.255 3.075 0.595 ;
        RECT 5.665 0.255 5.835 0.595 ;
      LAYER met1 ;
        RECT 2.830 0.395 3.150 2.325 ;
        RECT 5.590 0.395 5.910 2.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    ANTENNADIFFAREA 0.611450 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.155 2.465 ;
        RECT 6.585 2.125 6.755 2.465 ;
        RECT 5.815 1.105 6.755 1.275 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 6.585 0.255 6.755 0.595 ;
      LAYER met1 ;
        RECT 0.530 0.380 0.850 0.640 ;
        RECT 1.910 0.380 2.230 2.325 ;
        RECT 6.510 0.380 6.830 2.325 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 2.445 2.135 2.615 2.635 ;
        RECT 6.125 2.135 6.295 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.085 4.915 0.585 ;
        RECT 0.000 -0.085 7.360 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.360 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 0.530 1.260 0.850 1.320 ;
        RECT 3.290 1.260 3.610 1.320 ;
        RECT 0.530 1.120 3.610 1.260 ;
        RECT 0.530 1.060 0.850 1.120 ;
        RECT 3.290 1.060 3.610 1.120 ;
        RECT 2.370 2.280 2.690 2.340 ;
        RECT 4.670 2.280 4.990 2.340 ;
        RECT 2.370 2.140 4.990 2.280 ;
        RECT 2.370 2.080 2.690 2.140 ;
        RECT 4.670 2.080 4.990 2.140 ;
        RECT 2.830 1.600 3.150 1.660 ;
        RECT 5.590 1.600 5.910 1.660 ;
        RECT 2.830 1.460 5.910 1.600 ;
        RECT 2.830 1.400 3.150 1.460 ;
        RECT 5.590 1.400 5.910 1.460 ;
        RECT 0.530 0.580 0.850 0.640 ;
        RECT 1.910 0.580 2.230 0.640 ;
        RECT 6.510 0.580 6.830 0.640 ;
        RECT 0.530 0.440 6.830 0.580 ;
        RECT 0.530 0.380 0.850 0.440 ;
        RECT 1.910 0.380 2.230 0.440 ;
        RECT 6.510 0.380 6.830 0.440 ;
      LAYER li1 ;
        RECT 1.525 2.125 1.695 2.465 ;
        RECT 3.365 2.125 3.535 2.465 ;
        RECT 3.825 2.135 3.995 2.465 ;
        RECT 4.285 2.125 4.455 2.465 ;
        RECT 1.065 0.255 1.235 0.595 ;
        RECT 3.365 0.255 3.535 0.585 ;
        RECT 3.825 0.255 3.995 0.595 ;
        RECT 4.285 0.255 4.455 0.595 ;
        RECT 6.125 0.255 6.295 0.595 ;
      LAYER met1 ;
        RECT 0.990 0.395 1.310 2.000 ;
        RECT 1.450 0.720 1.770 2.325 ;
        RECT 3.290 1.740 3.610 2.325 ;
        RECT 3.750 0.395 4.070 0.980 ;
        RECT 4.210 0.395 4.530 2.325 ;
        RECT 6.050 0.395 6.370 0.980 ;
      LAYER met2 ;
        RECT 0.990 1.940 1.310 2.000 ;
        RECT 3.290 1.940 3.610 2.000 ;
        RECT 0.990 1.800 3.610 1.940 ;
        RECT 0.990 1.740 1.310 1.800 ;
        RECT 3.290 1.740 3.610 1.800 ;
        RECT 1.450 0.920 1.770 0.980 ;
        RECT 3.750 0.920 4.070 0.980 ;
        RECT 1.450 0.780 4.070 0.920 ;
        RECT 1.450 0.720 1.770 0.780 ;
        RECT 3.750 0.720 4.070 0.780 ;
        RECT 4.210 0.920 4.530 0.980 ;
        RECT 6.050 0.920 6.370 0.980 ;
        RECT 4.210 0.780 6.370 0.920 ;
        RECT 4.210 0.720 4.530 0.780 ;
        RECT 6.050 0.720 6.370 0.780 ;
  END
END me_npmix_xor2_1

MACRO me_ssdl_xor2_1
  CLASS CORE ;
  FOREIGN me_ssdl_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.545 1.275 ;
        RECT 3.825 1.105 4.305 1.275 ;
      LAYER met1 ;
        RECT 0.990 0.380 1.310 1.305 ;
        RECT 3.750 0.380 4.070 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.288000 ;
    PORT
      LAYER li1 ;
        RECT 4.895 1.105 7.525 1.275 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.615000 ;
    PORT
      LAYER li1 ;
        RECT 0.755 1.535 1.235 1.705 ;
        RECT 7.505 1.535 7.985 1.705 ;
        RECT 11.645 1.535 12.125 1.705 ;
        RECT 1.065 1.445 1.235 1.535 ;
        RECT 11.645 1.275 11.815 1.535 ;
        RECT 10.415 1.105 11.815 1.275 ;
      LAYER met1 ;
        RECT 0.990 1.505 1.310 2.340 ;
        RECT 7.430 1.505 7.750 2.340 ;
        RECT 11.570 1.505 11.890 2.340 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.280200 ;
    PORT
      LAYER li1 ;
        RECT 11.185 2.125 11.355 2.465 ;
        RECT 10.725 0.255 10.895 0.595 ;
      LAYER met1 ;
        RECT 10.650 0.380 10.970 0.640 ;
        RECT 11.110 0.380 11.430 2.325 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.280200 ;
    PORT
      LAYER li1 ;
        RECT 12.105 2.125 12.275 2.465 ;
        RECT 12.565 0.255 12.735 0.595 ;
      LAYER met1 ;
        RECT 12.030 0.380 12.350 2.325 ;
        RECT 12.490 0.380 12.810 0.640 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 13.340 2.805 ;
        RECT 1.065 2.135 1.235 2.635 ;
        RECT 7.505 2.135 7.675 2.635 ;
        RECT 8.425 2.135 8.595 2.635 ;
        RECT 10.725 2.135 10.895 2.635 ;
        RECT 11.645 2.135 11.815 2.635 ;
        RECT 12.565 2.135 12.735 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.530 2.910 ;
    END
  END VPB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 0.585 ;
        RECT 3.365 0.085 3.535 0.585 ;
        RECT 7.505 0.085 7.675 0.585 ;
        RECT 11.645 0.085 11.815 0.585 ;
        RECT 0.000 -0.085 13.340 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.340 1.305 ;
    END
  END VNB
  OBS
      LAYER met2 ;
        RECT 0.990 0.580 1.310 0.640 ;
        RECT 3.750 0.580 4.070 0.640 ;
        RECT 0.990 0.440 4.070 0.580 ;
        RECT 0.990 0.380 1.310 0.440 ;
        RECT 3.750 0.380 4.070 0.440 ;
        RECT 0.990 2.280 1.310 2.340 ;
        RECT 7.430 2.280 7.750 2.340 ;
        RECT 11.570 2.280 11.890 2.340 ;
        RECT 0.990 2.140 11.890 2.280 ;
        RECT 0.990 2.080 1.310 2.140 ;
        RECT 7.430 2.080 7.750 2.140 ;
        RECT 11.570 2.080 11.890 2.140 ;
        RECT 10.650 0.580 10.970 0.640 ;
        RECT 11.110 0.580 11.430 0.640 ;
        RECT 10.650 0.440 11.430 0.580 ;
        RECT 10.650 0.380 10.970 0.440 ;
        RECT 11.110 0.380 11.430 0.440 ;
        RECT 12.030 0.580 12.350 0.640 ;
        RECT 12.490 0.580 12.810 0.640 ;
        RECT 12.030 0.440 12.810 0.580 ;
        RECT 12.030 0.380 12.350 0.440 ;
        RECT 12.490 0.380 12.810 0.440 ;
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.465 ;
        RECT 1.525 2.125 1.695 2.465 ;
        RECT 7.045 2.125 7.215 2.465 ;
        RECT 7.965 2.125 8.135 2.465 ;
        RECT 8.885 2.125 9.055 2.465 ;
        RECT 10.265 2.125 10.435 2.465 ;
        RECT 1.525 1.535 2.925 1.705 ;
        RECT 3.365 1.535 3.845 1.705 ;
        RECT 4.435 1.535 7.215 1.705 ;
        RECT 8.425 1.535 9.825 1.705 ;
        RECT 10.725 1.535 11.205 1.705 ;
        RECT 3.365 1.275 3.535 1.535 ;
        RECT 3.055 1.105 3.535 1.275 ;
        RECT 7.965 1.105 8.445 1.275 ;
        RECT 12.255 1.105 12.735 1.275 ;
        RECT 0.605 0.255 0.775 0.595 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 2.445 0.255 2.615 0.935 ;
        RECT 2.905 0.255 3.075 0.585 ;
        RECT 3.825 0.255 3.995 0.585 ;
        RECT 4.285 0.255 4.455 0.595 ;
        RECT 4.745 0.255 4.915 0.595 ;
        RECT 5.205 0.255 5.375 0.935 ;
        RECT 5.665 0.255 5.835 0.935 ;
        RECT 6.125 0.255 6.295 0.595 ;
        RECT 7.045 0.255 7.215 0.595 ;
        RECT 7.965 0.255 8.135 0.595 ;
        RECT 8.425 0.255 8.595 0.595 ;
        RECT 9.345 0.255 9.515 0.935 ;
        RECT 9.805 0.255 9.975 0.595 ;
        RECT 11.185 0.255 11.355 0.585 ;
        RECT 12.105 0.255 12.275 0.585 ;
      LAYER met1 ;
        RECT 0.530 0.395 0.850 2.325 ;
        RECT 1.450 0.395 1.770 2.325 ;
        RECT 3.290 1.060 3.610 1.735 ;
        RECT 2.370 0.720 2.690 0.980 ;
        RECT 4.210 0.380 4.530 0.640 ;
        RECT 4.670 0.395 4.990 2.000 ;
        RECT 5.130 0.720 5.450 0.980 ;
        RECT 5.590 0.735 5.910 1.320 ;
        RECT 6.050 0.380 6.370 0.640 ;
        RECT 6.970 0.395 7.290 2.325 ;
        RECT 7.890 1.740 8.210 2.325 ;
        RECT 7.890 1.060 8.210 1.320 ;
        RECT 7.890 0.380 8.210 0.640 ;
        RECT 8.350 0.395 8.670 2.000 ;
        RECT 8.810 1.060 9.130 2.325 ;
        RECT 9.270 0.735 9.590 1.320 ;
        RECT 10.190 1.060 10.510 2.325 ;
        RECT 10.650 1.505 10.970 2.000 ;
        RECT 12.490 1.060 12.810 1.320 ;
        RECT 9.730 0.380 10.050 0.640 ;
      LAYER met2 ;
        RECT 4.670 1.940 4.990 2.000 ;
        RECT 7.890 1.940 8.210 2.000 ;
        RECT 8.350 1.940 8.670 2.000 ;
        RECT 10.650 1.940 10.970 2.000 ;
        RECT 4.670 1.800 10.970 1.940 ;
        RECT 4.670 1.740 4.990 1.800 ;
        RECT 7.890 1.740 8.210 1.800 ;
        RECT 8.350 1.740 8.670 1.800 ;
        RECT 10.650 1.740 10.970 1.800 ;
        RECT 0.530 1.260 0.850 1.320 ;
        RECT 3.290 1.260 3.610 1.320 ;
        RECT 0.530 1.120 3.610 1.260 ;
        RECT 0.530 1.060 0.850 1.120 ;
        RECT 3.290 1.060 3.610 1.120 ;
        RECT 5.590 1.260 5.910 1.320 ;
        RECT 7.890 1.260 8.210 1.320 ;
        RECT 8.810 1.260 9.130 1.320 ;
        RECT 9.270 1.260 9.590 1.320 ;
        RECT 10.190 1.260 10.510 1.320 ;
        RECT 12.490 1.260 12.810 1.320 ;
        RECT 5.590 1.120 12.810 1.260 ;
        RECT 5.590 1.060 5.910 1.120 ;
        RECT 7.890 1.060 8.210 1.120 ;
        RECT 8.810 1.060 9.130 1.120 ;
        RECT 9.270 1.060 9.590 1.120 ;
        RECT 10.190 1.060 10.510 1.120 ;
        RECT 12.490 1.060 12.810 1.120 ;
        RECT 2.370 0.920 2.690 0.980 ;
        RECT 5.130 0.920 5.450 0.980 ;
        RECT 2.370 0.780 5.450 0.920 ;
        RECT 2.370 0.720 2.690 0.780 ;
        RECT 5.130 0.720 5.450 0.780 ;
        RECT 4.210 0.580 4.530 0.640 ;
        RECT 6.050 0.580 6.370 0.640 ;
        RECT 4.210 0.440 6.370 0.580 ;
        RECT 4.210 0.380 4.530 0.440 ;
        RECT 6.050 0.380 6.370 0.440 ;
        RECT 7.890 0.580 8.210 0.640 ;
        RECT 9.730 0.580 10.050 0.640 ;
        RECT 7.890 0.440 10.050 0.580 ;
        RECT 7.890 0.380 8.210 0.440 ;
        RECT 9.730 0.380 10.050 0.440 ;
  END
END me_ssdl_xor2_1

END LIBRARY
