# ks_sync2r_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_sync2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_sync2r_1 0 0 ;
  SIZE 21.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.545 0.57 20.705 1.89 ;
        RECT 20.545 1.89 20.72 2.05 ;
        RECT 20.545 2.05 20.705 3.21 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.13 1.04 1.705 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.365 0.58 2.525 1.9 ;
        RECT 2.32 1.9 2.525 2.06 ;
        RECT 2.365 2.06 2.525 3.22 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.725 1.535 4.935 1.775 ;
        RECT 9.065 1.535 9.275 1.825 ;
        RECT 13.225 1.535 13.435 1.825 ;
        RECT 17.57 1.535 17.78 1.825 ;
        RECT 4.72 1.775 4.935 1.825 ;
        RECT 4.72 1.825 4.91 1.935 ;
        RECT 9.09 1.825 9.25 2.02 ;
        RECT 13.25 1.825 13.41 2.02 ;
        RECT 17.595 1.825 17.755 2.02 ;
        RECT 4.75 1.935 4.91 2.02 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 19.63 2.27 19.79 3.56 ;
        RECT 4.465 2.58 4.625 3.56 ;
        RECT 5.845 2.58 6.005 3.56 ;
        RECT 1.165 2.68 1.325 3.56 ;
        RECT 8.805 2.96 8.965 3.56 ;
        RECT 10.03 2.96 10.19 3.56 ;
        RECT 12.965 2.96 13.125 3.56 ;
        RECT 14.045 2.96 14.205 3.56 ;
        RECT 17.31 2.96 17.47 3.56 ;
        RECT 0 3.56 21.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 1.165 0.22 1.325 0.84 ;
        RECT 4.465 0.22 4.625 0.9 ;
        RECT 9.525 0.22 9.685 0.84 ;
        RECT 12.965 0.22 13.125 0.84 ;
        RECT 18.03 0.22 18.19 0.84 ;
        RECT 19.735 0.22 19.895 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.58 0.35 1.155 ;
      RECT 1.855 0.58 2.015 0.735 ;
      RECT 7.305 0.58 7.465 2.835 ;
      RECT 10.84 0.58 11 0.735 ;
      RECT 11.65 0.58 11.81 0.735 ;
      RECT 14.855 0.58 15.015 2.835 ;
      RECT 15.69 0.58 15.85 0.735 ;
      RECT 19.225 0.58 19.385 2.835 ;
      RECT 3.175 0.64 3.335 1.155 ;
      RECT 6.495 0.64 6.655 2.835 ;
      RECT 1.79 0.735 2.08 0.945 ;
      RECT 3.515 0.735 3.805 0.945 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 6.835 0.735 7.125 0.945 ;
      RECT 8.455 0.735 8.745 0.945 ;
      RECT 10.775 0.735 11.065 0.945 ;
      RECT 11.585 0.735 11.875 0.945 ;
      RECT 14.385 0.735 14.675 0.945 ;
      RECT 15.625 0.735 15.915 0.945 ;
      RECT 18.755 0.735 19.045 0.945 ;
      RECT 20.075 0.735 20.365 0.945 ;
      RECT 1.855 0.945 2.015 2.415 ;
      RECT 3.58 0.945 3.74 1.39 ;
      RECT 5.44 0.945 5.6 2.415 ;
      RECT 6.9 0.945 7.06 1.39 ;
      RECT 8.52 0.945 8.68 1.39 ;
      RECT 10.84 0.945 11 3.22 ;
      RECT 11.65 0.945 11.81 3.22 ;
      RECT 14.45 0.945 14.61 1.39 ;
      RECT 15.69 0.945 15.85 3.22 ;
      RECT 18.82 0.945 18.98 1.39 ;
      RECT 20.14 0.945 20.3 1.81 ;
      RECT 6.105 1.115 6.315 1.405 ;
      RECT 12.055 1.115 12.265 1.405 ;
      RECT 15.235 1.115 15.445 1.405 ;
      RECT 1.45 1.13 1.61 1.155 ;
      RECT 2.77 1.13 2.93 1.575 ;
      RECT 7.71 1.13 7.87 1.995 ;
      RECT 11.245 1.13 11.405 1.995 ;
      RECT 16.095 1.13 16.255 1.995 ;
      RECT 0.125 1.155 0.415 1.365 ;
      RECT 1.385 1.155 1.675 1.365 ;
      RECT 3.11 1.155 3.4 1.365 ;
      RECT 8.05 1.155 8.34 1.365 ;
      RECT 9.455 1.155 9.745 1.365 ;
      RECT 9.965 1.155 10.255 1.365 ;
      RECT 13.98 1.155 14.27 1.365 ;
      RECT 16.435 1.155 16.725 1.365 ;
      RECT 17.96 1.155 18.25 1.365 ;
      RECT 0.19 1.365 0.35 3.28 ;
      RECT 1.45 1.365 1.61 1.575 ;
      RECT 3.175 1.365 3.335 3.18 ;
      RECT 8.115 1.365 8.275 3.22 ;
      RECT 9.52 1.365 9.68 3.22 ;
      RECT 10.03 1.365 10.19 2.415 ;
      RECT 14.045 1.365 14.205 2.415 ;
      RECT 16.5 1.365 16.66 3.22 ;
      RECT 18.025 1.365 18.185 3.22 ;
      RECT 6.13 1.405 6.29 1.6 ;
      RECT 12.08 1.405 12.24 1.6 ;
      RECT 15.26 1.405 15.42 1.6 ;
      RECT 1.385 1.575 1.675 1.785 ;
      RECT 2.705 1.575 2.995 1.785 ;
      RECT 3.515 1.575 3.805 1.785 ;
      RECT 3.58 1.785 3.74 1.995 ;
      RECT 4.06 1.97 4.22 2.835 ;
      RECT 3.515 1.995 3.805 2.205 ;
      RECT 6.835 1.995 7.125 2.205 ;
      RECT 7.645 1.995 7.935 2.205 ;
      RECT 11.18 1.995 11.47 2.205 ;
      RECT 12.015 1.995 12.305 2.205 ;
      RECT 15.195 1.995 15.485 2.205 ;
      RECT 16.03 1.995 16.32 2.205 ;
      RECT 3.58 2.205 3.74 2.23 ;
      RECT 6.9 2.205 7.06 2.65 ;
      RECT 12.08 2.205 12.24 2.65 ;
      RECT 15.26 2.205 15.42 2.65 ;
      RECT 2.745 2.375 2.955 2.665 ;
      RECT 7.71 2.39 7.87 2.415 ;
      RECT 10.435 2.39 10.595 2.835 ;
      RECT 11.245 2.39 11.405 2.415 ;
      RECT 12.56 2.39 12.72 2.835 ;
      RECT 16.095 2.39 16.255 2.415 ;
      RECT 16.905 2.39 17.065 2.835 ;
      RECT 1.79 2.415 2.08 2.625 ;
      RECT 5.375 2.415 5.665 2.625 ;
      RECT 7.645 2.415 7.935 2.625 ;
      RECT 9.965 2.415 10.255 2.625 ;
      RECT 11.18 2.415 11.47 2.625 ;
      RECT 13.98 2.415 14.27 2.625 ;
      RECT 16.03 2.415 16.32 2.625 ;
      RECT 5.035 2.52 5.195 2.835 ;
      RECT 1.855 2.625 2.015 3.28 ;
      RECT 7.71 2.625 7.87 2.795 ;
      RECT 11.245 2.625 11.405 2.795 ;
      RECT 16.095 2.625 16.255 2.795 ;
      RECT 2.77 2.665 2.93 2.86 ;
      RECT 13.51 2.795 13.72 3.085 ;
      RECT 18.51 2.795 18.72 3.085 ;
      RECT 3.995 2.835 4.285 3.045 ;
      RECT 4.97 2.835 5.26 3.045 ;
      RECT 6.43 2.835 6.72 3.045 ;
      RECT 7.24 2.835 7.53 3.045 ;
      RECT 10.37 2.835 10.66 3.045 ;
      RECT 12.495 2.835 12.785 3.045 ;
      RECT 14.79 2.835 15.08 3.045 ;
      RECT 16.84 2.835 17.13 3.045 ;
      RECT 19.16 2.835 19.45 3.045 ;
      RECT 5.035 3.045 5.195 3.18 ;
      RECT 6.495 3.045 6.655 3.18 ;
      RECT 7.305 3.045 7.465 3.22 ;
      RECT 14.855 3.045 15.015 3.22 ;
      RECT 13.535 3.085 13.695 3.28 ;
      RECT 18.535 3.085 18.695 3.28 ;
    LAYER Metal2 ;
      RECT 1.79 0.74 7.125 0.94 ;
      RECT 8.455 0.74 11.065 0.94 ;
      RECT 11.585 0.74 14.675 0.94 ;
      RECT 15.625 0.74 20.365 0.94 ;
      RECT 0.125 1.16 1.675 1.36 ;
      RECT 3.11 1.16 6.355 1.36 ;
      RECT 8.05 1.16 9.745 1.36 ;
      RECT 9.965 1.16 15.485 1.36 ;
      RECT 16.435 1.16 18.25 1.36 ;
      RECT 1.385 1.58 3.805 1.78 ;
      RECT 4.685 1.58 17.82 1.78 ;
      RECT 3.515 2 16.32 2.2 ;
      RECT 1.79 2.42 2.995 2.62 ;
      RECT 5.375 2.42 11.47 2.62 ;
      RECT 13.98 2.42 16.32 2.62 ;
      RECT 3.995 2.84 6.72 3.04 ;
      RECT 7.24 2.84 10.66 3.04 ;
      RECT 12.495 2.84 15.08 3.04 ;
      RECT 16.84 2.84 19.45 3.04 ;
  END
END ks_sync2r_1

END LIBRARY
