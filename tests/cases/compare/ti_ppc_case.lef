VERSION 5.8 ;

MACRO ti_dfq_ppc_1
  CLASS CORE ;
  SIZE 7.68 BY 3.78 ;
END ti_dfq_ppc_1

MACRO ti_dlhq_ppc_1
  CLASS CORE ;
  SIZE 4.80 BY 3.78 ;
END ti_dlhq_ppc_1

END LIBRARY
