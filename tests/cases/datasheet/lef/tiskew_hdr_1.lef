# ============================================================================
# tiskew_hdr_1.lef   case abstract of the datasheet tests
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiskew_hdr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiskew_hdr_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE TiskewHdrSite ;
END tiskew_hdr_1

END LIBRARY
