VERSION 5.8 ;
MACRO BK32_DOM
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 100.000 BY 7.560 ;
END BK32_DOM
END LIBRARY
