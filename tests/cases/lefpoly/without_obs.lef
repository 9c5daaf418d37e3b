MACRO fisbox_case_2
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.500 0.810 1.710 ;
      LAYER GatPoly ;
        RECT 0.100 0.500 0.230 1.500 ;
    END
  END A
END fisbox_case_2
