# written by ocring generate from cells/ocring_inv_4.spice and cells/ocring_inv_4.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_inv_4 0 0 ;
  SIZE 4.32 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.625 1.345 2.835 ;
        RECT 1.12 1.76 1.28 2.81 ;
        RECT 1.12 2.65 1.28 4.54 ;
        RECT 1.2 2.65 3.12 2.81 ;
        RECT 2.01 1.74 2.31 2.04 ;
        RECT 2.015 2.625 2.305 2.835 ;
        RECT 2.08 2.65 2.24 4.54 ;
        RECT 2.97 1.74 3.27 2.04 ;
        RECT 2.975 2.625 3.265 2.835 ;
        RECT 3.04 2.65 3.2 4.54 ;
      LAYER Metal2 ;
        RECT 2.06 1.745 2.26 2.875 ;
        RECT 3.02 1.745 3.22 2.875 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.205 1.825 2.415 ;
        RECT 1.575 4.74 1.785 5.03 ;
        RECT 1.6 0.96 1.76 1.56 ;
        RECT 1.6 1.48 1.76 2.39 ;
        RECT 1.6 4.74 1.76 5.305 ;
        RECT 1.6 4.74 1.76 6.02 ;
        RECT 1.68 2.23 3.53 2.39 ;
        RECT 2.495 2.205 2.785 2.415 ;
        RECT 3.45 0.96 3.61 1.56 ;
        RECT 3.45 1.48 3.61 2.39 ;
        RECT 3.45 2.23 3.61 4.82 ;
        RECT 3.45 4.74 3.61 6.02 ;
      LAYER Metal2 ;
        RECT 1.58 2.165 1.78 5.03 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 4.32 6.94 ;
        RECT 0.865 4.74 1.025 6.72 ;
        RECT 2.56 4.74 2.72 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.865 0 1.025 1.56 ;
        RECT 2.56 0 2.72 1.56 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.585 2.215 1.775 2.405 ;
      RECT 1.585 4.79 1.775 4.98 ;
      RECT 2.065 1.795 2.255 1.985 ;
      RECT 2.065 2.635 2.255 2.825 ;
      RECT 3.025 1.795 3.215 1.985 ;
      RECT 3.025 2.635 3.215 2.825 ;
  END
END ocring_inv_4

END LIBRARY
