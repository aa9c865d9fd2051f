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
        RECT 1.535 3.465 1.825 3.675 ;
        RECT 1.68 3.49 2.16 3.65 ;
        RECT 2.01 2.16 2.31 2.46 ;
        RECT 2.015 3.465 2.305 3.675 ;
        RECT 2.08 3.49 2.24 4.12 ;
      LAYER Metal2 ;
        RECT 2.06 2.165 2.26 3.715 ;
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
        RECT 1.2 2.65 5.04 2.81 ;
        RECT 1.535 2.625 1.825 2.835 ;
        RECT 3.04 2.18 3.2 2.81 ;
        RECT 4.89 3.84 5.19 4.14 ;
        RECT 4.895 2.625 5.185 2.835 ;
      LAYER Metal2 ;
        RECT 1.1 2.585 1.3 4.135 ;
        RECT 4.94 2.585 5.14 4.135 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.16 2.18 6.32 2.81 ;
        RECT 6.24 2.65 9.53 2.81 ;
        RECT 6.32 2.625 6.335 2.81 ;
        RECT 6.33 3.84 6.63 4.14 ;
        RECT 6.335 2.625 6.625 2.835 ;
        RECT 6.815 2.625 7.105 2.835 ;
        RECT 9.21 1.38 9.37 1.98 ;
        RECT 9.21 1.9 9.37 2.81 ;
        RECT 9.37 2.65 9.45 2.81 ;
        RECT 9.45 2.65 9.61 4.4 ;
        RECT 9.45 4.32 9.61 5.6 ;
      LAYER Metal2 ;
        RECT 6.38 2.585 6.58 4.135 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 10.08 6.94 ;
        RECT 1.6 4.32 1.76 6.72 ;
        RECT 6.655 4.32 6.815 6.72 ;
        RECT 8.785 4.32 8.945 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 1.6 0 1.76 1.98 ;
        RECT 6.415 0 6.575 1.98 ;
        RECT 8.545 0 8.705 1.98 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.71 1.38 0.87 1.98 ;
      RECT 0.71 1.9 0.87 3.23 ;
      RECT 0.71 3.07 0.87 4.4 ;
      RECT 0.71 4.32 0.87 5.26 ;
      RECT 0.79 3.07 4.08 3.23 ;
      RECT 2.495 3.465 2.785 3.675 ;
      RECT 2.535 1.69 2.745 1.98 ;
      RECT 2.56 1.38 2.72 1.98 ;
      RECT 2.56 1.415 2.72 1.98 ;
      RECT 2.56 3.49 2.72 4.4 ;
      RECT 2.56 4.32 2.72 5.26 ;
      RECT 3.04 3.07 3.2 4.12 ;
      RECT 3.45 3.49 3.61 4.4 ;
      RECT 3.45 4.32 3.61 5.26 ;
      RECT 3.455 3.465 3.745 3.675 ;
      RECT 3.495 1.69 3.705 1.98 ;
      RECT 3.52 1.38 3.68 1.98 ;
      RECT 3.52 1.415 3.68 1.98 ;
      RECT 3.53 3.49 9.12 3.65 ;
      RECT 3.93 2.16 4.23 2.46 ;
      RECT 3.935 3.045 4.225 3.255 ;
      RECT 4.415 3.045 4.705 3.255 ;
      RECT 4.455 1.69 4.665 1.98 ;
      RECT 4.48 1.38 4.64 1.98 ;
      RECT 4.48 1.415 4.64 1.98 ;
      RECT 4.55 3.49 4.71 4.4 ;
      RECT 4.55 4.32 4.71 5.6 ;
      RECT 4.56 3.07 6 3.23 ;
      RECT 5.75 1.38 5.91 1.98 ;
      RECT 5.75 1.9 5.91 3.23 ;
      RECT 5.855 3.045 6.145 3.255 ;
      RECT 5.895 4.32 6.105 4.61 ;
      RECT 5.92 4.32 6.08 4.885 ;
      RECT 5.92 4.32 6.08 5.6 ;
      RECT 8.73 2.16 9.03 2.46 ;
      RECT 8.735 3.465 9.025 3.675 ;
      RECT 9.025 3.49 9.04 3.675 ;
      RECT 9.04 3.49 9.2 4.12 ;
    LAYER Via1 ;
      RECT 1.105 2.635 1.295 2.825 ;
      RECT 1.105 3.895 1.295 4.085 ;
      RECT 2.065 2.215 2.255 2.405 ;
      RECT 2.065 3.475 2.255 3.665 ;
      RECT 2.545 1.74 2.735 1.93 ;
      RECT 2.545 3.475 2.735 3.665 ;
      RECT 3.505 1.74 3.695 1.93 ;
      RECT 3.505 3.475 3.695 3.665 ;
      RECT 3.985 2.215 4.175 2.405 ;
      RECT 3.985 3.055 4.175 3.245 ;
      RECT 4.465 1.74 4.655 1.93 ;
      RECT 4.465 3.055 4.655 3.245 ;
      RECT 4.945 2.635 5.135 2.825 ;
      RECT 4.945 3.895 5.135 4.085 ;
      RECT 5.905 3.055 6.095 3.245 ;
      RECT 5.905 4.37 6.095 4.56 ;
      RECT 6.385 2.635 6.575 2.825 ;
      RECT 6.385 3.895 6.575 4.085 ;
      RECT 8.785 2.215 8.975 2.405 ;
      RECT 8.785 3.475 8.975 3.665 ;
    LAYER Metal2 ;
      RECT 2.54 1.69 2.74 3.715 ;
      RECT 3.5 1.69 3.7 3.715 ;
      RECT 3.98 2.165 4.18 3.295 ;
      RECT 4.46 1.69 4.66 3.295 ;
      RECT 5.9 3.005 6.1 4.61 ;
      RECT 8.78 2.165 8.98 3.715 ;
  END
END ocring_dlhq_1

END LIBRARY
