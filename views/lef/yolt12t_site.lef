# Written by yolt from yolt12t.toml (yolt site)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE yolt12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END yolt12t

END LIBRARY
