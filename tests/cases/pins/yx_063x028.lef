VERSION 5.7 ;
MACRO probe_yx_063x028
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.730 1.280 ;
    END
  END A
END probe_yx_063x028
END LIBRARY
