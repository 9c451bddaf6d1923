VERSION 5.8 ;

MACRO zr_buf_x
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
  SITE ZurinSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 2.6 0.8 2.86 ;
    END
  END A
END zr_buf_x

END LIBRARY
