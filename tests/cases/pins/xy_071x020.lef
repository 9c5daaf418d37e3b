VERSION 5.7 ;
MACRO probe_xy_071x020
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.810 1.200 ;
    END
  END A
END probe_xy_071x020
END LIBRARY
