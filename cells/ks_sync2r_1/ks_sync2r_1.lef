# ks_sync2r_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_sync2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_sync2r_1 0 0 ;
  SIZE 27.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.28 0.57 27.44 3.21 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.155 1.105 1.365 ;
        RECT 0.88 1.365 1.04 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 0.58 3.44 3.22 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.575 6.385 1.785 ;
        RECT 11.855 1.575 12.145 1.785 ;
        RECT 17.135 1.575 17.425 1.785 ;
        RECT 22.895 1.575 23.185 1.785 ;
        RECT 6.16 1.785 6.32 1.98 ;
        RECT 11.92 1.785 12.08 1.98 ;
        RECT 17.2 1.785 17.36 1.98 ;
        RECT 22.96 1.785 23.12 1.98 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 25.84 2.27 26 3.56 ;
        RECT 5.68 2.58 5.84 3.56 ;
        RECT 7.6 2.58 7.76 3.56 ;
        RECT 1.36 2.68 1.52 3.56 ;
        RECT 11.44 2.96 11.6 3.56 ;
        RECT 13.36 2.96 13.52 3.56 ;
        RECT 16.72 2.96 16.88 3.56 ;
        RECT 18.64 2.96 18.8 3.56 ;
        RECT 22.48 2.96 22.64 3.56 ;
        RECT 0 3.56 27.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.84 0.22 ;
        RECT 1.36 0.22 1.52 0.84 ;
        RECT 5.68 0.22 5.84 0.9 ;
        RECT 12.88 0.22 13.04 0.84 ;
        RECT 16.72 0.22 16.88 0.84 ;
        RECT 23.92 0.22 24.08 0.84 ;
        RECT 26.32 0.22 26.48 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.58 0.56 1.155 ;
      RECT 2.32 0.58 2.48 0.735 ;
      RECT 9.52 0.58 9.68 2.835 ;
      RECT 14.32 0.58 14.48 0.735 ;
      RECT 15.28 0.58 15.44 0.735 ;
      RECT 19.6 0.58 19.76 2.835 ;
      RECT 20.56 0.58 20.72 0.735 ;
      RECT 25.36 0.58 25.52 2.835 ;
      RECT 4.24 0.64 4.4 1.155 ;
      RECT 8.56 0.64 8.72 2.835 ;
      RECT 2.255 0.735 2.545 0.945 ;
      RECT 4.655 0.735 4.945 0.945 ;
      RECT 7.055 0.735 7.345 0.945 ;
      RECT 8.975 0.735 9.265 0.945 ;
      RECT 10.895 0.735 11.185 0.945 ;
      RECT 14.255 0.735 14.545 0.945 ;
      RECT 15.215 0.735 15.505 0.945 ;
      RECT 19.055 0.735 19.345 0.945 ;
      RECT 20.495 0.735 20.785 0.945 ;
      RECT 24.815 0.735 25.105 0.945 ;
      RECT 26.735 0.735 27.025 0.945 ;
      RECT 2.32 0.945 2.48 2.415 ;
      RECT 4.72 0.945 4.88 1.155 ;
      RECT 7.12 0.945 7.28 2.415 ;
      RECT 9.04 0.945 9.2 1.155 ;
      RECT 10.96 0.945 11.12 1.155 ;
      RECT 14.32 0.945 14.48 3.22 ;
      RECT 15.28 0.945 15.44 3.22 ;
      RECT 19.12 0.945 19.28 1.155 ;
      RECT 20.56 0.945 20.72 3.22 ;
      RECT 24.88 0.945 25.04 1.155 ;
      RECT 26.8 0.945 26.96 1.575 ;
      RECT 0.335 1.155 0.625 1.365 ;
      RECT 1.775 1.155 2.065 1.365 ;
      RECT 3.695 1.155 3.985 1.365 ;
      RECT 4.175 1.155 4.465 1.365 ;
      RECT 4.655 1.155 4.945 1.365 ;
      RECT 8.015 1.155 8.305 1.365 ;
      RECT 8.975 1.155 9.265 1.365 ;
      RECT 9.935 1.155 10.225 1.365 ;
      RECT 10.415 1.155 10.705 1.365 ;
      RECT 10.895 1.155 11.185 1.365 ;
      RECT 12.335 1.155 12.625 1.365 ;
      RECT 13.295 1.155 13.585 1.365 ;
      RECT 14.735 1.155 15.025 1.365 ;
      RECT 15.695 1.155 15.985 1.365 ;
      RECT 18.575 1.155 18.865 1.365 ;
      RECT 19.055 1.155 19.345 1.365 ;
      RECT 20.015 1.155 20.305 1.365 ;
      RECT 20.975 1.155 21.265 1.365 ;
      RECT 21.455 1.155 21.745 1.365 ;
      RECT 23.375 1.155 23.665 1.365 ;
      RECT 24.815 1.155 25.105 1.365 ;
      RECT 0.4 1.365 0.56 3.28 ;
      RECT 1.84 1.365 2 1.575 ;
      RECT 3.76 1.365 3.92 1.575 ;
      RECT 4.24 1.365 4.4 3.18 ;
      RECT 8.08 1.365 8.24 1.56 ;
      RECT 10 1.365 10.16 1.995 ;
      RECT 10.48 1.365 10.64 3.22 ;
      RECT 12.4 1.365 12.56 3.22 ;
      RECT 13.36 1.365 13.52 2.415 ;
      RECT 14.8 1.365 14.96 1.995 ;
      RECT 15.76 1.365 15.92 1.56 ;
      RECT 18.64 1.365 18.8 2.415 ;
      RECT 20.08 1.365 20.24 1.56 ;
      RECT 21.04 1.365 21.2 1.995 ;
      RECT 21.52 1.365 21.68 3.22 ;
      RECT 23.44 1.365 23.6 3.22 ;
      RECT 1.775 1.575 2.065 1.785 ;
      RECT 3.695 1.575 3.985 1.785 ;
      RECT 4.655 1.575 4.945 1.785 ;
      RECT 26.735 1.575 27.025 1.785 ;
      RECT 4.72 1.785 4.88 1.995 ;
      RECT 4.655 1.995 4.945 2.205 ;
      RECT 5.135 1.995 5.425 2.205 ;
      RECT 8.975 1.995 9.265 2.205 ;
      RECT 9.935 1.995 10.225 2.205 ;
      RECT 14.735 1.995 15.025 2.205 ;
      RECT 15.695 1.995 15.985 2.205 ;
      RECT 20.015 1.995 20.305 2.205 ;
      RECT 20.975 1.995 21.265 2.205 ;
      RECT 5.2 2.205 5.36 2.835 ;
      RECT 9.04 2.205 9.2 2.415 ;
      RECT 15.76 2.205 15.92 2.415 ;
      RECT 20.08 2.205 20.24 2.415 ;
      RECT 2.255 2.415 2.545 2.625 ;
      RECT 3.695 2.415 3.985 2.625 ;
      RECT 7.055 2.415 7.345 2.625 ;
      RECT 8.975 2.415 9.265 2.625 ;
      RECT 9.935 2.415 10.225 2.625 ;
      RECT 13.295 2.415 13.585 2.625 ;
      RECT 13.775 2.415 14.065 2.625 ;
      RECT 14.735 2.415 15.025 2.625 ;
      RECT 15.695 2.415 15.985 2.625 ;
      RECT 16.175 2.415 16.465 2.625 ;
      RECT 18.575 2.415 18.865 2.625 ;
      RECT 20.015 2.415 20.305 2.625 ;
      RECT 20.975 2.415 21.265 2.625 ;
      RECT 21.935 2.415 22.225 2.625 ;
      RECT 6.64 2.52 6.8 2.835 ;
      RECT 2.32 2.625 2.48 3.28 ;
      RECT 3.76 2.625 3.92 2.82 ;
      RECT 10 2.625 10.16 2.82 ;
      RECT 13.84 2.625 14 2.835 ;
      RECT 14.8 2.625 14.96 2.82 ;
      RECT 16.24 2.625 16.4 2.835 ;
      RECT 21.04 2.625 21.2 2.82 ;
      RECT 22 2.625 22.16 2.835 ;
      RECT 5.135 2.835 5.425 3.045 ;
      RECT 6.575 2.835 6.865 3.045 ;
      RECT 8.495 2.835 8.785 3.045 ;
      RECT 9.455 2.835 9.745 3.045 ;
      RECT 13.775 2.835 14.065 3.045 ;
      RECT 16.175 2.835 16.465 3.045 ;
      RECT 17.615 2.835 17.905 3.045 ;
      RECT 19.535 2.835 19.825 3.045 ;
      RECT 21.935 2.835 22.225 3.045 ;
      RECT 24.335 2.835 24.625 3.045 ;
      RECT 25.295 2.835 25.585 3.045 ;
      RECT 6.64 3.045 6.8 3.18 ;
      RECT 8.56 3.045 8.72 3.18 ;
      RECT 9.52 3.045 9.68 3.22 ;
      RECT 17.68 3.045 17.84 3.24 ;
      RECT 19.6 3.045 19.76 3.22 ;
      RECT 24.4 3.045 24.56 3.24 ;
    LAYER Metal2 ;
      RECT 2.255 0.74 9.265 0.94 ;
      RECT 10.895 0.74 14.545 0.94 ;
      RECT 15.215 0.74 19.345 0.94 ;
      RECT 20.495 0.74 27.025 0.94 ;
      RECT 0.335 1.16 2.065 1.36 ;
      RECT 4.175 1.16 8.305 1.36 ;
      RECT 10.415 1.16 12.625 1.36 ;
      RECT 13.295 1.16 20.305 1.36 ;
      RECT 21.455 1.16 23.665 1.36 ;
      RECT 1.775 1.58 4.945 1.78 ;
      RECT 6.095 1.58 23.185 1.78 ;
      RECT 4.655 2 21.265 2.2 ;
      RECT 2.255 2.42 3.985 2.62 ;
      RECT 7.055 2.42 15.025 2.62 ;
      RECT 18.575 2.42 21.265 2.62 ;
      RECT 5.135 2.84 8.785 3.04 ;
      RECT 9.455 2.84 14.065 3.04 ;
      RECT 16.175 2.84 19.825 3.04 ;
      RECT 21.935 2.84 25.585 3.04 ;
  END
END ks_sync2r_1

END LIBRARY
