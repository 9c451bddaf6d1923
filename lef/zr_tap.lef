# Written by zurin.lef from the layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zr_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN zr_tap 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ZurinSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 2.84 0.32 4.82 ;
        RECT 0.0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 -0.22 0.48 0.22 ;
        RECT 0.16 0.22 0.32 2.23 ;
    END
  END VSS
END zr_tap

END LIBRARY
