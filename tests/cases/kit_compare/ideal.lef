VERSION 5.7 ;
MACRO ideal_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 4.080 ;
END ideal_inv
MACRO ideal_inv_wide
  CLASS CORE ;
  SIZE 2.760 BY 4.080 ;
END ideal_inv_wide
MACRO ideal_unsized
  CLASS CORE ;
END ideal_unsized
END LIBRARY
