# written by ocring generate from cells/ocring_dfrq_1.spice and cells/ocring_dfrq_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_dfrq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_dfrq_1 0 0 ;
  SIZE 19.2 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.625 1.345 2.835 ;
        RECT 1.12 1.76 1.28 2.81 ;
        RECT 1.2 2.65 15.12 2.81 ;
        RECT 2.49 4.26 2.79 4.56 ;
        RECT 2.495 2.625 2.785 2.835 ;
        RECT 3.935 2.625 4.225 2.835 ;
        RECT 9.21 1.74 9.51 2.04 ;
        RECT 9.215 2.625 9.505 2.835 ;
        RECT 10.17 4.26 10.47 4.56 ;
        RECT 10.175 2.625 10.465 2.835 ;
        RECT 12.57 1.74 12.87 2.04 ;
        RECT 12.575 2.625 12.865 2.835 ;
        RECT 14.97 4.26 15.27 4.56 ;
        RECT 14.975 2.625 15.265 2.835 ;
      LAYER Metal2 ;
        RECT 2.54 2.585 2.74 4.555 ;
        RECT 9.26 1.745 9.46 2.875 ;
        RECT 10.22 2.585 10.42 4.555 ;
        RECT 12.62 1.745 12.82 2.875 ;
        RECT 15.02 2.585 15.22 4.555 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.93 1.74 16.23 2.04 ;
        RECT 15.935 3.885 16.225 4.095 ;
        RECT 16 3.91 16.16 4.54 ;
        RECT 16.08 3.91 16.56 4.07 ;
        RECT 16.415 3.885 16.705 4.095 ;
      LAYER Metal2 ;
        RECT 15.98 1.745 16.18 4.135 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.29 1.74 7.59 2.04 ;
        RECT 7.295 3.465 7.585 3.675 ;
        RECT 7.36 3.49 7.52 4.54 ;
        RECT 7.44 3.49 11.28 3.65 ;
        RECT 10.655 3.465 10.945 3.675 ;
        RECT 10.945 3.49 10.96 3.675 ;
        RECT 10.945 3.49 11.12 3.675 ;
        RECT 10.96 3.49 11.12 3.675 ;
        RECT 10.96 3.49 11.12 4.54 ;
        RECT 10.96 3.49 11.135 3.675 ;
        RECT 11.12 3.49 11.135 3.675 ;
        RECT 11.13 1.74 11.43 2.04 ;
        RECT 11.135 3.465 11.425 3.675 ;
      LAYER Metal2 ;
        RECT 7.34 1.745 7.54 3.715 ;
        RECT 11.18 1.745 11.38 3.715 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 1.27 3.225 1.56 ;
        RECT 3.015 4.74 3.225 5.03 ;
        RECT 3.04 0.62 3.2 1.56 ;
        RECT 3.04 0.995 3.2 1.56 ;
        RECT 3.04 4.74 3.2 5.305 ;
        RECT 3.04 4.74 3.2 6.02 ;
      LAYER Metal2 ;
        RECT 3.015 1.27 3.225 5.03 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 19.2 6.94 ;
        RECT 3.775 4.74 3.935 6.72 ;
        RECT 5.665 4.74 5.825 6.72 ;
        RECT 7.615 4.74 7.775 6.72 ;
        RECT 10.6 4.74 10.76 6.72 ;
        RECT 12.865 4.74 13.025 6.72 ;
        RECT 16.255 4.74 16.415 6.72 ;
        RECT 17.665 4.74 17.825 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 3.775 0 3.935 1.56 ;
        RECT 7.615 0 7.775 1.56 ;
        RECT 9.025 0 9.185 1.56 ;
        RECT 10.945 0 11.105 1.56 ;
        RECT 16.255 0 16.415 1.56 ;
        RECT 17.665 0 17.825 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.71 1.3 0.87 1.56 ;
      RECT 0.71 1.48 0.87 3.23 ;
      RECT 0.79 3.07 18.41 3.23 ;
      RECT 1.19 3.07 1.35 4.82 ;
      RECT 1.19 4.74 1.35 5.68 ;
      RECT 1.53 4.26 1.83 4.56 ;
      RECT 1.535 2.205 1.825 2.415 ;
      RECT 1.68 2.23 14.16 2.39 ;
      RECT 2.015 3.465 2.305 3.675 ;
      RECT 2.055 1.27 2.265 1.56 ;
      RECT 2.08 0.995 2.24 1.56 ;
      RECT 2.08 1.3 2.24 1.56 ;
      RECT 2.08 3.49 2.24 4.82 ;
      RECT 2.08 4.74 2.24 5.68 ;
      RECT 2.16 3.49 6.96 3.65 ;
      RECT 2.56 1.76 2.72 2.39 ;
      RECT 3.45 1.74 3.75 2.04 ;
      RECT 3.455 3.885 3.745 4.095 ;
      RECT 3.52 3.91 3.68 4.54 ;
      RECT 3.6 3.91 6.96 4.07 ;
      RECT 5.85 4.26 6.15 4.56 ;
      RECT 5.855 3.465 6.145 3.675 ;
      RECT 6.335 3.885 6.625 4.095 ;
      RECT 6.375 1.27 6.585 1.56 ;
      RECT 6.4 0.62 6.56 1.56 ;
      RECT 6.4 0.995 6.56 1.56 ;
      RECT 6.81 1.74 7.11 2.04 ;
      RECT 6.815 3.465 7.105 3.675 ;
      RECT 6.88 3.91 7.04 4.82 ;
      RECT 6.88 4.74 7.04 5.34 ;
      RECT 9.69 1.3 9.85 1.56 ;
      RECT 9.69 1.48 9.85 2.39 ;
      RECT 9.695 2.205 9.985 2.415 ;
      RECT 9.735 4.74 9.945 5.03 ;
      RECT 9.76 4.74 9.92 5.305 ;
      RECT 9.76 4.74 9.92 5.34 ;
      RECT 11.37 3.91 11.53 4.82 ;
      RECT 11.37 4.74 11.53 5.34 ;
      RECT 11.45 3.91 13.68 4.07 ;
      RECT 11.61 1.74 11.91 2.04 ;
      RECT 11.615 3.045 11.905 3.255 ;
      RECT 12.095 3.885 12.385 4.095 ;
      RECT 12.135 1.27 12.345 1.56 ;
      RECT 12.16 0.62 12.32 1.56 ;
      RECT 12.16 0.995 12.32 1.56 ;
      RECT 13.05 4.26 13.35 4.56 ;
      RECT 13.055 3.045 13.345 3.255 ;
      RECT 13.535 3.465 13.825 3.675 ;
      RECT 13.575 1.27 13.785 1.56 ;
      RECT 13.6 0.995 13.76 1.56 ;
      RECT 13.6 1.3 13.76 1.56 ;
      RECT 13.6 3.91 13.76 4.82 ;
      RECT 13.6 4.74 13.76 5.68 ;
      RECT 13.68 3.49 18 3.65 ;
      RECT 14.01 4.26 14.31 4.56 ;
      RECT 14.015 2.205 14.305 2.415 ;
      RECT 14.08 1.76 14.24 2.39 ;
      RECT 14.49 1.3 14.65 1.56 ;
      RECT 14.49 1.48 14.65 2.39 ;
      RECT 14.56 3.49 14.72 4.82 ;
      RECT 14.56 4.74 14.72 5.68 ;
      RECT 14.57 2.23 15.67 2.39 ;
      RECT 15.455 2.205 15.745 2.415 ;
      RECT 15.495 4.74 15.705 5.03 ;
      RECT 15.52 4.74 15.68 5.305 ;
      RECT 15.52 4.74 15.68 5.68 ;
      RECT 15.59 0.96 15.75 1.56 ;
      RECT 15.59 1.48 15.75 2.39 ;
      RECT 17.85 1.74 18.15 2.04 ;
      RECT 17.855 3.465 18.145 3.675 ;
      RECT 17.92 3.49 18.08 4.54 ;
      RECT 18.33 0.96 18.49 1.56 ;
      RECT 18.33 1.48 18.49 3.23 ;
      RECT 18.33 3.07 18.49 4.82 ;
      RECT 18.33 4.74 18.49 5.68 ;
    LAYER Via1 ;
      RECT 1.585 2.215 1.775 2.405 ;
      RECT 1.585 4.315 1.775 4.505 ;
      RECT 2.065 1.32 2.255 1.51 ;
      RECT 2.065 3.475 2.255 3.665 ;
      RECT 2.545 2.635 2.735 2.825 ;
      RECT 2.545 4.315 2.735 4.505 ;
      RECT 3.025 1.32 3.215 1.51 ;
      RECT 3.025 4.79 3.215 4.98 ;
      RECT 3.505 1.795 3.695 1.985 ;
      RECT 3.505 3.895 3.695 4.085 ;
      RECT 5.905 3.475 6.095 3.665 ;
      RECT 5.905 4.315 6.095 4.505 ;
      RECT 6.385 1.32 6.575 1.51 ;
      RECT 6.385 3.895 6.575 4.085 ;
      RECT 6.865 1.795 7.055 1.985 ;
      RECT 6.865 3.475 7.055 3.665 ;
      RECT 7.345 1.795 7.535 1.985 ;
      RECT 7.345 3.475 7.535 3.665 ;
      RECT 9.265 1.795 9.455 1.985 ;
      RECT 9.265 2.635 9.455 2.825 ;
      RECT 9.745 2.215 9.935 2.405 ;
      RECT 9.745 4.79 9.935 4.98 ;
      RECT 10.225 2.635 10.415 2.825 ;
      RECT 10.225 4.315 10.415 4.505 ;
      RECT 11.185 1.795 11.375 1.985 ;
      RECT 11.185 3.475 11.375 3.665 ;
      RECT 11.665 1.795 11.855 1.985 ;
      RECT 11.665 3.055 11.855 3.245 ;
      RECT 12.145 1.32 12.335 1.51 ;
      RECT 12.145 3.895 12.335 4.085 ;
      RECT 12.625 1.795 12.815 1.985 ;
      RECT 12.625 2.635 12.815 2.825 ;
      RECT 13.105 3.055 13.295 3.245 ;
      RECT 13.105 4.315 13.295 4.505 ;
      RECT 13.585 1.32 13.775 1.51 ;
      RECT 13.585 3.475 13.775 3.665 ;
      RECT 14.065 2.215 14.255 2.405 ;
      RECT 14.065 4.315 14.255 4.505 ;
      RECT 15.025 2.635 15.215 2.825 ;
      RECT 15.025 4.315 15.215 4.505 ;
      RECT 15.505 2.215 15.695 2.405 ;
      RECT 15.505 4.79 15.695 4.98 ;
      RECT 15.985 1.795 16.175 1.985 ;
      RECT 15.985 3.895 16.175 4.085 ;
      RECT 17.905 1.795 18.095 1.985 ;
      RECT 17.905 3.475 18.095 3.665 ;
    LAYER Metal2 ;
      RECT 1.58 2.165 1.78 4.555 ;
      RECT 2.06 1.27 2.26 3.715 ;
      RECT 3.5 1.745 3.7 4.135 ;
      RECT 5.9 3.425 6.1 4.555 ;
      RECT 6.38 1.27 6.58 4.135 ;
      RECT 6.86 1.745 7.06 3.715 ;
      RECT 9.74 2.165 9.94 5.03 ;
      RECT 11.66 1.745 11.86 3.295 ;
      RECT 12.14 1.27 12.34 4.135 ;
      RECT 13.1 3.005 13.3 4.555 ;
      RECT 13.58 1.27 13.78 3.715 ;
      RECT 14.06 2.165 14.26 4.555 ;
      RECT 15.5 2.165 15.7 5.03 ;
      RECT 17.9 1.745 18.1 3.715 ;
  END
END ocring_dfrq_1

END LIBRARY
