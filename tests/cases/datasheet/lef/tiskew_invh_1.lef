# ============================================================================
# tiskew_invh_1.lef   case abstract of the datasheet tests
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiskew_invh_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiskew_invh_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END tiskew_invh_1

END LIBRARY
