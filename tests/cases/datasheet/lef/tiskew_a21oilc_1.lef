# ============================================================================
# tiskew_a21oilc_1.lef   case abstract of the datasheet tests
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiskew_a21oilc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiskew_a21oilc_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END tiskew_a21oilc_1

END LIBRARY
