# The kit's Metal2 layer without its SPACINGTABLE
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  PITCH		0.48 ;
  WIDTH		0.20 ;
  AREA      0.144 ;
END Metal2

END LIBRARY
