VERSION 5.8 ;
MACRO BK32_MIX
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 55.000 BY 7.560 ;
END BK32_MIX
END LIBRARY
