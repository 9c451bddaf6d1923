# Written by zurin.lef from the layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zr_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zr_inv_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ZurinSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4368 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 1.6 0.62 2.42 ;
        RECT 0.095 2.42 0.865 2.68 ;
        RECT 0.46 2.68 0.62 3.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8904 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.58 1.28 2.42 ;
        RECT 1.12 2.42 2.305 2.68 ;
        RECT 1.12 2.68 1.28 4.36 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 3.795 0.62 4.82 ;
        RECT 1.78 3.795 1.94 4.82 ;
        RECT 0.0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 -0.22 2.4 0.22 ;
        RECT 0.46 0.22 0.62 1.18 ;
        RECT 1.78 0.22 1.94 1.18 ;
    END
  END VSS
END zr_inv_2

END LIBRARY
