VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fst
  CLASS BLOCK ;
  FOREIGN fst ;
  ORIGIN 90.000 88.500 ;
  SIZE 180.000 BY 177.000 ;
  SYMMETRY X Y ;
  PIN P1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT -52.690 86.500 -46.690 88.500 ;
    END
  END P1
  PIN P2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 46.690 -88.500 52.690 -86.500 ;
    END
  END P2
  PIN P3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        POLYGON -36.690 -88.500 -88.500 -36.690 -88.500 -4.910 -84.500 -4.910 -84.500 2.910 -81.000 2.910 -81.000 -6.910 -82.500 -6.910 -82.500 -34.200 -34.200 -82.500 34.200 -82.500 82.500 -34.200 82.500 -4.910 86.500 -4.910 86.500 2.910 90.000 2.910 90.000 -6.910 88.500 -6.910 88.500 -36.690 36.690 -88.500 ;
        POLYGON -32.125 -77.500 -77.500 -32.125 -77.500 -4.910 -73.500 -4.910 -73.500 2.910 -70.000 2.910 -70.000 -6.910 -71.500 -6.910 -71.500 -29.635 -29.635 -71.500 29.635 -71.500 71.500 -29.635 71.500 -4.910 75.500 -4.910 75.500 2.910 79.000 2.910 79.000 -6.910 77.500 -6.910 77.500 -32.125 32.125 -77.500 ;
        POLYGON -27.560 -66.500 -66.500 -27.560 -66.500 -4.910 -62.500 -4.910 -62.500 2.910 -59.000 2.910 -59.000 -6.910 -60.500 -6.910 -60.500 -25.070 -25.070 -60.500 25.070 -60.500 60.500 -25.070 60.500 -4.910 64.500 -4.910 64.500 2.910 68.000 2.910 68.000 -6.910 66.500 -6.910 66.500 -27.560 27.560 -66.500 ;
        POLYGON -22.995 -55.500 -55.500 -22.995 -55.500 -4.910 -51.500 -4.910 -51.500 2.910 -48.000 2.910 -48.000 -6.910 -49.500 -6.910 -49.500 -20.505 -20.505 -49.500 20.505 -49.500 49.500 -20.505 49.500 -4.910 53.500 -4.910 53.500 2.910 57.000 2.910 57.000 -6.910 55.500 -6.910 55.500 -22.995 22.995 -55.500 ;
      LAYER TopMetal1 ;
        RECT -84.500 -2.910 -81.000 2.910 ;
        RECT -73.500 -2.910 -70.000 2.910 ;
        RECT -62.500 -2.910 -59.000 2.910 ;
        RECT -51.500 -2.910 -48.000 2.910 ;
        RECT 53.500 -2.910 57.000 2.910 ;
        RECT 64.500 -2.910 68.000 2.910 ;
        RECT 75.500 -2.910 79.000 2.910 ;
        RECT 86.500 -2.910 90.000 2.910 ;
        POLYGON 14.505 49.500 14.505 82.500 -63.690 82.500 -63.690 88.500 20.505 88.500 20.505 49.500 ;
      LAYER TopMetal2 ;
        POLYGON -84.500 -2.910 -84.500 4.910 -88.500 4.910 -88.500 36.690 -52.690 72.500 -52.690 80.500 -46.690 80.500 -46.690 70.010 -82.500 34.200 -82.500 6.910 -81.000 6.910 -81.000 -2.910 ;
        POLYGON -73.500 -2.910 -73.500 4.910 -77.500 4.910 -77.500 32.125 -32.125 77.500 -18.495 77.500 -18.495 88.500 36.690 88.500 88.500 36.690 88.500 6.910 90.000 6.910 90.000 -2.910 86.500 -2.910 86.500 4.910 82.500 4.910 82.500 34.200 34.200 82.500 -12.495 82.500 -12.495 71.500 -29.635 71.500 -71.500 29.635 -71.500 6.910 -70.000 6.910 -70.000 -2.910 ;
        POLYGON -62.500 -2.910 -62.500 4.910 -66.500 4.910 -66.500 27.560 -27.560 66.500 -7.495 66.500 -7.495 77.500 32.125 77.500 77.500 32.125 77.500 6.910 79.000 6.910 79.000 -2.910 75.500 -2.910 75.500 4.910 71.500 4.910 71.500 29.635 29.635 71.500 -1.495 71.500 -1.495 60.500 -25.070 60.500 -60.500 25.070 -60.500 6.910 -59.000 6.910 -59.000 -2.910 ;
        POLYGON -51.500 -2.910 -51.500 4.910 -55.500 4.910 -55.500 22.995 -22.995 55.500 3.505 55.500 3.505 66.500 27.560 66.500 66.500 27.560 66.500 6.910 68.000 6.910 68.000 -2.910 64.500 -2.910 64.500 4.910 60.500 4.910 60.500 25.070 25.070 60.500 9.505 60.500 9.505 49.500 -20.505 49.500 -49.500 20.505 -49.500 6.910 -48.000 6.910 -48.000 -2.910 ;
        POLYGON 53.500 -2.910 53.500 4.910 49.500 4.910 49.500 20.505 20.505 49.500 14.505 49.500 14.505 55.500 22.995 55.500 55.500 22.995 55.500 6.910 57.000 6.910 57.000 -2.910 ;
        RECT -63.690 82.500 -57.690 88.500 ;
    END
  END P3
  PIN P4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        POLYGON -90.000 -2.910 -90.000 6.910 -88.500 6.910 -88.500 36.690 -36.690 88.500 36.690 88.500 88.500 36.690 88.500 4.910 84.500 4.910 84.500 -2.910 81.000 -2.910 81.000 6.910 82.500 6.910 82.500 34.200 34.200 82.500 -34.200 82.500 -82.500 34.200 -82.500 4.910 -86.500 4.910 -86.500 -2.910 ;
        POLYGON -79.000 -2.910 -79.000 6.910 -77.500 6.910 -77.500 32.125 -32.125 77.500 32.125 77.500 77.500 32.125 77.500 4.910 73.500 4.910 73.500 -2.910 70.000 -2.910 70.000 6.910 71.500 6.910 71.500 29.635 29.635 71.500 -29.635 71.500 -71.500 29.635 -71.500 4.910 -75.500 4.910 -75.500 -2.910 ;
        POLYGON -68.000 -2.910 -68.000 6.910 -66.500 6.910 -66.500 27.560 -27.560 66.500 27.560 66.500 66.500 27.560 66.500 4.910 62.500 4.910 62.500 -2.910 59.000 -2.910 59.000 6.910 60.500 6.910 60.500 25.070 25.070 60.500 -25.070 60.500 -60.500 25.070 -60.500 4.910 -64.500 4.910 -64.500 -2.910 ;
        POLYGON -57.000 -2.910 -57.000 6.910 -55.500 6.910 -55.500 22.995 -22.995 55.500 22.995 55.500 55.500 22.995 55.500 4.910 51.500 4.910 51.500 -2.910 48.000 -2.910 48.000 6.910 49.500 6.910 49.500 20.505 20.505 49.500 -20.505 49.500 -49.500 20.505 -49.500 4.910 -53.500 4.910 -53.500 -2.910 ;
      LAYER TopMetal1 ;
        POLYGON -20.505 -88.500 -20.505 -49.500 -14.505 -49.500 -14.505 -82.500 63.690 -82.500 63.690 -88.500 ;
        RECT -90.000 -2.910 -86.500 2.910 ;
        RECT -79.000 -2.910 -75.500 2.910 ;
        RECT -68.000 -2.910 -64.500 2.910 ;
        RECT -57.000 -2.910 -53.500 2.910 ;
        RECT 48.000 -2.910 51.500 2.910 ;
        RECT 59.000 -2.910 62.500 2.910 ;
        RECT 70.000 -2.910 73.500 2.910 ;
        RECT 81.000 -2.910 84.500 2.910 ;
      LAYER TopMetal2 ;
        POLYGON -36.690 -88.500 -88.500 -36.690 -88.500 -6.910 -90.000 -6.910 -90.000 2.910 -86.500 2.910 -86.500 -4.910 -82.500 -4.910 -82.500 -34.200 -34.200 -82.500 12.495 -82.500 12.495 -71.500 29.635 -71.500 71.500 -29.635 71.500 -6.910 70.000 -6.910 70.000 2.910 73.500 2.910 73.500 -4.910 77.500 -4.910 77.500 -32.125 32.125 -77.500 18.495 -77.500 18.495 -88.500 ;
        RECT 57.690 -88.500 63.690 -82.500 ;
        POLYGON 46.690 -80.500 46.690 -70.010 82.500 -34.200 82.500 -6.910 81.000 -6.910 81.000 2.910 84.500 2.910 84.500 -4.910 88.500 -4.910 88.500 -36.690 52.690 -72.500 52.690 -80.500 ;
        POLYGON -32.125 -77.500 -77.500 -32.125 -77.500 -6.910 -79.000 -6.910 -79.000 2.910 -75.500 2.910 -75.500 -4.910 -71.500 -4.910 -71.500 -29.635 -29.635 -71.500 1.495 -71.500 1.495 -60.500 25.070 -60.500 60.500 -25.070 60.500 -6.910 59.000 -6.910 59.000 2.910 62.500 2.910 62.500 -4.910 66.500 -4.910 66.500 -27.560 27.560 -66.500 7.495 -66.500 7.495 -77.500 ;
        POLYGON -27.560 -66.500 -66.500 -27.560 -66.500 -6.910 -68.000 -6.910 -68.000 2.910 -64.500 2.910 -64.500 -4.910 -60.500 -4.910 -60.500 -25.070 -25.070 -60.500 -9.505 -60.500 -9.505 -49.500 20.505 -49.500 49.500 -20.505 49.500 -6.910 48.000 -6.910 48.000 2.910 51.500 2.910 51.500 -4.910 55.500 -4.910 55.500 -22.995 22.995 -55.500 -3.505 -55.500 -3.505 -66.500 ;
        POLYGON -22.995 -55.500 -55.500 -22.995 -55.500 -6.910 -57.000 -6.910 -57.000 2.910 -53.500 2.910 -53.500 -4.910 -49.500 -4.910 -49.500 -20.505 -20.505 -49.500 -14.505 -49.500 -14.505 -55.500 ;
    END
  END P4
  OBS
    LAYER TopMetal2 ;
      RECT 46.690 -86.500 52.690 -80.500 ;
      RECT -52.690 80.500 -46.690 86.500 ;
  END
END fst

END LIBRARY
