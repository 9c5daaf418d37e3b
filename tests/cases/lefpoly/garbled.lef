MACRO fisbox_case_3
  PIN A
    PORT
      LAYER GatPoly ;
        VIA 0.100 0.500 Cont ;
    END
  END A
END fisbox_case_3
