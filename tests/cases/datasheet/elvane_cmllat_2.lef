# Test case: a latch macro with its size and pins, in the form that Magic writes
VERSION 5.7 ;
MACRO elvane_cmllat_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 41.760 BY 3.780 ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.0 1.0 1.2 2.0 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.0 1.0 2.2 2.0 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.0 1.0 3.2 2.0 ;
    END
  END Q
END elvane_cmllat_2
END LIBRARY
