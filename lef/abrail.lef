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
        RECT 0.725 2.945 1.015 3.155 ;
        RECT 0.765 2.83 0.975 2.92 ;
        RECT 0.765 2.92 0.975 3.18 ;
        RECT 1.175 0.625 1.265 0.835 ;
        RECT 1.265 0.625 1.555 0.835 ;
        RECT 1.305 0.6 1.515 0.86 ;
        RECT 12.065 0.625 12.355 0.835 ;
        RECT 12.105 0.51 12.315 0.6 ;
        RECT 12.105 0.6 12.315 0.86 ;
      LAYER Via1 ;
        RECT 0.775 2.955 0.965 3.145 ;
        RECT 1.315 0.635 1.505 0.825 ;
        RECT 12.115 0.635 12.305 0.825 ;
      LAYER Metal2 ;
        RECT 0.725 2.95 1.015 3.15 ;
        RECT 0.77 2.95 1.24 3.15 ;
        RECT 1.04 2.95 1.51 3.15 ;
        RECT 1.265 0.63 1.555 0.83 ;
        RECT 1.31 0.63 1.51 1.36 ;
        RECT 1.31 1.16 1.51 1.78 ;
        RECT 1.31 1.58 1.51 2.2 ;
        RECT 1.31 2 1.51 2.62 ;
        RECT 1.31 2.42 1.51 3.15 ;
        RECT 12.065 0.63 12.355 0.83 ;
    END
  END AT
  PIN AF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.605 0.625 12.895 0.835 ;
        RECT 12.645 0.6 12.855 0.86 ;
        RECT 12.895 0.625 12.985 0.835 ;
        RECT 23.405 0.625 23.695 0.835 ;
        RECT 23.445 0.6 23.655 0.86 ;
        RECT 23.695 0.625 23.785 0.835 ;
        RECT 23.855 2.945 23.945 3.155 ;
        RECT 23.945 2.945 24.235 3.155 ;
        RECT 23.985 2.92 24.195 3.18 ;
      LAYER Via1 ;
        RECT 12.655 0.635 12.845 0.825 ;
        RECT 23.455 0.635 23.645 0.825 ;
        RECT 23.995 2.955 24.185 3.145 ;
      LAYER Metal2 ;
        RECT 12.605 0.63 12.895 0.83 ;
        RECT 23.405 0.63 23.695 0.83 ;
        RECT 23.45 0.63 23.65 1.36 ;
        RECT 23.45 1.16 23.65 1.78 ;
        RECT 23.45 1.58 23.65 2.2 ;
        RECT 23.45 2 23.65 2.62 ;
        RECT 23.45 2.42 23.65 3.15 ;
        RECT 23.45 2.95 23.92 3.15 ;
        RECT 23.72 2.95 24.19 3.15 ;
        RECT 23.945 2.95 24.235 3.15 ;
    END
  END AF
  PIN ZT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.485 1.995 8.915 2.205 ;
        RECT 8.555 1.995 8.845 2.205 ;
        RECT 15.305 0.625 15.595 0.835 ;
        RECT 15.305 0.835 15.595 0.845 ;
        RECT 15.345 0.5 15.555 0.76 ;
        RECT 15.345 0.5 15.555 0.835 ;
        RECT 16.385 0.625 16.675 0.835 ;
        RECT 16.425 0.625 16.635 1.365 ;
        RECT 16.425 1.155 16.905 1.365 ;
        RECT 16.585 1.155 17.015 1.365 ;
        RECT 16.695 1.155 17.175 1.365 ;
        RECT 16.965 1.155 17.445 1.365 ;
        RECT 17.125 1.155 17.555 1.365 ;
      LAYER Via1 ;
        RECT 8.605 2.005 8.795 2.195 ;
        RECT 15.355 0.635 15.545 0.825 ;
        RECT 16.435 0.635 16.625 0.825 ;
      LAYER Metal2 ;
        RECT 8.555 2 8.845 2.2 ;
        RECT 8.6 1.58 8.8 2.2 ;
        RECT 8.6 1.58 9.07 1.78 ;
        RECT 8.87 1.58 9.34 1.78 ;
        RECT 9.14 1.16 9.34 1.78 ;
        RECT 9.14 1.16 9.61 1.36 ;
        RECT 9.41 1.16 9.88 1.36 ;
        RECT 9.68 1.16 10.15 1.36 ;
        RECT 9.95 1.16 10.42 1.36 ;
        RECT 10.22 1.16 10.69 1.36 ;
        RECT 10.49 1.16 10.96 1.36 ;
        RECT 10.76 1.16 11.23 1.36 ;
        RECT 11.03 1.16 11.5 1.36 ;
        RECT 11.3 1.16 11.77 1.36 ;
        RECT 11.57 1.16 12.04 1.36 ;
        RECT 11.84 1.16 12.31 1.36 ;
        RECT 12.11 1.16 12.58 1.36 ;
        RECT 12.38 1.16 12.85 1.36 ;
        RECT 12.65 1.16 13.12 1.36 ;
        RECT 12.92 1.16 13.39 1.36 ;
        RECT 13.19 0.63 13.39 1.36 ;
        RECT 13.19 0.63 13.66 0.83 ;
        RECT 13.46 0.63 13.93 0.83 ;
        RECT 13.73 0.63 14.2 0.83 ;
        RECT 14 0.63 14.47 0.83 ;
        RECT 14.27 0.63 14.74 0.83 ;
        RECT 14.54 0.63 15.01 0.83 ;
        RECT 14.81 0.63 15.28 0.83 ;
        RECT 15.08 0.63 15.55 0.83 ;
        RECT 15.305 0.63 15.595 0.83 ;
        RECT 15.35 0.63 15.82 0.83 ;
        RECT 15.62 0.63 16.09 0.83 ;
        RECT 15.89 0.63 16.36 0.83 ;
        RECT 16.16 0.63 16.63 0.83 ;
        RECT 16.385 0.63 16.675 0.83 ;
    END
  END ZT
  PIN ZF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.405 1.155 7.835 1.365 ;
        RECT 7.515 1.155 7.995 1.365 ;
        RECT 7.785 1.155 8.265 1.365 ;
        RECT 7.945 1.155 8.375 1.365 ;
        RECT 8.055 1.155 8.535 1.365 ;
        RECT 8.285 0.625 8.575 0.835 ;
        RECT 8.325 0.625 8.535 1.365 ;
        RECT 9.365 0.625 9.655 0.835 ;
        RECT 9.365 0.835 9.655 0.845 ;
        RECT 9.405 0.5 9.615 0.76 ;
        RECT 9.405 0.5 9.615 0.835 ;
        RECT 11.525 0.625 11.815 0.835 ;
        RECT 11.565 0.625 11.775 1.365 ;
        RECT 11.565 1.155 12.045 1.365 ;
        RECT 11.835 1.155 12.315 1.365 ;
        RECT 12.105 1.155 12.585 1.365 ;
        RECT 12.375 1.155 12.855 1.365 ;
        RECT 12.645 1.155 13.125 1.365 ;
        RECT 12.915 1.155 13.395 1.365 ;
        RECT 13.185 1.155 13.665 1.365 ;
        RECT 13.455 1.155 13.935 1.365 ;
        RECT 13.685 1.155 13.975 1.365 ;
        RECT 16.045 1.995 16.475 2.205 ;
        RECT 16.115 1.995 16.405 2.205 ;
      LAYER Via1 ;
        RECT 8.335 0.635 8.525 0.825 ;
        RECT 9.415 0.635 9.605 0.825 ;
        RECT 11.575 0.635 11.765 0.825 ;
        RECT 13.735 1.165 13.925 1.355 ;
        RECT 16.165 2.005 16.355 2.195 ;
      LAYER Metal2 ;
        RECT 8.285 0.63 8.575 0.83 ;
        RECT 8.33 0.63 8.8 0.83 ;
        RECT 8.6 0.63 9.07 0.83 ;
        RECT 8.87 0.63 9.34 0.83 ;
        RECT 9.14 0.63 9.61 0.83 ;
        RECT 9.365 0.63 9.655 0.83 ;
        RECT 9.41 0.63 9.88 0.83 ;
        RECT 9.68 0.63 10.15 0.83 ;
        RECT 9.95 0.63 10.42 0.83 ;
        RECT 10.22 0.63 10.69 0.83 ;
        RECT 10.49 0.63 10.96 0.83 ;
        RECT 10.76 0.63 11.23 0.83 ;
        RECT 11.03 0.63 11.5 0.83 ;
        RECT 11.3 0.63 11.77 0.83 ;
        RECT 11.525 0.63 11.815 0.83 ;
        RECT 13.685 1.16 13.975 1.36 ;
        RECT 13.73 1.16 14.2 1.36 ;
        RECT 14 1.16 14.47 1.36 ;
        RECT 14.27 1.16 14.74 1.36 ;
        RECT 14.54 1.16 15.01 1.36 ;
        RECT 14.81 1.16 15.28 1.36 ;
        RECT 15.08 1.16 15.55 1.36 ;
        RECT 15.35 1.16 15.82 1.36 ;
        RECT 15.62 1.16 15.82 1.78 ;
        RECT 15.62 1.58 16.09 1.78 ;
        RECT 15.89 1.58 16.36 1.78 ;
        RECT 16.115 2 16.405 2.2 ;
        RECT 16.16 1.58 16.36 2.2 ;
    END
  END ZF
  PIN LReq
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.625 1.575 4.055 1.785 ;
        RECT 3.735 1.575 4.215 1.785 ;
        RECT 4.005 1.575 4.485 1.785 ;
        RECT 4.275 1.575 4.755 1.785 ;
        RECT 4.545 1.575 5.025 1.785 ;
        RECT 4.815 1.575 5.295 1.785 ;
        RECT 5.085 1.575 5.565 1.785 ;
        RECT 5.245 1.575 5.675 1.785 ;
        RECT 5.355 1.575 5.835 1.785 ;
        RECT 5.625 1.575 6.105 1.785 ;
        RECT 5.855 1.575 6.145 1.785 ;
        RECT 10.105 2.415 10.535 2.625 ;
        RECT 10.175 2.415 10.465 2.625 ;
        RECT 14.425 2.415 14.855 2.625 ;
        RECT 14.495 2.415 14.785 2.625 ;
        RECT 18.815 1.575 19.105 1.785 ;
        RECT 18.855 1.575 19.335 1.785 ;
        RECT 19.125 1.575 19.605 1.785 ;
        RECT 19.285 1.575 19.715 1.785 ;
        RECT 19.395 1.575 19.875 1.785 ;
        RECT 19.665 1.575 20.145 1.785 ;
        RECT 19.935 1.575 20.415 1.785 ;
        RECT 20.205 1.575 20.685 1.785 ;
        RECT 20.475 1.575 20.955 1.785 ;
        RECT 20.745 1.575 21.225 1.785 ;
        RECT 20.905 1.575 21.335 1.785 ;
      LAYER Via1 ;
        RECT 5.905 1.585 6.095 1.775 ;
        RECT 10.225 2.425 10.415 2.615 ;
        RECT 14.545 2.425 14.735 2.615 ;
        RECT 18.865 1.585 19.055 1.775 ;
      LAYER Metal2 ;
        RECT 5.855 1.58 6.145 1.78 ;
        RECT 5.9 1.58 6.37 1.78 ;
        RECT 6.17 1.58 6.64 1.78 ;
        RECT 6.44 1.58 6.91 1.78 ;
        RECT 6.71 1.58 7.18 1.78 ;
        RECT 6.98 1.58 7.45 1.78 ;
        RECT 7.25 1.58 7.45 2.2 ;
        RECT 7.25 2 7.45 2.62 ;
        RECT 7.25 2.42 7.72 2.62 ;
        RECT 7.52 2.42 7.99 2.62 ;
        RECT 7.79 2.42 8.26 2.62 ;
        RECT 8.06 2.42 8.53 2.62 ;
        RECT 8.33 2.42 8.8 2.62 ;
        RECT 8.6 2.42 9.07 2.62 ;
        RECT 8.87 2.42 9.34 2.62 ;
        RECT 9.14 2.42 9.61 2.62 ;
        RECT 9.41 2.42 9.88 2.62 ;
        RECT 9.68 2.42 10.15 2.62 ;
        RECT 9.95 2.42 10.42 2.62 ;
        RECT 10.175 2.42 10.465 2.62 ;
        RECT 10.22 2.42 10.69 2.62 ;
        RECT 10.49 2.42 10.96 2.62 ;
        RECT 10.76 2.42 10.96 3.15 ;
        RECT 10.76 2.95 11.23 3.15 ;
        RECT 13.73 2.95 14.2 3.15 ;
        RECT 14 2.42 14.2 3.15 ;
        RECT 14 2.42 14.47 2.62 ;
        RECT 14.27 2.42 14.74 2.62 ;
        RECT 14.495 2.42 14.785 2.62 ;
        RECT 14.54 2.42 15.01 2.62 ;
        RECT 14.81 2.42 15.28 2.62 ;
        RECT 15.08 2.42 15.55 2.62 ;
        RECT 15.35 2.42 15.82 2.62 ;
        RECT 15.62 2.42 16.09 2.62 ;
        RECT 15.89 2.42 16.36 2.62 ;
        RECT 16.16 2.42 16.63 2.62 ;
        RECT 16.43 2.42 16.9 2.62 ;
        RECT 16.7 2.42 17.17 2.62 ;
        RECT 16.97 2.42 17.44 2.62 ;
        RECT 17.24 2.42 17.71 2.62 ;
        RECT 17.51 1.58 17.71 2.2 ;
        RECT 17.51 1.58 17.98 1.78 ;
        RECT 17.51 2 17.71 2.62 ;
        RECT 17.78 1.58 18.25 1.78 ;
        RECT 18.05 1.58 18.52 1.78 ;
        RECT 18.32 1.58 18.79 1.78 ;
        RECT 18.59 1.58 19.06 1.78 ;
        RECT 18.815 1.58 19.105 1.78 ;
    END
  END LReq
  PIN LAck
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 1.155 0.815 1.365 ;
        RECT 0.495 1.155 0.975 1.365 ;
        RECT 0.765 1.155 1.245 1.365 ;
        RECT 0.925 1.155 1.355 1.365 ;
        RECT 1.035 1.155 1.515 1.365 ;
        RECT 1.305 1.155 1.785 1.365 ;
        RECT 1.575 1.155 2.055 1.365 ;
        RECT 1.845 1.155 2.325 1.365 ;
        RECT 2.005 1.155 2.435 1.365 ;
        RECT 2.115 1.155 2.595 1.365 ;
        RECT 2.385 1.155 2.865 1.365 ;
        RECT 2.655 1.155 3.135 1.365 ;
        RECT 2.925 1.155 3.405 1.365 ;
        RECT 3.085 1.155 3.515 1.365 ;
        RECT 3.195 1.155 3.675 1.365 ;
        RECT 3.425 1.155 3.715 1.365 ;
        RECT 4.505 0.625 4.795 0.835 ;
        RECT 4.505 0.835 4.795 0.845 ;
        RECT 4.545 0.5 4.755 0.76 ;
        RECT 4.545 0.5 4.755 0.835 ;
        RECT 5.045 2.415 5.335 2.625 ;
        RECT 5.085 2.415 5.295 3.155 ;
        RECT 5.085 2.945 5.295 3.28 ;
        RECT 5.085 3.02 5.295 3.28 ;
        RECT 6.325 1.995 6.755 2.205 ;
        RECT 6.395 1.995 6.685 2.205 ;
        RECT 6.435 1.995 6.915 2.205 ;
        RECT 6.705 1.995 7.185 2.205 ;
        RECT 6.975 1.995 7.455 2.205 ;
        RECT 7.245 1.995 7.725 2.205 ;
        RECT 7.515 1.575 7.725 2.205 ;
        RECT 7.515 1.575 7.995 1.785 ;
        RECT 7.785 1.575 8.265 1.785 ;
        RECT 8.055 1.575 8.535 1.785 ;
        RECT 8.325 1.575 8.805 1.785 ;
        RECT 8.595 1.575 9.075 1.785 ;
        RECT 8.865 1.575 9.345 1.785 ;
        RECT 9.135 1.575 9.615 1.785 ;
        RECT 9.405 1.575 9.885 1.785 ;
        RECT 9.675 1.575 10.155 1.785 ;
        RECT 9.945 1.575 10.425 1.785 ;
        RECT 10.215 1.575 10.695 1.785 ;
        RECT 10.485 1.575 10.965 1.785 ;
        RECT 10.755 1.575 11.235 1.785 ;
        RECT 11.025 1.575 11.505 1.785 ;
        RECT 11.295 1.575 11.775 1.785 ;
        RECT 11.565 1.575 12.045 1.785 ;
        RECT 11.835 1.575 12.315 1.785 ;
        RECT 12.105 1.575 12.585 1.785 ;
        RECT 12.265 1.575 12.695 1.785 ;
        RECT 12.375 1.575 12.855 1.785 ;
        RECT 12.645 1.575 13.125 1.785 ;
        RECT 12.915 1.575 13.395 1.785 ;
        RECT 13.185 1.575 13.665 1.785 ;
        RECT 13.455 1.575 13.935 1.785 ;
        RECT 13.725 1.575 14.205 1.785 ;
        RECT 13.995 1.575 14.475 1.785 ;
        RECT 14.265 1.575 14.745 1.785 ;
        RECT 14.535 1.575 15.015 1.785 ;
        RECT 14.805 1.575 15.285 1.785 ;
        RECT 15.075 1.575 15.555 1.785 ;
        RECT 15.345 1.575 15.825 1.785 ;
        RECT 15.615 1.575 16.095 1.785 ;
        RECT 15.885 1.575 16.365 1.785 ;
        RECT 16.155 1.575 16.635 1.785 ;
        RECT 16.425 1.575 16.905 1.785 ;
        RECT 16.695 1.575 17.175 1.785 ;
        RECT 16.965 1.575 17.445 1.785 ;
        RECT 17.235 1.575 17.445 2.205 ;
        RECT 17.235 1.995 17.715 2.205 ;
        RECT 17.505 1.995 17.985 2.205 ;
        RECT 17.775 1.995 18.255 2.205 ;
        RECT 18.045 1.995 18.525 2.205 ;
        RECT 18.205 1.995 18.635 2.205 ;
        RECT 18.275 1.995 18.565 2.205 ;
        RECT 19.625 2.415 19.915 2.625 ;
        RECT 19.665 2.415 19.875 3.155 ;
        RECT 19.665 2.945 19.875 3.28 ;
        RECT 19.665 3.02 19.875 3.28 ;
        RECT 20.165 0.625 20.455 0.835 ;
        RECT 20.165 0.835 20.455 0.845 ;
        RECT 20.205 0.5 20.415 0.76 ;
        RECT 20.205 0.5 20.415 0.835 ;
        RECT 21.245 1.155 21.535 1.365 ;
        RECT 21.285 1.155 21.765 1.365 ;
        RECT 21.445 1.155 21.875 1.365 ;
        RECT 21.555 1.155 22.035 1.365 ;
        RECT 21.825 1.155 22.305 1.365 ;
        RECT 22.095 1.155 22.575 1.365 ;
        RECT 22.365 1.155 22.845 1.365 ;
        RECT 22.525 1.155 22.955 1.365 ;
        RECT 22.635 1.155 23.115 1.365 ;
        RECT 22.905 1.155 23.385 1.365 ;
        RECT 23.175 1.155 23.655 1.365 ;
        RECT 23.445 1.155 23.925 1.365 ;
        RECT 23.605 1.155 24.035 1.365 ;
        RECT 23.715 1.155 24.195 1.365 ;
        RECT 23.985 1.155 24.465 1.365 ;
        RECT 24.145 1.155 24.575 1.365 ;
      LAYER Via1 ;
        RECT 3.475 1.165 3.665 1.355 ;
        RECT 4.555 0.635 4.745 0.825 ;
        RECT 5.095 2.425 5.285 2.615 ;
        RECT 6.445 2.005 6.635 2.195 ;
        RECT 18.325 2.005 18.515 2.195 ;
        RECT 19.675 2.425 19.865 2.615 ;
        RECT 20.215 0.635 20.405 0.825 ;
        RECT 21.295 1.165 21.485 1.355 ;
      LAYER Metal2 ;
        RECT 3.425 1.16 3.715 1.36 ;
        RECT 3.47 1.16 3.94 1.36 ;
        RECT 3.74 1.16 4.21 1.36 ;
        RECT 4.01 1.16 4.48 1.36 ;
        RECT 4.28 1.16 4.75 1.36 ;
        RECT 4.505 0.63 4.795 0.83 ;
        RECT 4.55 0.63 4.75 1.36 ;
        RECT 4.55 1.16 4.75 1.78 ;
        RECT 4.55 1.58 4.75 2.2 ;
        RECT 4.55 2 5.02 2.2 ;
        RECT 4.82 2 5.02 2.62 ;
        RECT 4.82 2.42 5.29 2.62 ;
        RECT 5.045 2.42 5.335 2.62 ;
        RECT 5.09 2.42 5.56 2.62 ;
        RECT 5.36 2 5.56 2.62 ;
        RECT 5.36 2 5.83 2.2 ;
        RECT 5.63 2 6.1 2.2 ;
        RECT 5.9 2 6.37 2.2 ;
        RECT 6.17 2 6.64 2.2 ;
        RECT 6.395 2 6.685 2.2 ;
        RECT 18.275 2 18.565 2.2 ;
        RECT 18.32 2 18.79 2.2 ;
        RECT 18.59 2 19.06 2.2 ;
        RECT 18.86 2 19.33 2.2 ;
        RECT 19.13 2 19.6 2.2 ;
        RECT 19.4 2 19.6 2.62 ;
        RECT 19.4 2.42 19.87 2.62 ;
        RECT 19.625 2.42 19.915 2.62 ;
        RECT 19.67 2.42 20.14 2.62 ;
        RECT 19.94 2 20.14 2.62 ;
        RECT 19.94 2 20.41 2.2 ;
        RECT 20.165 0.63 20.455 0.83 ;
        RECT 20.21 0.63 20.41 1.36 ;
        RECT 20.21 1.16 20.41 1.78 ;
        RECT 20.21 1.16 20.68 1.36 ;
        RECT 20.21 1.58 20.41 2.2 ;
        RECT 20.48 1.16 20.95 1.36 ;
        RECT 20.75 1.16 21.22 1.36 ;
        RECT 21.02 1.16 21.49 1.36 ;
        RECT 21.245 1.16 21.535 1.36 ;
    END
  END LAck
  PIN RReq
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 1.155 4.595 1.365 ;
        RECT 4.275 1.155 4.755 1.365 ;
        RECT 4.545 1.155 5.025 1.365 ;
        RECT 4.815 1.155 5.295 1.365 ;
        RECT 5.085 1.155 5.565 1.365 ;
        RECT 5.355 1.155 5.835 1.365 ;
        RECT 5.625 1.155 6.105 1.365 ;
        RECT 5.785 1.155 6.215 1.365 ;
        RECT 5.895 1.155 6.375 1.365 ;
        RECT 6.165 1.155 6.645 1.365 ;
        RECT 6.435 1.155 6.915 1.365 ;
        RECT 6.665 1.155 6.955 1.365 ;
        RECT 7.745 0.625 8.035 0.835 ;
        RECT 7.745 0.835 8.035 0.845 ;
        RECT 7.785 0.5 7.995 0.76 ;
        RECT 7.785 0.5 7.995 0.835 ;
        RECT 8.015 1.995 8.305 2.205 ;
        RECT 8.055 1.995 8.265 2.625 ;
        RECT 8.055 2.415 8.535 2.625 ;
        RECT 8.325 2.415 8.805 2.625 ;
        RECT 8.595 2.415 9.075 2.625 ;
        RECT 8.865 2.415 9.075 3.155 ;
        RECT 8.865 2.415 9.345 2.625 ;
        RECT 8.865 2.92 9.075 3.18 ;
        RECT 9.025 2.415 9.455 2.625 ;
        RECT 9.095 1.995 9.385 2.205 ;
        RECT 9.135 1.995 9.345 2.625 ;
        RECT 15.505 2.415 15.935 2.625 ;
        RECT 15.575 1.995 15.865 2.205 ;
        RECT 15.615 1.995 15.825 2.625 ;
        RECT 15.615 2.415 16.095 2.625 ;
        RECT 15.885 2.415 16.095 3.155 ;
        RECT 15.885 2.415 16.365 2.625 ;
        RECT 15.885 2.92 16.095 3.18 ;
        RECT 16.155 2.415 16.635 2.625 ;
        RECT 16.425 2.415 16.905 2.625 ;
        RECT 16.655 1.995 16.945 2.205 ;
        RECT 16.695 1.995 16.905 2.625 ;
        RECT 16.925 0.625 17.215 0.835 ;
        RECT 16.925 0.835 17.215 0.845 ;
        RECT 16.965 0.5 17.175 0.76 ;
        RECT 16.965 0.5 17.175 0.835 ;
        RECT 18.005 1.155 18.295 1.365 ;
        RECT 18.045 1.155 18.525 1.365 ;
        RECT 18.315 1.155 18.795 1.365 ;
        RECT 18.585 1.155 19.065 1.365 ;
        RECT 18.745 1.155 19.175 1.365 ;
        RECT 18.855 1.155 19.335 1.365 ;
        RECT 19.125 1.155 19.605 1.365 ;
        RECT 19.395 1.155 19.875 1.365 ;
        RECT 19.665 1.155 20.145 1.365 ;
        RECT 19.935 1.155 20.415 1.365 ;
        RECT 20.205 1.155 20.685 1.365 ;
        RECT 20.365 1.155 20.795 1.365 ;
      LAYER Via1 ;
        RECT 6.715 1.165 6.905 1.355 ;
        RECT 7.795 0.635 7.985 0.825 ;
        RECT 8.065 2.005 8.255 2.195 ;
        RECT 9.145 2.005 9.335 2.195 ;
        RECT 15.625 2.005 15.815 2.195 ;
        RECT 16.705 2.005 16.895 2.195 ;
        RECT 16.975 0.635 17.165 0.825 ;
        RECT 18.055 1.165 18.245 1.355 ;
      LAYER Metal2 ;
        RECT 6.665 1.16 6.955 1.36 ;
        RECT 6.71 1.16 7.18 1.36 ;
        RECT 6.98 1.16 7.45 1.36 ;
        RECT 7.25 1.16 7.72 1.36 ;
        RECT 7.52 1.16 7.99 1.36 ;
        RECT 7.745 0.63 8.035 0.83 ;
        RECT 7.79 0.63 7.99 1.36 ;
        RECT 7.79 1.16 7.99 1.78 ;
        RECT 7.79 1.58 7.99 2.2 ;
        RECT 7.79 2 8.26 2.2 ;
        RECT 8.015 2 8.305 2.2 ;
        RECT 9.095 2 9.385 2.2 ;
        RECT 9.14 2 9.61 2.2 ;
        RECT 9.41 2 9.88 2.2 ;
        RECT 9.68 1.58 9.88 2.2 ;
        RECT 9.68 1.58 10.15 1.78 ;
        RECT 9.95 1.58 10.42 1.78 ;
        RECT 10.22 1.58 10.69 1.78 ;
        RECT 10.49 1.58 10.96 1.78 ;
        RECT 10.76 1.58 11.23 1.78 ;
        RECT 11.03 1.58 11.5 1.78 ;
        RECT 11.3 1.58 11.77 1.78 ;
        RECT 11.57 1.58 12.04 1.78 ;
        RECT 11.84 1.58 12.31 1.78 ;
        RECT 12.11 1.58 12.58 1.78 ;
        RECT 12.38 1.58 12.85 1.78 ;
        RECT 12.65 1.58 13.12 1.78 ;
        RECT 12.92 1.58 13.39 1.78 ;
        RECT 13.19 1.58 13.66 1.78 ;
        RECT 13.46 1.58 13.93 1.78 ;
        RECT 13.73 1.58 14.2 1.78 ;
        RECT 14 1.58 14.47 1.78 ;
        RECT 14.27 1.58 14.74 1.78 ;
        RECT 14.54 1.58 15.01 1.78 ;
        RECT 14.81 1.58 15.28 1.78 ;
        RECT 15.08 1.58 15.28 2.2 ;
        RECT 15.08 2 15.55 2.2 ;
        RECT 15.35 2 15.82 2.2 ;
        RECT 15.575 2 15.865 2.2 ;
        RECT 16.655 2 16.945 2.2 ;
        RECT 16.7 2 17.17 2.2 ;
        RECT 16.925 0.63 17.215 0.83 ;
        RECT 16.97 0.63 17.17 1.36 ;
        RECT 16.97 1.16 17.17 1.78 ;
        RECT 16.97 1.16 17.44 1.36 ;
        RECT 16.97 1.58 17.17 2.2 ;
        RECT 17.24 1.16 17.71 1.36 ;
        RECT 17.51 1.16 17.98 1.36 ;
        RECT 17.78 1.16 18.25 1.36 ;
        RECT 18.005 1.16 18.295 1.36 ;
    END
  END RReq
  PIN RAck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.645 1.995 11.075 2.205 ;
        RECT 10.755 1.995 11.235 2.205 ;
        RECT 11.025 1.995 11.505 2.205 ;
        RECT 11.295 1.995 11.775 2.205 ;
        RECT 11.565 1.995 12.045 2.205 ;
        RECT 11.835 1.995 12.315 2.205 ;
        RECT 12.065 1.995 12.355 2.205 ;
        RECT 12.605 1.995 12.895 2.205 ;
        RECT 12.645 1.995 13.125 2.205 ;
        RECT 12.915 1.995 13.395 2.205 ;
        RECT 13.185 1.995 13.665 2.205 ;
        RECT 13.455 1.995 13.935 2.205 ;
        RECT 13.725 1.995 14.205 2.205 ;
        RECT 13.885 1.995 14.315 2.205 ;
      LAYER Via1 ;
        RECT 12.115 2.005 12.305 2.195 ;
        RECT 12.655 2.005 12.845 2.195 ;
      LAYER Metal2 ;
        RECT 12.065 2 12.355 2.2 ;
        RECT 12.11 2 12.58 2.2 ;
        RECT 12.38 2 12.85 2.2 ;
        RECT 12.605 2 12.895 2.2 ;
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
      RECT 1.465 2.415 1.895 2.625 ;
      RECT 1.575 2.415 2.055 2.625 ;
      RECT 1.805 0.625 2.095 0.835 ;
      RECT 1.805 2.935 2.095 2.945 ;
      RECT 1.805 2.945 2.095 3.155 ;
      RECT 1.845 0.6 2.055 0.86 ;
      RECT 1.845 2.415 2.325 2.625 ;
      RECT 1.845 2.945 2.055 3.28 ;
      RECT 1.845 3.02 2.055 3.28 ;
      RECT 2.095 0.625 2.185 0.835 ;
      RECT 2.115 2.415 2.595 2.625 ;
      RECT 2.385 2.415 2.865 2.625 ;
      RECT 2.655 2.415 3.135 2.625 ;
      RECT 2.885 0.625 3.175 0.835 ;
      RECT 2.885 0.835 3.175 0.845 ;
      RECT 2.885 2.945 3.175 3.155 ;
      RECT 2.925 0.5 3.135 0.76 ;
      RECT 2.925 0.5 3.135 0.835 ;
      RECT 2.925 2.415 3.135 3.155 ;
      RECT 3.425 1.995 3.715 2.205 ;
      RECT 3.465 1.995 3.945 2.205 ;
      RECT 3.465 2.415 3.675 3.155 ;
      RECT 3.465 2.415 3.945 2.625 ;
      RECT 3.465 2.945 3.675 3.28 ;
      RECT 3.465 3.02 3.675 3.28 ;
      RECT 3.735 1.995 4.215 2.205 ;
      RECT 3.735 2.415 4.215 2.625 ;
      RECT 4.005 0.43 4.215 0.6 ;
      RECT 4.005 0.6 4.215 0.86 ;
      RECT 4.005 1.995 4.485 2.205 ;
      RECT 4.005 2.415 4.485 2.625 ;
      RECT 4.275 1.995 4.755 2.205 ;
      RECT 4.275 2.415 4.755 2.625 ;
      RECT 4.545 1.995 5.025 2.205 ;
      RECT 4.545 2.415 4.755 3.155 ;
      RECT 4.545 2.945 4.755 3.28 ;
      RECT 4.545 3.02 4.755 3.28 ;
      RECT 4.705 1.995 5.135 2.205 ;
      RECT 4.815 1.995 5.295 2.205 ;
      RECT 5.045 0.625 5.335 0.835 ;
      RECT 5.045 0.835 5.335 0.845 ;
      RECT 5.085 0.5 5.295 0.76 ;
      RECT 5.085 0.5 5.295 0.835 ;
      RECT 5.085 1.995 5.565 2.205 ;
      RECT 5.355 1.995 5.835 2.205 ;
      RECT 5.625 1.995 5.835 2.625 ;
      RECT 5.625 2.415 6.105 2.625 ;
      RECT 5.625 2.92 5.835 3.18 ;
      RECT 5.625 3.18 5.835 3.35 ;
      RECT 5.895 2.415 6.375 2.625 ;
      RECT 6.125 0.625 6.415 0.835 ;
      RECT 6.125 0.835 6.415 0.845 ;
      RECT 6.165 0.5 6.375 0.76 ;
      RECT 6.165 0.5 6.375 0.835 ;
      RECT 6.165 2.415 6.645 2.625 ;
      RECT 6.435 2.415 6.915 2.625 ;
      RECT 6.705 2.415 6.915 3.155 ;
      RECT 6.705 2.945 6.915 3.28 ;
      RECT 6.705 3.02 6.915 3.28 ;
      RECT 8.325 2.92 8.535 3.18 ;
      RECT 8.325 3.18 8.535 3.35 ;
      RECT 8.865 0.5 9.075 0.76 ;
      RECT 8.865 0.5 9.075 0.835 ;
      RECT 8.865 0.625 9.075 1.365 ;
      RECT 8.865 1.155 9.345 1.365 ;
      RECT 9.135 1.155 9.615 1.365 ;
      RECT 9.365 2.945 9.655 3.155 ;
      RECT 9.405 1.155 9.885 1.365 ;
      RECT 9.405 2.945 9.885 3.155 ;
      RECT 9.565 1.995 9.995 2.205 ;
      RECT 9.675 1.155 10.155 1.365 ;
      RECT 9.675 1.995 9.885 2.625 ;
      RECT 9.675 1.995 10.155 2.205 ;
      RECT 9.675 2.415 9.885 3.155 ;
      RECT 9.945 0.43 10.155 0.6 ;
      RECT 9.945 0.6 10.155 0.86 ;
      RECT 9.945 1.155 10.425 1.365 ;
      RECT 9.945 1.995 10.425 2.205 ;
      RECT 10.175 1.995 10.465 2.205 ;
      RECT 10.175 2.945 10.465 3.155 ;
      RECT 10.215 1.155 10.695 1.365 ;
      RECT 10.215 2.945 10.695 3.155 ;
      RECT 10.485 0.6 10.695 0.86 ;
      RECT 10.485 0.625 10.695 1.365 ;
      RECT 10.485 2.945 10.965 3.155 ;
      RECT 10.755 2.945 11.235 3.155 ;
      RECT 11.025 2.945 11.505 3.155 ;
      RECT 11.295 2.945 11.775 3.155 ;
      RECT 11.565 2.945 12.045 3.155 ;
      RECT 11.835 2.945 12.315 3.155 ;
      RECT 12.105 2.415 12.315 3.155 ;
      RECT 12.105 2.415 12.585 2.625 ;
      RECT 12.375 2.415 12.855 2.625 ;
      RECT 12.605 2.415 12.895 2.625 ;
      RECT 12.605 2.945 12.895 3.155 ;
      RECT 12.645 2.945 13.125 3.155 ;
      RECT 12.915 2.945 13.395 3.155 ;
      RECT 13.185 2.945 13.665 3.155 ;
      RECT 13.455 2.945 13.935 3.155 ;
      RECT 13.725 2.945 14.205 3.155 ;
      RECT 13.995 2.945 14.475 3.155 ;
      RECT 14.265 0.6 14.475 0.86 ;
      RECT 14.265 0.625 14.475 1.365 ;
      RECT 14.265 1.155 14.745 1.365 ;
      RECT 14.265 2.945 14.745 3.155 ;
      RECT 14.495 1.995 14.785 2.205 ;
      RECT 14.495 2.945 14.785 3.155 ;
      RECT 14.535 1.155 15.015 1.365 ;
      RECT 14.535 1.995 15.015 2.205 ;
      RECT 14.805 0.43 15.015 0.6 ;
      RECT 14.805 0.6 15.015 0.86 ;
      RECT 14.805 1.155 15.285 1.365 ;
      RECT 14.805 1.995 15.285 2.205 ;
      RECT 14.965 1.995 15.395 2.205 ;
      RECT 15.075 1.155 15.555 1.365 ;
      RECT 15.075 1.995 15.285 2.625 ;
      RECT 15.075 2.415 15.285 3.155 ;
      RECT 15.075 2.945 15.555 3.155 ;
      RECT 15.305 2.945 15.595 3.155 ;
      RECT 15.345 1.155 15.825 1.365 ;
      RECT 15.615 1.155 16.095 1.365 ;
      RECT 15.885 0.5 16.095 0.76 ;
      RECT 15.885 0.5 16.095 0.835 ;
      RECT 15.885 0.625 16.095 1.365 ;
      RECT 16.425 2.92 16.635 3.18 ;
      RECT 16.425 3.18 16.635 3.35 ;
      RECT 18.045 2.415 18.255 3.155 ;
      RECT 18.045 2.415 18.525 2.625 ;
      RECT 18.045 2.945 18.255 3.28 ;
      RECT 18.045 3.02 18.255 3.28 ;
      RECT 18.315 2.415 18.795 2.625 ;
      RECT 18.545 0.625 18.835 0.835 ;
      RECT 18.545 0.835 18.835 0.845 ;
      RECT 18.585 0.5 18.795 0.76 ;
      RECT 18.585 0.5 18.795 0.835 ;
      RECT 18.585 2.415 19.065 2.625 ;
      RECT 18.855 2.415 19.335 2.625 ;
      RECT 19.125 1.995 19.335 2.625 ;
      RECT 19.125 1.995 19.605 2.205 ;
      RECT 19.125 2.92 19.335 3.18 ;
      RECT 19.125 3.18 19.335 3.35 ;
      RECT 19.395 1.995 19.875 2.205 ;
      RECT 19.625 0.625 19.915 0.835 ;
      RECT 19.625 0.835 19.915 0.845 ;
      RECT 19.665 0.5 19.875 0.76 ;
      RECT 19.665 0.5 19.875 0.835 ;
      RECT 19.665 1.995 20.145 2.205 ;
      RECT 19.825 1.995 20.255 2.205 ;
      RECT 19.935 1.995 20.415 2.205 ;
      RECT 20.205 1.995 20.685 2.205 ;
      RECT 20.205 2.415 20.415 3.155 ;
      RECT 20.205 2.415 20.685 2.625 ;
      RECT 20.205 2.945 20.415 3.28 ;
      RECT 20.205 3.02 20.415 3.28 ;
      RECT 20.475 1.995 20.955 2.205 ;
      RECT 20.475 2.415 20.955 2.625 ;
      RECT 20.745 0.43 20.955 0.6 ;
      RECT 20.745 0.6 20.955 0.86 ;
      RECT 20.745 1.995 21.225 2.205 ;
      RECT 20.745 2.415 21.225 2.625 ;
      RECT 21.015 1.995 21.495 2.205 ;
      RECT 21.015 2.415 21.495 2.625 ;
      RECT 21.245 1.995 21.535 2.205 ;
      RECT 21.285 2.415 21.495 3.155 ;
      RECT 21.285 2.945 21.495 3.28 ;
      RECT 21.285 3.02 21.495 3.28 ;
      RECT 21.785 0.625 22.075 0.835 ;
      RECT 21.785 0.835 22.075 0.845 ;
      RECT 21.785 2.945 22.075 3.155 ;
      RECT 21.825 0.5 22.035 0.76 ;
      RECT 21.825 0.5 22.035 0.835 ;
      RECT 21.825 2.415 22.035 3.155 ;
      RECT 21.825 2.415 22.305 2.625 ;
      RECT 22.095 2.415 22.575 2.625 ;
      RECT 22.365 2.415 22.845 2.625 ;
      RECT 22.635 2.415 23.115 2.625 ;
      RECT 22.865 0.625 23.155 0.835 ;
      RECT 22.865 2.935 23.155 2.945 ;
      RECT 22.865 2.945 23.155 3.155 ;
      RECT 22.905 0.51 23.115 0.6 ;
      RECT 22.905 0.6 23.115 0.86 ;
      RECT 22.905 2.415 23.385 2.625 ;
      RECT 22.905 2.945 23.115 3.28 ;
      RECT 22.905 3.02 23.115 3.28 ;
      RECT 23.065 2.415 23.495 2.625 ;
    LAYER Via1 ;
      RECT 1.855 0.635 2.045 0.825 ;
      RECT 1.855 2.955 2.045 3.145 ;
      RECT 2.935 0.635 3.125 0.825 ;
      RECT 2.935 2.955 3.125 3.145 ;
      RECT 3.475 2.005 3.665 2.195 ;
      RECT 5.095 0.635 5.285 0.825 ;
      RECT 6.175 0.635 6.365 0.825 ;
      RECT 9.415 2.955 9.605 3.145 ;
      RECT 10.225 2.005 10.415 2.195 ;
      RECT 10.225 2.955 10.415 3.145 ;
      RECT 12.655 2.425 12.845 2.615 ;
      RECT 12.655 2.955 12.845 3.145 ;
      RECT 14.545 2.005 14.735 2.195 ;
      RECT 14.545 2.955 14.735 3.145 ;
      RECT 15.355 2.955 15.545 3.145 ;
      RECT 18.595 0.635 18.785 0.825 ;
      RECT 19.675 0.635 19.865 0.825 ;
      RECT 21.295 2.005 21.485 2.195 ;
      RECT 21.835 0.635 22.025 0.825 ;
      RECT 21.835 2.955 22.025 3.145 ;
      RECT 22.915 0.635 23.105 0.825 ;
      RECT 22.915 2.955 23.105 3.145 ;
    LAYER Metal2 ;
      RECT 1.31 0.11 1.51 0.83 ;
      RECT 1.31 0.11 1.78 0.31 ;
      RECT 1.58 0.11 2.05 0.31 ;
      RECT 1.805 0.63 2.095 0.83 ;
      RECT 1.805 2.95 2.095 3.15 ;
      RECT 1.85 0.11 2.32 0.31 ;
      RECT 1.85 0.63 2.05 1.36 ;
      RECT 1.85 1.16 2.05 1.78 ;
      RECT 1.85 1.58 2.05 2.2 ;
      RECT 1.85 2 2.05 2.62 ;
      RECT 1.85 2.42 2.05 3.15 ;
      RECT 1.85 2.42 2.32 2.62 ;
      RECT 2.12 0.11 2.59 0.31 ;
      RECT 2.12 2.42 2.59 2.62 ;
      RECT 2.39 0.11 2.86 0.31 ;
      RECT 2.39 2.42 2.86 2.62 ;
      RECT 2.66 0.11 3.13 0.31 ;
      RECT 2.66 2.42 3.13 2.62 ;
      RECT 2.885 0.63 3.175 0.83 ;
      RECT 2.885 2.95 3.175 3.15 ;
      RECT 2.93 0.11 3.4 0.31 ;
      RECT 2.93 0.63 3.13 1.36 ;
      RECT 2.93 1.16 3.13 1.78 ;
      RECT 2.93 1.58 3.4 1.78 ;
      RECT 2.93 2.42 3.4 2.62 ;
      RECT 2.93 2.95 3.4 3.15 ;
      RECT 3.2 0.11 3.67 0.31 ;
      RECT 3.2 1.58 3.4 2.2 ;
      RECT 3.2 2 3.67 2.2 ;
      RECT 3.2 2.42 3.67 2.62 ;
      RECT 3.2 2.95 3.67 3.15 ;
      RECT 3.425 2 3.715 2.2 ;
      RECT 3.47 0.11 3.94 0.31 ;
      RECT 3.47 2.42 3.94 2.62 ;
      RECT 3.47 2.95 3.67 3.67 ;
      RECT 3.47 3.47 3.94 3.67 ;
      RECT 3.74 0.11 4.21 0.31 ;
      RECT 3.74 2.42 4.21 2.62 ;
      RECT 3.74 3.47 4.21 3.67 ;
      RECT 4.01 0.11 4.48 0.31 ;
      RECT 4.01 2.42 4.48 2.62 ;
      RECT 4.01 3.47 4.48 3.67 ;
      RECT 4.28 0.11 4.75 0.31 ;
      RECT 4.28 2.42 4.48 3.15 ;
      RECT 4.28 2.95 4.75 3.15 ;
      RECT 4.28 3.47 4.75 3.67 ;
      RECT 4.55 0.11 5.02 0.31 ;
      RECT 4.55 2.95 5.02 3.15 ;
      RECT 4.55 3.47 5.02 3.67 ;
      RECT 4.82 0.11 5.29 0.31 ;
      RECT 4.82 2.95 5.29 3.15 ;
      RECT 4.82 3.47 5.29 3.67 ;
      RECT 5.045 0.63 5.335 0.83 ;
      RECT 5.09 0.11 5.56 0.31 ;
      RECT 5.09 0.63 5.56 0.83 ;
      RECT 5.09 2.95 5.56 3.15 ;
      RECT 5.09 3.47 5.56 3.67 ;
      RECT 5.36 0.11 5.83 0.31 ;
      RECT 5.36 0.63 5.83 0.83 ;
      RECT 5.36 2.95 5.83 3.15 ;
      RECT 5.36 3.47 5.83 3.67 ;
      RECT 5.63 0.11 6.1 0.31 ;
      RECT 5.63 0.63 6.1 0.83 ;
      RECT 5.63 2.95 6.1 3.15 ;
      RECT 5.63 3.47 6.1 3.67 ;
      RECT 5.9 0.11 6.37 0.31 ;
      RECT 5.9 0.63 6.37 0.83 ;
      RECT 5.9 2.95 6.37 3.15 ;
      RECT 5.9 3.47 6.37 3.67 ;
      RECT 6.125 0.63 6.415 0.83 ;
      RECT 6.17 0.11 6.64 0.31 ;
      RECT 6.17 2.95 6.64 3.15 ;
      RECT 6.17 3.47 6.64 3.67 ;
      RECT 6.44 0.11 6.91 0.31 ;
      RECT 6.44 2.95 6.91 3.15 ;
      RECT 6.44 3.47 6.91 3.67 ;
      RECT 6.71 0.11 7.18 0.31 ;
      RECT 6.71 2.95 7.18 3.15 ;
      RECT 6.71 3.47 7.18 3.67 ;
      RECT 6.98 0.11 7.45 0.31 ;
      RECT 6.98 2.95 7.45 3.15 ;
      RECT 6.98 3.47 7.45 3.67 ;
      RECT 7.25 0.11 7.72 0.31 ;
      RECT 7.25 2.95 7.72 3.15 ;
      RECT 7.25 3.47 7.72 3.67 ;
      RECT 7.52 0.11 7.99 0.31 ;
      RECT 7.52 2.95 7.99 3.15 ;
      RECT 7.52 3.47 7.99 3.67 ;
      RECT 7.79 0.11 8.26 0.31 ;
      RECT 7.79 2.95 8.26 3.15 ;
      RECT 7.79 3.47 8.26 3.67 ;
      RECT 8.06 0.11 8.53 0.31 ;
      RECT 8.06 2.95 8.53 3.15 ;
      RECT 8.06 3.47 8.53 3.67 ;
      RECT 8.33 0.11 8.8 0.31 ;
      RECT 8.33 2.95 8.8 3.15 ;
      RECT 8.33 3.47 8.8 3.67 ;
      RECT 8.6 0.11 9.07 0.31 ;
      RECT 8.6 2.95 9.07 3.15 ;
      RECT 8.6 3.47 9.07 3.67 ;
      RECT 8.87 0.11 9.34 0.31 ;
      RECT 8.87 2.95 9.34 3.15 ;
      RECT 8.87 3.47 9.34 3.67 ;
      RECT 9.14 0.11 9.61 0.31 ;
      RECT 9.14 2.95 9.61 3.15 ;
      RECT 9.14 3.47 9.61 3.67 ;
      RECT 9.365 2.95 9.655 3.15 ;
      RECT 9.41 0.11 9.88 0.31 ;
      RECT 9.41 3.47 9.88 3.67 ;
      RECT 9.68 0.11 10.15 0.31 ;
      RECT 9.68 3.47 10.15 3.67 ;
      RECT 9.95 0.11 10.42 0.31 ;
      RECT 9.95 2.95 10.15 3.67 ;
      RECT 9.95 2.95 10.42 3.15 ;
      RECT 10.175 2 10.465 2.2 ;
      RECT 10.175 2.95 10.465 3.15 ;
      RECT 10.22 0.11 10.69 0.31 ;
      RECT 10.22 2 10.69 2.2 ;
      RECT 10.49 0.11 10.96 0.31 ;
      RECT 10.49 2 10.96 2.2 ;
      RECT 10.76 0.11 11.23 0.31 ;
      RECT 10.76 2 11.23 2.2 ;
      RECT 11.03 0.11 11.5 0.31 ;
      RECT 11.03 2 11.5 2.2 ;
      RECT 11.03 2.95 11.23 3.67 ;
      RECT 11.03 3.47 11.5 3.67 ;
      RECT 11.3 0.11 11.77 0.31 ;
      RECT 11.3 2 11.5 2.62 ;
      RECT 11.3 2.42 11.77 2.62 ;
      RECT 11.3 3.47 11.77 3.67 ;
      RECT 11.57 0.11 12.04 0.31 ;
      RECT 11.57 2.42 12.04 2.62 ;
      RECT 11.57 3.47 12.04 3.67 ;
      RECT 11.84 0.11 12.31 0.31 ;
      RECT 11.84 2.42 12.31 2.62 ;
      RECT 11.84 3.47 12.31 3.67 ;
      RECT 12.11 0.11 12.31 0.83 ;
      RECT 12.11 2.42 12.31 3.15 ;
      RECT 12.11 2.95 12.58 3.15 ;
      RECT 12.11 3.47 12.58 3.67 ;
      RECT 12.38 2.95 12.85 3.15 ;
      RECT 12.38 3.47 12.85 3.67 ;
      RECT 12.605 2.42 12.895 2.62 ;
      RECT 12.605 2.95 12.895 3.15 ;
      RECT 12.65 0.11 12.85 0.83 ;
      RECT 12.65 0.11 13.12 0.31 ;
      RECT 12.65 2.42 13.12 2.62 ;
      RECT 12.65 3.47 13.12 3.67 ;
      RECT 12.92 0.11 13.39 0.31 ;
      RECT 12.92 2.42 13.39 2.62 ;
      RECT 12.92 3.47 13.39 3.67 ;
      RECT 13.19 0.11 13.66 0.31 ;
      RECT 13.19 2.42 13.66 2.62 ;
      RECT 13.19 3.47 13.66 3.67 ;
      RECT 13.46 0.11 13.93 0.31 ;
      RECT 13.46 2 13.66 2.62 ;
      RECT 13.46 2 13.93 2.2 ;
      RECT 13.46 3.47 13.93 3.67 ;
      RECT 13.73 0.11 14.2 0.31 ;
      RECT 13.73 2 14.2 2.2 ;
      RECT 13.73 2.95 13.93 3.67 ;
      RECT 14 0.11 14.47 0.31 ;
      RECT 14 2 14.47 2.2 ;
      RECT 14.27 0.11 14.74 0.31 ;
      RECT 14.27 2 14.74 2.2 ;
      RECT 14.495 2 14.785 2.2 ;
      RECT 14.495 2.95 14.785 3.15 ;
      RECT 14.54 0.11 15.01 0.31 ;
      RECT 14.54 2.95 15.01 3.15 ;
      RECT 14.81 0.11 15.28 0.31 ;
      RECT 14.81 2.95 15.01 3.67 ;
      RECT 14.81 3.47 15.28 3.67 ;
      RECT 15.08 0.11 15.55 0.31 ;
      RECT 15.08 3.47 15.55 3.67 ;
      RECT 15.305 2.95 15.595 3.15 ;
      RECT 15.35 0.11 15.82 0.31 ;
      RECT 15.35 2.95 15.82 3.15 ;
      RECT 15.35 3.47 15.82 3.67 ;
      RECT 15.62 0.11 16.09 0.31 ;
      RECT 15.62 2.95 16.09 3.15 ;
      RECT 15.62 3.47 16.09 3.67 ;
      RECT 15.89 0.11 16.36 0.31 ;
      RECT 15.89 2.95 16.36 3.15 ;
      RECT 15.89 3.47 16.36 3.67 ;
      RECT 16.16 0.11 16.63 0.31 ;
      RECT 16.16 2.95 16.63 3.15 ;
      RECT 16.16 3.47 16.63 3.67 ;
      RECT 16.43 0.11 16.9 0.31 ;
      RECT 16.43 2.95 16.9 3.15 ;
      RECT 16.43 3.47 16.9 3.67 ;
      RECT 16.7 0.11 17.17 0.31 ;
      RECT 16.7 2.95 17.17 3.15 ;
      RECT 16.7 3.47 17.17 3.67 ;
      RECT 16.97 0.11 17.44 0.31 ;
      RECT 16.97 2.95 17.44 3.15 ;
      RECT 16.97 3.47 17.44 3.67 ;
      RECT 17.24 0.11 17.71 0.31 ;
      RECT 17.24 2.95 17.71 3.15 ;
      RECT 17.24 3.47 17.71 3.67 ;
      RECT 17.51 0.11 17.98 0.31 ;
      RECT 17.51 2.95 17.98 3.15 ;
      RECT 17.51 3.47 17.98 3.67 ;
      RECT 17.78 0.11 18.25 0.31 ;
      RECT 17.78 2.95 18.25 3.15 ;
      RECT 17.78 3.47 18.25 3.67 ;
      RECT 18.05 0.11 18.52 0.31 ;
      RECT 18.05 2.95 18.52 3.15 ;
      RECT 18.05 3.47 18.52 3.67 ;
      RECT 18.32 0.11 18.79 0.31 ;
      RECT 18.32 2.95 18.79 3.15 ;
      RECT 18.32 3.47 18.79 3.67 ;
      RECT 18.545 0.63 18.835 0.83 ;
      RECT 18.59 0.11 19.06 0.31 ;
      RECT 18.59 0.63 19.06 0.83 ;
      RECT 18.59 2.95 19.06 3.15 ;
      RECT 18.59 3.47 19.06 3.67 ;
      RECT 18.86 0.11 19.33 0.31 ;
      RECT 18.86 0.63 19.33 0.83 ;
      RECT 18.86 2.95 19.33 3.15 ;
      RECT 18.86 3.47 19.33 3.67 ;
      RECT 19.13 0.11 19.6 0.31 ;
      RECT 19.13 0.63 19.6 0.83 ;
      RECT 19.13 2.95 19.6 3.15 ;
      RECT 19.13 3.47 19.6 3.67 ;
      RECT 19.4 0.11 19.87 0.31 ;
      RECT 19.4 0.63 19.87 0.83 ;
      RECT 19.4 2.95 19.87 3.15 ;
      RECT 19.4 3.47 19.87 3.67 ;
      RECT 19.625 0.63 19.915 0.83 ;
      RECT 19.67 0.11 20.14 0.31 ;
      RECT 19.67 2.95 20.14 3.15 ;
      RECT 19.67 3.47 20.14 3.67 ;
      RECT 19.94 0.11 20.41 0.31 ;
      RECT 19.94 2.95 20.41 3.15 ;
      RECT 19.94 3.47 20.41 3.67 ;
      RECT 20.21 0.11 20.68 0.31 ;
      RECT 20.21 2.95 20.68 3.15 ;
      RECT 20.21 3.47 20.68 3.67 ;
      RECT 20.48 0.11 20.95 0.31 ;
      RECT 20.48 2.42 20.68 3.15 ;
      RECT 20.48 2.42 20.95 2.62 ;
      RECT 20.48 3.47 20.95 3.67 ;
      RECT 20.75 0.11 21.22 0.31 ;
      RECT 20.75 2.42 21.22 2.62 ;
      RECT 20.75 3.47 21.22 3.67 ;
      RECT 21.02 0.11 21.49 0.31 ;
      RECT 21.02 2.42 21.49 2.62 ;
      RECT 21.02 3.47 21.49 3.67 ;
      RECT 21.245 2 21.535 2.2 ;
      RECT 21.29 0.11 21.76 0.31 ;
      RECT 21.29 2 21.76 2.2 ;
      RECT 21.29 2.42 21.76 2.62 ;
      RECT 21.29 2.95 21.49 3.67 ;
      RECT 21.29 2.95 21.76 3.15 ;
      RECT 21.56 0.11 22.03 0.31 ;
      RECT 21.56 1.58 21.76 2.2 ;
      RECT 21.56 1.58 22.03 1.78 ;
      RECT 21.56 2.42 22.03 2.62 ;
      RECT 21.56 2.95 22.03 3.15 ;
      RECT 21.785 0.63 22.075 0.83 ;
      RECT 21.785 2.95 22.075 3.15 ;
      RECT 21.83 0.11 22.3 0.31 ;
      RECT 21.83 0.63 22.03 1.36 ;
      RECT 21.83 1.16 22.03 1.78 ;
      RECT 21.83 2.42 22.3 2.62 ;
      RECT 22.1 0.11 22.57 0.31 ;
      RECT 22.1 2.42 22.57 2.62 ;
      RECT 22.37 0.11 22.84 0.31 ;
      RECT 22.37 2.42 22.84 2.62 ;
      RECT 22.64 0.11 23.11 0.31 ;
      RECT 22.64 2.42 23.11 2.62 ;
      RECT 22.865 0.63 23.155 0.83 ;
      RECT 22.865 2.95 23.155 3.15 ;
      RECT 22.91 0.11 23.38 0.31 ;
      RECT 22.91 0.63 23.11 1.36 ;
      RECT 22.91 1.16 23.11 1.78 ;
      RECT 22.91 1.58 23.11 2.2 ;
      RECT 22.91 2 23.11 2.62 ;
      RECT 22.91 2.42 23.11 3.15 ;
      RECT 23.18 0.11 23.65 0.31 ;
      RECT 23.45 0.11 23.65 0.83 ;
  END
END abrail_adlbl_buf_1

END LIBRARY
