VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cal_mux
  CLASS BLOCK ;
  FOREIGN cal_mux ;
  ORIGIN 7.270 3.530 ;
  SIZE 107.760 BY 57.000 ;
  SYMMETRY X Y ;
  PIN IN_A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.075 0.000 1.075 1.500 1.140 1.500 1.140 12.100 1.300 12.100 1.300 1.500 3.100 1.500 3.100 12.100 3.260 12.100 3.260 1.500 5.060 1.500 5.060 12.100 5.220 12.100 5.220 1.500 7.020 1.500 7.020 12.100 7.180 12.100 7.180 1.500 8.980 1.500 8.980 12.100 9.140 12.100 9.140 1.500 10.940 1.500 10.940 12.100 11.100 12.100 11.100 1.500 12.900 1.500 12.900 12.100 13.060 12.100 13.060 1.500 14.860 1.500 14.860 12.100 15.020 12.100 15.020 1.500 16.820 1.500 16.820 12.100 16.980 12.100 16.980 1.500 18.780 1.500 18.780 12.100 18.940 12.100 18.940 1.500 20.740 1.500 20.740 12.100 20.900 12.100 20.900 1.500 22.700 1.500 22.700 12.100 22.860 12.100 22.860 1.500 24.660 1.500 24.660 12.100 24.820 12.100 24.820 1.500 26.620 1.500 26.620 12.100 26.780 12.100 26.780 1.500 28.580 1.500 28.580 12.100 28.740 12.100 28.740 1.500 30.540 1.500 30.540 12.100 30.700 12.100 30.700 1.500 32.500 1.500 32.500 12.100 32.660 12.100 32.660 1.500 34.460 1.500 34.460 12.100 34.620 12.100 34.620 1.500 36.420 1.500 36.420 12.100 36.580 12.100 36.580 1.500 36.645 1.500 36.645 0.000 ;
        POLYGON 3.990 34.100 3.990 44.700 3.925 44.700 3.925 46.200 35.895 46.200 35.895 44.700 35.830 44.700 35.830 34.100 35.670 34.100 35.670 44.700 34.070 44.700 34.070 34.100 33.910 34.100 33.910 44.700 32.310 44.700 32.310 34.100 32.150 34.100 32.150 44.700 30.550 44.700 30.550 34.100 30.390 34.100 30.390 44.700 28.790 44.700 28.790 34.100 28.630 34.100 28.630 44.700 27.030 44.700 27.030 34.100 26.870 34.100 26.870 44.700 25.270 44.700 25.270 34.100 25.110 34.100 25.110 44.700 23.510 44.700 23.510 34.100 23.350 34.100 23.350 44.700 21.750 44.700 21.750 34.100 21.590 34.100 21.590 44.700 19.990 44.700 19.990 34.100 19.830 34.100 19.830 44.700 18.230 44.700 18.230 34.100 18.070 34.100 18.070 44.700 16.470 44.700 16.470 34.100 16.310 34.100 16.310 44.700 14.710 44.700 14.710 34.100 14.550 34.100 14.550 44.700 12.950 44.700 12.950 34.100 12.790 34.100 12.790 44.700 11.190 44.700 11.190 34.100 11.030 34.100 11.030 44.700 9.430 44.700 9.430 34.100 9.270 34.100 9.270 44.700 7.670 44.700 7.670 34.100 7.510 34.100 7.510 44.700 5.910 44.700 5.910 34.100 5.750 34.100 5.750 44.700 4.150 44.700 4.150 34.100 ;
      LAYER Metal2 ;
        RECT 1.075 0.000 36.645 1.500 ;
        RECT 3.925 44.700 35.895 46.200 ;
      LAYER Metal3 ;
        RECT 1.075 -3.000 36.645 1.500 ;
        RECT 3.925 44.700 35.895 49.200 ;
      LAYER Metal4 ;
        RECT 1.075 -3.000 36.645 1.500 ;
        RECT 3.925 44.700 35.895 49.200 ;
      LAYER Metal5 ;
        RECT 1.075 -3.000 36.645 1.500 ;
        RECT 3.925 1.500 8.925 44.700 ;
        RECT 30.895 1.500 35.895 44.700 ;
        RECT 3.925 44.700 35.895 49.200 ;
    END
  END IN_A
  PIN IN_B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 42.995 0.000 42.995 1.500 43.060 1.500 43.060 12.100 43.220 12.100 43.220 1.500 45.020 1.500 45.020 12.100 45.180 12.100 45.180 1.500 46.980 1.500 46.980 12.100 47.140 12.100 47.140 1.500 48.940 1.500 48.940 12.100 49.100 12.100 49.100 1.500 50.900 1.500 50.900 12.100 51.060 12.100 51.060 1.500 52.860 1.500 52.860 12.100 53.020 12.100 53.020 1.500 54.820 1.500 54.820 12.100 54.980 12.100 54.980 1.500 56.780 1.500 56.780 12.100 56.940 12.100 56.940 1.500 58.740 1.500 58.740 12.100 58.900 12.100 58.900 1.500 60.700 1.500 60.700 12.100 60.860 12.100 60.860 1.500 62.660 1.500 62.660 12.100 62.820 12.100 62.820 1.500 64.620 1.500 64.620 12.100 64.780 12.100 64.780 1.500 66.580 1.500 66.580 12.100 66.740 12.100 66.740 1.500 68.540 1.500 68.540 12.100 68.700 12.100 68.700 1.500 70.500 1.500 70.500 12.100 70.660 12.100 70.660 1.500 72.460 1.500 72.460 12.100 72.620 12.100 72.620 1.500 74.420 1.500 74.420 12.100 74.580 12.100 74.580 1.500 76.380 1.500 76.380 12.100 76.540 12.100 76.540 1.500 78.340 1.500 78.340 12.100 78.500 12.100 78.500 1.500 78.565 1.500 78.565 0.000 ;
        POLYGON 45.910 34.100 45.910 44.700 45.845 44.700 45.845 46.200 77.815 46.200 77.815 44.700 77.750 44.700 77.750 34.100 77.590 34.100 77.590 44.700 75.990 44.700 75.990 34.100 75.830 34.100 75.830 44.700 74.230 44.700 74.230 34.100 74.070 34.100 74.070 44.700 72.470 44.700 72.470 34.100 72.310 34.100 72.310 44.700 70.710 44.700 70.710 34.100 70.550 34.100 70.550 44.700 68.950 44.700 68.950 34.100 68.790 34.100 68.790 44.700 67.190 44.700 67.190 34.100 67.030 34.100 67.030 44.700 65.430 44.700 65.430 34.100 65.270 34.100 65.270 44.700 63.670 44.700 63.670 34.100 63.510 34.100 63.510 44.700 61.910 44.700 61.910 34.100 61.750 34.100 61.750 44.700 60.150 44.700 60.150 34.100 59.990 34.100 59.990 44.700 58.390 44.700 58.390 34.100 58.230 34.100 58.230 44.700 56.630 44.700 56.630 34.100 56.470 34.100 56.470 44.700 54.870 44.700 54.870 34.100 54.710 34.100 54.710 44.700 53.110 44.700 53.110 34.100 52.950 34.100 52.950 44.700 51.350 44.700 51.350 34.100 51.190 34.100 51.190 44.700 49.590 44.700 49.590 34.100 49.430 34.100 49.430 44.700 47.830 44.700 47.830 34.100 47.670 34.100 47.670 44.700 46.070 44.700 46.070 34.100 ;
      LAYER Metal2 ;
        RECT 42.995 0.000 78.565 1.500 ;
        RECT 45.845 44.700 77.815 46.200 ;
      LAYER Metal3 ;
        RECT 42.995 -3.000 78.565 1.500 ;
        RECT 45.845 44.700 77.815 49.200 ;
      LAYER Metal4 ;
        RECT 42.995 -3.000 78.565 1.500 ;
        RECT 45.845 44.700 77.815 49.200 ;
      LAYER Metal5 ;
        RECT 42.995 -3.000 78.565 1.500 ;
        RECT 45.845 1.500 50.845 44.700 ;
        RECT 72.815 1.500 77.815 44.700 ;
        RECT 45.845 44.700 77.815 49.200 ;
    END
  END IN_B
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 2.100 2.345 12.100 ;
        RECT 4.015 2.100 4.305 12.100 ;
        RECT 5.975 2.100 6.265 12.100 ;
        RECT 7.935 2.100 8.225 12.100 ;
        RECT 9.895 2.100 10.185 12.100 ;
        RECT 11.855 2.100 12.145 12.100 ;
        RECT 13.815 2.100 14.105 12.100 ;
        RECT 15.775 2.100 16.065 12.100 ;
        RECT 17.735 2.100 18.025 12.100 ;
        RECT 19.695 2.100 19.985 12.100 ;
        RECT 21.655 2.100 21.945 12.100 ;
        RECT 23.615 2.100 23.905 12.100 ;
        RECT 25.575 2.100 25.865 12.100 ;
        RECT 27.535 2.100 27.825 12.100 ;
        RECT 29.495 2.100 29.785 12.100 ;
        RECT 31.455 2.100 31.745 12.100 ;
        RECT 33.415 2.100 33.705 12.100 ;
        RECT 35.375 2.100 35.665 12.100 ;
        RECT 43.975 2.100 44.265 12.100 ;
        RECT 45.935 2.100 46.225 12.100 ;
        RECT 47.895 2.100 48.185 12.100 ;
        RECT 49.855 2.100 50.145 12.100 ;
        RECT 51.815 2.100 52.105 12.100 ;
        RECT 53.775 2.100 54.065 12.100 ;
        RECT 55.735 2.100 56.025 12.100 ;
        RECT 57.695 2.100 57.985 12.100 ;
        RECT 59.655 2.100 59.945 12.100 ;
        RECT 61.615 2.100 61.905 12.100 ;
        RECT 63.575 2.100 63.865 12.100 ;
        RECT 65.535 2.100 65.825 12.100 ;
        RECT 67.495 2.100 67.785 12.100 ;
        RECT 69.455 2.100 69.745 12.100 ;
        RECT 71.415 2.100 71.705 12.100 ;
        RECT 73.375 2.100 73.665 12.100 ;
        RECT 75.335 2.100 75.625 12.100 ;
        RECT 77.295 2.100 77.585 12.100 ;
        RECT 4.805 34.100 5.095 44.100 ;
        RECT 6.565 34.100 6.855 44.100 ;
        RECT 8.325 34.100 8.615 44.100 ;
        RECT 10.085 34.100 10.375 44.100 ;
        RECT 11.845 34.100 12.135 44.100 ;
        RECT 13.605 34.100 13.895 44.100 ;
        RECT 15.365 34.100 15.655 44.100 ;
        RECT 17.125 34.100 17.415 44.100 ;
        RECT 18.885 34.100 19.175 44.100 ;
        RECT 20.645 34.100 20.935 44.100 ;
        RECT 22.405 34.100 22.695 44.100 ;
        RECT 24.165 34.100 24.455 44.100 ;
        RECT 25.925 34.100 26.215 44.100 ;
        RECT 27.685 34.100 27.975 44.100 ;
        RECT 29.445 34.100 29.735 44.100 ;
        RECT 31.205 34.100 31.495 44.100 ;
        RECT 32.965 34.100 33.255 44.100 ;
        RECT 34.725 34.100 35.015 44.100 ;
        RECT 46.725 34.100 47.015 44.100 ;
        RECT 48.485 34.100 48.775 44.100 ;
        RECT 50.245 34.100 50.535 44.100 ;
        RECT 52.005 34.100 52.295 44.100 ;
        RECT 53.765 34.100 54.055 44.100 ;
        RECT 55.525 34.100 55.815 44.100 ;
        RECT 57.285 34.100 57.575 44.100 ;
        RECT 59.045 34.100 59.335 44.100 ;
        RECT 60.805 34.100 61.095 44.100 ;
        RECT 62.565 34.100 62.855 44.100 ;
        RECT 64.325 34.100 64.615 44.100 ;
        RECT 66.085 34.100 66.375 44.100 ;
        RECT 67.845 34.100 68.135 44.100 ;
        RECT 69.605 34.100 69.895 44.100 ;
        RECT 71.365 34.100 71.655 44.100 ;
        RECT 73.125 34.100 73.415 44.100 ;
        RECT 74.885 34.100 75.175 44.100 ;
        RECT 76.645 34.100 76.935 44.100 ;
      LAYER Metal2 ;
        POLYGON 2.055 2.100 2.055 14.600 35.665 14.600 35.665 2.100 35.375 2.100 35.375 13.100 33.705 13.100 33.705 2.100 33.415 2.100 33.415 13.100 31.745 13.100 31.745 2.100 31.455 2.100 31.455 13.100 29.785 13.100 29.785 2.100 29.495 2.100 29.495 13.100 27.825 13.100 27.825 2.100 27.535 2.100 27.535 13.100 25.865 13.100 25.865 2.100 25.575 2.100 25.575 13.100 23.905 13.100 23.905 2.100 23.615 2.100 23.615 13.100 21.945 13.100 21.945 2.100 21.655 2.100 21.655 13.100 19.985 13.100 19.985 2.100 19.695 2.100 19.695 13.100 18.025 13.100 18.025 2.100 17.735 2.100 17.735 13.100 16.065 13.100 16.065 2.100 15.775 2.100 15.775 13.100 14.105 13.100 14.105 2.100 13.815 2.100 13.815 13.100 12.145 13.100 12.145 2.100 11.855 2.100 11.855 13.100 10.185 13.100 10.185 2.100 9.895 2.100 9.895 13.100 8.225 13.100 8.225 2.100 7.935 2.100 7.935 13.100 6.265 13.100 6.265 2.100 5.975 2.100 5.975 13.100 4.305 13.100 4.305 2.100 4.015 2.100 4.015 13.100 2.345 13.100 2.345 2.100 ;
        POLYGON 43.975 2.100 43.975 14.600 77.585 14.600 77.585 2.100 77.295 2.100 77.295 13.100 75.625 13.100 75.625 2.100 75.335 2.100 75.335 13.100 73.665 13.100 73.665 2.100 73.375 2.100 73.375 13.100 71.705 13.100 71.705 2.100 71.415 2.100 71.415 13.100 69.745 13.100 69.745 2.100 69.455 2.100 69.455 13.100 67.785 13.100 67.785 2.100 67.495 2.100 67.495 13.100 65.825 13.100 65.825 2.100 65.535 2.100 65.535 13.100 63.865 13.100 63.865 2.100 63.575 2.100 63.575 13.100 61.905 13.100 61.905 2.100 61.615 2.100 61.615 13.100 59.945 13.100 59.945 2.100 59.655 2.100 59.655 13.100 57.985 13.100 57.985 2.100 57.695 2.100 57.695 13.100 56.025 13.100 56.025 2.100 55.735 2.100 55.735 13.100 54.065 13.100 54.065 2.100 53.775 2.100 53.775 13.100 52.105 13.100 52.105 2.100 51.815 2.100 51.815 13.100 50.145 13.100 50.145 2.100 49.855 2.100 49.855 13.100 48.185 13.100 48.185 2.100 47.895 2.100 47.895 13.100 46.225 13.100 46.225 2.100 45.935 2.100 45.935 13.100 44.265 13.100 44.265 2.100 ;
        POLYGON 4.805 31.600 4.805 44.100 5.095 44.100 5.095 33.100 6.565 33.100 6.565 44.100 6.855 44.100 6.855 33.100 8.325 33.100 8.325 44.100 8.615 44.100 8.615 33.100 10.085 33.100 10.085 44.100 10.375 44.100 10.375 33.100 11.845 33.100 11.845 44.100 12.135 44.100 12.135 33.100 13.605 33.100 13.605 44.100 13.895 44.100 13.895 33.100 15.365 33.100 15.365 44.100 15.655 44.100 15.655 33.100 17.125 33.100 17.125 44.100 17.415 44.100 17.415 33.100 18.885 33.100 18.885 44.100 19.175 44.100 19.175 33.100 20.645 33.100 20.645 44.100 20.935 44.100 20.935 33.100 22.405 33.100 22.405 44.100 22.695 44.100 22.695 33.100 24.165 33.100 24.165 44.100 24.455 44.100 24.455 33.100 25.925 33.100 25.925 44.100 26.215 44.100 26.215 33.100 27.685 33.100 27.685 44.100 27.975 44.100 27.975 33.100 29.445 33.100 29.445 44.100 29.735 44.100 29.735 33.100 31.205 33.100 31.205 44.100 31.495 44.100 31.495 33.100 32.965 33.100 32.965 44.100 33.255 44.100 33.255 33.100 34.725 33.100 34.725 44.100 35.015 44.100 35.015 31.600 ;
        POLYGON 46.725 31.600 46.725 44.100 47.015 44.100 47.015 33.100 48.485 33.100 48.485 44.100 48.775 44.100 48.775 33.100 50.245 33.100 50.245 44.100 50.535 44.100 50.535 33.100 52.005 33.100 52.005 44.100 52.295 44.100 52.295 33.100 53.765 33.100 53.765 44.100 54.055 44.100 54.055 33.100 55.525 33.100 55.525 44.100 55.815 44.100 55.815 33.100 57.285 33.100 57.285 44.100 57.575 44.100 57.575 33.100 59.045 33.100 59.045 44.100 59.335 44.100 59.335 33.100 60.805 33.100 60.805 44.100 61.095 44.100 61.095 33.100 62.565 33.100 62.565 44.100 62.855 44.100 62.855 33.100 64.325 33.100 64.325 44.100 64.615 44.100 64.615 33.100 66.085 33.100 66.085 44.100 66.375 44.100 66.375 33.100 67.845 33.100 67.845 44.100 68.135 44.100 68.135 33.100 69.605 33.100 69.605 44.100 69.895 44.100 69.895 33.100 71.365 33.100 71.365 44.100 71.655 44.100 71.655 33.100 73.125 33.100 73.125 44.100 73.415 44.100 73.415 33.100 74.885 33.100 74.885 44.100 75.175 44.100 75.175 33.100 76.645 33.100 76.645 44.100 76.935 44.100 76.935 31.600 ;
      LAYER Metal3 ;
        POLYGON 9.925 13.100 9.925 33.100 29.895 33.100 29.895 20.100 51.845 20.100 51.845 33.100 71.815 33.100 71.815 13.100 51.845 13.100 51.845 19.100 29.895 19.100 29.895 13.100 ;
    END
  END OUT
  PIN SEL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 41.920 12.480 41.920 12.980 42.420 12.980 42.420 12.880 78.060 12.880 78.060 12.580 42.420 12.580 42.420 12.480 ;
        POLYGON 83.840 12.480 83.840 12.980 84.340 12.980 84.340 12.880 88.620 12.880 88.620 12.580 84.340 12.580 84.340 12.480 ;
        POLYGON 2.500 33.220 2.500 33.720 3.000 33.720 3.000 33.620 35.440 33.620 35.440 33.320 3.000 33.320 3.000 33.220 ;
        POLYGON 83.840 33.220 83.840 33.720 84.340 33.720 84.340 33.620 92.140 33.620 92.140 33.320 84.340 33.320 84.340 33.220 ;
      LAYER Metal2 ;
        POLYGON 41.920 12.480 41.920 21.100 41.420 21.100 41.420 22.100 42.420 22.100 42.420 12.480 ;
        POLYGON 83.840 12.480 83.840 21.100 83.340 21.100 83.340 22.100 83.840 22.100 83.840 33.720 84.340 33.720 84.340 12.480 ;
        POLYGON 2.000 21.100 2.000 22.100 2.500 22.100 2.500 33.720 3.000 33.720 3.000 21.100 ;
      LAYER Metal3 ;
        RECT 2.000 21.100 3.000 22.100 ;
        RECT 41.420 21.100 42.420 22.100 ;
        RECT 83.340 21.100 84.340 22.100 ;
      LAYER Metal4 ;
        RECT 2.000 21.100 84.340 22.100 ;
    END
  END SEL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -3.500 28.100 96.720 29.100 ;
        RECT -3.500 29.100 -2.500 48.700 ;
        RECT 95.720 29.100 96.720 49.700 ;
        POLYGON 85.330 34.100 85.330 44.700 85.265 44.700 85.265 46.200 92.595 46.200 92.595 44.700 92.530 44.700 92.530 34.100 92.370 34.100 92.370 44.700 90.770 44.700 90.770 34.100 90.610 34.100 90.610 44.700 89.010 44.700 89.010 34.100 88.850 34.100 88.850 44.700 87.250 44.700 87.250 34.100 87.090 34.100 87.090 44.700 85.490 44.700 85.490 34.100 ;
        RECT -3.500 48.700 95.720 49.700 ;
      LAYER Metal2 ;
        POLYGON 85.265 44.700 85.265 46.200 87.930 46.200 87.930 49.700 89.930 49.700 89.930 46.200 92.595 46.200 92.595 44.700 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -7.240 -3.500 100.460 -2.500 ;
        RECT -7.240 -2.500 -6.240 52.440 ;
        RECT 99.460 -2.500 100.460 53.440 ;
        POLYGON 84.915 0.000 84.915 1.500 84.980 1.500 84.980 12.100 85.140 12.100 85.140 1.500 86.940 1.500 86.940 12.100 87.100 12.100 87.100 1.500 88.900 1.500 88.900 12.100 89.060 12.100 89.060 1.500 89.125 1.500 89.125 0.000 ;
        RECT -7.240 52.440 99.460 53.440 ;
      LAYER Metal2 ;
        POLYGON 86.020 -3.500 86.020 0.000 84.915 0.000 84.915 1.500 89.125 1.500 89.125 0.000 88.020 0.000 88.020 -3.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 85.895 2.100 86.185 12.100 ;
      RECT 87.855 2.100 88.145 12.100 ;
      POLYGON 0.000 12.480 0.000 12.980 0.500 12.980 0.500 12.880 36.140 12.880 36.140 12.580 0.500 12.580 0.500 12.480 ;
      POLYGON 44.420 33.220 44.420 33.720 44.920 33.720 44.920 33.620 77.360 33.620 77.360 33.320 44.920 33.320 44.920 33.220 ;
      RECT 86.145 34.100 86.435 44.100 ;
      RECT 87.905 34.100 88.195 44.100 ;
      RECT 89.665 34.100 89.955 44.100 ;
      RECT 91.425 34.100 91.715 44.100 ;
    LAYER Metal2 ;
      POLYGON 85.895 2.100 85.895 14.600 88.145 14.600 88.145 2.100 87.855 2.100 87.855 13.100 86.185 13.100 86.185 2.100 ;
      POLYGON 0.000 12.480 0.000 17.100 -0.500 17.100 -0.500 18.100 0.500 18.100 0.500 12.480 ;
      POLYGON 43.920 17.100 43.920 18.100 44.420 18.100 44.420 33.720 44.920 33.720 44.920 17.100 ;
      POLYGON 86.145 31.600 86.145 44.100 86.435 44.100 86.435 33.100 87.905 33.100 87.905 44.100 88.195 44.100 88.195 33.100 89.665 33.100 89.665 44.100 89.955 44.100 89.955 33.100 91.425 33.100 91.425 44.100 91.715 44.100 91.715 31.600 ;
    LAYER Metal3 ;
      RECT 86.020 13.100 89.930 33.100 ;
      RECT -0.500 17.100 0.500 18.100 ;
      RECT 43.920 17.100 44.920 18.100 ;
    LAYER Metal4 ;
      RECT -0.500 17.100 89.930 18.100 ;
  END
END cal_mux

END LIBRARY
