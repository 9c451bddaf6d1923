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
        RECT 0.64 1.6 0.8 2.6 ;
        RECT 0.095 2.6 0.865 2.86 ;
        RECT 0.64 2.86 0.8 3.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8904 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.58 1.28 2.6 ;
        RECT 1.12 2.6 2.305 2.86 ;
        RECT 1.12 2.86 1.28 4.36 ;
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
