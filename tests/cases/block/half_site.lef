VERSION 5.7 ;
MACRO tie
  CLASS CORE ;
  SIZE 1.610 BY 2.380 ;
  SITE monopitch ;
  PIN HI
  END HI
END tie

END LIBRARY
