VERSION 5.7 ;
MACRO elvane_secprot
  CLASS BLOCK ;
  SIZE 26.730 BY 16.400 ;
END elvane_secprot
END LIBRARY
