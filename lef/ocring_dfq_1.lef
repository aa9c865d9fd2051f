# written by ocring generate from cells/ocring_dfq_1.spice and cells/ocring_dfq_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_dfq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_dfq_1 0 0 ;
  SIZE 18.24 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.74 3.27 2.04 ;
        RECT 2.975 3.885 3.265 4.095 ;
        RECT 3.04 3.91 3.2 4.54 ;
        RECT 3.12 3.91 11.76 4.07 ;
        RECT 5.375 3.885 5.665 4.095 ;
        RECT 5.85 1.74 6.15 2.04 ;
        RECT 5.855 3.885 6.145 4.095 ;
        RECT 6.88 3.91 7.04 4.54 ;
        RECT 8.73 1.74 9.03 2.04 ;
        RECT 8.735 3.885 9.025 4.095 ;
        RECT 11.68 3.91 11.84 4.54 ;
      LAYER Metal2 ;
        RECT 3.02 1.745 3.22 4.135 ;
        RECT 5.9 1.745 6.1 4.135 ;
        RECT 8.78 1.745 8.98 4.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.885 0.865 4.095 ;
        RECT 0.72 3.91 1.2 4.07 ;
        RECT 1.055 3.885 1.345 4.095 ;
        RECT 1.12 1.76 1.28 4.07 ;
        RECT 1.12 3.91 1.28 4.54 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.095 2.205 12.385 2.415 ;
        RECT 12.135 4.74 12.345 5.03 ;
        RECT 12.16 0.62 12.32 1.56 ;
        RECT 12.16 1.48 12.32 2.39 ;
        RECT 12.16 4.74 12.32 5.305 ;
        RECT 12.16 4.74 12.32 6.02 ;
        RECT 12.24 2.23 13.2 2.39 ;
        RECT 13.055 2.205 13.345 2.415 ;
      LAYER Metal2 ;
        RECT 12.14 2.165 12.34 5.03 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 18.24 6.94 ;
        RECT 0.865 4.74 1.025 6.72 ;
        RECT 5.215 4.74 5.375 6.72 ;
        RECT 6.625 4.74 6.785 6.72 ;
        RECT 9.025 4.74 9.185 6.72 ;
        RECT 12.895 4.74 13.055 6.72 ;
        RECT 16.705 4.74 16.865 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.865 0 1.025 1.56 ;
        RECT 4.255 0 4.415 1.56 ;
        RECT 5.665 0 5.825 1.56 ;
        RECT 10.015 0 10.175 1.56 ;
        RECT 12.895 0 13.055 1.56 ;
        RECT 16.705 0 16.865 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.6 1.3 1.76 1.56 ;
      RECT 1.6 1.48 1.76 4.07 ;
      RECT 1.68 3.91 2.64 4.07 ;
      RECT 2.08 1.76 2.24 3.65 ;
      RECT 2.16 3.49 11.76 3.65 ;
      RECT 2.56 1.3 2.72 1.56 ;
      RECT 2.56 1.48 2.72 3.23 ;
      RECT 2.56 3.91 2.72 4.82 ;
      RECT 2.56 4.74 2.72 5.68 ;
      RECT 2.64 3.07 9.84 3.23 ;
      RECT 3.455 3.045 3.745 3.255 ;
      RECT 3.495 4.74 3.705 5.03 ;
      RECT 3.52 0.96 3.68 1.56 ;
      RECT 3.52 1.48 3.68 2.81 ;
      RECT 3.52 4.74 3.68 5.305 ;
      RECT 3.52 4.74 3.68 5.68 ;
      RECT 3.6 2.65 4.56 2.81 ;
      RECT 3.93 4.26 4.23 4.56 ;
      RECT 3.935 3.465 4.225 3.675 ;
      RECT 4 1.76 4.16 2.39 ;
      RECT 4.08 2.23 10.32 2.39 ;
      RECT 4.415 2.625 4.705 2.835 ;
      RECT 4.455 4.74 4.665 5.03 ;
      RECT 4.48 4.74 4.64 5.305 ;
      RECT 4.48 4.74 4.64 5.68 ;
      RECT 4.89 4.26 5.19 4.56 ;
      RECT 4.895 2.205 5.185 2.415 ;
      RECT 6.335 3.465 6.625 3.675 ;
      RECT 6.375 1.27 6.585 1.56 ;
      RECT 6.4 0.995 6.56 1.56 ;
      RECT 6.4 1.3 6.56 1.56 ;
      RECT 7.295 3.465 7.585 3.675 ;
      RECT 7.335 4.74 7.545 5.03 ;
      RECT 7.36 4.74 7.52 5.305 ;
      RECT 7.36 4.74 7.52 5.34 ;
      RECT 8.255 2.625 8.545 2.835 ;
      RECT 8.295 1.27 8.505 1.56 ;
      RECT 8.32 0.995 8.48 1.56 ;
      RECT 8.32 1.3 8.48 1.56 ;
      RECT 8.4 2.65 17.04 2.81 ;
      RECT 9.21 4.26 9.51 4.56 ;
      RECT 9.215 3.045 9.505 3.255 ;
      RECT 9.28 1.3 9.44 1.56 ;
      RECT 9.28 1.48 9.44 2.39 ;
      RECT 9.69 1.74 9.99 2.04 ;
      RECT 9.695 3.045 9.985 3.255 ;
      RECT 10.175 2.205 10.465 2.415 ;
      RECT 10.215 4.74 10.425 5.03 ;
      RECT 10.24 4.74 10.4 5.305 ;
      RECT 10.24 4.74 10.4 5.68 ;
      RECT 10.65 4.26 10.95 4.56 ;
      RECT 10.655 3.465 10.945 3.675 ;
      RECT 11.135 2.625 11.425 2.835 ;
      RECT 11.175 4.74 11.385 5.03 ;
      RECT 11.2 4.74 11.36 5.305 ;
      RECT 11.2 4.74 11.36 5.68 ;
      RECT 11.27 0.62 11.43 1.56 ;
      RECT 11.27 1.48 11.43 2.81 ;
      RECT 11.61 1.74 11.91 2.04 ;
      RECT 11.615 3.465 11.905 3.675 ;
      RECT 12.57 1.74 12.87 2.04 ;
      RECT 12.575 3.885 12.865 4.095 ;
      RECT 12.64 3.91 12.8 4.54 ;
      RECT 12.72 3.91 17.45 4.07 ;
      RECT 16.89 4.26 17.19 4.56 ;
      RECT 16.895 2.625 17.185 2.835 ;
      RECT 16.96 1.76 17.12 2.81 ;
      RECT 17.37 0.62 17.53 1.56 ;
      RECT 17.37 1.48 17.53 4.07 ;
      RECT 17.37 3.91 17.53 4.82 ;
      RECT 17.37 4.74 17.53 5.68 ;
    LAYER Via1 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 3.025 3.895 3.215 4.085 ;
      RECT 3.505 3.055 3.695 3.245 ;
      RECT 3.505 4.79 3.695 4.98 ;
      RECT 3.985 3.475 4.175 3.665 ;
      RECT 3.985 4.315 4.175 4.505 ;
      RECT 4.465 2.635 4.655 2.825 ;
      RECT 4.465 4.79 4.655 4.98 ;
      RECT 4.945 2.215 5.135 2.405 ;
      RECT 4.945 4.315 5.135 4.505 ;
      RECT 5.905 1.795 6.095 1.985 ;
      RECT 5.905 3.895 6.095 4.085 ;
      RECT 6.385 1.32 6.575 1.51 ;
      RECT 6.385 3.475 6.575 3.665 ;
      RECT 7.345 3.475 7.535 3.665 ;
      RECT 7.345 4.79 7.535 4.98 ;
      RECT 8.305 1.32 8.495 1.51 ;
      RECT 8.305 2.635 8.495 2.825 ;
      RECT 8.785 1.795 8.975 1.985 ;
      RECT 8.785 3.895 8.975 4.085 ;
      RECT 9.265 3.055 9.455 3.245 ;
      RECT 9.265 4.315 9.455 4.505 ;
      RECT 9.745 1.795 9.935 1.985 ;
      RECT 9.745 3.055 9.935 3.245 ;
      RECT 10.225 2.215 10.415 2.405 ;
      RECT 10.225 4.79 10.415 4.98 ;
      RECT 10.705 3.475 10.895 3.665 ;
      RECT 10.705 4.315 10.895 4.505 ;
      RECT 11.185 2.635 11.375 2.825 ;
      RECT 11.185 4.79 11.375 4.98 ;
      RECT 11.665 1.795 11.855 1.985 ;
      RECT 11.665 3.475 11.855 3.665 ;
      RECT 12.145 2.215 12.335 2.405 ;
      RECT 12.145 4.79 12.335 4.98 ;
      RECT 12.625 1.795 12.815 1.985 ;
      RECT 12.625 3.895 12.815 4.085 ;
      RECT 16.945 2.635 17.135 2.825 ;
      RECT 16.945 4.315 17.135 4.505 ;
    LAYER Metal2 ;
      RECT 3.5 3.005 3.7 5.03 ;
      RECT 3.98 3.425 4.18 4.555 ;
      RECT 4.46 2.585 4.66 5.03 ;
      RECT 4.94 2.165 5.14 4.555 ;
      RECT 6.38 1.27 6.58 3.715 ;
      RECT 7.34 3.425 7.54 5.03 ;
      RECT 8.3 1.27 8.5 2.875 ;
      RECT 9.26 3.005 9.46 4.555 ;
      RECT 9.74 1.745 9.94 3.295 ;
      RECT 10.22 2.165 10.42 5.03 ;
      RECT 10.7 3.425 10.9 4.555 ;
      RECT 11.18 2.585 11.38 5.03 ;
      RECT 11.66 1.745 11.86 3.715 ;
      RECT 12.62 1.745 12.82 4.135 ;
      RECT 16.94 2.585 17.14 4.555 ;
  END
END ocring_dfq_1

END LIBRARY
