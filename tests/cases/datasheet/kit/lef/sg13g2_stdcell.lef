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

MACRO sg13g2_a21oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_a21oi_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sg13g2_a21oi_1

END LIBRARY
