# strip_late of strip.lef drawn 0.50 um left of its origin
VERSION 5.7 ;
MACRO strip_origin
  CLASS CORE ;
  ORIGIN 0.500 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.350 0.500 0.550 3.000 ;
  END
END strip_origin
END LIBRARY
