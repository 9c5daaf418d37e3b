VERSION 5.7 ;
MACRO probe_yx_062x029
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.720 1.290 ;
    END
  END A
END probe_yx_062x029
END LIBRARY
