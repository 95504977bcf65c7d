VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pc_c2rn
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pc_c2rn 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.045 1.9 3.61 2.11 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.475 3.12 3.665 3.28 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.12 0.335 2.89 ;
    END
  END Q
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.085 3.07 1.645 3.33 ;
    END
  END RN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 1.56 2.215 1.72 ;
      RECT 0.515 1.925 2.705 2.085 ;
      RECT 0.745 0.22 0.905 1.38 ;
      RECT 0.745 2.63 0.905 3.56 ;
      RECT 1.315 2.085 1.475 2.89 ;
      RECT 1.825 0.78 3.845 0.94 ;
      RECT 1.825 0.94 1.985 1.38 ;
      RECT 1.825 2.63 1.985 3.56 ;
      RECT 2.06 0.44 4.34 0.6 ;
      RECT 2.705 1.12 2.865 2.89 ;
      RECT 3.275 1.12 3.435 1.56 ;
      RECT 3.275 1.56 4.415 1.72 ;
      RECT 3.275 2.29 4.415 2.45 ;
      RECT 3.275 2.45 3.435 2.89 ;
      RECT 3.845 0.78 4.005 1.38 ;
      RECT 3.845 2.63 4.005 3.56 ;
      RECT 4.415 1.12 4.575 1.72 ;
      RECT 4.415 2.29 4.575 2.89 ;
  END
END pc_c2rn

END LIBRARY
