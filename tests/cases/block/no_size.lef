VERSION 5.7 ;
MACRO tie
  CLASS CORE ;
  SITE monopitch ;
END tie

END LIBRARY
