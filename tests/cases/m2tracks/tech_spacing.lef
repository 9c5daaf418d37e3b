# Metal2 with a plain SPACING and a wider wire
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  WIDTH		0.30 ;
  SPACING	0.25 ;
  SPACING	0.40 ENDOFLINE 0.30 WITHIN 0.10 ;
END Metal2

END LIBRARY
