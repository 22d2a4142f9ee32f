# merge test: one row cell abstract on LaneSite
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE LaneSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 30.240 ;
END LaneSite

MACRO case_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_cell 0 0 ;
  SIZE 14.400 BY 30.240 ;
  SYMMETRY X Y ;
  SITE LaneSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.700 8.500 4.900 10.400 ;
    END
  END A
END case_cell

END LIBRARY
