VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pc_nand2b
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pc_nand2b 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 0.99 0.875 1.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.005 1.28 2.335 1.49 ;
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
        RECT 1.19 2 1.69 2.21 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.205 0.535 0.365 2.47 ;
      RECT 0.365 2 1.19 2.16 ;
      RECT 0.85 2.34 1.01 3.56 ;
      RECT 0.875 0.99 1.825 1.15 ;
      RECT 1.055 1.33 2.005 1.49 ;
      RECT 1.36 0.22 1.52 0.795 ;
      RECT 1.36 2.21 1.52 2.47 ;
      RECT 1.69 2 2.515 2.16 ;
      RECT 1.87 2.34 2.03 3.56 ;
      RECT 2.515 0.535 2.675 2.47 ;
  END
END pc_nand2b

END LIBRARY
