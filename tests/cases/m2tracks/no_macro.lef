# A LEF without any MACRO
VERSION 5.7 ;
END LIBRARY
