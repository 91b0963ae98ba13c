# rf32x8_2r1w abstract: views/gen_lef.tcl (Magic lef write -hide -pinonly); SIZE = the GDS bounding box
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rf32x8_2r1w
  CLASS BLOCK ;
  FOREIGN rf32x8_2r1w ;
  ORIGIN 0.000 0.365 ;
  SIZE 52.135 BY 114.300 ;
  PIN RCLK0
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 14.150 -0.365 14.450 0.140 ;
    END
  END RCLK0
  PIN RCLK1
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 3.300 -0.365 3.600 0.140 ;
    END
  END RCLK1
  PIN WCLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 6.100 -0.365 6.400 0.140 ;
    END
  END WCLK
  PIN R0_PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 11.780 -0.365 11.920 0.140 ;
    END
  END R0_PA0
  PIN R0_PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 16.330 -0.365 16.470 0.140 ;
    END
  END R0_PA1
  PIN R0_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 15.980 -0.365 16.120 0.140 ;
    END
  END R0_PA2
  PIN R0_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 11.430 -0.365 11.570 0.140 ;
    END
  END R0_PA3
  PIN R0_PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 12.130 -0.365 12.270 0.140 ;
    END
  END R0_PB0
  PIN R0_PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 12.480 -0.365 12.620 0.140 ;
    END
  END R0_PB1
  PIN R0_PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.180 -0.365 13.320 0.140 ;
    END
  END R0_PB2
  PIN R0_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.530 -0.365 13.670 0.140 ;
    END
  END R0_PB3
  PIN R0_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 13.880 -0.365 14.020 0.140 ;
    END
  END R0_PB4
  PIN R0_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 14.930 -0.365 15.070 0.140 ;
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
        RECT 16.680 -0.365 16.820 0.140 ;
    END
  END R0_PB7
  PIN R1_PA0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 0.930 -0.365 1.070 0.140 ;
    END
  END R1_PA0
  PIN R1_PA1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 5.480 -0.365 5.620 0.140 ;
    END
  END R1_PA1
  PIN R1_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 5.130 -0.365 5.270 0.140 ;
    END
  END R1_PA2
  PIN R1_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.268000 ;
    PORT
      LAYER met2 ;
        RECT 0.580 -0.365 0.720 0.140 ;
    END
  END R1_PA3
  PIN R1_PB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 1.280 -0.365 1.420 0.140 ;
    END
  END R1_PB0
  PIN R1_PB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 1.980 -0.365 2.120 0.140 ;
    END
  END R1_PB1
  PIN R1_PB2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 2.330 -0.365 2.470 0.140 ;
    END
  END R1_PB2
  PIN R1_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 2.680 -0.365 2.820 0.140 ;
    END
  END R1_PB3
  PIN R1_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 3.030 -0.365 3.170 0.140 ;
    END
  END R1_PB4
  PIN R1_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 4.430 -0.365 4.570 0.140 ;
    END
  END R1_PB5
  PIN R1_PB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 4.780 -0.365 4.920 0.140 ;
    END
  END R1_PB6
  PIN R1_PB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 5.830 -0.365 5.970 0.140 ;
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
        RECT 7.230 -0.365 7.370 0.140 ;
    END
  END W_PA1
  PIN W_PA2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 6.530 -0.365 6.670 0.140 ;
    END
  END W_PA2
  PIN W_PA3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.016000 ;
    PORT
      LAYER met2 ;
        RECT 8.630 -0.365 8.770 0.140 ;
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
        RECT 8.980 -0.365 9.120 0.140 ;
    END
  END W_PB2
  PIN W_PB3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 9.330 -0.365 9.470 0.140 ;
    END
  END W_PB3
  PIN W_PB4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 9.680 -0.365 9.820 0.140 ;
    END
  END W_PB4
  PIN W_PB5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 10.380 -0.365 10.520 0.140 ;
    END
  END W_PB5
  PIN W_PB6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 10.730 -0.365 10.870 0.140 ;
    END
  END W_PB6
  PIN W_PB7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.008000 ;
    PORT
      LAYER met2 ;
        RECT 11.080 -0.365 11.220 0.140 ;
    END
  END W_PB7
  PIN WD0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 22.150 113.435 22.450 113.935 ;
    END
  END WD0
  PIN WD1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 27.970 113.435 28.270 113.935 ;
    END
  END WD1
  PIN WD2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 29.770 113.435 30.070 113.935 ;
    END
  END WD2
  PIN WD3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 35.590 113.435 35.890 113.935 ;
    END
  END WD3
  PIN WD4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 37.390 113.435 37.690 113.935 ;
    END
  END WD4
  PIN WD5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 43.210 113.435 43.510 113.935 ;
    END
  END WD5
  PIN WD6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 45.010 113.435 45.310 113.935 ;
    END
  END WD6
  PIN WD7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met3 ;
        RECT 50.830 113.435 51.130 113.935 ;
    END
  END WD7
  PIN DOUT0_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 22.150 -0.365 22.450 0.135 ;
    END
  END DOUT0_0
  PIN DOUT0_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 27.970 -0.365 28.270 0.135 ;
    END
  END DOUT0_1
  PIN DOUT0_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 29.770 -0.365 30.070 0.135 ;
    END
  END DOUT0_2
  PIN DOUT0_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 35.590 -0.365 35.890 0.135 ;
    END
  END DOUT0_3
  PIN DOUT0_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 37.390 -0.365 37.690 0.135 ;
    END
  END DOUT0_4
  PIN DOUT0_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 43.210 -0.365 43.510 0.135 ;
    END
  END DOUT0_5
  PIN DOUT0_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 45.010 -0.365 45.310 0.135 ;
    END
  END DOUT0_6
  PIN DOUT0_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 50.830 -0.365 51.130 0.135 ;
    END
  END DOUT0_7
  PIN DOUT1_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 24.000 -0.365 24.300 0.135 ;
    END
  END DOUT1_0
  PIN DOUT1_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 26.120 -0.365 26.420 0.135 ;
    END
  END DOUT1_1
  PIN DOUT1_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 31.620 -0.365 31.920 0.135 ;
    END
  END DOUT1_2
  PIN DOUT1_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 33.740 -0.365 34.040 0.135 ;
    END
  END DOUT1_3
  PIN DOUT1_4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 39.240 -0.365 39.540 0.135 ;
    END
  END DOUT1_4
  PIN DOUT1_5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 41.360 -0.365 41.660 0.135 ;
    END
  END DOUT1_5
  PIN DOUT1_6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 46.860 -0.365 47.160 0.135 ;
    END
  END DOUT1_6
  PIN DOUT1_7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.474600 ;
    PORT
      LAYER met3 ;
        RECT 48.980 -0.365 49.280 0.135 ;
    END
  END DOUT1_7
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 9.700 0.935 10.500 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 14.950 0.935 15.750 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 24.810 0.935 25.610 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 32.430 0.935 33.230 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 3.750 0.935 4.550 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 40.050 0.935 40.850 113.935 ;
    END
    PORT
      LAYER met4 ;
        RECT 47.670 0.935 48.470 113.935 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 1.300 -0.365 2.100 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 12.500 -0.365 13.300 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 22.780 -0.365 23.580 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 26.840 -0.365 27.640 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 30.400 -0.365 31.200 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 34.460 -0.365 35.260 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 38.020 -0.365 38.820 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 42.080 -0.365 42.880 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 45.640 -0.365 46.440 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 49.700 -0.365 50.500 112.635 ;
    END
    PORT
      LAYER met4 ;
        RECT 7.250 -0.365 8.050 112.635 ;
    END
  END VGND
  OBS
      LAYER nwell ;
        RECT 0.475 -0.330 49.905 113.900 ;
      LAYER li1 ;
        RECT 0.275 -0.085 52.045 113.655 ;
      LAYER met1 ;
        RECT 0.000 -0.160 52.010 113.730 ;
      LAYER met2 ;
        RECT 0.520 0.420 52.045 113.755 ;
        RECT 3.450 -0.185 4.150 0.420 ;
        RECT 14.300 -0.185 14.650 0.420 ;
        RECT 17.100 -0.185 52.045 0.420 ;
      LAYER met3 ;
        RECT 1.535 113.035 21.750 113.935 ;
        RECT 22.850 113.035 27.570 113.935 ;
        RECT 28.670 113.035 29.370 113.935 ;
        RECT 30.470 113.035 35.190 113.935 ;
        RECT 36.290 113.035 36.990 113.935 ;
        RECT 38.090 113.035 42.810 113.935 ;
        RECT 43.910 113.035 44.610 113.935 ;
        RECT 45.710 113.035 50.430 113.935 ;
        RECT 1.535 0.540 51.145 113.035 ;
        RECT 1.535 -0.365 2.900 0.540 ;
        RECT 4.000 -0.365 5.700 0.540 ;
        RECT 6.800 -0.365 13.750 0.540 ;
        RECT 14.850 0.535 51.145 0.540 ;
        RECT 14.850 -0.365 21.750 0.535 ;
        RECT 22.850 -0.365 23.600 0.535 ;
        RECT 24.700 -0.365 25.720 0.535 ;
        RECT 26.820 -0.365 27.570 0.535 ;
        RECT 28.670 -0.365 29.370 0.535 ;
        RECT 30.470 -0.365 31.220 0.535 ;
        RECT 32.320 -0.365 33.340 0.535 ;
        RECT 34.440 -0.365 35.190 0.535 ;
        RECT 36.290 -0.365 36.990 0.535 ;
        RECT 38.090 -0.365 38.840 0.535 ;
        RECT 39.940 -0.365 40.960 0.535 ;
        RECT 42.060 -0.365 42.810 0.535 ;
        RECT 43.910 -0.365 44.610 0.535 ;
        RECT 45.710 -0.365 46.460 0.535 ;
        RECT 47.560 -0.365 48.580 0.535 ;
        RECT 49.680 -0.365 50.430 0.535 ;
      LAYER met4 ;
        RECT 0.000 112.935 3.750 113.935 ;
        RECT 4.950 113.035 9.300 113.935 ;
        RECT 0.000 0.635 0.900 112.935 ;
        RECT 0.000 -0.365 1.300 0.635 ;
        RECT 2.500 0.535 3.350 112.935 ;
        RECT 4.950 0.535 6.850 113.035 ;
        RECT 2.500 -0.365 6.850 0.535 ;
        RECT 8.450 0.535 9.300 113.035 ;
        RECT 10.900 113.035 14.550 113.935 ;
        RECT 10.900 0.535 12.100 113.035 ;
        RECT 8.450 -0.365 12.100 0.535 ;
        RECT 13.700 0.535 14.550 113.035 ;
        RECT 16.150 113.035 24.410 113.935 ;
        RECT 16.150 0.535 22.380 113.035 ;
        RECT 13.700 -0.365 22.380 0.535 ;
        RECT 23.980 0.535 24.410 113.035 ;
        RECT 26.010 113.035 32.030 113.935 ;
        RECT 26.010 0.535 26.440 113.035 ;
        RECT 23.980 -0.365 26.440 0.535 ;
        RECT 28.040 -0.365 30.000 113.035 ;
        RECT 31.600 0.535 32.030 113.035 ;
        RECT 33.630 113.035 39.650 113.935 ;
        RECT 33.630 0.535 34.060 113.035 ;
        RECT 31.600 -0.365 34.060 0.535 ;
        RECT 35.660 -0.365 37.620 113.035 ;
        RECT 39.220 0.535 39.650 113.035 ;
        RECT 41.250 113.035 47.270 113.935 ;
        RECT 41.250 0.535 41.680 113.035 ;
        RECT 39.220 -0.365 41.680 0.535 ;
        RECT 43.280 -0.365 45.240 113.035 ;
        RECT 46.840 0.535 47.270 113.035 ;
        RECT 48.870 113.035 52.045 113.935 ;
        RECT 48.870 0.535 49.300 113.035 ;
        RECT 46.840 -0.365 49.300 0.535 ;
        RECT 50.900 -0.365 52.045 113.035 ;
  END
END rf32x8_2r1w
END LIBRARY
