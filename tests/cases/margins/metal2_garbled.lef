LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  CAPACITANCE CPERSQDIST 3.5E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.30 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 5.0E-0x5 ;
END Metal2
