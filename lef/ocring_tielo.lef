# written by ocring generate from cells/ocring_tielo.spice and cells/ocring_tielo.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_tielo 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.205 0.385 2.415 ;
        RECT 0.24 2.23 0.79 2.39 ;
        RECT 0.575 2.205 0.865 2.415 ;
        RECT 0.71 0.96 0.87 1.56 ;
        RECT 0.71 1.48 0.87 2.39 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 2.4 6.94 ;
        RECT 1.375 4.74 1.535 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.375 0 1.535 1.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.71 2.65 0.87 4.82 ;
      RECT 0.71 4.74 0.87 5 ;
      RECT 0.79 2.65 1.2 2.81 ;
      RECT 1.12 1.76 1.28 2.81 ;
      RECT 1.12 2.65 1.28 4.54 ;
  END
END ocring_tielo

END LIBRARY
