VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fst
  CLASS BLOCK ;
  FOREIGN fst ;
  ORIGIN 76.995 76.490 ;
  SIZE 153.990 BY 152.980 ;
  SYMMETRY X Y ;
  PIN P1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT -45.695 74.490 -40.705 76.490 ;
    END
  END P1
  PIN P2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 40.705 -76.490 45.695 -74.490 ;
    END
  END P2
  PIN P3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        POLYGON -31.715 -76.490 -76.490 -31.715 -76.490 -4.910 -72.995 -4.910 -72.995 2.910 -70.995 2.910 -70.995 -6.910 -71.500 -6.910 -71.500 -29.645 -29.645 -71.500 29.645 -71.500 71.500 -29.645 71.500 -4.910 74.995 -4.910 74.995 2.910 76.995 2.910 76.995 -6.910 76.490 -6.910 76.490 -31.715 31.715 -76.490 ;
        POLYGON -28.395 -68.490 -68.490 -28.395 -68.490 -4.910 -64.995 -4.910 -64.995 2.910 -62.995 2.910 -62.995 -6.910 -63.500 -6.910 -63.500 -26.325 -26.325 -63.500 26.325 -63.500 63.500 -26.325 63.500 -4.910 66.995 -4.910 66.995 2.910 68.995 2.910 68.995 -6.910 68.490 -6.910 68.490 -28.395 28.395 -68.490 ;
        POLYGON -25.075 -60.490 -60.490 -25.075 -60.490 -4.910 -56.995 -4.910 -56.995 2.910 -54.995 2.910 -54.995 -6.910 -55.500 -6.910 -55.500 -23.005 -23.005 -55.500 23.005 -55.500 55.500 -23.005 55.500 -4.910 58.995 -4.910 58.995 2.910 60.995 2.910 60.995 -6.910 60.490 -6.910 60.490 -25.075 25.075 -60.490 ;
        POLYGON -21.755 -52.490 -52.490 -21.755 -52.490 -4.910 -48.995 -4.910 -48.995 2.910 -46.995 2.910 -46.995 -6.910 -47.500 -6.910 -47.500 -19.685 -19.685 -47.500 19.685 -47.500 47.500 -19.685 47.500 -4.910 50.995 -4.910 50.995 2.910 52.995 2.910 52.995 -6.910 52.490 -6.910 52.490 -21.755 21.755 -52.490 ;
        POLYGON -18.435 -44.490 -44.490 -18.435 -44.490 -4.910 -40.995 -4.910 -40.995 2.910 -38.995 2.910 -38.995 -6.910 -39.500 -6.910 -39.500 -16.365 -16.365 -39.500 16.365 -39.500 39.500 -16.365 39.500 -4.910 42.995 -4.910 42.995 2.910 44.995 2.910 44.995 -6.910 44.490 -6.910 44.490 -18.435 18.435 -44.490 ;
      LAYER TopMetal1 ;
        RECT -72.995 -2.910 -70.995 2.910 ;
        RECT -64.995 -2.910 -62.995 2.910 ;
        RECT -56.995 -2.910 -54.995 2.910 ;
        RECT -48.995 -2.910 -46.995 2.910 ;
        RECT -40.995 -2.910 -38.995 2.910 ;
        RECT 42.995 -2.910 44.995 2.910 ;
        RECT 50.995 -2.910 52.995 2.910 ;
        RECT 58.995 -2.910 60.995 2.910 ;
        RECT 66.995 -2.910 68.995 2.910 ;
        RECT 74.995 -2.910 76.995 2.910 ;
        POLYGON 11.375 39.500 11.375 71.500 -53.695 71.500 -53.695 76.490 16.365 76.490 16.365 39.500 ;
      LAYER TopMetal2 ;
        POLYGON -72.995 -2.910 -72.995 4.910 -76.490 4.910 -76.490 31.715 -45.695 62.510 -45.695 69.500 -40.705 69.500 -40.705 60.440 -71.500 29.645 -71.500 6.910 -70.995 6.910 -70.995 -2.910 ;
        POLYGON -64.995 -2.910 -64.995 4.910 -68.490 4.910 -68.490 28.395 -28.395 68.490 -20.625 68.490 -20.625 76.490 31.715 76.490 76.490 31.715 76.490 6.910 76.995 6.910 76.995 -2.910 74.995 -2.910 74.995 4.910 71.500 4.910 71.500 29.645 29.645 71.500 -15.635 71.500 -15.635 63.500 -26.325 63.500 -63.500 26.325 -63.500 6.910 -62.995 6.910 -62.995 -2.910 ;
        POLYGON -56.995 -2.910 -56.995 4.910 -60.490 4.910 -60.490 25.075 -25.075 60.490 -12.625 60.490 -12.625 68.490 28.395 68.490 68.490 28.395 68.490 6.910 68.995 6.910 68.995 -2.910 66.995 -2.910 66.995 4.910 63.500 4.910 63.500 26.325 26.325 63.500 -7.635 63.500 -7.635 55.500 -23.005 55.500 -55.500 23.005 -55.500 6.910 -54.995 6.910 -54.995 -2.910 ;
        POLYGON -48.995 -2.910 -48.995 4.910 -52.490 4.910 -52.490 21.755 -21.755 52.490 -4.625 52.490 -4.625 60.490 25.075 60.490 60.490 25.075 60.490 6.910 60.995 6.910 60.995 -2.910 58.995 -2.910 58.995 4.910 55.500 4.910 55.500 23.005 23.005 55.500 0.365 55.500 0.365 47.500 -19.685 47.500 -47.500 19.685 -47.500 6.910 -46.995 6.910 -46.995 -2.910 ;
        POLYGON -40.995 -2.910 -40.995 4.910 -44.490 4.910 -44.490 18.435 -18.435 44.490 3.375 44.490 3.375 52.490 21.755 52.490 52.490 21.755 52.490 6.910 52.995 6.910 52.995 -2.910 50.995 -2.910 50.995 4.910 47.500 4.910 47.500 19.685 19.685 47.500 8.365 47.500 8.365 39.500 -16.365 39.500 -39.500 16.365 -39.500 6.910 -38.995 6.910 -38.995 -2.910 ;
        POLYGON 42.995 -2.910 42.995 4.910 39.500 4.910 39.500 16.365 16.365 39.500 11.375 39.500 11.375 44.490 18.435 44.490 44.490 18.435 44.490 6.910 44.995 6.910 44.995 -2.910 ;
        RECT -53.695 71.500 -48.705 76.490 ;
    END
  END P3
  PIN P4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        POLYGON -76.995 -2.910 -76.995 6.910 -76.490 6.910 -76.490 31.715 -31.715 76.490 31.715 76.490 76.490 31.715 76.490 4.910 72.995 4.910 72.995 -2.910 70.995 -2.910 70.995 6.910 71.500 6.910 71.500 29.645 29.645 71.500 -29.645 71.500 -71.500 29.645 -71.500 4.910 -74.995 4.910 -74.995 -2.910 ;
        POLYGON -68.995 -2.910 -68.995 6.910 -68.490 6.910 -68.490 28.395 -28.395 68.490 28.395 68.490 68.490 28.395 68.490 4.910 64.995 4.910 64.995 -2.910 62.995 -2.910 62.995 6.910 63.500 6.910 63.500 26.325 26.325 63.500 -26.325 63.500 -63.500 26.325 -63.500 4.910 -66.995 4.910 -66.995 -2.910 ;
        POLYGON -60.995 -2.910 -60.995 6.910 -60.490 6.910 -60.490 25.075 -25.075 60.490 25.075 60.490 60.490 25.075 60.490 4.910 56.995 4.910 56.995 -2.910 54.995 -2.910 54.995 6.910 55.500 6.910 55.500 23.005 23.005 55.500 -23.005 55.500 -55.500 23.005 -55.500 4.910 -58.995 4.910 -58.995 -2.910 ;
        POLYGON -52.995 -2.910 -52.995 6.910 -52.490 6.910 -52.490 21.755 -21.755 52.490 21.755 52.490 52.490 21.755 52.490 4.910 48.995 4.910 48.995 -2.910 46.995 -2.910 46.995 6.910 47.500 6.910 47.500 19.685 19.685 47.500 -19.685 47.500 -47.500 19.685 -47.500 4.910 -50.995 4.910 -50.995 -2.910 ;
        POLYGON -44.995 -2.910 -44.995 6.910 -44.490 6.910 -44.490 18.435 -18.435 44.490 18.435 44.490 44.490 18.435 44.490 4.910 40.995 4.910 40.995 -2.910 38.995 -2.910 38.995 6.910 39.500 6.910 39.500 16.365 16.365 39.500 -16.365 39.500 -39.500 16.365 -39.500 4.910 -42.995 4.910 -42.995 -2.910 ;
      LAYER TopMetal1 ;
        POLYGON -16.365 -76.490 -16.365 -39.500 -11.375 -39.500 -11.375 -71.500 53.695 -71.500 53.695 -76.490 ;
        RECT -76.995 -2.910 -74.995 2.910 ;
        RECT -68.995 -2.910 -66.995 2.910 ;
        RECT -60.995 -2.910 -58.995 2.910 ;
        RECT -52.995 -2.910 -50.995 2.910 ;
        RECT -44.995 -2.910 -42.995 2.910 ;
        RECT 38.995 -2.910 40.995 2.910 ;
        RECT 46.995 -2.910 48.995 2.910 ;
        RECT 54.995 -2.910 56.995 2.910 ;
        RECT 62.995 -2.910 64.995 2.910 ;
        RECT 70.995 -2.910 72.995 2.910 ;
      LAYER TopMetal2 ;
        POLYGON -31.715 -76.490 -76.490 -31.715 -76.490 -6.910 -76.995 -6.910 -76.995 2.910 -74.995 2.910 -74.995 -4.910 -71.500 -4.910 -71.500 -29.645 -29.645 -71.500 15.635 -71.500 15.635 -63.500 26.325 -63.500 63.500 -26.325 63.500 -6.910 62.995 -6.910 62.995 2.910 64.995 2.910 64.995 -4.910 68.490 -4.910 68.490 -28.395 28.395 -68.490 20.625 -68.490 20.625 -76.490 ;
        RECT 48.705 -76.490 53.695 -71.500 ;
        POLYGON 40.705 -69.500 40.705 -60.440 71.500 -29.645 71.500 -6.910 70.995 -6.910 70.995 2.910 72.995 2.910 72.995 -4.910 76.490 -4.910 76.490 -31.715 45.695 -62.510 45.695 -69.500 ;
        POLYGON -28.395 -68.490 -68.490 -28.395 -68.490 -6.910 -68.995 -6.910 -68.995 2.910 -66.995 2.910 -66.995 -4.910 -63.500 -4.910 -63.500 -26.325 -26.325 -63.500 7.635 -63.500 7.635 -55.500 23.005 -55.500 55.500 -23.005 55.500 -6.910 54.995 -6.910 54.995 2.910 56.995 2.910 56.995 -4.910 60.490 -4.910 60.490 -25.075 25.075 -60.490 12.625 -60.490 12.625 -68.490 ;
        POLYGON -25.075 -60.490 -60.490 -25.075 -60.490 -6.910 -60.995 -6.910 -60.995 2.910 -58.995 2.910 -58.995 -4.910 -55.500 -4.910 -55.500 -23.005 -23.005 -55.500 -0.365 -55.500 -0.365 -47.500 19.685 -47.500 47.500 -19.685 47.500 -6.910 46.995 -6.910 46.995 2.910 48.995 2.910 48.995 -4.910 52.490 -4.910 52.490 -21.755 21.755 -52.490 4.625 -52.490 4.625 -60.490 ;
        POLYGON -21.755 -52.490 -52.490 -21.755 -52.490 -6.910 -52.995 -6.910 -52.995 2.910 -50.995 2.910 -50.995 -4.910 -47.500 -4.910 -47.500 -19.685 -19.685 -47.500 -8.365 -47.500 -8.365 -39.500 16.365 -39.500 39.500 -16.365 39.500 -6.910 38.995 -6.910 38.995 2.910 40.995 2.910 40.995 -4.910 44.490 -4.910 44.490 -18.435 18.435 -44.490 -3.375 -44.490 -3.375 -52.490 ;
        POLYGON -18.435 -44.490 -44.490 -18.435 -44.490 -6.910 -44.995 -6.910 -44.995 2.910 -42.995 2.910 -42.995 -4.910 -39.500 -4.910 -39.500 -16.365 -16.365 -39.500 -11.375 -39.500 -11.375 -44.490 ;
    END
  END P4
  OBS
    LAYER TopMetal2 ;
      RECT 40.705 -74.490 45.695 -69.500 ;
      RECT -45.695 69.500 -40.705 74.490 ;
  END
END fst

END LIBRARY
