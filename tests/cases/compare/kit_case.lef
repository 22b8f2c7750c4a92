VERSION 5.8 ;

MACRO kit_inv
  CLASS CORE ;
  SIZE 1.92 BY 4.50 ;
END kit_inv

MACRO kit_dff
  CLASS CORE ;
  SIZE 8.64 BY 4.00 ;
END kit_dff

END LIBRARY
