# Metal2 strips exactly 0.21 um from the wire on a phase 0 track, and 5 nm closer
VERSION 5.7 ;
MACRO right_at
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SITE CoreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.730 0.500 0.930 3.000 ;
  END
END right_at
MACRO right_closer
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SITE CoreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.725 0.500 0.925 3.000 ;
  END
END right_closer
MACRO left_at
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SITE CoreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.330 0.500 0.530 3.000 ;
  END
END left_at
MACRO left_closer
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SITE CoreSite ;
  OBS
      LAYER Metal2 ;
        RECT 0.335 0.500 0.535 3.000 ;
  END
END left_closer
END LIBRARY
