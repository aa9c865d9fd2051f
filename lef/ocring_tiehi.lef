# written by ocring generate from cells/ocring_tiehi.spice and cells/ocring_tiehi.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ocring_tiehi 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 3.885 0.385 4.095 ;
        RECT 0.24 3.91 0.79 4.07 ;
        RECT 0.575 3.885 0.865 4.095 ;
        RECT 0.71 3.91 0.87 4.82 ;
        RECT 0.71 4.74 0.87 5.68 ;
    END
  END L_HI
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
      RECT 0.71 1.3 0.87 1.56 ;
      RECT 0.71 1.48 0.87 2.39 ;
      RECT 0.79 2.23 1.2 2.39 ;
      RECT 1.12 1.76 1.28 2.39 ;
      RECT 1.12 2.23 1.28 4.54 ;
  END
END ocring_tiehi

END LIBRARY
