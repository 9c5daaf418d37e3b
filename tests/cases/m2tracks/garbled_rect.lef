# strip_late with a letter O in a coordinate
VERSION 5.7 ;
MACRO strip_garbled
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        RECT 0.850 0.500 1.O50 3.000 ;
  END
END strip_garbled
END LIBRARY
