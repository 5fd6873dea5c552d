# abrail standard cells for IHP SG13G2: written by abrail.views.lef from the built GDS; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO abrail_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abrail_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.795 1.285 2.005 ;
        RECT 0.91 1.77 1.07 2.03 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 0.55 0.555 1.15 ;
        RECT 0.345 1.15 0.555 1.395 ;
        RECT 0.345 1.395 0.555 1.605 ;
        RECT 0.345 1.605 0.555 2.27 ;
        RECT 0.345 2.27 0.555 3.21 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.885 2.27 1.095 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.885 0 1.095 1.15 ;
    END
  END VSS
END abrail_inv_1

MACRO abrail_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abrail_buf_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.795 0.525 2.005 ;
        RECT 0.31 1.77 0.47 2.03 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.905 0.55 2.115 1.15 ;
        RECT 1.905 1.15 2.115 1.395 ;
        RECT 1.905 1.395 2.115 1.605 ;
        RECT 1.905 1.605 2.115 2.27 ;
        RECT 1.905 2.27 2.115 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.285 2.58 0.495 3.78 ;
        RECT 1.365 2.27 1.575 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.285 0 0.495 0.885 ;
        RECT 1.365 0 1.575 1.15 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.825 0.625 1.035 0.885 ;
      RECT 0.825 0.885 1.035 1.395 ;
      RECT 0.825 1.395 1.035 1.605 ;
      RECT 0.825 1.605 1.035 2.58 ;
      RECT 0.825 2.58 1.035 3.18 ;
      RECT 0.93 1.395 1.605 1.605 ;
      RECT 1.525 1.37 1.685 1.63 ;
  END
END abrail_buf_1

END LIBRARY
