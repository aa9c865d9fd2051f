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
        RECT 2.495 2.625 2.785 2.835 ;
        RECT 2.64 2.65 3.12 2.81 ;
        RECT 2.97 3.84 3.27 4.14 ;
        RECT 2.975 2.625 3.265 2.835 ;
        RECT 3.04 2.18 3.2 2.81 ;
      LAYER Metal2 ;
        RECT 3.02 2.585 3.22 4.135 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 3.84 1.35 4.14 ;
        RECT 1.055 3.045 1.345 3.255 ;
        RECT 1.12 2.18 1.28 3.23 ;
        RECT 1.2 3.07 5.04 3.23 ;
        RECT 4 2.18 4.16 3.23 ;
        RECT 4.89 3.84 5.19 4.14 ;
        RECT 4.895 3.045 5.185 3.255 ;
      LAYER Metal2 ;
        RECT 1.1 3.005 1.3 4.135 ;
        RECT 4.94 3.005 5.14 4.135 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 2.16 6.63 2.46 ;
        RECT 6.335 3.045 6.625 3.255 ;
        RECT 6.4 3.07 6.56 4.12 ;
        RECT 6.48 3.07 9.29 3.23 ;
        RECT 7.775 3.045 8.065 3.255 ;
        RECT 8.255 3.045 8.545 3.255 ;
        RECT 9.21 1.04 9.37 1.98 ;
        RECT 9.21 1.9 9.37 3.23 ;
        RECT 9.21 3.07 9.37 4.4 ;
        RECT 9.21 4.32 9.37 5.26 ;
      LAYER Metal2 ;
        RECT 6.38 2.165 6.58 3.295 ;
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
      RECT 0.71 1.9 0.87 3.65 ;
      RECT 0.71 3.49 0.87 4.4 ;
      RECT 0.71 4.32 0.87 4.58 ;
      RECT 0.79 3.49 5.52 3.65 ;
      RECT 3.455 2.625 3.745 2.835 ;
      RECT 3.495 4.32 3.705 4.61 ;
      RECT 3.52 1.72 3.68 1.98 ;
      RECT 3.52 1.9 3.68 2.81 ;
      RECT 3.52 4.32 3.68 4.885 ;
      RECT 3.52 4.32 3.68 5.26 ;
      RECT 4 3.49 4.16 4.12 ;
      RECT 4.415 2.625 4.705 2.835 ;
      RECT 4.455 4.32 4.665 4.61 ;
      RECT 4.48 4.32 4.64 4.885 ;
      RECT 4.48 4.32 4.64 5.26 ;
      RECT 4.56 2.65 8.88 2.81 ;
      RECT 4.96 1.72 5.12 1.98 ;
      RECT 4.96 1.9 5.12 2.81 ;
      RECT 5.37 2.16 5.67 2.46 ;
      RECT 5.375 3.465 5.665 3.675 ;
      RECT 5.855 3.465 6.145 3.675 ;
      RECT 5.895 1.69 6.105 1.98 ;
      RECT 5.92 1.415 6.08 1.98 ;
      RECT 5.92 1.72 6.08 1.98 ;
      RECT 5.92 3.49 6.08 4.4 ;
      RECT 5.92 4.32 6.08 5.6 ;
      RECT 8.73 3.84 9.03 4.14 ;
      RECT 8.735 2.625 9.025 2.835 ;
      RECT 8.8 2.18 8.96 2.81 ;
    LAYER Via1 ;
      RECT 1.105 3.055 1.295 3.245 ;
      RECT 1.105 3.895 1.295 4.085 ;
      RECT 3.025 2.635 3.215 2.825 ;
      RECT 3.025 3.895 3.215 4.085 ;
      RECT 3.505 2.635 3.695 2.825 ;
      RECT 3.505 4.37 3.695 4.56 ;
      RECT 4.465 2.635 4.655 2.825 ;
      RECT 4.465 4.37 4.655 4.56 ;
      RECT 4.945 3.055 5.135 3.245 ;
      RECT 4.945 3.895 5.135 4.085 ;
      RECT 5.425 2.215 5.615 2.405 ;
      RECT 5.425 3.475 5.615 3.665 ;
      RECT 5.905 1.74 6.095 1.93 ;
      RECT 5.905 3.475 6.095 3.665 ;
      RECT 6.385 2.215 6.575 2.405 ;
      RECT 6.385 3.055 6.575 3.245 ;
      RECT 8.785 2.635 8.975 2.825 ;
      RECT 8.785 3.895 8.975 4.085 ;
    LAYER Metal2 ;
      RECT 3.5 2.585 3.7 4.61 ;
      RECT 4.46 2.585 4.66 4.61 ;
      RECT 5.42 2.165 5.62 3.715 ;
      RECT 5.9 1.69 6.1 3.715 ;
      RECT 8.78 2.585 8.98 4.135 ;
  END
END ocring_dlhq_1

END LIBRARY
