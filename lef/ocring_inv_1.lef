# written by ocring generate from cells/ocring_inv_1.spice and cells/ocring_inv_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_inv_1 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.045 1.345 3.255 ;
        RECT 1.12 2.18 1.28 3.23 ;
        RECT 1.12 3.07 1.28 4.12 ;
        RECT 1.2 3.07 1.68 3.23 ;
        RECT 1.535 3.045 1.825 3.255 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.625 0.385 2.835 ;
        RECT 0.24 2.65 0.79 2.81 ;
        RECT 0.575 2.625 0.865 2.835 ;
        RECT 0.71 1.38 0.87 1.98 ;
        RECT 0.71 1.9 0.87 2.81 ;
        RECT 0.71 2.65 0.87 4.4 ;
        RECT 0.71 4.32 0.87 5.26 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 2.4 6.94 ;
        RECT 1.375 4.32 1.535 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.375 0 1.535 1.98 ;
    END
  END VSS
END ocring_inv_1

END LIBRARY
