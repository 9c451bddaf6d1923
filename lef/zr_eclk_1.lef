# Written by zurin.lef from the layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zr_eclk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zr_eclk_1 0 0 ;
  SIZE 15.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ZurinSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 1.6 2.24 2.6 ;
        RECT 2.015 2.6 2.785 2.86 ;
        RECT 2.08 2.86 2.24 3.5 ;
    END
  END CLK
  PIN CKL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.63 1.28 2.6 ;
        RECT 0.575 2.6 1.345 2.86 ;
        RECT 1.12 2.86 1.28 4.36 ;
    END
  END CKL
  PIN CTL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3018 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.91 1.26 5.17 1.42 ;
        RECT 4.96 1.42 5.12 2.6 ;
        RECT 4.415 2.6 5.185 2.86 ;
        RECT 4.48 2.86 4.64 3.29 ;
        RECT 4.48 3.29 6.08 3.45 ;
        RECT 4.48 3.45 4.64 4.36 ;
        RECT 5.92 3.45 6.08 4.36 ;
    END
  END CTL
  PIN PCK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.56 0.63 14.72 2.6 ;
        RECT 14.495 2.6 15.265 2.86 ;
        RECT 14.56 2.86 14.72 4.36 ;
    END
  END PCK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 3.795 0.77 4.82 ;
        RECT 1.63 3.795 1.79 4.82 ;
        RECT 2.14 3.795 2.3 4.82 ;
        RECT 3.97 3.795 4.13 4.82 ;
        RECT 5.2 3.795 5.36 4.82 ;
        RECT 6.43 3.795 6.59 4.82 ;
        RECT 13.33 3.795 13.49 4.82 ;
        RECT 14.05 3.795 14.21 4.82 ;
        RECT 15.07 3.795 15.23 4.82 ;
        RECT 7.58 4.25 7.74 4.82 ;
        RECT 9.37 4.25 9.53 4.82 ;
        RECT 11.16 4.25 11.32 4.82 ;
        RECT 0.0 4.82 15.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 -0.22 15.84 0.22 ;
        RECT 0.61 0.22 0.77 0.58 ;
        RECT 1.63 0.22 1.79 0.58 ;
        RECT 2.14 0.22 2.3 0.58 ;
        RECT 3.16 0.22 3.32 0.58 ;
        RECT 3.94 0.22 4.1 0.58 ;
        RECT 6.0 0.22 6.16 0.58 ;
        RECT 7.58 0.22 7.74 0.58 ;
        RECT 9.37 0.22 9.53 0.58 ;
        RECT 11.16 0.22 11.32 0.58 ;
        RECT 12.31 0.22 12.47 0.58 ;
        RECT 13.33 0.22 13.49 0.58 ;
        RECT 14.05 0.22 14.21 0.58 ;
        RECT 15.07 0.22 15.23 0.58 ;
        RECT 0.56 0.58 0.82 0.74 ;
        RECT 1.58 0.58 1.84 0.74 ;
        RECT 2.09 0.58 2.35 0.74 ;
        RECT 3.11 0.58 3.37 0.74 ;
        RECT 3.89 0.58 4.15 0.74 ;
        RECT 5.95 0.58 6.21 0.74 ;
        RECT 7.53 0.58 7.79 0.74 ;
        RECT 9.32 0.58 9.58 0.74 ;
        RECT 11.11 0.58 11.37 0.74 ;
        RECT 12.26 0.58 12.52 0.74 ;
        RECT 13.28 0.58 13.54 0.74 ;
        RECT 14.0 0.58 14.26 0.74 ;
        RECT 15.02 0.58 15.28 0.74 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.4 0.58 5.7 0.74 ;
      RECT 2.65 0.68 2.81 0.92 ;
      RECT 12.82 0.68 12.98 0.92 ;
      RECT 1.525 0.92 3.32 1.08 ;
      RECT 3.66 0.92 10.17 1.08 ;
      RECT 12.31 0.92 13.76 1.08 ;
      RECT 1.525 1.08 1.685 3.5 ;
      RECT 3.16 1.08 3.32 4.36 ;
      RECT 3.66 1.08 3.82 1.6 ;
      RECT 5.35 1.08 5.51 1.86 ;
      RECT 10.01 1.08 10.17 1.26 ;
      RECT 12.31 1.08 12.47 4.36 ;
      RECT 13.6 1.08 13.76 3.5 ;
      RECT 6.89 1.26 7.15 1.42 ;
      RECT 8.17 1.26 8.43 1.42 ;
      RECT 8.68 1.26 8.94 1.42 ;
      RECT 9.96 1.26 10.22 1.42 ;
      RECT 10.47 1.26 10.73 1.42 ;
      RECT 11.75 1.26 12.01 1.42 ;
      RECT 6.94 1.42 7.1 1.65 ;
      RECT 8.22 1.42 8.38 1.65 ;
      RECT 8.73 1.42 8.89 1.65 ;
      RECT 10.01 1.42 10.17 1.65 ;
      RECT 10.52 1.42 10.68 1.65 ;
      RECT 11.8 1.42 11.96 1.65 ;
      RECT 3.52 1.6 3.82 1.86 ;
      RECT 4.0 1.6 4.16 2.68 ;
      RECT 5.92 1.6 6.08 2.68 ;
      RECT 6.4 1.6 6.56 3.5 ;
      RECT 13.12 1.6 13.28 3.5 ;
      RECT 6.94 1.65 8.04 1.81 ;
      RECT 8.22 1.65 8.54 1.81 ;
      RECT 8.73 1.65 9.83 1.81 ;
      RECT 10.01 1.65 10.33 1.81 ;
      RECT 10.52 1.65 11.62 1.81 ;
      RECT 11.8 1.65 12.12 1.81 ;
      RECT 6.94 1.81 7.1 3.29 ;
      RECT 8.22 1.81 8.38 3.29 ;
      RECT 8.73 1.81 8.89 3.29 ;
      RECT 10.01 1.81 10.17 3.29 ;
      RECT 10.52 1.81 10.68 3.29 ;
      RECT 11.8 1.81 11.96 3.29 ;
      RECT 3.66 1.86 3.82 3.5 ;
      RECT 6.94 3.29 8.04 3.45 ;
      RECT 8.22 3.29 8.54 3.45 ;
      RECT 8.73 3.29 9.83 3.45 ;
      RECT 10.01 3.29 10.33 3.45 ;
      RECT 10.52 3.29 11.62 3.45 ;
      RECT 11.8 3.29 12.12 3.45 ;
      RECT 6.94 3.45 7.1 4.51 ;
      RECT 8.22 3.45 8.38 4.51 ;
      RECT 8.73 3.45 8.89 4.51 ;
      RECT 10.01 3.45 10.17 4.51 ;
      RECT 10.52 3.45 10.68 4.51 ;
      RECT 11.8 3.45 11.96 4.51 ;
  END
END zr_eclk_1

END LIBRARY
