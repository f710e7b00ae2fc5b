VERSION 5.7 ;
MACRO tie
  CLASS CORE ;
  SIZE 1.380 2.380 ;
END tie

END LIBRARY
