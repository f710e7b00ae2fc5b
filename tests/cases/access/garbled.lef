# Test input of tests/test_access.py: a RECT with three numbers.
VERSION 5.7 ;
MACRO garbled
  SIZE 0.920 BY 2.380 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 ;
    END
  END A
END garbled
END LIBRARY
