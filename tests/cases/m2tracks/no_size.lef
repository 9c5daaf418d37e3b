# A macro without SIZE
VERSION 5.7 ;
MACRO strip_unsized
  CLASS CORE ;
  OBS
      LAYER Metal2 ;
        RECT 0.850 0.500 1.050 3.000 ;
  END
END strip_unsized
END LIBRARY
