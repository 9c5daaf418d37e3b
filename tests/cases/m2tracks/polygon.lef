# A Metal2 shape drawn as a polygon
VERSION 5.7 ;
MACRO strip_polygon
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        POLYGON 0.850 0.500 1.050 0.500 1.050 3.000 0.850 3.000 ;
  END
END strip_polygon
END LIBRARY
