# A file that ends inside its macro
VERSION 5.7 ;
MACRO strip_cut
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        RECT 0.850 0.500 1.050 3.000 ;
  END
