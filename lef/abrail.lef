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

MACRO abrail_wddl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abrail_wddl_buf_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.795 0.57 2.005 ;
        RECT 0.22 1.77 0.38 2.03 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.27 1.795 3.7 2.005 ;
        RECT 3.46 1.77 3.62 2.03 ;
    END
  END AF
  PIN ZT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 1.795 1.525 2.005 ;
        RECT 1.275 0.55 1.485 1.15 ;
        RECT 1.275 0.55 1.485 1.165 ;
        RECT 1.275 1.795 1.485 2.005 ;
        RECT 1.275 2.005 1.485 2.27 ;
        RECT 1.275 2.27 1.485 3.21 ;
    END
  END ZT
  PIN ZF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.315 1.795 2.605 2.005 ;
        RECT 2.355 0.55 2.565 1.15 ;
        RECT 2.355 0.55 2.565 1.165 ;
        RECT 2.355 1.795 2.565 2.005 ;
        RECT 2.355 2.005 2.565 2.27 ;
        RECT 2.355 2.27 2.565 3.21 ;
    END
  END ZF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.195 2.68 0.405 3.78 ;
        RECT 1.815 2.27 2.025 3.78 ;
        RECT 3.435 2.68 3.645 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.195 0 0.405 0.82 ;
        RECT 1.815 0 2.025 1.15 ;
        RECT 3.435 0 3.645 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.695 1.395 0.985 1.605 ;
      RECT 0.735 0.56 0.945 0.82 ;
      RECT 0.735 0.82 0.945 1.395 ;
      RECT 0.735 1.395 0.945 1.605 ;
      RECT 0.735 2.665 0.945 3.28 ;
      RECT 0.735 2.68 0.945 3.28 ;
      RECT 0.84 1.395 1.65 1.605 ;
      RECT 1.52 1.395 1.78 1.605 ;
      RECT 2.06 1.395 2.32 1.605 ;
      RECT 2.19 1.395 3 1.605 ;
      RECT 2.855 1.395 3.145 1.605 ;
      RECT 2.895 0.56 3.105 0.82 ;
      RECT 2.895 0.82 3.105 1.395 ;
      RECT 2.895 1.395 3.105 1.605 ;
      RECT 2.895 2.665 3.105 3.28 ;
      RECT 2.895 2.68 3.105 3.28 ;
    LAYER Via1 ;
      RECT 0.745 1.405 0.935 1.595 ;
      RECT 0.745 2.715 0.935 2.905 ;
      RECT 1.285 0.925 1.475 1.115 ;
      RECT 1.285 1.805 1.475 1.995 ;
      RECT 2.365 0.925 2.555 1.115 ;
      RECT 2.365 1.805 2.555 1.995 ;
      RECT 2.905 1.405 3.095 1.595 ;
      RECT 2.905 2.715 3.095 2.905 ;
    LAYER Metal2 ;
      RECT 0.74 1.355 0.94 2.955 ;
      RECT 1.28 0.875 1.48 2.045 ;
      RECT 2.36 0.875 2.56 2.045 ;
      RECT 2.9 1.355 3.1 2.955 ;
  END
END abrail_wddl_buf_1

END LIBRARY
