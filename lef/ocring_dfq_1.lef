# written by ocring generate from cells/ocring_dfq_1.spice and cells/ocring_dfq_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_dfq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_dfq_1 0 0 ;
  SIZE 17.76 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.76 2.96 2.81 ;
        RECT 2.88 2.65 12.72 2.81 ;
        RECT 2.96 2.625 2.975 2.81 ;
        RECT 2.97 4.26 3.27 4.56 ;
        RECT 2.975 2.625 3.265 2.835 ;
        RECT 4.89 1.74 5.19 2.04 ;
        RECT 4.895 2.625 5.185 2.835 ;
        RECT 6.33 4.26 6.63 4.56 ;
        RECT 6.335 2.625 6.625 2.835 ;
        RECT 11.13 1.74 11.43 2.04 ;
        RECT 11.135 2.625 11.425 2.835 ;
        RECT 12.57 4.26 12.87 4.56 ;
        RECT 12.575 2.625 12.865 2.835 ;
      LAYER Metal2 ;
        RECT 3.02 2.585 3.22 4.555 ;
        RECT 4.94 1.745 5.14 2.875 ;
        RECT 6.38 2.585 6.58 4.555 ;
        RECT 11.18 1.745 11.38 2.875 ;
        RECT 12.62 2.585 12.82 4.555 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.53 4.26 13.83 4.56 ;
        RECT 13.535 2.205 13.825 2.415 ;
        RECT 13.6 1.76 13.76 2.39 ;
        RECT 13.68 2.23 14.16 2.39 ;
        RECT 14.015 2.205 14.305 2.415 ;
      LAYER Metal2 ;
        RECT 13.58 2.165 13.78 4.555 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 3.885 7.105 4.095 ;
        RECT 6.855 1.27 7.065 1.56 ;
        RECT 6.88 0.62 7.04 1.56 ;
        RECT 6.88 0.995 7.04 1.56 ;
        RECT 6.96 3.91 8.4 4.07 ;
        RECT 7.36 3.91 7.52 4.82 ;
        RECT 7.36 4.74 7.52 6.02 ;
        RECT 8.255 3.885 8.545 4.095 ;
      LAYER Metal2 ;
        RECT 6.86 1.27 7.06 4.135 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 17.76 6.94 ;
        RECT 1.375 4.74 1.535 6.72 ;
        RECT 2.785 4.74 2.945 6.72 ;
        RECT 8.095 4.74 8.255 6.72 ;
        RECT 9.985 4.74 10.145 6.72 ;
        RECT 13.855 4.74 14.015 6.72 ;
        RECT 16.225 4.74 16.385 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 1.96 0 2.12 1.56 ;
        RECT 7.615 0 7.775 1.56 ;
        RECT 9.985 0 10.145 1.56 ;
        RECT 13.855 0 14.015 1.56 ;
        RECT 16.225 0 16.385 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.71 0.62 0.87 1.56 ;
      RECT 0.71 1.48 0.87 3.23 ;
      RECT 0.71 3.07 0.87 4.82 ;
      RECT 0.71 4.74 0.87 5.68 ;
      RECT 0.79 3.07 7.92 3.23 ;
      RECT 1.05 1.74 1.35 2.04 ;
      RECT 1.055 3.885 1.345 4.095 ;
      RECT 1.12 3.91 1.28 4.54 ;
      RECT 1.2 3.91 6 4.07 ;
      RECT 3.21 1.3 3.37 1.56 ;
      RECT 3.21 1.48 3.37 2.39 ;
      RECT 3.29 2.23 12.72 2.39 ;
      RECT 3.37 2.205 3.455 2.39 ;
      RECT 3.455 2.205 3.745 2.415 ;
      RECT 3.495 4.74 3.705 5.03 ;
      RECT 3.52 4.74 3.68 5.305 ;
      RECT 3.52 4.74 3.68 5.34 ;
      RECT 4.415 3.465 4.705 3.675 ;
      RECT 4.455 1.27 4.665 1.56 ;
      RECT 4.48 0.995 4.64 1.56 ;
      RECT 4.48 1.3 4.64 1.56 ;
      RECT 4.56 3.49 16.97 3.65 ;
      RECT 4.895 3.465 5.185 3.675 ;
      RECT 4.935 4.74 5.145 5.03 ;
      RECT 4.96 4.74 5.12 5.305 ;
      RECT 4.96 4.74 5.12 5.68 ;
      RECT 5.37 4.26 5.67 4.56 ;
      RECT 5.375 2.205 5.665 2.415 ;
      RECT 5.855 3.885 6.145 4.095 ;
      RECT 5.895 1.27 6.105 1.56 ;
      RECT 5.92 0.995 6.08 1.56 ;
      RECT 5.92 1.3 6.08 1.56 ;
      RECT 5.92 3.91 6.08 4.82 ;
      RECT 5.92 4.74 6.08 5.68 ;
      RECT 6.4 1.76 6.56 2.39 ;
      RECT 7.29 1.74 7.59 2.04 ;
      RECT 7.295 3.045 7.585 3.255 ;
      RECT 7.77 4.26 8.07 4.56 ;
      RECT 7.775 3.045 8.065 3.255 ;
      RECT 10.17 1.74 10.47 2.04 ;
      RECT 10.175 3.465 10.465 3.675 ;
      RECT 10.24 3.49 10.4 4.54 ;
      RECT 10.655 3.885 10.945 4.095 ;
      RECT 10.695 1.27 10.905 1.56 ;
      RECT 10.72 0.96 10.88 1.56 ;
      RECT 10.72 0.995 10.88 1.56 ;
      RECT 10.8 3.91 11.28 4.07 ;
      RECT 11.2 3.91 11.36 4.82 ;
      RECT 11.2 4.74 11.36 5.68 ;
      RECT 11.61 4.26 11.91 4.56 ;
      RECT 11.615 2.205 11.905 2.415 ;
      RECT 12.095 3.885 12.385 4.095 ;
      RECT 12.135 1.27 12.345 1.56 ;
      RECT 12.16 0.995 12.32 1.56 ;
      RECT 12.16 1.3 12.32 1.56 ;
      RECT 12.16 3.91 12.32 4.82 ;
      RECT 12.16 4.74 12.32 5.68 ;
      RECT 12.24 3.91 16.56 4.07 ;
      RECT 12.64 1.76 12.8 2.39 ;
      RECT 13.055 2.205 13.345 2.415 ;
      RECT 13.095 4.74 13.305 5.03 ;
      RECT 13.12 1.3 13.28 1.56 ;
      RECT 13.12 1.48 13.28 2.39 ;
      RECT 13.12 4.74 13.28 5.305 ;
      RECT 13.12 4.74 13.28 5.68 ;
      RECT 16.41 1.74 16.71 2.04 ;
      RECT 16.415 3.885 16.705 4.095 ;
      RECT 16.48 3.91 16.64 4.54 ;
      RECT 16.89 0.96 17.05 1.56 ;
      RECT 16.89 1.48 17.05 3.65 ;
      RECT 16.89 3.49 17.05 4.82 ;
      RECT 16.89 4.74 17.05 5.68 ;
    LAYER Via1 ;
      RECT 1.105 1.795 1.295 1.985 ;
      RECT 1.105 3.895 1.295 4.085 ;
      RECT 3.025 2.635 3.215 2.825 ;
      RECT 3.025 4.315 3.215 4.505 ;
      RECT 3.505 2.215 3.695 2.405 ;
      RECT 3.505 4.79 3.695 4.98 ;
      RECT 4.465 1.32 4.655 1.51 ;
      RECT 4.465 3.475 4.655 3.665 ;
      RECT 4.945 1.795 5.135 1.985 ;
      RECT 4.945 2.635 5.135 2.825 ;
      RECT 4.945 3.475 5.135 3.665 ;
      RECT 4.945 4.79 5.135 4.98 ;
      RECT 5.425 2.215 5.615 2.405 ;
      RECT 5.425 4.315 5.615 4.505 ;
      RECT 5.905 1.32 6.095 1.51 ;
      RECT 5.905 3.895 6.095 4.085 ;
      RECT 6.385 2.635 6.575 2.825 ;
      RECT 6.385 4.315 6.575 4.505 ;
      RECT 6.865 1.32 7.055 1.51 ;
      RECT 6.865 3.895 7.055 4.085 ;
      RECT 7.345 1.795 7.535 1.985 ;
      RECT 7.345 3.055 7.535 3.245 ;
      RECT 7.825 3.055 8.015 3.245 ;
      RECT 7.825 4.315 8.015 4.505 ;
      RECT 10.225 1.795 10.415 1.985 ;
      RECT 10.225 3.475 10.415 3.665 ;
      RECT 10.705 1.32 10.895 1.51 ;
      RECT 10.705 3.895 10.895 4.085 ;
      RECT 11.185 1.795 11.375 1.985 ;
      RECT 11.185 2.635 11.375 2.825 ;
      RECT 11.665 2.215 11.855 2.405 ;
      RECT 11.665 4.315 11.855 4.505 ;
      RECT 12.145 1.32 12.335 1.51 ;
      RECT 12.145 3.895 12.335 4.085 ;
      RECT 12.625 2.635 12.815 2.825 ;
      RECT 12.625 4.315 12.815 4.505 ;
      RECT 13.105 2.215 13.295 2.405 ;
      RECT 13.105 4.79 13.295 4.98 ;
      RECT 13.585 2.215 13.775 2.405 ;
      RECT 13.585 4.315 13.775 4.505 ;
      RECT 16.465 1.795 16.655 1.985 ;
      RECT 16.465 3.895 16.655 4.085 ;
    LAYER Metal2 ;
      RECT 1.1 1.745 1.3 4.135 ;
      RECT 3.5 2.165 3.7 5.03 ;
      RECT 4.46 1.27 4.66 3.715 ;
      RECT 4.94 3.425 5.14 5.03 ;
      RECT 5.42 2.165 5.62 4.555 ;
      RECT 5.9 1.27 6.1 4.135 ;
      RECT 7.34 1.745 7.54 3.295 ;
      RECT 7.82 3.005 8.02 4.555 ;
      RECT 10.22 1.745 10.42 3.715 ;
      RECT 10.7 1.27 10.9 4.135 ;
      RECT 11.66 2.165 11.86 4.555 ;
      RECT 12.14 1.27 12.34 4.135 ;
      RECT 13.1 2.165 13.3 5.03 ;
      RECT 16.46 1.745 16.66 4.135 ;
  END
END ocring_dfq_1

END LIBRARY
