# Written by zurin.lef from the layout; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zr_idff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zr_idff_1 0 0 ;
  SIZE 17.76 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ZurinSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.96 1.6 5.12 2.6 ;
        RECT 4.415 2.6 5.185 2.86 ;
        RECT 4.96 2.86 5.12 3.5 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 1.6 1.76 2.6 ;
        RECT 1.535 2.6 2.305 2.86 ;
        RECT 1.6 2.86 1.76 3.5 ;
    END
  END CLK
  PIN CTL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.24 1.6 10.4 2.6 ;
        RECT 9.695 2.6 10.465 2.86 ;
    END
  END CTL
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1885 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 1.6 0.8 2.6 ;
        RECT 0.095 2.6 0.865 2.86 ;
        RECT 0.64 2.86 0.8 3.655 ;
        RECT 0.615 3.655 0.825 3.945 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6230 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.48 0.56 16.64 2.6 ;
        RECT 16.415 2.6 17.185 2.86 ;
        RECT 16.48 2.86 16.64 4.48 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5143 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.5 0.605 14.66 2.6 ;
        RECT 14.495 2.6 15.265 2.86 ;
        RECT 14.5 2.86 14.66 4.36 ;
    END
  END ERR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.59 3.76 2.75 4.82 ;
        RECT 5.29 3.76 5.45 4.82 ;
        RECT 13.93 3.76 14.09 4.82 ;
        RECT 15.8 3.88 15.96 4.82 ;
        RECT 16.99 3.88 17.15 4.82 ;
        RECT 11.89 4.15 12.05 4.82 ;
        RECT 12.91 4.15 13.07 4.82 ;
        RECT 0.46 4.25 0.62 4.82 ;
        RECT 2.08 4.25 2.24 4.82 ;
        RECT 7.45 4.25 7.61 4.82 ;
        RECT 9.1 4.25 9.26 4.82 ;
        RECT 10.44 4.25 10.6 4.82 ;
        RECT 0.0 4.82 17.76 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.0 -0.22 17.76 0.22 ;
        RECT 0.46 0.22 0.62 1.16 ;
        RECT 2.59 0.22 2.75 0.94 ;
        RECT 9.315 0.22 9.475 0.79 ;
        RECT 10.63 0.22 10.79 1.24 ;
        RECT 13.48 0.22 13.64 0.79 ;
        RECT 15.07 0.22 15.23 1.48 ;
        RECT 15.8 0.22 15.96 1.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.685 0.53 6.845 1.6 ;
      RECT 12.91 0.53 13.07 2.11 ;
      RECT 13.99 0.53 14.15 1.6 ;
      RECT 3.61 0.54 3.77 3.225 ;
      RECT 5.29 0.54 5.45 0.905 ;
      RECT 5.92 0.54 6.08 3.7 ;
      RECT 9.85 0.54 10.01 0.905 ;
      RECT 11.38 0.54 11.54 2.11 ;
      RECT 2.08 0.56 2.24 1.65 ;
      RECT 3.1 0.68 3.26 1.585 ;
      RECT 5.265 0.905 5.475 1.195 ;
      RECT 9.825 0.905 10.035 1.195 ;
      RECT 5.29 1.195 5.45 1.48 ;
      RECT 9.85 1.195 10.01 1.48 ;
      RECT 4.275 1.445 4.485 1.875 ;
      RECT 3.075 1.585 3.285 1.875 ;
      RECT 8.145 1.585 8.355 1.875 ;
      RECT 10.815 1.585 11.025 1.875 ;
      RECT 15.915 1.585 16.235 1.875 ;
      RECT 2.72 1.6 2.88 1.65 ;
      RECT 6.43 1.6 6.845 1.81 ;
      RECT 7.03 1.6 7.19 2.045 ;
      RECT 7.69 1.6 7.85 2.045 ;
      RECT 8.96 1.6 9.12 3.655 ;
      RECT 12.4 1.6 12.7 1.86 ;
      RECT 13.62 1.6 13.78 2.11 ;
      RECT 13.99 1.6 14.3 1.81 ;
      RECT 15.435 1.6 15.595 2.045 ;
      RECT 2.08 1.65 2.88 1.81 ;
      RECT 2.72 1.81 2.88 2.045 ;
      RECT 6.43 1.81 6.59 3.225 ;
      RECT 14.14 1.81 14.3 2.45 ;
      RECT 12.4 1.86 12.56 2.11 ;
      RECT 3.1 1.875 3.26 4.36 ;
      RECT 8.17 1.875 8.33 3.5 ;
      RECT 10.84 1.875 11.0 3.5 ;
      RECT 2.695 2.045 2.905 2.335 ;
      RECT 3.975 2.045 4.185 2.335 ;
      RECT 7.005 2.045 7.215 2.335 ;
      RECT 7.665 2.045 7.875 2.335 ;
      RECT 15.41 2.045 15.62 2.335 ;
      RECT 11.38 2.11 12.56 2.27 ;
      RECT 12.91 2.11 13.78 2.27 ;
      RECT 11.38 2.27 11.54 3.24 ;
      RECT 12.91 2.27 13.07 2.45 ;
      RECT 2.72 2.335 2.88 3.5 ;
      RECT 4.0 2.335 4.16 3.5 ;
      RECT 7.69 2.335 7.85 3.7 ;
      RECT 12.4 2.45 13.24 2.61 ;
      RECT 13.42 2.45 14.3 2.61 ;
      RECT 12.4 2.61 12.56 4.41 ;
      RECT 13.08 2.61 13.24 3.5 ;
      RECT 13.42 2.61 13.58 4.41 ;
      RECT 14.14 2.61 14.3 3.5 ;
      RECT 1.095 2.805 1.305 3.095 ;
      RECT 1.12 3.095 1.28 4.51 ;
      RECT 3.585 3.225 3.795 3.515 ;
      RECT 6.405 3.225 6.615 3.515 ;
      RECT 8.565 3.225 8.775 3.515 ;
      RECT 15.915 3.225 16.235 3.515 ;
      RECT 11.38 3.24 11.65 3.5 ;
      RECT 11.38 3.5 11.54 4.51 ;
      RECT 3.61 3.515 3.77 4.36 ;
      RECT 8.59 3.515 8.75 4.51 ;
      RECT 8.935 3.655 9.145 3.945 ;
      RECT 5.92 3.7 7.85 3.86 ;
      RECT 5.92 3.86 6.08 4.48 ;
    LAYER Via1 ;
      RECT 5.275 0.955 5.465 1.145 ;
      RECT 9.835 0.955 10.025 1.145 ;
      RECT 3.085 1.635 3.275 1.825 ;
      RECT 4.285 1.635 4.475 1.825 ;
      RECT 8.155 1.635 8.345 1.825 ;
      RECT 10.825 1.635 11.015 1.825 ;
      RECT 15.925 1.635 16.115 1.825 ;
      RECT 2.705 2.095 2.895 2.285 ;
      RECT 3.985 2.095 4.175 2.285 ;
      RECT 7.015 2.095 7.205 2.285 ;
      RECT 7.675 2.095 7.865 2.285 ;
      RECT 15.42 2.095 15.61 2.285 ;
      RECT 1.105 2.855 1.295 3.045 ;
      RECT 3.595 3.275 3.785 3.465 ;
      RECT 6.415 3.275 6.605 3.465 ;
      RECT 8.575 3.275 8.765 3.465 ;
      RECT 15.925 3.275 16.115 3.465 ;
      RECT 0.625 3.705 0.815 3.895 ;
      RECT 8.945 3.705 9.135 3.895 ;
    LAYER Metal2 ;
      RECT 5.225 0.95 11.065 1.15 ;
      RECT 10.82 1.15 11.02 1.63 ;
      RECT 3.035 1.63 8.395 1.83 ;
      RECT 10.775 1.63 11.065 1.83 ;
      RECT 15.875 1.63 16.165 1.83 ;
      RECT 15.92 1.83 16.12 3.27 ;
      RECT 1.055 2.09 7.255 2.29 ;
      RECT 7.625 2.09 15.66 2.29 ;
      RECT 1.1 2.29 1.3 2.85 ;
      RECT 1.055 2.85 1.345 3.05 ;
      RECT 3.545 3.27 16.165 3.47 ;
      RECT 0.575 3.7 9.185 3.9 ;
  END
END zr_idff_1

END LIBRARY
