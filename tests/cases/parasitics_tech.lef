# ---------------------------------------------------------------------------
# parasitics_tech.lef         Routing layers in the form of the kit LEF
# ---------------------------------------------------------------------------

VERSION 5.7 ;
#NAMESCASESENSITIVE ON ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Via2
  TYPE		CUT ;
  WIDTH 	0.19 ;
END Via2

LAYER Metal3
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  PITCH		0.42 ;
  WIDTH		0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 0.39        0.21    0.24    0.24
  WIDTH 10.0        0.21    0.24    0.60 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  #CURRENTDEN 0 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 1.20E-05 ;
  EDGECAPACITANCE  4.48E-05 ;
END Metal3

LAYER Metal4
  TYPE		ROUTING ;
  WIDTH		0.20 ;
  CAPACITANCE  CPERSQDIST 8.94E-06 ;
END Metal4

LAYER Metal5
  TYPE		ROUTING ;
  WIDTH		0.20 ;
  CAPACITANCE  CPERSQDIST 7.13E-O6 ;
  EDGECAPACITANCE  4.37E-05 ;
END Metal5

LAYER TopMetal1
  TYPE		ROUTING ;
  WIDTH		1.64 ;
  CAPACITANCE  CPERSQDIST 5.64E-06 ;
  EDGECAPACITANCE  5.08E-05 ;
  EDGECAPACITANCE  5.08E-05 ;
END TopMetal1

END LIBRARY
