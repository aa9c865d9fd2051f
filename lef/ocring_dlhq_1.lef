# written by ocring generate from cells/ocring_dlhq_1.spice and cells/ocring_dlhq_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_dlhq_1 0 0 ;
  SIZE 9.6 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 2.625 8.545 2.835 ;
        RECT 8.32 1.76 8.48 2.81 ;
        RECT 8.32 2.65 8.48 4.54 ;
        RECT 8.4 2.65 8.88 2.81 ;
        RECT 8.735 2.625 9.025 2.835 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.74 3.27 2.04 ;
        RECT 2.975 3.465 3.265 3.675 ;
        RECT 3.04 3.49 3.2 4.54 ;
        RECT 3.12 3.49 7.44 3.65 ;
        RECT 3.935 3.465 4.225 3.675 ;
        RECT 4.415 3.465 4.705 3.675 ;
        RECT 5.85 4.26 6.15 4.56 ;
        RECT 5.855 3.465 6.145 3.675 ;
        RECT 7.36 1.76 7.52 3.65 ;
      LAYER Metal2 ;
        RECT 3.02 1.745 3.22 3.715 ;
        RECT 5.9 3.425 6.1 4.555 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 2.23 0.63 4.82 ;
        RECT 0.47 4.74 0.63 5.68 ;
        RECT 0.55 2.23 5.52 2.39 ;
        RECT 0.575 2.205 0.865 2.415 ;
        RECT 0.63 2.23 0.71 2.39 ;
        RECT 0.71 0.62 0.87 1.56 ;
        RECT 0.71 1.48 0.87 2.39 ;
        RECT 1.535 2.205 1.825 2.415 ;
        RECT 4.89 4.26 5.19 4.56 ;
        RECT 4.895 2.205 5.185 2.415 ;
        RECT 5.44 1.76 5.6 2.39 ;
      LAYER Metal2 ;
        RECT 4.94 2.165 5.14 4.555 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 9.6 6.94 ;
        RECT 1.135 4.74 1.295 6.72 ;
        RECT 2.785 4.74 2.945 6.72 ;
        RECT 4.705 4.74 4.865 6.72 ;
        RECT 8.575 4.74 8.735 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 1.375 0 1.535 1.56 ;
        RECT 2.785 0 2.945 1.56 ;
        RECT 5.185 0 5.345 1.56 ;
        RECT 8.575 0 8.735 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 3.07 1.04 4.54 ;
      RECT 0.96 3.07 6.96 3.23 ;
      RECT 1.04 3.07 1.055 3.255 ;
      RECT 1.05 1.74 1.35 2.04 ;
      RECT 1.055 3.045 1.345 3.255 ;
      RECT 3.45 3.91 3.61 4.82 ;
      RECT 3.45 4.74 3.61 5 ;
      RECT 3.455 3.885 3.745 4.095 ;
      RECT 3.495 1.27 3.705 1.56 ;
      RECT 3.52 0.995 3.68 1.56 ;
      RECT 3.52 1.3 3.68 1.56 ;
      RECT 3.53 3.91 7.44 4.07 ;
      RECT 5.375 2.625 5.665 2.835 ;
      RECT 5.415 4.74 5.625 5.03 ;
      RECT 5.44 4.74 5.6 5.305 ;
      RECT 5.44 4.74 5.6 6.02 ;
      RECT 5.52 2.65 6 2.81 ;
      RECT 5.92 1.3 6.08 1.56 ;
      RECT 5.92 1.48 6.08 2.81 ;
      RECT 6.33 1.74 6.63 2.04 ;
      RECT 6.335 3.885 6.625 4.095 ;
      RECT 6.815 3.045 7.105 3.255 ;
      RECT 6.855 4.74 7.065 5.03 ;
      RECT 6.88 1.3 7.04 1.56 ;
      RECT 6.88 1.48 7.04 3.23 ;
      RECT 6.88 4.74 7.04 5.305 ;
      RECT 6.88 4.74 7.04 5.68 ;
      RECT 7.36 3.91 7.52 4.54 ;
      RECT 7.84 1.3 8 1.56 ;
      RECT 7.84 1.48 8 3.23 ;
      RECT 7.84 3.07 8 4.82 ;
      RECT 7.84 4.74 8 5.68 ;
    LAYER Via1 ;
      RECT 1.105 1.795 1.295 1.985 ;
      RECT 1.105 3.055 1.295 3.245 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 3.025 3.475 3.215 3.665 ;
      RECT 3.505 1.32 3.695 1.51 ;
      RECT 3.505 3.895 3.695 4.085 ;
      RECT 4.945 2.215 5.135 2.405 ;
      RECT 4.945 4.315 5.135 4.505 ;
      RECT 5.425 2.635 5.615 2.825 ;
      RECT 5.425 4.79 5.615 4.98 ;
      RECT 5.905 3.475 6.095 3.665 ;
      RECT 5.905 4.315 6.095 4.505 ;
      RECT 6.385 1.795 6.575 1.985 ;
      RECT 6.385 3.895 6.575 4.085 ;
      RECT 6.865 3.055 7.055 3.245 ;
      RECT 6.865 4.79 7.055 4.98 ;
    LAYER Metal2 ;
      RECT 1.1 1.745 1.3 3.295 ;
      RECT 3.5 1.27 3.7 4.135 ;
      RECT 5.42 2.585 5.62 5.03 ;
      RECT 6.38 1.745 6.58 4.135 ;
      RECT 6.86 3.005 7.06 5.03 ;
  END
END ocring_dlhq_1

END LIBRARY
