MACRO fisbox_case_4
  PIN A
    PORT
      LAYER GatPoly ;
        RECT 0.100 0.500 0.230 1.500 ;
