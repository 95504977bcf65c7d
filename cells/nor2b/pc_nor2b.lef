VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pc_nor2b
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pc_nor2b 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.71 0.875 1.92 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.005 1.42 2.335 1.63 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 0.89 1.69 1.1 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.205 0.535 0.365 2.47 ;
      RECT 0.365 0.94 1.19 1.1 ;
      RECT 0.85 0.22 1.01 0.76 ;
      RECT 0.875 1.76 1.825 1.92 ;
      RECT 1.055 1.42 2.005 1.58 ;
      RECT 1.36 0.535 1.52 0.89 ;
      RECT 1.36 2.21 1.52 3.56 ;
      RECT 1.69 0.94 2.515 1.1 ;
      RECT 1.87 0.22 2.03 0.76 ;
      RECT 2.515 0.535 2.675 2.47 ;
  END
END pc_nor2b

END LIBRARY
