VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pc_c2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pc_c2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 0.48 1.035 1.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 1.71 0.745 2.56 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.99 0.5 3.15 2.54 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 0.22 0.38 0.76 ;
      RECT 0.22 2.18 0.38 3.56 ;
      RECT 1.24 0.5 1.4 2.44 ;
      RECT 1.4 0.94 2.785 1.2 ;
      RECT 1.97 1.71 2.99 1.97 ;
      RECT 2.48 0.22 2.64 0.76 ;
      RECT 2.48 2.18 2.64 3.56 ;
  END
END pc_c2

END LIBRARY
