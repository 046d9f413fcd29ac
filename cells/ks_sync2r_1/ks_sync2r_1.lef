# ks_sync2r_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_sync2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_sync2r_1 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.79 0.57 19.95 1.99 ;
        RECT 19.6 1.99 19.95 2.15 ;
        RECT 19.79 2.15 19.95 3.21 ;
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
        RECT 2.35 0.58 2.51 1.9 ;
        RECT 2.32 1.9 2.51 2.06 ;
        RECT 2.35 2.06 2.51 3.22 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.64 1.535 4.85 1.825 ;
        RECT 8.86 1.535 9.07 1.825 ;
        RECT 12.845 1.535 13.055 1.825 ;
        RECT 16.975 1.535 17.185 1.825 ;
        RECT 4.665 1.825 4.825 2.02 ;
        RECT 8.885 1.825 9.045 2.02 ;
        RECT 12.87 1.825 13.03 2.02 ;
        RECT 17 1.825 17.16 2.02 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 18.915 2.27 19.075 3.56 ;
        RECT 4.38 2.58 4.54 3.56 ;
        RECT 5.705 2.58 5.865 3.56 ;
        RECT 1.165 2.68 1.325 3.56 ;
        RECT 8.6 2.96 8.76 3.56 ;
        RECT 9.785 2.96 9.945 3.56 ;
        RECT 12.585 2.96 12.745 3.56 ;
        RECT 13.665 2.96 13.825 3.56 ;
        RECT 16.715 2.96 16.875 3.56 ;
        RECT 0 3.56 20.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 1.165 0.22 1.325 0.84 ;
        RECT 4.38 0.22 4.54 0.9 ;
        RECT 9.28 0.22 9.44 0.84 ;
        RECT 12.585 0.22 12.745 0.84 ;
        RECT 17.395 0.22 17.555 0.84 ;
        RECT 19.06 0.22 19.22 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.58 0.35 1.115 ;
      RECT 1.84 0.58 2 0.695 ;
      RECT 7.09 0.58 7.25 2.795 ;
      RECT 10.54 0.58 10.7 0.695 ;
      RECT 11.35 0.58 11.51 0.695 ;
      RECT 14.42 0.58 14.58 2.795 ;
      RECT 15.175 0.58 15.335 0.695 ;
      RECT 18.55 0.58 18.71 2.795 ;
      RECT 3.105 0.64 3.265 1.115 ;
      RECT 6.355 0.64 6.515 2.795 ;
      RECT 1.815 0.695 2.025 0.985 ;
      RECT 3.51 0.695 3.72 0.985 ;
      RECT 5.315 0.695 5.525 0.985 ;
      RECT 6.7 0.695 6.91 0.985 ;
      RECT 8.29 0.695 8.5 0.985 ;
      RECT 10.515 0.695 10.725 0.985 ;
      RECT 11.325 0.695 11.535 0.985 ;
      RECT 14.03 0.695 14.24 0.985 ;
      RECT 15.15 0.695 15.36 0.985 ;
      RECT 18.16 0.695 18.37 0.985 ;
      RECT 19.4 0.695 19.61 0.985 ;
      RECT 1.84 0.985 2 2.375 ;
      RECT 3.535 0.985 3.695 1.39 ;
      RECT 5.34 0.985 5.5 2.375 ;
      RECT 6.725 0.985 6.885 1.39 ;
      RECT 8.315 0.985 8.475 1.39 ;
      RECT 10.54 0.985 10.7 3.22 ;
      RECT 11.35 0.985 11.51 3.22 ;
      RECT 14.055 0.985 14.215 1.39 ;
      RECT 15.175 0.985 15.335 3.22 ;
      RECT 18.185 0.985 18.345 1.39 ;
      RECT 19.425 0.985 19.585 1.81 ;
      RECT 0.165 1.115 0.375 1.405 ;
      RECT 1.425 1.115 1.635 1.825 ;
      RECT 3.08 1.115 3.29 1.405 ;
      RECT 5.965 1.115 6.175 1.405 ;
      RECT 7.9 1.115 8.11 1.405 ;
      RECT 9.25 1.115 9.46 1.405 ;
      RECT 9.76 1.115 9.97 1.405 ;
      RECT 11.715 1.115 11.925 1.405 ;
      RECT 13.64 1.115 13.85 1.405 ;
      RECT 14.76 1.115 14.97 1.405 ;
      RECT 15.96 1.115 16.17 1.405 ;
      RECT 17.365 1.115 17.575 1.405 ;
      RECT 2.715 1.13 2.875 1.535 ;
      RECT 7.52 1.13 7.68 1.995 ;
      RECT 10.945 1.13 11.105 1.995 ;
      RECT 15.58 1.13 15.74 1.995 ;
      RECT 0.19 1.405 0.35 3.28 ;
      RECT 3.105 1.405 3.265 3.18 ;
      RECT 5.99 1.405 6.15 1.6 ;
      RECT 7.925 1.405 8.085 3.22 ;
      RECT 9.275 1.405 9.435 3.22 ;
      RECT 9.785 1.405 9.945 2.375 ;
      RECT 11.74 1.405 11.9 1.6 ;
      RECT 13.665 1.405 13.825 2.375 ;
      RECT 14.785 1.405 14.945 1.6 ;
      RECT 15.985 1.405 16.145 3.22 ;
      RECT 17.39 1.405 17.55 3.22 ;
      RECT 2.69 1.535 2.9 1.825 ;
      RECT 3.47 1.575 3.76 1.785 ;
      RECT 3.51 1.785 3.72 2.245 ;
      RECT 6.7 1.955 6.91 2.245 ;
      RECT 11.715 1.955 11.925 2.245 ;
      RECT 14.76 1.955 14.97 2.245 ;
      RECT 4.015 1.97 4.175 2.795 ;
      RECT 7.455 1.995 7.745 2.205 ;
      RECT 10.88 1.995 11.17 2.205 ;
      RECT 15.515 1.995 15.805 2.205 ;
      RECT 6.725 2.245 6.885 2.65 ;
      RECT 11.74 2.245 11.9 2.65 ;
      RECT 14.785 2.245 14.945 2.65 ;
      RECT 1.815 2.375 2.025 2.665 ;
      RECT 2.69 2.375 2.9 2.665 ;
      RECT 5.315 2.375 5.525 2.665 ;
      RECT 9.76 2.375 9.97 2.665 ;
      RECT 13.64 2.375 13.85 2.665 ;
      RECT 7.52 2.39 7.68 2.415 ;
      RECT 10.175 2.39 10.335 2.795 ;
      RECT 10.945 2.39 11.105 2.415 ;
      RECT 12.22 2.39 12.38 2.795 ;
      RECT 15.58 2.39 15.74 2.415 ;
      RECT 16.35 2.39 16.51 2.795 ;
      RECT 7.455 2.415 7.745 2.625 ;
      RECT 10.88 2.415 11.17 2.625 ;
      RECT 15.515 2.415 15.805 2.625 ;
      RECT 4.95 2.52 5.11 2.795 ;
      RECT 7.52 2.625 7.68 2.795 ;
      RECT 10.945 2.625 11.105 2.795 ;
      RECT 15.58 2.625 15.74 2.795 ;
      RECT 1.84 2.665 2 3.28 ;
      RECT 2.715 2.665 2.875 2.86 ;
      RECT 3.99 2.795 4.2 3.085 ;
      RECT 4.925 2.795 5.135 3.085 ;
      RECT 6.33 2.795 6.54 3.085 ;
      RECT 7.065 2.795 7.275 3.085 ;
      RECT 10.15 2.795 10.36 3.085 ;
      RECT 12.195 2.795 12.405 3.085 ;
      RECT 13.13 2.795 13.34 3.085 ;
      RECT 14.395 2.795 14.605 3.085 ;
      RECT 16.325 2.795 16.535 3.085 ;
      RECT 17.875 2.795 18.085 3.085 ;
      RECT 18.525 2.795 18.735 3.085 ;
      RECT 4.95 3.085 5.11 3.18 ;
      RECT 6.355 3.085 6.515 3.18 ;
      RECT 7.09 3.085 7.25 3.22 ;
      RECT 13.155 3.085 13.315 3.28 ;
      RECT 14.42 3.085 14.58 3.22 ;
      RECT 17.9 3.085 18.06 3.28 ;
    LAYER Metal2 ;
      RECT 1.775 0.74 6.95 0.94 ;
      RECT 8.25 0.74 10.765 0.94 ;
      RECT 11.285 0.74 14.28 0.94 ;
      RECT 15.11 0.74 19.65 0.94 ;
      RECT 0.125 1.16 1.675 1.36 ;
      RECT 3.04 1.16 6.215 1.36 ;
      RECT 7.86 1.16 9.5 1.36 ;
      RECT 9.72 1.16 15.01 1.36 ;
      RECT 15.92 1.16 17.615 1.36 ;
      RECT 1.385 1.58 3.76 1.78 ;
      RECT 4.6 1.58 17.225 1.78 ;
      RECT 3.47 2 15.805 2.2 ;
      RECT 1.775 2.42 2.94 2.62 ;
      RECT 5.275 2.42 11.17 2.62 ;
      RECT 13.6 2.42 15.805 2.62 ;
      RECT 3.95 2.84 6.58 3.04 ;
      RECT 7.025 2.84 10.4 3.04 ;
      RECT 12.155 2.84 14.645 3.04 ;
      RECT 16.285 2.84 18.775 3.04 ;
  END
END ks_sync2r_1

END LIBRARY
