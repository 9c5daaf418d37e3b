MACRO fisbox_case_1
  CLASS CORE ;
  SIZE 1.920 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.100 0.500 0.230 1.500 ;
      LAYER Metal1 ;
        RECT 0.100 1.500 0.810 1.710 ;
    END
  END A
  OBS
      LAYER Metal1 ;
        RECT 1.000 1.000 1.160 2.000 ;
  END
END fisbox_case_1
