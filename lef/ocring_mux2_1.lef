# written by ocring generate from cells/ocring_mux2_1.spice and cells/ocring_mux2_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_mux2_1 0 0 ;
  SIZE 8.16 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 1.74 6.63 2.04 ;
        RECT 6.33 4.26 6.63 4.56 ;
      LAYER Metal2 ;
        RECT 6.375 1.745 6.585 4.555 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 4.26 2.31 4.56 ;
        RECT 2.015 2.625 2.305 2.835 ;
        RECT 2.16 2.65 3.6 2.81 ;
        RECT 2.495 2.625 2.785 2.835 ;
        RECT 3.45 1.74 3.75 2.04 ;
        RECT 3.455 2.625 3.745 2.835 ;
      LAYER Metal2 ;
        RECT 2.06 2.585 2.26 4.555 ;
        RECT 3.5 1.745 3.7 2.875 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 3.045 1.825 3.255 ;
        RECT 1.6 1.76 1.76 3.23 ;
        RECT 1.68 3.07 7.2 3.23 ;
        RECT 4.41 1.74 4.71 2.04 ;
        RECT 4.415 3.045 4.705 3.255 ;
        RECT 5.44 3.07 5.6 4.54 ;
        RECT 7.12 3.07 7.28 4.54 ;
      LAYER Metal2 ;
        RECT 4.46 1.745 4.66 3.295 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 3.885 0.385 4.095 ;
        RECT 0.24 3.91 1.03 4.07 ;
        RECT 0.385 3.885 0.47 4.07 ;
        RECT 0.47 0.96 0.63 1.56 ;
        RECT 0.47 1.48 0.63 4.07 ;
        RECT 0.47 3.885 0.575 4.07 ;
        RECT 0.575 3.885 0.865 4.095 ;
        RECT 0.865 3.91 0.95 4.095 ;
        RECT 0.95 3.91 1.11 4.82 ;
        RECT 0.95 4.74 1.11 5.68 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 8.16 6.94 ;
        RECT 1.72 4.74 1.88 6.72 ;
        RECT 6.76 4.74 6.92 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 1.24 0 1.4 1.56 ;
        RECT 3.265 0 3.425 1.56 ;
        RECT 6.655 0 6.815 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 1.76 1.04 3.65 ;
      RECT 0.96 3.49 5.11 3.65 ;
      RECT 1.36 3.49 1.52 4.54 ;
      RECT 2.01 1.3 2.17 1.56 ;
      RECT 2.01 1.48 2.17 2.39 ;
      RECT 2.09 2.23 7.61 2.39 ;
      RECT 2.56 3.91 2.72 4.82 ;
      RECT 2.56 4.74 2.72 5.68 ;
      RECT 2.64 3.91 4.08 4.07 ;
      RECT 2.97 4.26 3.27 4.56 ;
      RECT 2.975 2.205 3.265 2.415 ;
      RECT 3.455 3.465 3.745 3.675 ;
      RECT 3.495 4.74 3.705 5.03 ;
      RECT 3.52 4.74 3.68 5.305 ;
      RECT 3.52 4.74 3.68 5.68 ;
      RECT 3.935 3.885 4.225 4.095 ;
      RECT 3.975 1.27 4.185 1.56 ;
      RECT 4 0.96 4.16 1.56 ;
      RECT 4 0.995 4.16 1.56 ;
      RECT 4.895 3.465 5.185 3.675 ;
      RECT 4.935 1.27 5.145 1.56 ;
      RECT 4.96 0.96 5.12 1.56 ;
      RECT 4.96 0.995 5.12 1.56 ;
      RECT 5.03 3.49 5.19 4.82 ;
      RECT 5.03 4.74 5.19 5.68 ;
      RECT 5.44 1.76 5.6 2.39 ;
      RECT 5.855 3.885 6.145 4.095 ;
      RECT 5.895 1.27 6.105 1.56 ;
      RECT 5.92 0.96 6.08 1.56 ;
      RECT 5.92 0.995 6.08 1.56 ;
      RECT 5.92 3.91 6.08 4.82 ;
      RECT 5.92 4.74 6.08 5.68 ;
      RECT 7.53 2.23 7.69 4.82 ;
      RECT 7.53 4.74 7.69 5.34 ;
    LAYER Via1 ;
      RECT 2.065 2.635 2.255 2.825 ;
      RECT 2.065 4.315 2.255 4.505 ;
      RECT 3.025 2.215 3.215 2.405 ;
      RECT 3.025 4.315 3.215 4.505 ;
      RECT 3.505 1.795 3.695 1.985 ;
      RECT 3.505 2.635 3.695 2.825 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 3.505 4.79 3.695 4.98 ;
      RECT 3.985 1.32 4.175 1.51 ;
      RECT 3.985 3.895 4.175 4.085 ;
      RECT 4.465 1.795 4.655 1.985 ;
      RECT 4.465 3.055 4.655 3.245 ;
      RECT 4.945 1.32 5.135 1.51 ;
      RECT 4.945 3.475 5.135 3.665 ;
      RECT 5.905 1.32 6.095 1.51 ;
      RECT 5.905 3.895 6.095 4.085 ;
      RECT 6.385 1.795 6.575 1.985 ;
      RECT 6.385 4.315 6.575 4.505 ;
    LAYER Metal2 ;
      RECT 3.02 2.165 3.22 4.555 ;
      RECT 3.5 3.425 3.7 5.03 ;
      RECT 3.98 1.27 4.18 4.135 ;
      RECT 4.94 1.27 5.14 3.715 ;
      RECT 5.9 1.27 6.1 4.135 ;
  END
END ocring_mux2_1

END LIBRARY
