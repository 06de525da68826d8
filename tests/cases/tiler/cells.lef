VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO elvane_bias
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.780 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.740 4.800 2.040 ;
    END
  END VBN
  PIN VREF
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 1.355 2.500 2.075 ;
    END
  END VREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
END elvane_bias

MACRO test_cml
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.740 1.920 2.040 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.250 1.060 3.300 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.100 0.480 1.800 0.770 ;
  END
END test_cml

MACRO test_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 1.520 0.625 1.850 ;
    END
  END A
END test_inv

MACRO test_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.780 ;
  SITE CoreSite ;
END test_fill_1

MACRO test_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
END test_fill_4

# two rows high, with no bias track
MACRO test_tall
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 7.560 ;
  SITE CoreSite ;
END test_tall

MACRO test_narrow
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.700 BY 3.780 ;
  SITE CoreSite ;
END test_narrow

MACRO test_two_low_first
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.000 0.200 2.000 ;
        RECT 1.300 1.000 1.500 2.000 ;
    END
  END Y
END test_two_low_first

MACRO test_two_high_first
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 1.300 1.000 1.500 2.000 ;
        RECT 0.000 1.000 0.200 2.000 ;
    END
  END Y
END test_two_high_first

# the pin of test_cml with its corners given the other way round
MACRO test_reversed_rect
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 1.060 3.300 0.860 2.250 ;
    END
  END A
END test_reversed_rect

# a CML cell as wide as a row of two 4.8 um pitches, less one site
MACRO test_cml_long
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.780 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.740 9.120 2.040 ;
    END
  END VBN
END test_cml_long

# a bias track 0.18 um high, too low for the Via3's Metal3 of 0.21 um
MACRO test_cml_thin
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.800 1.920 1.980 ;
    END
  END VBN
END test_cml_thin

# a CML cell two rows high and 6 sites wide, with a bias track on the middle line of each row
MACRO test_cml_two_rows
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.740 2.880 2.040 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.520 2.880 5.820 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 4.500 1.540 5.200 ;
    END
  END A
END test_cml_two_rows

# the same with a bias track in its lower row only
MACRO test_cml_two_rows_low
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SITE CoreSite ;
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.740 2.880 2.040 ;
    END
  END VBN
END test_cml_two_rows_low

MACRO test_three_rows
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 11.340 ;
  SITE CoreSite ;
END test_three_rows

MACRO test_row_and_half
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 5.670 ;
  SITE CoreSite ;
END test_row_and_half

END LIBRARY
