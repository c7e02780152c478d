VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eg_c2_10
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END eg_c2_10

MACRO eg_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END eg_c2_1

MACRO eg_no_size_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END eg_no_size_1

MACRO eg_after_1
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END eg_after_1

MACRO eg_garbled_1
  CLASS CORE ;
  SIZE 2.4 BY x ;
END eg_garbled_1

MACRO eg_two_points_1
  CLASS CORE ;
  SIZE 2..88 BY 3.78 ;
END eg_two_points_1

END LIBRARY
