VERSION 5.8 ;

MACRO ti_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.00 ;
END ti_inv

MACRO ti_dff
  CLASS CORE ;
  SIZE 6.72 BY 3.00 ;
END ti_dff

END LIBRARY
