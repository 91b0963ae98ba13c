# rf32x8_2r1w abstract: views/gen_lef.tcl (Magic lef write -hide -pinonly); SIZE = the GDS bounding box
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rf32x8_2r1w
  CLASS BLOCK ;
  FOREIGN rf32x8_2r1w ;
  ORIGIN 0.000 0.365 ;
  SIZE 48.025 BY 116.360 ;
  PIN RCLK0
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.945000 ;
    PORT
      LAYER met3 ;
        RECT 6.100 -0.365 6.400 0.140 ;
    END
  END RCLK0
  PIN RCLK1
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.945000 ;
    PORT
      LAYER met3 ;
        RECT 0.850 -0.365 1.150 0.140 ;
    END
  END RCLK1
  PIN WCLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.945000 ;
    PORT
      LAYER met3 ;
        RECT 11.350 -0.365 11.650 0.140 ;
    END
  END WCLK
  PIN R0_PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 12.130 -0.365 12.270 0.140 ;
    END
  END R0_PA0
  PIN R0_PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 12.830 -0.365 12.970 0.140 ;
    END
  END R0_PA1
  PIN R0_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 11.080 -0.365 11.220 0.140 ;
    END
  END R0_PA2
  PIN R0_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 11.780 -0.365 11.920 0.140 ;
    END
  END R0_PA3
  PIN R0_PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.180 -0.365 13.320 0.140 ;
    END
  END R0_PB0
  PIN R0_PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.530 -0.365 13.670 0.140 ;
    END
  END R0_PB1
  PIN R0_PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.880 -0.365 14.020 0.140 ;
    END
  END R0_PB2
  PIN R0_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 14.230 -0.365 14.370 0.140 ;
    END
  END R0_PB3
  PIN R0_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 14.580 -0.365 14.720 0.140 ;
    END
  END R0_PB4
  PIN R0_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 15.280 -0.365 15.420 0.140 ;
    END
  END R0_PB5
  PIN R0_PB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 15.630 -0.365 15.770 0.140 ;
    END
  END R0_PB6
  PIN R0_PB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 15.980 -0.365 16.120 0.140 ;
    END
  END R0_PB7
  PIN R1_PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 1.980 -0.365 2.120 0.140 ;
    END
  END R1_PA0
  PIN R1_PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 2.330 -0.365 2.470 0.140 ;
    END
  END R1_PA1
  PIN R1_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 0.580 -0.365 0.720 0.140 ;
    END
  END R1_PA2
  PIN R1_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 1.280 -0.365 1.420 0.140 ;
    END
  END R1_PA3
  PIN R1_PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 2.680 -0.365 2.820 0.140 ;
    END
  END R1_PB0
  PIN R1_PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 3.030 -0.365 3.170 0.140 ;
    END
  END R1_PB1
  PIN R1_PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 3.380 -0.365 3.520 0.140 ;
    END
  END R1_PB2
  PIN R1_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 3.730 -0.365 3.870 0.140 ;
    END
  END R1_PB3
  PIN R1_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 4.430 -0.365 4.570 0.140 ;
    END
  END R1_PB4
  PIN R1_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 4.780 -0.365 4.920 0.140 ;
    END
  END R1_PB5
  PIN R1_PB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 5.130 -0.365 5.270 0.140 ;
    END
  END R1_PB6
  PIN R1_PB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 5.480 -0.365 5.620 0.140 ;
    END
  END R1_PB7
  PIN W_PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 6.880 -0.365 7.020 0.140 ;
    END
  END W_PA0
  PIN W_PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 7.580 -0.365 7.720 0.140 ;
    END
  END W_PA1
  PIN W_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 5.830 -0.365 5.970 0.140 ;
    END
  END W_PA2
  PIN W_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 6.530 -0.365 6.670 0.140 ;
    END
  END W_PA3
  PIN W_PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 7.930 -0.365 8.070 0.140 ;
    END
  END W_PB0
  PIN W_PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 8.280 -0.365 8.420 0.140 ;
    END
  END W_PB1
  PIN W_PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 8.630 -0.365 8.770 0.140 ;
    END
  END W_PB2
  PIN W_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 8.980 -0.365 9.120 0.140 ;
    END
  END W_PB3
  PIN W_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 9.330 -0.365 9.470 0.140 ;
    END
  END W_PB4
  PIN W_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 10.030 -0.365 10.170 0.140 ;
    END
  END W_PB5
  PIN W_PB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 10.380 -0.365 10.520 0.140 ;
    END
  END W_PB6
  PIN W_PB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 10.730 -0.365 10.870 0.140 ;
    END
  END W_PB7
  PIN WD0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 18.040 115.495 18.340 115.995 ;
    END
  END WD0
  PIN WD1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 23.860 115.495 24.160 115.995 ;
    END
  END WD1
  PIN WD2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 25.660 115.495 25.960 115.995 ;
    END
  END WD2
  PIN WD3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 31.480 115.495 31.780 115.995 ;
    END
  END WD3
  PIN WD4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 33.280 115.495 33.580 115.995 ;
    END
  END WD4
  PIN WD5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 39.100 115.495 39.400 115.995 ;
    END
  END WD5
  PIN WD6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 40.900 115.495 41.200 115.995 ;
    END
  END WD6
  PIN WD7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 46.720 115.495 47.020 115.995 ;
    END
  END WD7
  PIN DOUT0_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 18.040 -0.365 18.340 0.135 ;
    END
  END DOUT0_0
  PIN DOUT0_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 23.860 -0.365 24.160 0.135 ;
    END
  END DOUT0_1
  PIN DOUT0_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 25.660 -0.365 25.960 0.135 ;
    END
  END DOUT0_2
  PIN DOUT0_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 31.480 -0.365 31.780 0.135 ;
    END
  END DOUT0_3
  PIN DOUT0_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 33.280 -0.365 33.580 0.135 ;
    END
  END DOUT0_4
  PIN DOUT0_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 39.100 -0.365 39.400 0.135 ;
    END
  END DOUT0_5
  PIN DOUT0_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 40.900 -0.365 41.200 0.135 ;
    END
  END DOUT0_6
  PIN DOUT0_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 46.720 -0.365 47.020 0.135 ;
    END
  END DOUT0_7
  PIN DOUT1_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 19.890 -0.365 20.190 0.135 ;
    END
  END DOUT1_0
  PIN DOUT1_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 22.010 -0.365 22.310 0.135 ;
    END
  END DOUT1_1
  PIN DOUT1_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 27.510 -0.365 27.810 0.135 ;
    END
  END DOUT1_2
  PIN DOUT1_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 29.630 -0.365 29.930 0.135 ;
    END
  END DOUT1_3
  PIN DOUT1_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 35.130 -0.365 35.430 0.135 ;
    END
  END DOUT1_4
  PIN DOUT1_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 37.250 -0.365 37.550 0.135 ;
    END
  END DOUT1_5
  PIN DOUT1_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 42.750 -0.365 43.050 0.135 ;
    END
  END DOUT1_6
  PIN DOUT1_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 44.870 -0.365 45.170 0.135 ;
    END
  END DOUT1_7
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 14.600 0.935 15.400 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 20.700 0.935 21.500 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 28.320 0.935 29.120 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 35.940 0.935 36.740 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 3.750 0.935 4.550 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 43.560 0.935 44.360 115.995 ;
    END
    PORT
      LAYER met4 ;
        RECT 9.350 0.935 10.150 115.995 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 1.300 -0.365 2.100 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 12.150 -0.365 12.950 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 18.670 -0.365 19.470 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 22.730 -0.365 23.530 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 26.290 -0.365 27.090 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 30.350 -0.365 31.150 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 33.910 -0.365 34.710 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 37.970 -0.365 38.770 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 41.530 -0.365 42.330 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 45.590 -0.365 46.390 114.695 ;
    END
    PORT
      LAYER met4 ;
        RECT 6.900 -0.365 7.700 114.695 ;
    END
  END VGND
  OBS
      LAYER nwell ;
        RECT 0.250 -0.330 45.795 115.960 ;
      LAYER li1 ;
        RECT 0.275 -0.085 47.935 115.715 ;
      LAYER met1 ;
        RECT 0.000 -0.160 47.900 115.790 ;
      LAYER met2 ;
        RECT 0.510 0.420 47.935 115.815 ;
        RECT 16.400 -0.185 47.935 0.420 ;
      LAYER met3 ;
        RECT 0.485 115.095 17.640 115.995 ;
        RECT 18.740 115.095 23.460 115.995 ;
        RECT 24.560 115.095 25.260 115.995 ;
        RECT 26.360 115.095 31.080 115.995 ;
        RECT 32.180 115.095 32.880 115.995 ;
        RECT 33.980 115.095 38.700 115.995 ;
        RECT 39.800 115.095 40.500 115.995 ;
        RECT 41.600 115.095 46.320 115.995 ;
        RECT 0.485 0.540 47.035 115.095 ;
        RECT 1.550 -0.365 5.700 0.540 ;
        RECT 6.800 -0.365 10.950 0.540 ;
        RECT 12.050 0.535 47.035 0.540 ;
        RECT 12.050 -0.365 17.640 0.535 ;
        RECT 18.740 -0.365 19.490 0.535 ;
        RECT 20.590 -0.365 21.610 0.535 ;
        RECT 22.710 -0.365 23.460 0.535 ;
        RECT 24.560 -0.365 25.260 0.535 ;
        RECT 26.360 -0.365 27.110 0.535 ;
        RECT 28.210 -0.365 29.230 0.535 ;
        RECT 30.330 -0.365 31.080 0.535 ;
        RECT 32.180 -0.365 32.880 0.535 ;
        RECT 33.980 -0.365 34.730 0.535 ;
        RECT 35.830 -0.365 36.850 0.535 ;
        RECT 37.950 -0.365 38.700 0.535 ;
        RECT 39.800 -0.365 40.500 0.535 ;
        RECT 41.600 -0.365 42.350 0.535 ;
        RECT 43.450 -0.365 44.470 0.535 ;
        RECT 45.570 -0.365 46.320 0.535 ;
      LAYER met4 ;
        RECT 0.000 114.995 3.750 115.995 ;
        RECT 4.950 115.095 8.950 115.995 ;
        RECT 0.000 0.635 0.900 114.995 ;
        RECT 0.000 -0.365 1.300 0.635 ;
        RECT 2.500 0.535 3.350 114.995 ;
        RECT 4.950 0.535 6.500 115.095 ;
        RECT 2.500 -0.365 6.500 0.535 ;
        RECT 8.100 0.535 8.950 115.095 ;
        RECT 10.550 115.095 14.200 115.995 ;
        RECT 10.550 0.535 11.750 115.095 ;
        RECT 8.100 -0.365 11.750 0.535 ;
        RECT 13.350 0.535 14.200 115.095 ;
        RECT 15.800 115.095 20.300 115.995 ;
        RECT 15.800 0.535 18.270 115.095 ;
        RECT 13.350 -0.365 18.270 0.535 ;
        RECT 19.870 0.535 20.300 115.095 ;
        RECT 21.900 115.095 27.920 115.995 ;
        RECT 21.900 0.535 22.330 115.095 ;
        RECT 19.870 -0.365 22.330 0.535 ;
        RECT 23.930 -0.365 25.890 115.095 ;
        RECT 27.490 0.535 27.920 115.095 ;
        RECT 29.520 115.095 35.540 115.995 ;
        RECT 29.520 0.535 29.950 115.095 ;
        RECT 27.490 -0.365 29.950 0.535 ;
        RECT 31.550 -0.365 33.510 115.095 ;
        RECT 35.110 0.535 35.540 115.095 ;
        RECT 37.140 115.095 43.160 115.995 ;
        RECT 37.140 0.535 37.570 115.095 ;
        RECT 35.110 -0.365 37.570 0.535 ;
        RECT 39.170 -0.365 41.130 115.095 ;
        RECT 42.730 0.535 43.160 115.095 ;
        RECT 44.760 115.095 47.935 115.995 ;
        RECT 44.760 0.535 45.190 115.095 ;
        RECT 42.730 -0.365 45.190 0.535 ;
        RECT 46.790 -0.365 47.935 115.095 ;
  END
END rf32x8_2r1w
END LIBRARY
