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
      LAYER Via1 ;
        RECT 1.285 0.925 1.475 1.115 ;
        RECT 1.285 1.805 1.475 1.995 ;
      LAYER Metal2 ;
        RECT 1.28 0.875 1.48 2.045 ;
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
      LAYER Via1 ;
        RECT 2.365 0.925 2.555 1.115 ;
        RECT 2.365 1.805 2.555 1.995 ;
      LAYER Metal2 ;
        RECT 2.36 0.875 2.56 2.045 ;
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
      RECT 2.905 1.405 3.095 1.595 ;
      RECT 2.905 2.715 3.095 2.905 ;
    LAYER Metal2 ;
      RECT 0.74 1.355 0.94 2.955 ;
      RECT 2.9 1.355 3.1 2.955 ;
  END
END abrail_wddl_buf_1

MACRO abrail_adlbl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abrail_adlbl_buf_1 0 0 ;
  SIZE 24.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN AT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.81 1.015 3.02 ;
        RECT 0.765 2.81 0.975 3.18 ;
        RECT 0.765 2.92 0.975 3.18 ;
        RECT 1.265 0.76 1.555 0.97 ;
        RECT 1.305 0.6 1.515 0.86 ;
        RECT 1.305 0.6 1.515 0.97 ;
        RECT 12.065 0.76 12.355 0.97 ;
        RECT 12.105 0.6 12.315 0.86 ;
        RECT 12.105 0.6 12.315 0.97 ;
      LAYER Via1 ;
        RECT 0.775 2.82 0.965 3.01 ;
        RECT 1.315 0.77 1.505 0.96 ;
        RECT 12.115 0.77 12.305 0.96 ;
      LAYER Metal2 ;
        RECT 0.725 2.815 1.015 3.015 ;
        RECT 0.77 1.995 0.97 2.605 ;
        RECT 0.77 1.995 1.24 2.195 ;
        RECT 0.77 2.405 0.97 3.015 ;
        RECT 1.04 1.995 1.51 2.195 ;
        RECT 1.265 0.765 1.555 0.965 ;
        RECT 1.31 0.355 1.51 0.965 ;
        RECT 1.31 0.355 1.78 0.555 ;
        RECT 1.31 0.765 1.51 1.375 ;
        RECT 1.31 1.175 1.51 1.785 ;
        RECT 1.31 1.585 1.51 2.195 ;
        RECT 1.58 0.355 2.05 0.555 ;
        RECT 1.85 0.355 2.32 0.555 ;
        RECT 2.12 0.355 2.59 0.555 ;
        RECT 2.39 0.355 2.86 0.555 ;
        RECT 2.66 0.355 3.13 0.555 ;
        RECT 2.93 0.355 3.4 0.555 ;
        RECT 3.2 0.355 3.67 0.555 ;
        RECT 3.47 0.355 3.94 0.555 ;
        RECT 3.74 0.355 4.21 0.555 ;
        RECT 4.01 0.355 4.48 0.555 ;
        RECT 4.28 0.355 4.75 0.555 ;
        RECT 4.55 0.355 5.02 0.555 ;
        RECT 4.82 0.355 5.29 0.555 ;
        RECT 5.09 0.355 5.56 0.555 ;
        RECT 5.36 0.355 5.83 0.555 ;
        RECT 5.63 0.355 6.1 0.555 ;
        RECT 5.9 0.355 6.37 0.555 ;
        RECT 6.17 0.355 6.64 0.555 ;
        RECT 6.44 0.355 6.91 0.555 ;
        RECT 6.71 0.355 7.18 0.555 ;
        RECT 6.98 0.355 7.45 0.555 ;
        RECT 7.25 0.355 7.72 0.555 ;
        RECT 7.52 0.355 7.99 0.555 ;
        RECT 7.79 0.355 8.26 0.555 ;
        RECT 8.06 0.355 8.53 0.555 ;
        RECT 8.33 0.355 8.8 0.555 ;
        RECT 8.6 0.355 9.07 0.555 ;
        RECT 8.87 0.355 9.34 0.555 ;
        RECT 9.14 0.355 9.61 0.555 ;
        RECT 9.41 0.355 9.88 0.555 ;
        RECT 9.68 0.355 10.15 0.555 ;
        RECT 9.95 0.355 10.42 0.555 ;
        RECT 10.22 0.355 10.69 0.555 ;
        RECT 10.49 0.355 10.96 0.555 ;
        RECT 10.76 0.355 11.23 0.555 ;
        RECT 11.03 0.355 11.5 0.555 ;
        RECT 11.3 0.355 11.77 0.555 ;
        RECT 11.57 0.355 12.04 0.555 ;
        RECT 11.84 0.355 12.31 0.555 ;
        RECT 12.065 0.765 12.355 0.965 ;
        RECT 12.11 0.355 12.31 0.965 ;
    END
  END AT
  PIN AF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.605 0.76 12.895 0.97 ;
        RECT 12.645 0.6 12.855 0.86 ;
        RECT 12.645 0.6 12.855 0.97 ;
        RECT 23.405 0.76 23.695 0.97 ;
        RECT 23.445 0.6 23.655 0.86 ;
        RECT 23.445 0.6 23.655 0.97 ;
        RECT 23.945 2.81 24.235 3.02 ;
        RECT 23.985 2.81 24.195 3.18 ;
        RECT 23.985 2.92 24.195 3.18 ;
      LAYER Via1 ;
        RECT 12.655 0.77 12.845 0.96 ;
        RECT 23.455 0.77 23.645 0.96 ;
        RECT 23.995 2.82 24.185 3.01 ;
      LAYER Metal2 ;
        RECT 12.605 0.765 12.895 0.965 ;
        RECT 12.65 0.355 12.85 0.965 ;
        RECT 12.65 0.355 13.12 0.555 ;
        RECT 12.92 0.355 13.39 0.555 ;
        RECT 13.19 0.355 13.66 0.555 ;
        RECT 13.46 0.355 13.93 0.555 ;
        RECT 13.73 0.355 14.2 0.555 ;
        RECT 14 0.355 14.47 0.555 ;
        RECT 14.27 0.355 14.74 0.555 ;
        RECT 14.54 0.355 15.01 0.555 ;
        RECT 14.81 0.355 15.28 0.555 ;
        RECT 15.08 0.355 15.55 0.555 ;
        RECT 15.35 0.355 15.82 0.555 ;
        RECT 15.62 0.355 16.09 0.555 ;
        RECT 15.89 0.355 16.36 0.555 ;
        RECT 16.16 0.355 16.63 0.555 ;
        RECT 16.43 0.355 16.9 0.555 ;
        RECT 16.7 0.355 17.17 0.555 ;
        RECT 16.97 0.355 17.44 0.555 ;
        RECT 17.24 0.355 17.71 0.555 ;
        RECT 17.51 0.355 17.98 0.555 ;
        RECT 17.78 0.355 18.25 0.555 ;
        RECT 18.05 0.355 18.52 0.555 ;
        RECT 18.32 0.355 18.79 0.555 ;
        RECT 18.59 0.355 19.06 0.555 ;
        RECT 18.86 0.355 19.33 0.555 ;
        RECT 19.13 0.355 19.6 0.555 ;
        RECT 19.4 0.355 19.87 0.555 ;
        RECT 19.67 0.355 20.14 0.555 ;
        RECT 19.94 0.355 20.41 0.555 ;
        RECT 20.21 0.355 20.68 0.555 ;
        RECT 20.48 0.355 20.95 0.555 ;
        RECT 20.75 0.355 21.22 0.555 ;
        RECT 21.02 0.355 21.49 0.555 ;
        RECT 21.29 0.355 21.76 0.555 ;
        RECT 21.56 0.355 22.03 0.555 ;
        RECT 21.83 0.355 22.3 0.555 ;
        RECT 22.1 0.355 22.57 0.555 ;
        RECT 22.37 0.355 22.84 0.555 ;
        RECT 22.64 0.355 23.11 0.555 ;
        RECT 22.91 0.355 23.38 0.555 ;
        RECT 23.18 0.355 23.65 0.555 ;
        RECT 23.405 0.765 23.695 0.965 ;
        RECT 23.45 0.355 23.65 0.965 ;
        RECT 23.45 0.765 23.65 1.375 ;
        RECT 23.45 1.175 23.65 1.785 ;
        RECT 23.45 1.585 23.65 2.195 ;
        RECT 23.45 1.995 23.92 2.195 ;
        RECT 23.72 1.995 24.19 2.195 ;
        RECT 23.945 2.815 24.235 3.015 ;
        RECT 23.99 1.995 24.19 2.605 ;
        RECT 23.99 2.405 24.19 3.015 ;
    END
  END AF
  PIN ZT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.485 1.99 8.915 2.2 ;
        RECT 8.555 1.99 8.845 2.2 ;
        RECT 15.305 0.76 15.595 0.97 ;
        RECT 15.345 0.5 15.555 0.76 ;
        RECT 15.345 0.5 15.555 0.97 ;
        RECT 16.385 0.76 16.675 0.97 ;
        RECT 16.425 0.76 16.635 1.38 ;
        RECT 16.425 1.17 16.905 1.38 ;
        RECT 16.585 1.17 17.015 1.38 ;
        RECT 16.695 1.17 17.175 1.38 ;
        RECT 16.965 1.17 17.445 1.38 ;
        RECT 17.125 1.17 17.555 1.38 ;
      LAYER Via1 ;
        RECT 8.605 2 8.795 2.19 ;
        RECT 15.355 0.77 15.545 0.96 ;
        RECT 16.435 0.77 16.625 0.96 ;
      LAYER Metal2 ;
        RECT 8.555 1.995 8.845 2.195 ;
        RECT 8.6 1.175 8.8 1.785 ;
        RECT 8.6 1.175 9.07 1.375 ;
        RECT 8.6 1.585 8.8 2.195 ;
        RECT 8.87 1.175 9.34 1.375 ;
        RECT 9.14 1.175 9.61 1.375 ;
        RECT 9.41 1.175 9.88 1.375 ;
        RECT 9.68 1.175 10.15 1.375 ;
        RECT 9.95 1.175 10.42 1.375 ;
        RECT 10.22 1.175 10.69 1.375 ;
        RECT 10.49 1.175 10.96 1.375 ;
        RECT 10.76 1.175 11.23 1.375 ;
        RECT 11.03 1.175 11.5 1.375 ;
        RECT 11.3 1.175 11.77 1.375 ;
        RECT 11.57 1.175 12.04 1.375 ;
        RECT 11.84 1.175 12.31 1.375 ;
        RECT 12.11 1.175 12.58 1.375 ;
        RECT 12.38 1.175 12.85 1.375 ;
        RECT 12.65 1.175 13.12 1.375 ;
        RECT 12.92 1.175 13.39 1.375 ;
        RECT 13.19 0.765 13.39 1.375 ;
        RECT 13.19 0.765 13.66 0.965 ;
        RECT 13.46 0.765 13.93 0.965 ;
        RECT 13.73 0.765 14.2 0.965 ;
        RECT 14 0.765 14.47 0.965 ;
        RECT 14.27 0.765 14.74 0.965 ;
        RECT 14.54 0.765 15.01 0.965 ;
        RECT 14.81 0.765 15.28 0.965 ;
        RECT 15.08 0.765 15.55 0.965 ;
        RECT 15.305 0.765 15.595 0.965 ;
        RECT 15.35 0.765 15.82 0.965 ;
        RECT 15.62 0.765 16.09 0.965 ;
        RECT 15.89 0.765 16.36 0.965 ;
        RECT 16.16 0.765 16.63 0.965 ;
        RECT 16.385 0.765 16.675 0.965 ;
    END
  END ZT
  PIN ZF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.405 1.17 7.835 1.38 ;
        RECT 7.515 1.17 7.995 1.38 ;
        RECT 7.785 1.17 8.265 1.38 ;
        RECT 7.945 1.17 8.375 1.38 ;
        RECT 8.055 1.17 8.535 1.38 ;
        RECT 8.285 0.76 8.575 0.97 ;
        RECT 8.325 0.76 8.535 1.38 ;
        RECT 9.365 0.76 9.655 0.97 ;
        RECT 9.405 0.5 9.615 0.76 ;
        RECT 9.405 0.5 9.615 0.97 ;
        RECT 11.525 0.76 11.815 0.97 ;
        RECT 11.565 0.76 11.775 1.38 ;
        RECT 11.565 1.17 12.045 1.38 ;
        RECT 11.835 1.17 12.315 1.38 ;
        RECT 12.105 1.17 12.585 1.38 ;
        RECT 12.375 1.17 12.855 1.38 ;
        RECT 12.645 1.17 13.125 1.38 ;
        RECT 12.915 1.17 13.395 1.38 ;
        RECT 13.185 1.17 13.665 1.38 ;
        RECT 13.455 1.17 13.935 1.38 ;
        RECT 13.685 1.17 13.975 1.38 ;
        RECT 16.045 1.99 16.475 2.2 ;
        RECT 16.115 1.99 16.405 2.2 ;
      LAYER Via1 ;
        RECT 8.335 0.77 8.525 0.96 ;
        RECT 9.415 0.77 9.605 0.96 ;
        RECT 11.575 0.77 11.765 0.96 ;
        RECT 13.735 1.18 13.925 1.37 ;
        RECT 16.165 2 16.355 2.19 ;
      LAYER Metal2 ;
        RECT 8.285 0.765 8.575 0.965 ;
        RECT 8.33 0.765 8.8 0.965 ;
        RECT 8.6 0.765 9.07 0.965 ;
        RECT 8.87 0.765 9.34 0.965 ;
        RECT 9.14 0.765 9.61 0.965 ;
        RECT 9.365 0.765 9.655 0.965 ;
        RECT 9.41 0.765 9.88 0.965 ;
        RECT 9.68 0.765 10.15 0.965 ;
        RECT 9.95 0.765 10.42 0.965 ;
        RECT 10.22 0.765 10.69 0.965 ;
        RECT 10.49 0.765 10.96 0.965 ;
        RECT 10.76 0.765 11.23 0.965 ;
        RECT 11.03 0.765 11.5 0.965 ;
        RECT 11.3 0.765 11.77 0.965 ;
        RECT 11.525 0.765 11.815 0.965 ;
        RECT 13.685 1.175 13.975 1.375 ;
        RECT 13.73 1.175 14.2 1.375 ;
        RECT 14 1.175 14.47 1.375 ;
        RECT 14.27 1.175 14.74 1.375 ;
        RECT 14.54 1.175 15.01 1.375 ;
        RECT 14.81 1.175 15.28 1.375 ;
        RECT 15.08 1.175 15.55 1.375 ;
        RECT 15.35 1.175 15.82 1.375 ;
        RECT 15.62 1.175 16.09 1.375 ;
        RECT 15.89 1.175 16.36 1.375 ;
        RECT 16.115 1.995 16.405 2.195 ;
        RECT 16.16 1.175 16.36 1.785 ;
        RECT 16.16 1.585 16.36 2.195 ;
    END
  END ZF
  PIN LReq
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 1.58 4.055 1.79 ;
        RECT 3.735 1.58 4.215 1.79 ;
        RECT 4.005 1.58 4.485 1.79 ;
        RECT 4.275 1.58 4.755 1.79 ;
        RECT 4.545 1.58 5.025 1.79 ;
        RECT 4.815 1.58 5.295 1.79 ;
        RECT 5.085 1.58 5.565 1.79 ;
        RECT 5.245 1.58 5.675 1.79 ;
        RECT 5.315 1.58 5.605 1.79 ;
        RECT 5.855 1.58 6.145 1.79 ;
        RECT 5.895 1.58 6.375 1.79 ;
        RECT 6.165 1.58 6.645 1.79 ;
        RECT 6.435 1.58 6.915 1.79 ;
        RECT 6.705 1.58 7.185 1.79 ;
        RECT 6.975 1.58 7.455 1.79 ;
        RECT 7.245 1.58 7.725 1.79 ;
        RECT 7.515 1.58 7.995 1.79 ;
        RECT 7.785 1.58 8.265 1.79 ;
        RECT 8.055 1.58 8.535 1.79 ;
        RECT 8.325 1.58 8.805 1.79 ;
        RECT 8.595 1.58 9.075 1.79 ;
        RECT 8.865 1.58 9.345 1.79 ;
        RECT 9.135 1.58 9.615 1.79 ;
        RECT 9.405 1.58 9.885 1.79 ;
        RECT 9.675 1.58 10.155 1.79 ;
        RECT 9.945 1.58 10.425 1.79 ;
        RECT 10.105 1.58 10.535 1.79 ;
        RECT 10.215 1.58 10.695 1.79 ;
        RECT 10.485 1.58 10.965 1.79 ;
        RECT 10.755 1.58 11.235 1.79 ;
        RECT 11.025 1.58 11.505 1.79 ;
        RECT 11.295 1.58 11.775 1.79 ;
        RECT 11.565 1.58 12.045 1.79 ;
        RECT 11.835 1.58 12.045 2.2 ;
        RECT 11.835 1.99 12.315 2.2 ;
        RECT 12.105 1.99 12.585 2.2 ;
        RECT 12.375 1.99 12.855 2.2 ;
        RECT 12.645 1.99 13.125 2.2 ;
        RECT 12.915 1.58 13.125 2.2 ;
        RECT 12.915 1.58 13.395 1.79 ;
        RECT 13.185 1.58 13.665 1.79 ;
        RECT 13.455 1.58 13.935 1.79 ;
        RECT 13.725 1.58 14.205 1.79 ;
        RECT 13.995 1.58 14.475 1.79 ;
        RECT 14.265 1.58 14.745 1.79 ;
        RECT 14.425 1.58 14.855 1.79 ;
        RECT 14.535 1.58 15.015 1.79 ;
        RECT 14.805 1.58 15.285 1.79 ;
        RECT 15.075 1.58 15.555 1.79 ;
        RECT 15.345 1.58 15.825 1.79 ;
        RECT 15.615 1.58 16.095 1.79 ;
        RECT 15.885 1.58 16.365 1.79 ;
        RECT 16.155 1.58 16.635 1.79 ;
        RECT 16.425 1.58 16.905 1.79 ;
        RECT 16.695 1.58 17.175 1.79 ;
        RECT 16.965 1.58 17.445 1.79 ;
        RECT 17.235 1.58 17.715 1.79 ;
        RECT 17.505 1.58 17.985 1.79 ;
        RECT 17.775 1.58 18.255 1.79 ;
        RECT 18.045 1.58 18.525 1.79 ;
        RECT 18.315 1.58 18.795 1.79 ;
        RECT 18.585 1.58 19.065 1.79 ;
        RECT 18.815 1.58 19.105 1.79 ;
        RECT 19.285 1.58 19.715 1.79 ;
        RECT 19.355 1.58 19.645 1.79 ;
        RECT 19.395 1.58 19.875 1.79 ;
        RECT 19.665 1.58 20.145 1.79 ;
        RECT 19.935 1.58 20.415 1.79 ;
        RECT 20.205 1.58 20.685 1.79 ;
        RECT 20.475 1.58 20.955 1.79 ;
        RECT 20.745 1.58 21.225 1.79 ;
        RECT 20.905 1.58 21.335 1.79 ;
      LAYER Via1 ;
        RECT 5.365 1.59 5.555 1.78 ;
        RECT 5.905 1.59 6.095 1.78 ;
        RECT 18.865 1.59 19.055 1.78 ;
        RECT 19.405 1.59 19.595 1.78 ;
      LAYER Metal2 ;
        RECT 5.315 1.585 5.605 1.785 ;
        RECT 5.36 1.585 5.83 1.785 ;
        RECT 5.63 1.585 6.1 1.785 ;
        RECT 5.855 1.585 6.145 1.785 ;
        RECT 18.815 1.585 19.105 1.785 ;
        RECT 18.86 1.585 19.33 1.785 ;
        RECT 19.13 1.585 19.6 1.785 ;
        RECT 19.355 1.585 19.645 1.785 ;
    END
  END LReq
  PIN LAck
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.17 0.815 1.38 ;
        RECT 0.495 1.17 0.975 1.38 ;
        RECT 0.765 1.17 1.245 1.38 ;
        RECT 0.925 1.17 1.355 1.38 ;
        RECT 1.035 1.17 1.515 1.38 ;
        RECT 1.305 1.17 1.785 1.38 ;
        RECT 1.575 1.17 2.055 1.38 ;
        RECT 1.845 1.17 2.325 1.38 ;
        RECT 2.005 1.17 2.435 1.38 ;
        RECT 2.115 1.17 2.595 1.38 ;
        RECT 2.385 1.17 2.865 1.38 ;
        RECT 2.655 1.17 3.135 1.38 ;
        RECT 2.925 1.17 3.405 1.38 ;
        RECT 3.085 1.17 3.515 1.38 ;
        RECT 3.195 1.17 3.675 1.38 ;
        RECT 3.425 1.17 3.715 1.38 ;
        RECT 4.505 0.76 4.795 0.97 ;
        RECT 4.545 0.5 4.755 0.76 ;
        RECT 4.545 0.5 4.755 0.97 ;
        RECT 5.045 2.4 5.335 2.61 ;
        RECT 5.085 2.4 5.295 3.02 ;
        RECT 5.085 2.81 5.295 3.28 ;
        RECT 5.085 3.02 5.295 3.28 ;
        RECT 6.325 1.99 6.755 2.2 ;
        RECT 6.395 1.99 6.685 2.2 ;
        RECT 12.265 1.58 12.695 1.79 ;
        RECT 12.335 1.58 12.625 1.79 ;
        RECT 18.205 1.99 18.635 2.2 ;
        RECT 18.275 1.99 18.565 2.2 ;
        RECT 19.625 2.4 19.915 2.61 ;
        RECT 19.665 2.4 19.875 3.02 ;
        RECT 19.665 2.81 19.875 3.28 ;
        RECT 19.665 3.02 19.875 3.28 ;
        RECT 20.165 0.76 20.455 0.97 ;
        RECT 20.205 0.5 20.415 0.76 ;
        RECT 20.205 0.5 20.415 0.97 ;
        RECT 21.245 1.17 21.535 1.38 ;
        RECT 21.285 1.17 21.765 1.38 ;
        RECT 21.445 1.17 21.875 1.38 ;
        RECT 21.555 1.17 22.035 1.38 ;
        RECT 21.825 1.17 22.305 1.38 ;
        RECT 22.095 1.17 22.575 1.38 ;
        RECT 22.365 1.17 22.845 1.38 ;
        RECT 22.525 1.17 22.955 1.38 ;
        RECT 22.635 1.17 23.115 1.38 ;
        RECT 22.905 1.17 23.385 1.38 ;
        RECT 23.175 1.17 23.655 1.38 ;
        RECT 23.445 1.17 23.925 1.38 ;
        RECT 23.605 1.17 24.035 1.38 ;
        RECT 23.715 1.17 24.195 1.38 ;
        RECT 23.985 1.17 24.465 1.38 ;
        RECT 24.145 1.17 24.575 1.38 ;
      LAYER Via1 ;
        RECT 3.475 1.18 3.665 1.37 ;
        RECT 4.555 0.77 4.745 0.96 ;
        RECT 5.095 2.41 5.285 2.6 ;
        RECT 6.445 2 6.635 2.19 ;
        RECT 12.385 1.59 12.575 1.78 ;
        RECT 18.325 2 18.515 2.19 ;
        RECT 19.675 2.41 19.865 2.6 ;
        RECT 20.215 0.77 20.405 0.96 ;
        RECT 21.295 1.18 21.485 1.37 ;
      LAYER Metal2 ;
        RECT 3.425 1.175 3.715 1.375 ;
        RECT 3.47 1.175 3.94 1.375 ;
        RECT 3.74 1.175 4.21 1.375 ;
        RECT 4.01 1.175 4.48 1.375 ;
        RECT 4.28 1.175 4.75 1.375 ;
        RECT 4.505 0.765 4.795 0.965 ;
        RECT 4.55 0.765 4.75 1.375 ;
        RECT 4.55 1.175 4.75 1.785 ;
        RECT 4.55 1.585 4.75 2.195 ;
        RECT 4.55 1.995 4.75 2.605 ;
        RECT 4.55 2.405 5.02 2.605 ;
        RECT 4.82 2.405 5.29 2.605 ;
        RECT 5.045 2.405 5.335 2.605 ;
        RECT 5.09 2.405 5.56 2.605 ;
        RECT 5.36 2.405 5.83 2.605 ;
        RECT 5.63 2.405 6.1 2.605 ;
        RECT 5.9 2.405 6.37 2.605 ;
        RECT 6.17 2.405 6.64 2.605 ;
        RECT 6.395 1.995 6.685 2.195 ;
        RECT 6.44 1.995 6.64 2.605 ;
        RECT 6.44 2.405 6.91 2.605 ;
        RECT 6.71 2.405 7.18 2.605 ;
        RECT 6.98 2.405 7.45 2.605 ;
        RECT 7.25 2.405 7.72 2.605 ;
        RECT 7.52 2.405 7.99 2.605 ;
        RECT 7.79 2.405 8.26 2.605 ;
        RECT 8.06 2.405 8.53 2.605 ;
        RECT 8.33 2.405 8.8 2.605 ;
        RECT 8.6 2.405 9.07 2.605 ;
        RECT 8.87 2.405 9.34 2.605 ;
        RECT 9.14 1.585 9.34 2.195 ;
        RECT 9.14 1.585 9.61 1.785 ;
        RECT 9.14 1.995 9.34 2.605 ;
        RECT 9.41 1.585 9.88 1.785 ;
        RECT 9.68 1.585 10.15 1.785 ;
        RECT 9.95 1.585 10.42 1.785 ;
        RECT 10.22 1.585 10.69 1.785 ;
        RECT 10.49 1.585 10.96 1.785 ;
        RECT 10.76 1.585 11.23 1.785 ;
        RECT 11.03 1.585 11.5 1.785 ;
        RECT 11.3 1.585 11.77 1.785 ;
        RECT 11.57 1.585 12.04 1.785 ;
        RECT 11.84 1.585 12.31 1.785 ;
        RECT 12.11 1.585 12.58 1.785 ;
        RECT 12.335 1.585 12.625 1.785 ;
        RECT 12.38 1.585 12.85 1.785 ;
        RECT 12.65 1.585 13.12 1.785 ;
        RECT 12.92 1.585 13.39 1.785 ;
        RECT 13.19 1.585 13.66 1.785 ;
        RECT 13.46 1.585 13.93 1.785 ;
        RECT 13.73 1.585 14.2 1.785 ;
        RECT 14 1.585 14.47 1.785 ;
        RECT 14.27 1.585 14.74 1.785 ;
        RECT 14.54 1.585 15.01 1.785 ;
        RECT 14.81 1.585 15.28 1.785 ;
        RECT 15.08 1.585 15.55 1.785 ;
        RECT 15.35 1.585 15.82 1.785 ;
        RECT 15.62 1.585 15.82 2.195 ;
        RECT 15.62 1.995 15.82 2.605 ;
        RECT 15.62 2.405 16.09 2.605 ;
        RECT 15.89 2.405 16.36 2.605 ;
        RECT 16.16 2.405 16.63 2.605 ;
        RECT 16.43 2.405 16.9 2.605 ;
        RECT 16.7 2.405 17.17 2.605 ;
        RECT 16.97 2.405 17.44 2.605 ;
        RECT 17.24 2.405 17.71 2.605 ;
        RECT 17.51 2.405 17.98 2.605 ;
        RECT 17.78 2.405 18.25 2.605 ;
        RECT 18.05 2.405 18.52 2.605 ;
        RECT 18.275 1.995 18.565 2.195 ;
        RECT 18.32 1.995 18.52 2.605 ;
        RECT 18.32 2.405 18.79 2.605 ;
        RECT 18.59 2.405 19.06 2.605 ;
        RECT 18.86 2.405 19.33 2.605 ;
        RECT 19.13 2.405 19.6 2.605 ;
        RECT 19.4 2.405 19.87 2.605 ;
        RECT 19.625 2.405 19.915 2.605 ;
        RECT 19.67 2.405 20.14 2.605 ;
        RECT 19.94 2.405 20.41 2.605 ;
        RECT 20.165 0.765 20.455 0.965 ;
        RECT 20.21 0.765 20.41 1.375 ;
        RECT 20.21 1.175 20.41 1.785 ;
        RECT 20.21 1.175 20.68 1.375 ;
        RECT 20.21 1.585 20.41 2.195 ;
        RECT 20.21 1.995 20.41 2.605 ;
        RECT 20.48 1.175 20.95 1.375 ;
        RECT 20.75 1.175 21.22 1.375 ;
        RECT 21.02 1.175 21.49 1.375 ;
        RECT 21.245 1.175 21.535 1.375 ;
    END
  END LAck
  PIN RReq
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 1.17 4.595 1.38 ;
        RECT 4.275 1.17 4.755 1.38 ;
        RECT 4.545 1.17 5.025 1.38 ;
        RECT 4.815 1.17 5.295 1.38 ;
        RECT 5.085 1.17 5.565 1.38 ;
        RECT 5.355 1.17 5.835 1.38 ;
        RECT 5.625 1.17 6.105 1.38 ;
        RECT 5.785 1.17 6.215 1.38 ;
        RECT 5.895 1.17 6.375 1.38 ;
        RECT 6.165 1.17 6.645 1.38 ;
        RECT 6.435 1.17 6.915 1.38 ;
        RECT 6.705 1.17 7.185 1.38 ;
        RECT 6.935 1.17 7.225 1.38 ;
        RECT 7.745 0.76 8.035 0.97 ;
        RECT 7.785 0.5 7.995 0.76 ;
        RECT 7.785 0.5 7.995 0.97 ;
        RECT 8.015 1.99 8.305 2.2 ;
        RECT 8.055 1.99 8.265 2.61 ;
        RECT 8.055 2.4 8.535 2.61 ;
        RECT 8.325 2.4 8.805 2.61 ;
        RECT 8.595 2.4 9.075 2.61 ;
        RECT 8.865 2.4 9.075 3.02 ;
        RECT 8.865 2.4 9.345 2.61 ;
        RECT 8.865 2.81 9.075 3.18 ;
        RECT 8.865 2.92 9.075 3.18 ;
        RECT 9.025 2.4 9.455 2.61 ;
        RECT 9.135 2.4 9.615 2.61 ;
        RECT 9.405 2.4 9.885 2.61 ;
        RECT 9.675 2.4 10.155 2.61 ;
        RECT 9.945 2.4 10.425 2.61 ;
        RECT 10.175 2.4 10.465 2.61 ;
        RECT 14.495 2.4 14.785 2.61 ;
        RECT 14.535 2.4 15.015 2.61 ;
        RECT 14.805 2.4 15.285 2.61 ;
        RECT 15.075 2.4 15.555 2.61 ;
        RECT 15.345 2.4 15.825 2.61 ;
        RECT 15.505 2.4 15.935 2.61 ;
        RECT 15.615 2.4 16.095 2.61 ;
        RECT 15.885 2.4 16.095 3.02 ;
        RECT 15.885 2.4 16.365 2.61 ;
        RECT 15.885 2.81 16.095 3.18 ;
        RECT 15.885 2.92 16.095 3.18 ;
        RECT 16.155 2.4 16.635 2.61 ;
        RECT 16.425 2.4 16.905 2.61 ;
        RECT 16.655 1.99 16.945 2.2 ;
        RECT 16.695 1.99 16.905 2.61 ;
        RECT 16.925 0.76 17.215 0.97 ;
        RECT 16.965 0.5 17.175 0.76 ;
        RECT 16.965 0.5 17.175 0.97 ;
        RECT 17.735 1.17 18.025 1.38 ;
        RECT 17.775 1.17 18.255 1.38 ;
        RECT 18.045 1.17 18.525 1.38 ;
        RECT 18.315 1.17 18.795 1.38 ;
        RECT 18.585 1.17 19.065 1.38 ;
        RECT 18.745 1.17 19.175 1.38 ;
        RECT 18.855 1.17 19.335 1.38 ;
        RECT 19.125 1.17 19.605 1.38 ;
        RECT 19.395 1.17 19.875 1.38 ;
        RECT 19.665 1.17 20.145 1.38 ;
        RECT 19.935 1.17 20.415 1.38 ;
        RECT 20.205 1.17 20.685 1.38 ;
        RECT 20.365 1.17 20.795 1.38 ;
      LAYER Via1 ;
        RECT 6.985 1.18 7.175 1.37 ;
        RECT 7.795 0.77 7.985 0.96 ;
        RECT 8.065 2 8.255 2.19 ;
        RECT 10.225 2.41 10.415 2.6 ;
        RECT 14.545 2.41 14.735 2.6 ;
        RECT 16.705 2 16.895 2.19 ;
        RECT 16.975 0.77 17.165 0.96 ;
        RECT 17.785 1.18 17.975 1.37 ;
      LAYER Metal2 ;
        RECT 6.935 1.175 7.225 1.375 ;
        RECT 6.98 1.175 7.45 1.375 ;
        RECT 7.25 1.175 7.72 1.375 ;
        RECT 7.52 1.175 7.99 1.375 ;
        RECT 7.745 0.765 8.035 0.965 ;
        RECT 7.79 0.765 7.99 1.375 ;
        RECT 7.79 1.175 7.99 1.785 ;
        RECT 7.79 1.585 7.99 2.195 ;
        RECT 7.79 1.995 8.26 2.195 ;
        RECT 8.015 1.995 8.305 2.195 ;
        RECT 10.175 2.405 10.465 2.605 ;
        RECT 10.22 1.995 10.42 2.605 ;
        RECT 10.22 1.995 10.69 2.195 ;
        RECT 10.49 1.995 10.96 2.195 ;
        RECT 10.76 1.995 11.23 2.195 ;
        RECT 11.03 1.995 11.5 2.195 ;
        RECT 11.3 1.995 11.77 2.195 ;
        RECT 11.57 1.995 12.04 2.195 ;
        RECT 11.84 1.995 12.31 2.195 ;
        RECT 12.11 1.995 12.58 2.195 ;
        RECT 12.38 1.995 12.85 2.195 ;
        RECT 12.65 1.995 13.12 2.195 ;
        RECT 12.92 1.995 13.39 2.195 ;
        RECT 13.19 1.995 13.66 2.195 ;
        RECT 13.46 1.995 13.93 2.195 ;
        RECT 13.73 1.995 14.2 2.195 ;
        RECT 14 1.995 14.47 2.195 ;
        RECT 14.27 1.995 14.74 2.195 ;
        RECT 14.495 2.405 14.785 2.605 ;
        RECT 14.54 1.995 14.74 2.605 ;
        RECT 16.655 1.995 16.945 2.195 ;
        RECT 16.7 1.995 17.17 2.195 ;
        RECT 16.925 0.765 17.215 0.965 ;
        RECT 16.97 0.765 17.17 1.375 ;
        RECT 16.97 1.175 17.17 1.785 ;
        RECT 16.97 1.175 17.44 1.375 ;
        RECT 16.97 1.585 17.17 2.195 ;
        RECT 17.24 1.175 17.71 1.375 ;
        RECT 17.51 1.175 17.98 1.375 ;
        RECT 17.735 1.175 18.025 1.375 ;
    END
  END RReq
  PIN RAck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.645 2.4 11.075 2.61 ;
        RECT 10.715 2.4 11.005 2.61 ;
        RECT 13.885 2.4 14.315 2.61 ;
        RECT 13.955 2.4 14.245 2.61 ;
      LAYER Via1 ;
        RECT 10.765 2.41 10.955 2.6 ;
        RECT 14.005 2.41 14.195 2.6 ;
      LAYER Metal2 ;
        RECT 10.715 2.405 11.005 2.605 ;
        RECT 10.76 2.405 11.23 2.605 ;
        RECT 11.03 2.405 11.23 3.015 ;
        RECT 11.03 2.815 11.23 3.425 ;
        RECT 11.03 3.225 11.5 3.425 ;
        RECT 11.3 3.225 11.77 3.425 ;
        RECT 11.57 3.225 12.04 3.425 ;
        RECT 11.84 3.225 12.31 3.425 ;
        RECT 12.11 3.225 12.58 3.425 ;
        RECT 12.38 3.225 12.85 3.425 ;
        RECT 12.65 3.225 13.12 3.425 ;
        RECT 12.92 3.225 13.39 3.425 ;
        RECT 13.19 3.225 13.66 3.425 ;
        RECT 13.46 3.225 13.93 3.425 ;
        RECT 13.73 2.405 13.93 3.015 ;
        RECT 13.73 2.405 14.2 2.605 ;
        RECT 13.73 2.815 13.93 3.425 ;
        RECT 13.955 2.405 14.245 2.605 ;
    END
  END RAck
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 24.96 4 ;
        RECT 0.225 2.92 0.435 3.78 ;
        RECT 1.305 3.02 1.515 3.78 ;
        RECT 2.385 3.02 2.595 3.78 ;
        RECT 4.005 3.02 4.215 3.78 ;
        RECT 6.165 3.02 6.375 3.78 ;
        RECT 7.785 2.92 7.995 3.78 ;
        RECT 16.965 2.92 17.175 3.78 ;
        RECT 18.585 3.02 18.795 3.78 ;
        RECT 20.745 3.02 20.955 3.78 ;
        RECT 22.365 3.02 22.575 3.78 ;
        RECT 23.445 3.02 23.655 3.78 ;
        RECT 24.525 2.92 24.735 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 3.465 0 3.675 0.76 ;
        RECT 5.625 0 5.835 0.76 ;
        RECT 7.245 0 7.455 0.76 ;
        RECT 11.025 0 11.235 0.86 ;
        RECT 13.725 0 13.935 0.86 ;
        RECT 17.505 0 17.715 0.76 ;
        RECT 19.125 0 19.335 0.76 ;
        RECT 21.285 0 21.495 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.465 2.4 1.895 2.61 ;
      RECT 1.575 2.4 2.055 2.61 ;
      RECT 1.805 0.76 2.095 0.97 ;
      RECT 1.805 2.81 2.095 3.02 ;
      RECT 1.845 0.6 2.055 0.86 ;
      RECT 1.845 0.6 2.055 0.97 ;
      RECT 1.845 2.4 2.325 2.61 ;
      RECT 1.845 2.81 2.055 3.28 ;
      RECT 1.845 3.02 2.055 3.28 ;
      RECT 2.115 2.4 2.595 2.61 ;
      RECT 2.385 2.4 2.865 2.61 ;
      RECT 2.655 2.4 3.135 2.61 ;
      RECT 2.885 0.76 3.175 0.97 ;
      RECT 2.885 2.81 3.175 3.02 ;
      RECT 2.925 0.5 3.135 0.76 ;
      RECT 2.925 0.5 3.135 0.97 ;
      RECT 2.925 2.4 3.135 3.02 ;
      RECT 3.425 1.99 3.715 2.2 ;
      RECT 3.465 1.99 3.945 2.2 ;
      RECT 3.465 2.4 3.675 3.02 ;
      RECT 3.465 2.4 3.945 2.61 ;
      RECT 3.465 2.81 3.675 3.28 ;
      RECT 3.465 3.02 3.675 3.28 ;
      RECT 3.735 1.99 4.215 2.2 ;
      RECT 3.735 2.4 4.215 2.61 ;
      RECT 4.005 0.54 4.215 0.6 ;
      RECT 4.005 0.6 4.215 0.86 ;
      RECT 4.005 0.6 4.215 0.97 ;
      RECT 4.005 1.99 4.485 2.2 ;
      RECT 4.005 2.4 4.485 2.61 ;
      RECT 4.275 1.99 4.755 2.2 ;
      RECT 4.275 2.4 4.755 2.61 ;
      RECT 4.545 1.99 5.025 2.2 ;
      RECT 4.545 2.4 4.755 3.02 ;
      RECT 4.545 2.81 4.755 3.28 ;
      RECT 4.545 3.02 4.755 3.28 ;
      RECT 4.705 1.99 5.135 2.2 ;
      RECT 4.815 1.99 5.295 2.2 ;
      RECT 5.045 0.76 5.335 0.97 ;
      RECT 5.085 0.5 5.295 0.76 ;
      RECT 5.085 0.5 5.295 0.97 ;
      RECT 5.085 1.99 5.565 2.2 ;
      RECT 5.355 1.99 5.835 2.2 ;
      RECT 5.625 1.99 5.835 2.61 ;
      RECT 5.625 2.4 6.105 2.61 ;
      RECT 5.625 2.81 5.835 3.18 ;
      RECT 5.625 2.92 5.835 3.18 ;
      RECT 5.625 3.18 5.835 3.24 ;
      RECT 5.895 2.4 6.375 2.61 ;
      RECT 6.125 0.76 6.415 0.97 ;
      RECT 6.165 0.5 6.375 0.76 ;
      RECT 6.165 0.5 6.375 0.97 ;
      RECT 6.165 2.4 6.645 2.61 ;
      RECT 6.435 2.4 6.915 2.61 ;
      RECT 6.705 2.4 6.915 3.02 ;
      RECT 6.705 2.81 6.915 3.28 ;
      RECT 6.705 3.02 6.915 3.28 ;
      RECT 8.325 2.81 8.535 3.18 ;
      RECT 8.325 2.92 8.535 3.18 ;
      RECT 8.325 3.18 8.535 3.24 ;
      RECT 8.865 0.5 9.075 0.76 ;
      RECT 8.865 0.5 9.075 0.97 ;
      RECT 8.865 0.76 9.075 1.38 ;
      RECT 8.865 1.17 9.345 1.38 ;
      RECT 9.135 1.17 9.615 1.38 ;
      RECT 9.405 1.17 9.885 1.38 ;
      RECT 9.565 1.99 9.995 2.2 ;
      RECT 9.635 1.99 9.925 2.2 ;
      RECT 9.675 1.17 10.155 1.38 ;
      RECT 9.675 1.99 10.155 2.2 ;
      RECT 9.945 0.54 10.155 0.6 ;
      RECT 9.945 0.6 10.155 0.86 ;
      RECT 9.945 0.6 10.155 0.97 ;
      RECT 9.945 1.17 10.425 1.38 ;
      RECT 9.945 1.99 10.425 2.2 ;
      RECT 10.215 1.17 10.695 1.38 ;
      RECT 10.215 1.99 10.695 2.2 ;
      RECT 10.445 2.81 10.735 3.02 ;
      RECT 10.485 0.6 10.695 0.86 ;
      RECT 10.485 0.6 10.695 0.97 ;
      RECT 10.485 0.76 10.695 1.38 ;
      RECT 10.485 1.99 10.965 2.2 ;
      RECT 10.485 2.81 10.965 3.02 ;
      RECT 10.755 1.99 11.235 2.2 ;
      RECT 10.755 2.81 11.235 3.02 ;
      RECT 11.025 1.99 11.505 2.2 ;
      RECT 11.025 2.81 11.505 3.02 ;
      RECT 11.295 1.99 11.505 2.61 ;
      RECT 11.295 2.4 11.775 2.61 ;
      RECT 11.295 2.81 11.775 3.02 ;
      RECT 11.525 2.81 11.815 3.02 ;
      RECT 11.565 2.4 12.045 2.61 ;
      RECT 11.835 2.4 12.315 2.61 ;
      RECT 12.105 2.4 12.315 3.02 ;
      RECT 12.105 2.81 12.585 3.02 ;
      RECT 12.335 2.81 12.625 3.02 ;
      RECT 12.605 2.4 12.895 2.61 ;
      RECT 12.645 2.4 13.125 2.61 ;
      RECT 12.915 2.4 13.395 2.61 ;
      RECT 13.145 2.81 13.435 3.02 ;
      RECT 13.185 2.4 13.665 2.61 ;
      RECT 13.185 2.81 13.665 3.02 ;
      RECT 13.455 1.99 13.665 2.61 ;
      RECT 13.455 1.99 13.935 2.2 ;
      RECT 13.455 2.81 13.935 3.02 ;
      RECT 13.725 1.99 14.205 2.2 ;
      RECT 13.725 2.81 14.205 3.02 ;
      RECT 13.995 1.99 14.475 2.2 ;
      RECT 13.995 2.81 14.475 3.02 ;
      RECT 14.225 2.81 14.515 3.02 ;
      RECT 14.265 0.6 14.475 0.86 ;
      RECT 14.265 0.6 14.475 0.97 ;
      RECT 14.265 0.76 14.475 1.38 ;
      RECT 14.265 1.17 14.745 1.38 ;
      RECT 14.265 1.99 14.745 2.2 ;
      RECT 14.535 1.17 15.015 1.38 ;
      RECT 14.535 1.99 15.015 2.2 ;
      RECT 14.805 0.54 15.015 0.6 ;
      RECT 14.805 0.6 15.015 0.86 ;
      RECT 14.805 0.6 15.015 0.97 ;
      RECT 14.805 1.17 15.285 1.38 ;
      RECT 14.805 1.99 15.285 2.2 ;
      RECT 14.965 1.99 15.395 2.2 ;
      RECT 15.035 1.99 15.325 2.2 ;
      RECT 15.075 1.17 15.555 1.38 ;
      RECT 15.345 1.17 15.825 1.38 ;
      RECT 15.615 1.17 16.095 1.38 ;
      RECT 15.885 0.5 16.095 0.76 ;
      RECT 15.885 0.5 16.095 0.97 ;
      RECT 15.885 0.76 16.095 1.38 ;
      RECT 16.425 2.81 16.635 3.18 ;
      RECT 16.425 2.92 16.635 3.18 ;
      RECT 16.425 3.18 16.635 3.24 ;
      RECT 18.045 2.4 18.255 3.02 ;
      RECT 18.045 2.4 18.525 2.61 ;
      RECT 18.045 2.81 18.255 3.28 ;
      RECT 18.045 3.02 18.255 3.28 ;
      RECT 18.315 2.4 18.795 2.61 ;
      RECT 18.545 0.76 18.835 0.97 ;
      RECT 18.585 0.5 18.795 0.76 ;
      RECT 18.585 0.5 18.795 0.97 ;
      RECT 18.585 2.4 19.065 2.61 ;
      RECT 18.855 2.4 19.335 2.61 ;
      RECT 19.125 1.99 19.335 2.61 ;
      RECT 19.125 1.99 19.605 2.2 ;
      RECT 19.125 2.81 19.335 3.18 ;
      RECT 19.125 2.92 19.335 3.18 ;
      RECT 19.125 3.18 19.335 3.24 ;
      RECT 19.395 1.99 19.875 2.2 ;
      RECT 19.625 0.76 19.915 0.97 ;
      RECT 19.665 0.5 19.875 0.76 ;
      RECT 19.665 0.5 19.875 0.97 ;
      RECT 19.665 1.99 20.145 2.2 ;
      RECT 19.825 1.99 20.255 2.2 ;
      RECT 19.935 1.99 20.415 2.2 ;
      RECT 20.205 1.99 20.685 2.2 ;
      RECT 20.205 2.4 20.415 3.02 ;
      RECT 20.205 2.4 20.685 2.61 ;
      RECT 20.205 2.81 20.415 3.28 ;
      RECT 20.205 3.02 20.415 3.28 ;
      RECT 20.475 1.99 20.955 2.2 ;
      RECT 20.475 2.4 20.955 2.61 ;
      RECT 20.745 0.54 20.955 0.6 ;
      RECT 20.745 0.6 20.955 0.86 ;
      RECT 20.745 0.6 20.955 0.97 ;
      RECT 20.745 1.99 21.225 2.2 ;
      RECT 20.745 2.4 21.225 2.61 ;
      RECT 21.015 1.99 21.495 2.2 ;
      RECT 21.015 2.4 21.495 2.61 ;
      RECT 21.245 1.99 21.535 2.2 ;
      RECT 21.285 2.4 21.495 3.02 ;
      RECT 21.285 2.81 21.495 3.28 ;
      RECT 21.285 3.02 21.495 3.28 ;
      RECT 21.785 0.76 22.075 0.97 ;
      RECT 21.785 2.81 22.075 3.02 ;
      RECT 21.825 0.5 22.035 0.76 ;
      RECT 21.825 0.5 22.035 0.97 ;
      RECT 21.825 2.4 22.035 3.02 ;
      RECT 21.825 2.4 22.305 2.61 ;
      RECT 22.095 2.4 22.575 2.61 ;
      RECT 22.365 2.4 22.845 2.61 ;
      RECT 22.635 2.4 23.115 2.61 ;
      RECT 22.865 0.76 23.155 0.97 ;
      RECT 22.865 2.81 23.155 3.02 ;
      RECT 22.905 0.6 23.115 0.86 ;
      RECT 22.905 0.6 23.115 0.97 ;
      RECT 22.905 2.4 23.385 2.61 ;
      RECT 22.905 2.81 23.115 3.28 ;
      RECT 22.905 3.02 23.115 3.28 ;
      RECT 23.065 2.4 23.495 2.61 ;
    LAYER Via1 ;
      RECT 1.855 0.77 2.045 0.96 ;
      RECT 1.855 2.82 2.045 3.01 ;
      RECT 2.935 0.77 3.125 0.96 ;
      RECT 2.935 2.82 3.125 3.01 ;
      RECT 3.475 2 3.665 2.19 ;
      RECT 5.095 0.77 5.285 0.96 ;
      RECT 6.175 0.77 6.365 0.96 ;
      RECT 9.685 2 9.875 2.19 ;
      RECT 10.495 2.82 10.685 3.01 ;
      RECT 11.575 2.82 11.765 3.01 ;
      RECT 12.385 2.82 12.575 3.01 ;
      RECT 12.655 2.41 12.845 2.6 ;
      RECT 13.195 2.82 13.385 3.01 ;
      RECT 14.275 2.82 14.465 3.01 ;
      RECT 15.085 2 15.275 2.19 ;
      RECT 18.595 0.77 18.785 0.96 ;
      RECT 19.675 0.77 19.865 0.96 ;
      RECT 21.295 2 21.485 2.19 ;
      RECT 21.835 0.77 22.025 0.96 ;
      RECT 21.835 2.82 22.025 3.01 ;
      RECT 22.915 0.77 23.105 0.96 ;
      RECT 22.915 2.82 23.105 3.01 ;
    LAYER Metal2 ;
      RECT 1.805 0.765 2.095 0.965 ;
      RECT 1.805 2.815 2.095 3.015 ;
      RECT 1.85 0.765 2.05 1.375 ;
      RECT 1.85 1.175 2.05 1.785 ;
      RECT 1.85 1.585 2.05 2.195 ;
      RECT 1.85 1.995 2.05 2.605 ;
      RECT 1.85 2.405 2.05 3.015 ;
      RECT 1.85 2.405 2.32 2.605 ;
      RECT 2.12 2.405 2.59 2.605 ;
      RECT 2.39 2.405 2.86 2.605 ;
      RECT 2.66 2.405 3.13 2.605 ;
      RECT 2.885 0.765 3.175 0.965 ;
      RECT 2.885 2.815 3.175 3.015 ;
      RECT 2.93 0.765 3.13 1.375 ;
      RECT 2.93 1.175 3.13 1.785 ;
      RECT 2.93 1.585 3.4 1.785 ;
      RECT 2.93 2.405 3.4 2.605 ;
      RECT 2.93 2.815 3.4 3.015 ;
      RECT 3.2 1.585 3.67 1.785 ;
      RECT 3.2 2.405 3.67 2.605 ;
      RECT 3.2 2.815 3.4 3.425 ;
      RECT 3.2 3.225 3.67 3.425 ;
      RECT 3.425 1.995 3.715 2.195 ;
      RECT 3.47 1.585 3.67 2.195 ;
      RECT 3.47 2.405 3.94 2.605 ;
      RECT 3.47 3.225 3.94 3.425 ;
      RECT 3.74 2.405 3.94 3.015 ;
      RECT 3.74 2.815 4.21 3.015 ;
      RECT 3.74 3.225 4.21 3.425 ;
      RECT 4.01 2.815 4.48 3.015 ;
      RECT 4.01 3.225 4.48 3.425 ;
      RECT 4.28 2.815 4.75 3.015 ;
      RECT 4.28 3.225 4.75 3.425 ;
      RECT 4.55 2.815 5.02 3.015 ;
      RECT 4.55 3.225 5.02 3.425 ;
      RECT 4.82 2.815 5.29 3.015 ;
      RECT 4.82 3.225 5.29 3.425 ;
      RECT 5.045 0.765 5.335 0.965 ;
      RECT 5.09 0.765 5.56 0.965 ;
      RECT 5.09 2.815 5.56 3.015 ;
      RECT 5.09 3.225 5.56 3.425 ;
      RECT 5.36 0.765 5.83 0.965 ;
      RECT 5.36 2.815 5.83 3.015 ;
      RECT 5.36 3.225 5.83 3.425 ;
      RECT 5.63 0.765 6.1 0.965 ;
      RECT 5.63 2.815 6.1 3.015 ;
      RECT 5.63 3.225 6.1 3.425 ;
      RECT 5.9 0.765 6.37 0.965 ;
      RECT 5.9 2.815 6.37 3.015 ;
      RECT 5.9 3.225 6.37 3.425 ;
      RECT 6.125 0.765 6.415 0.965 ;
      RECT 6.17 2.815 6.64 3.015 ;
      RECT 6.17 3.225 6.64 3.425 ;
      RECT 6.44 2.815 6.91 3.015 ;
      RECT 6.44 3.225 6.91 3.425 ;
      RECT 6.71 2.815 7.18 3.015 ;
      RECT 6.71 3.225 7.18 3.425 ;
      RECT 6.98 2.815 7.45 3.015 ;
      RECT 6.98 3.225 7.45 3.425 ;
      RECT 7.25 2.815 7.72 3.015 ;
      RECT 7.25 3.225 7.72 3.425 ;
      RECT 7.52 2.815 7.99 3.015 ;
      RECT 7.52 3.225 7.99 3.425 ;
      RECT 7.79 2.815 8.26 3.015 ;
      RECT 7.79 3.225 8.26 3.425 ;
      RECT 8.06 2.815 8.53 3.015 ;
      RECT 8.06 3.225 8.53 3.425 ;
      RECT 8.33 2.815 8.8 3.015 ;
      RECT 8.33 3.225 8.8 3.425 ;
      RECT 8.6 2.815 9.07 3.015 ;
      RECT 8.6 3.225 9.07 3.425 ;
      RECT 8.87 2.815 9.34 3.015 ;
      RECT 8.87 3.225 9.34 3.425 ;
      RECT 9.14 2.815 9.61 3.015 ;
      RECT 9.14 3.225 9.61 3.425 ;
      RECT 9.41 2.815 9.88 3.015 ;
      RECT 9.41 3.225 9.88 3.425 ;
      RECT 9.635 1.995 9.925 2.195 ;
      RECT 9.68 1.995 9.88 2.605 ;
      RECT 9.68 2.405 9.88 3.015 ;
      RECT 9.68 3.225 10.15 3.425 ;
      RECT 9.95 3.225 10.42 3.425 ;
      RECT 10.22 3.225 10.69 3.425 ;
      RECT 10.445 2.815 10.735 3.015 ;
      RECT 10.49 2.815 10.69 3.425 ;
      RECT 11.525 2.815 11.815 3.015 ;
      RECT 11.57 2.815 12.04 3.015 ;
      RECT 11.84 2.405 12.04 3.015 ;
      RECT 11.84 2.405 12.31 2.605 ;
      RECT 12.11 2.405 12.58 2.605 ;
      RECT 12.335 2.815 12.625 3.015 ;
      RECT 12.38 2.405 12.85 2.605 ;
      RECT 12.38 2.815 12.85 3.015 ;
      RECT 12.605 2.405 12.895 2.605 ;
      RECT 12.65 2.815 13.12 3.015 ;
      RECT 12.92 2.815 13.39 3.015 ;
      RECT 13.145 2.815 13.435 3.015 ;
      RECT 14.225 2.815 14.515 3.015 ;
      RECT 14.27 2.815 14.47 3.425 ;
      RECT 14.27 3.225 14.74 3.425 ;
      RECT 14.54 3.225 15.01 3.425 ;
      RECT 14.81 3.225 15.28 3.425 ;
      RECT 15.035 1.995 15.325 2.195 ;
      RECT 15.08 1.995 15.28 2.605 ;
      RECT 15.08 2.405 15.28 3.015 ;
      RECT 15.08 2.815 15.55 3.015 ;
      RECT 15.08 3.225 15.55 3.425 ;
      RECT 15.35 2.815 15.82 3.015 ;
      RECT 15.35 3.225 15.82 3.425 ;
      RECT 15.62 2.815 16.09 3.015 ;
      RECT 15.62 3.225 16.09 3.425 ;
      RECT 15.89 2.815 16.36 3.015 ;
      RECT 15.89 3.225 16.36 3.425 ;
      RECT 16.16 2.815 16.63 3.015 ;
      RECT 16.16 3.225 16.63 3.425 ;
      RECT 16.43 2.815 16.9 3.015 ;
      RECT 16.43 3.225 16.9 3.425 ;
      RECT 16.7 2.815 17.17 3.015 ;
      RECT 16.7 3.225 17.17 3.425 ;
      RECT 16.97 2.815 17.44 3.015 ;
      RECT 16.97 3.225 17.44 3.425 ;
      RECT 17.24 2.815 17.71 3.015 ;
      RECT 17.24 3.225 17.71 3.425 ;
      RECT 17.51 2.815 17.98 3.015 ;
      RECT 17.51 3.225 17.98 3.425 ;
      RECT 17.78 2.815 18.25 3.015 ;
      RECT 17.78 3.225 18.25 3.425 ;
      RECT 18.05 2.815 18.52 3.015 ;
      RECT 18.05 3.225 18.52 3.425 ;
      RECT 18.32 2.815 18.79 3.015 ;
      RECT 18.32 3.225 18.79 3.425 ;
      RECT 18.545 0.765 18.835 0.965 ;
      RECT 18.59 0.765 19.06 0.965 ;
      RECT 18.59 2.815 19.06 3.015 ;
      RECT 18.59 3.225 19.06 3.425 ;
      RECT 18.86 0.765 19.33 0.965 ;
      RECT 18.86 2.815 19.33 3.015 ;
      RECT 18.86 3.225 19.33 3.425 ;
      RECT 19.13 0.765 19.6 0.965 ;
      RECT 19.13 2.815 19.6 3.015 ;
      RECT 19.13 3.225 19.6 3.425 ;
      RECT 19.4 0.765 19.87 0.965 ;
      RECT 19.4 2.815 19.87 3.015 ;
      RECT 19.4 3.225 19.87 3.425 ;
      RECT 19.625 0.765 19.915 0.965 ;
      RECT 19.67 2.815 20.14 3.015 ;
      RECT 19.67 3.225 20.14 3.425 ;
      RECT 19.94 2.815 20.41 3.015 ;
      RECT 19.94 3.225 20.41 3.425 ;
      RECT 20.21 2.815 20.68 3.015 ;
      RECT 20.21 3.225 20.68 3.425 ;
      RECT 20.48 2.815 20.95 3.015 ;
      RECT 20.48 3.225 20.95 3.425 ;
      RECT 20.75 2.815 21.22 3.015 ;
      RECT 20.75 3.225 21.22 3.425 ;
      RECT 21.02 2.405 21.22 3.015 ;
      RECT 21.02 2.405 21.49 2.605 ;
      RECT 21.02 3.225 21.49 3.425 ;
      RECT 21.245 1.995 21.535 2.195 ;
      RECT 21.29 1.585 21.49 2.195 ;
      RECT 21.29 1.585 21.76 1.785 ;
      RECT 21.29 2.405 21.76 2.605 ;
      RECT 21.29 3.225 21.76 3.425 ;
      RECT 21.56 1.585 22.03 1.785 ;
      RECT 21.56 2.405 22.03 2.605 ;
      RECT 21.56 2.815 21.76 3.425 ;
      RECT 21.56 2.815 22.03 3.015 ;
      RECT 21.785 0.765 22.075 0.965 ;
      RECT 21.785 2.815 22.075 3.015 ;
      RECT 21.83 0.765 22.03 1.375 ;
      RECT 21.83 1.175 22.03 1.785 ;
      RECT 21.83 2.405 22.3 2.605 ;
      RECT 22.1 2.405 22.57 2.605 ;
      RECT 22.37 2.405 22.84 2.605 ;
      RECT 22.64 2.405 23.11 2.605 ;
      RECT 22.865 0.765 23.155 0.965 ;
      RECT 22.865 2.815 23.155 3.015 ;
      RECT 22.91 0.765 23.11 1.375 ;
      RECT 22.91 1.175 23.11 1.785 ;
      RECT 22.91 1.585 23.11 2.195 ;
      RECT 22.91 1.995 23.11 2.605 ;
      RECT 22.91 2.405 23.11 3.015 ;
  END
END abrail_adlbl_buf_1

END LIBRARY
