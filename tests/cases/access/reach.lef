# Test input of tests/test_access.py: a two-site cell with one reachable li1 pin and one pin without li1 over a contact.
VERSION 5.7 ;
MACRO reach
  CLASS CORE ;
  SIZE 0.920 BY 2.380 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.865 0.775 1.195 ;
    END
  END Y
  PIN VGND
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
END reach

END LIBRARY
