# ============================================================================
# sg13g2_stdcell.lef   case kit abstract of the datasheet tests
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sg13g2_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_inv_1 0 0 ;
  SIZE 1.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sg13g2_inv_1

END LIBRARY
