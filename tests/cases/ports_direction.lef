VERSION 5.7 ;
MACRO tsense
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END VDD
  PIN EN
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT 9.000 5.000 10.000 6.000 ;
    END
  END EN
  PIN VBE
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT 0.000 5.000 1.000 6.000 ;
    END
  END VBE
END tsense
END LIBRARY
