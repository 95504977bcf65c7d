VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pc_ac2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pc_ac2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 2.52 1.81 2.68 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.22 2.52 2.785 2.68 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.425 0.335 2.34 ;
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
      RECT 0.335 0.865 1.135 1.025 ;
      RECT 0.515 1.345 2.965 1.505 ;
      RECT 0.745 0.22 0.905 0.685 ;
      RECT 0.745 2.08 0.905 3.56 ;
      RECT 1.315 0.425 1.475 0.865 ;
      RECT 1.315 0.865 2.395 1.025 ;
      RECT 1.885 0.22 2.045 0.685 ;
      RECT 1.885 1.505 2.045 2.34 ;
      RECT 2.395 0.425 2.555 1.025 ;
      RECT 2.965 0.425 3.125 1.505 ;
      RECT 2.965 2.08 3.125 3.56 ;
  END
END pc_ac2

END LIBRARY
