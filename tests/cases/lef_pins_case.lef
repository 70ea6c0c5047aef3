VERSION 5.7 ;
MACRO cellx
  CLASS BLOCK ;
  ORIGIN 0.000 0.005 ;
  SIZE 20.000 BY 10.005 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 8.000 2.000 10.000 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.000 -0.005 5.260 3.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.000 4.000 20.000 5.000 ;
    END
  END Y
END cellx
END LIBRARY
