# written by ocring generate from cells/ocring_fill_1.spice and cells/ocring_fill_1.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ocring_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ocring_fill_1 0 0 ;
  SIZE 0.48 BY 6.72 ;
  SYMMETRY X Y ;
  SITE ocring_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 0.48 6.94 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END ocring_fill_1

END LIBRARY
