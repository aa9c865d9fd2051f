# written by ocring generate from cells/ocring_tap_1.spice and cells/ocring_tap_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ocring_tap_1 0 0 ;
  SIZE 0.96 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 0.96 6.94 ;
        RECT 0.4 3.53 0.56 6.72 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.4 0 0.56 2.51 ;
    END
  END VSS
END ocring_tap_1

END LIBRARY
