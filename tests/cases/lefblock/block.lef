# a block abstract for the lefblock tests, written by hand
VERSION 5.7 ;
MACRO blk
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 20.000 ;
  PIN TOP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.000 5.000 1.200 20.000 ;
    END
  END TOP
  PIN LOW
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.000 0.000 3.200 0.420 ;
    END
  END LOW
  PIN SIDE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.700 7.000 10.000 7.500 ;
    END
  END SIDE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.500 0.000 0.700 20.000 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.500 10.000 19.500 ;
      LAYER Metal2 ;
        RECT 2.000 1.000 8.000 19.000 ;
  END
END blk
