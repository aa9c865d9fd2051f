# written by ocring library from tech/template.toml
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ocring_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END ocring_site

END LIBRARY
