# written by ocring generate from cells/ocring_dlhq_1.spice and cells/ocring_dlhq_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_dlhq_1 0 0 ;
  SIZE 10.08 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.465 2.785 3.675 ;
        RECT 2.64 3.49 3.12 3.65 ;
        RECT 2.97 2.16 3.27 2.46 ;
        RECT 2.975 3.465 3.265 3.675 ;
        RECT 3.04 3.49 3.2 4.12 ;
      LAYER Metal2 ;
        RECT 3.02 2.165 3.22 3.715 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 3.84 1.35 4.14 ;
        RECT 1.055 2.625 1.345 2.835 ;
        RECT 1.12 2.18 1.28 2.81 ;
        RECT 1.2 2.65 5.52 2.81 ;
        RECT 1.535 2.625 1.825 2.835 ;
        RECT 4 2.18 4.16 2.81 ;
        RECT 5.37 3.84 5.67 4.14 ;
        RECT 5.375 2.625 5.665 2.835 ;
      LAYER Metal2 ;
        RECT 1.1 2.585 1.3 4.135 ;
        RECT 5.42 2.585 5.62 4.135 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 3.84 6.63 4.14 ;
        RECT 6.335 3.045 6.625 3.255 ;
        RECT 6.4 2.18 6.56 3.23 ;
        RECT 6.48 3.07 9.29 3.23 ;
        RECT 7.775 3.045 8.065 3.255 ;
        RECT 8.255 3.045 8.545 3.255 ;
        RECT 9.21 1.04 9.37 1.98 ;
        RECT 9.21 1.9 9.37 3.23 ;
        RECT 9.21 3.07 9.37 4.4 ;
        RECT 9.21 4.32 9.37 5.26 ;
      LAYER Metal2 ;
        RECT 6.38 3.005 6.58 4.135 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 10.08 6.94 ;
        RECT 1.375 4.32 1.535 6.72 ;
        RECT 2.785 4.32 2.945 6.72 ;
        RECT 6.655 4.32 6.815 6.72 ;
        RECT 8.545 4.32 8.705 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.375 0 1.535 1.98 ;
        RECT 2.785 0 2.945 1.98 ;
        RECT 6.655 0 6.815 1.98 ;
        RECT 8.545 0 8.705 1.98 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.71 1.72 0.87 1.98 ;
      RECT 0.71 1.9 0.87 3.23 ;
      RECT 0.71 3.07 0.87 4.4 ;
      RECT 0.71 4.32 0.87 4.58 ;
      RECT 0.79 3.07 5.04 3.23 ;
      RECT 3.455 3.465 3.745 3.675 ;
      RECT 3.495 1.69 3.705 1.98 ;
      RECT 3.52 1.415 3.68 1.98 ;
      RECT 3.52 1.72 3.68 1.98 ;
      RECT 3.52 3.49 3.68 4.4 ;
      RECT 3.52 4.32 3.68 5.26 ;
      RECT 4 3.07 4.16 4.12 ;
      RECT 4.415 3.465 4.705 3.675 ;
      RECT 4.455 1.69 4.665 1.98 ;
      RECT 4.48 1.415 4.64 1.98 ;
      RECT 4.48 1.72 4.64 1.98 ;
      RECT 4.56 3.49 8.88 3.65 ;
      RECT 4.89 2.16 5.19 2.46 ;
      RECT 4.895 3.045 5.185 3.255 ;
      RECT 4.96 3.49 5.12 4.4 ;
      RECT 4.96 4.32 5.12 5.26 ;
      RECT 5.855 3.045 6.145 3.255 ;
      RECT 5.895 4.32 6.105 4.61 ;
      RECT 5.92 1.72 6.08 1.98 ;
      RECT 5.92 1.9 6.08 3.23 ;
      RECT 5.92 4.32 6.08 4.885 ;
      RECT 5.92 4.32 6.08 5.6 ;
      RECT 8.73 2.16 9.03 2.46 ;
      RECT 8.735 3.465 9.025 3.675 ;
      RECT 8.8 3.49 8.96 4.12 ;
    LAYER Via1 ;
      RECT 1.105 2.635 1.295 2.825 ;
      RECT 1.105 3.895 1.295 4.085 ;
      RECT 3.025 2.215 3.215 2.405 ;
      RECT 3.025 3.475 3.215 3.665 ;
      RECT 3.505 1.74 3.695 1.93 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 4.465 1.74 4.655 1.93 ;
      RECT 4.465 3.475 4.655 3.665 ;
      RECT 4.945 2.215 5.135 2.405 ;
      RECT 4.945 3.055 5.135 3.245 ;
      RECT 5.425 2.635 5.615 2.825 ;
      RECT 5.425 3.895 5.615 4.085 ;
      RECT 5.905 3.055 6.095 3.245 ;
      RECT 5.905 4.37 6.095 4.56 ;
      RECT 6.385 3.055 6.575 3.245 ;
      RECT 6.385 3.895 6.575 4.085 ;
      RECT 8.785 2.215 8.975 2.405 ;
      RECT 8.785 3.475 8.975 3.665 ;
    LAYER Metal2 ;
      RECT 3.5 1.69 3.7 3.715 ;
      RECT 4.46 1.69 4.66 3.715 ;
      RECT 4.94 2.165 5.14 3.295 ;
      RECT 5.9 3.005 6.1 4.61 ;
      RECT 8.78 2.165 8.98 3.715 ;
  END
END ocring_dlhq_1

END LIBRARY
