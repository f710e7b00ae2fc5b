# Test input of tests/test_access.py: a macro without its END.
VERSION 5.7 ;
MACRO unended
  SIZE 0.920 BY 2.380 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.275 ;
    END
  END A
END LIBRARY
