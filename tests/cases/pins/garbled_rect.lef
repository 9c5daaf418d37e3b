VERSION 5.7 ;
MACRO probe_garbled_rect
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 zero 1.210 ;
    END
  END A
END probe_garbled_rect
END LIBRARY
