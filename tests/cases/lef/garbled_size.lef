VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DEMO_INV
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.108 BY ;
  SITE demo_site ;
END DEMO_INV

MACRO DEMO_BUF
  CLASS CORE ;
  ORIGIN 0 0 ;
  # width and height in microns
  SIZE 0.162 BY 0.27 ;
  SITE demo_site ;
END DEMO_BUF

END LIBRARY
