# written by ocring generate from cells/ocring_buf_1.spice and cells/ocring_buf_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_buf_1 0 0 ;
  SIZE 4.32 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN A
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
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.45 0.96 3.61 1.56 ;
        RECT 3.45 1.48 3.61 2.39 ;
        RECT 3.45 2.23 3.61 4.82 ;
        RECT 3.45 4.74 3.61 5.68 ;
        RECT 3.455 2.205 3.745 2.415 ;
        RECT 3.53 2.23 4.08 2.39 ;
        RECT 3.935 2.205 4.225 2.415 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 4.32 6.94 ;
        RECT 0.865 4.74 1.025 6.72 ;
        RECT 2.785 4.74 2.945 6.72 ;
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
        RECT 2.785 0 2.945 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.53 1.3 1.69 1.56 ;
      RECT 1.53 1.48 1.69 2.39 ;
      RECT 1.53 2.23 1.69 4.82 ;
      RECT 1.53 4.74 1.69 5.34 ;
      RECT 1.61 2.23 3.12 2.39 ;
      RECT 3.04 1.76 3.2 2.39 ;
      RECT 3.04 2.23 3.2 4.54 ;
  END
END ocring_buf_1

END LIBRARY
