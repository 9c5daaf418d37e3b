# Two 4-site cells, each with one vertical Metal2 strip 0.20 um wide
VERSION 5.7 ;
MACRO strip_late
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.100 1.000 1.800 1.200 ;
      LAYER Metal2 ;
        RECT 0.850 0.500 1.050 3.000 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 1.920 2.200 ;
  END
END strip_late
MACRO strip_early
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 1.800 1.200 ;
      LAYER Metal2 ;
        RECT 0.730 0.500 0.930 3.000 ;
    END
  END A
END strip_early
END LIBRARY
