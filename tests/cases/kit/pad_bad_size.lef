VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 2000 ;
END UNITS

MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    ORIGIN 0.000 0.000 ;
    FOREIGN sg13g2_IOPadIn 0.000 0.000 ;
    SIZE 80.000 BY ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN pad
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 10.000 100.000 70.000 170.000 ;
    END
  END pad
END sg13g2_IOPadIn

END LIBRARY
