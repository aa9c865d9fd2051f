# written by ocring generate from cells/ocring_nand2_1.spice and cells/ocring_nand2_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_nand2_1 0 0 ;
  SIZE 3.36 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.465 0.865 3.675 ;
        RECT 0.72 3.49 1.2 3.65 ;
        RECT 1.05 1.74 1.35 2.04 ;
        RECT 1.055 3.465 1.345 3.675 ;
        RECT 1.12 3.49 1.28 4.54 ;
      LAYER Metal2 ;
        RECT 1.1 1.745 1.3 3.715 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.205 2.305 2.415 ;
        RECT 2.08 1.76 2.24 2.39 ;
        RECT 2.08 2.23 2.24 4.54 ;
        RECT 2.16 2.23 2.64 2.39 ;
        RECT 2.495 2.205 2.785 2.415 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.205 0.865 2.415 ;
        RECT 0.71 0.96 0.87 1.56 ;
        RECT 0.71 1.48 0.87 2.39 ;
        RECT 0.72 2.23 1.68 2.39 ;
        RECT 1.535 2.205 1.825 2.415 ;
        RECT 1.6 2.23 1.76 4.82 ;
        RECT 1.6 4.74 1.76 5.68 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 3.36 6.94 ;
        RECT 0.865 4.74 1.025 6.72 ;
        RECT 2.335 4.74 2.495 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 2.335 0 2.495 1.56 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.105 1.795 1.295 1.985 ;
      RECT 1.105 3.475 1.295 3.665 ;
  END
END ocring_nand2_1

END LIBRARY
