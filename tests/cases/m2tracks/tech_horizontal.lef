# The kit's Metal2 layer routed horizontally
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  WIDTH		0.20 ;
  SPACING	0.21 ;
END Metal2

END LIBRARY
