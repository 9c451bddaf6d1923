VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zr_inv_2
  CLASS CORE ;
  SIZE 2.4 BY 5.04 ;
  SITE ZurinSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.6 0.8 3.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.58 1.28 4.36 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 -0.22 2.4 0.22 ;
    END
  END VSS
END zr_inv_2

MACRO zr_tap
  CLASS CORE WELLTAP ;
  SIZE 0.48 BY 5.04 ;
  SITE ZurinSite ;
  PIN VDD
    USE POWER ;
  END VDD
  PIN VSS
    USE GROUND ;
  END VSS
END zr_tap

END LIBRARY
