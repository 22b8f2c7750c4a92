VERSION 5.8 ;

MACRO kit_inv
  CLASS CORE ;
  SIZE 1.92 BY 4.50 ;
END kit_inv

MACRO kit_dff
  CLASS CORE ;
  SIZE 8.64 BY 4.00 ;
END kit_dff

MACRO ti_dff
  CLASS CORE ;
  SIZE 6.72 BY 3.00 ;
END ti_dff
END LIBRARY
