LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  CAPACITANCE CPERSQDIST 3.5E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal1
