VERSION 5.7 ;
MACRO probe_power_pin
  CLASS CORE ;
  SIZE 2.000 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.300 1.100 ;
    END
  END A
END probe_power_pin
END LIBRARY
