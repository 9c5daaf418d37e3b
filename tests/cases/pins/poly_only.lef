VERSION 5.7 ;
MACRO probe_poly_only
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.100 1.000 0.810 1.210 ;
    END
  END A
END probe_poly_only
END LIBRARY
