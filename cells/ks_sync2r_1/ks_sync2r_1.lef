# ks_sync2r_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_sync2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_sync2r_1 0 0 ;
  SIZE 24.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.88 0.5 24.04 0.96 ;
        RECT 22.63 0.96 24.04 1.12 ;
        RECT 22.63 1.12 22.79 1.64 ;
        RECT 22.97 1.12 24.04 1.25 ;
        RECT 22.63 1.64 23.13 1.8 ;
        RECT 22.97 1.8 23.13 2.66 ;
        RECT 22.97 2.66 23.47 2.82 ;
        RECT 23.31 2.82 23.47 3.07 ;
        RECT 23.88 3.02 24.04 3.07 ;
        RECT 23.31 3.07 24.04 3.23 ;
        RECT 23.88 3.23 24.04 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3874 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.6 1.3 21.275 1.46 ;
        RECT 21.115 1.46 21.275 1.64 ;
        RECT 17.15 1.64 17.41 1.8 ;
        RECT 21.115 1.64 21.665 1.8 ;
        RECT 17.2 1.8 17.36 1.98 ;
        RECT 21.505 1.8 21.665 2.32 ;
        RECT 17.2 1.98 18.81 2.14 ;
        RECT 18.65 2.14 18.81 2.32 ;
        RECT 18.65 2.32 22.45 2.48 ;
        RECT 21.115 2.48 22.45 2.61 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.97 1.64 1.76 1.93 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5434 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.81 1.3 18.42 1.46 ;
        RECT 16.81 1.46 16.97 1.64 ;
        RECT 18.26 1.46 18.42 1.64 ;
        RECT 4.395 1.64 6.795 1.8 ;
        RECT 8.35 1.64 16.97 1.8 ;
        RECT 18.26 1.64 20.845 1.8 ;
        RECT 6.635 1.8 6.795 1.98 ;
        RECT 8.35 1.8 8.51 1.98 ;
        RECT 16.015 1.8 16.97 1.93 ;
        RECT 6.635 1.98 8.51 2.14 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.97 3.02 1.13 3.56 ;
        RECT 3.965 3.02 4.125 3.56 ;
        RECT 5.47 3.02 5.63 3.56 ;
        RECT 8.74 3.02 8.9 3.56 ;
        RECT 11.13 3.02 11.29 3.56 ;
        RECT 14.74 3.02 14.9 3.56 ;
        RECT 16.355 3.02 16.515 3.56 ;
        RECT 20.295 3.02 20.455 3.56 ;
        RECT 22.97 3.02 23.13 3.56 ;
        RECT 0 3.56 24.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.48 0.22 ;
        RECT 0.97 0.22 1.13 0.76 ;
        RECT 3.965 0.22 4.125 0.76 ;
        RECT 10.07 0.22 10.23 0.76 ;
        RECT 11.52 0.22 11.68 0.76 ;
        RECT 14.74 0.22 14.9 0.76 ;
        RECT 16.81 0.22 16.97 0.76 ;
        RECT 21.505 0.22 21.665 0.76 ;
        RECT 23.31 0.22 23.47 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.5 0.35 0.525 ;
      RECT 1.595 0.5 1.755 1.3 ;
      RECT 2.105 0.5 2.265 2.32 ;
      RECT 2.89 0.5 3.05 0.525 ;
      RECT 6.265 0.5 6.425 0.525 ;
      RECT 7.03 0.5 7.19 0.525 ;
      RECT 11.01 0.5 11.17 0.525 ;
      RECT 12.06 0.5 12.42 0.76 ;
      RECT 12.97 0.5 13.13 0.525 ;
      RECT 13.65 0.5 13.81 0.525 ;
      RECT 16.3 0.5 16.46 0.55 ;
      RECT 17.485 0.5 17.645 0.525 ;
      RECT 18.26 0.5 18.42 0.525 ;
      RECT 19.045 0.5 19.205 0.525 ;
      RECT 22.63 0.5 22.79 0.55 ;
      RECT 0.125 0.525 0.415 0.735 ;
      RECT 2.825 0.525 3.115 0.735 ;
      RECT 6.2 0.525 6.49 0.735 ;
      RECT 6.965 0.525 7.255 0.735 ;
      RECT 7.435 0.525 7.725 0.55 ;
      RECT 10.66 0.525 11.17 0.55 ;
      RECT 12.905 0.525 13.195 0.55 ;
      RECT 13.585 0.525 13.875 0.735 ;
      RECT 15.08 0.525 15.37 0.55 ;
      RECT 17.42 0.525 17.71 0.55 ;
      RECT 18.195 0.525 18.485 0.735 ;
      RECT 18.98 0.525 19.27 0.55 ;
      RECT 4.445 0.55 6.02 0.71 ;
      RECT 7.435 0.55 9.86 0.71 ;
      RECT 10.66 0.55 11.29 0.735 ;
      RECT 12.6 0.55 13.195 0.735 ;
      RECT 15.08 0.55 16.46 0.71 ;
      RECT 17.2 0.55 17.71 0.735 ;
      RECT 18.98 0.55 21.275 0.71 ;
      RECT 22.29 0.55 22.79 0.71 ;
      RECT 4.445 0.71 4.605 0.96 ;
      RECT 5.86 0.71 6.02 1.3 ;
      RECT 7.435 0.71 7.725 0.735 ;
      RECT 9.7 0.71 9.86 0.96 ;
      RECT 15.08 0.71 15.37 0.735 ;
      RECT 16.3 0.71 16.46 0.76 ;
      RECT 18.98 0.71 19.27 0.735 ;
      RECT 21.115 0.71 21.275 0.96 ;
      RECT 22.29 0.71 22.45 1.98 ;
      RECT 22.63 0.71 22.79 0.76 ;
      RECT 0.19 0.735 0.35 0.905 ;
      RECT 2.89 0.735 3.05 1.64 ;
      RECT 6.265 0.735 6.425 0.905 ;
      RECT 7.03 0.735 7.19 1.64 ;
      RECT 7.5 0.735 7.66 1.3 ;
      RECT 11.01 0.735 11.29 0.76 ;
      RECT 12.6 0.735 12.76 1.3 ;
      RECT 12.97 0.735 13.13 0.76 ;
      RECT 13.65 0.735 13.81 0.905 ;
      RECT 17.2 0.735 17.645 0.76 ;
      RECT 18.26 0.735 18.42 0.905 ;
      RECT 19.045 0.735 19.205 0.76 ;
      RECT 11.13 0.76 11.29 0.96 ;
      RECT 17.2 0.76 17.36 0.96 ;
      RECT 13.995 0.935 14.285 1.3 ;
      RECT 2.445 0.96 2.705 1.12 ;
      RECT 3.285 0.96 4.605 1.12 ;
      RECT 9.7 0.96 10.6 1.12 ;
      RECT 11.13 0.96 12.07 1.12 ;
      RECT 16.355 0.96 17.36 1.12 ;
      RECT 21.115 0.96 21.665 1.12 ;
      RECT 2.495 1.12 2.655 1.98 ;
      RECT 3.285 1.12 3.445 1.3 ;
      RECT 10.44 1.12 10.6 1.3 ;
      RECT 11.91 1.12 12.07 1.3 ;
      RECT 16.355 1.12 16.515 1.3 ;
      RECT 21.505 1.12 21.665 1.3 ;
      RECT 0.58 1.3 1.755 1.46 ;
      RECT 3.235 1.3 3.495 1.46 ;
      RECT 3.965 1.3 5.68 1.46 ;
      RECT 5.86 1.3 6.845 1.46 ;
      RECT 7.45 1.3 7.71 1.46 ;
      RECT 7.955 1.3 9.91 1.46 ;
      RECT 10.44 1.3 11.73 1.46 ;
      RECT 11.91 1.3 12.76 1.46 ;
      RECT 13.205 1.3 16.515 1.46 ;
      RECT 21.455 1.3 21.715 1.46 ;
      RECT 0.58 1.46 0.74 1.64 ;
      RECT 3.965 1.46 4.125 1.64 ;
      RECT 7.955 1.46 8.115 1.64 ;
      RECT 0.53 1.64 0.79 1.8 ;
      RECT 2.89 1.64 4.125 1.8 ;
      RECT 7.03 1.64 8.115 1.8 ;
      RECT 2.495 1.98 3.495 2.14 ;
      RECT 3.915 1.98 5.31 2.14 ;
      RECT 8.69 1.98 10.28 2.14 ;
      RECT 13.65 1.98 15.835 2.14 ;
      RECT 19.96 1.98 21.325 2.14 ;
      RECT 21.845 1.98 22.79 2.14 ;
      RECT 3.285 2.14 3.445 2.32 ;
      RECT 13.65 2.14 13.81 3.045 ;
      RECT 22.63 2.14 22.79 3.07 ;
      RECT 0.19 2.32 2.265 2.48 ;
      RECT 3.285 2.32 7.66 2.48 ;
      RECT 7.905 2.32 11.29 2.48 ;
      RECT 14.01 2.32 14.27 2.635 ;
      RECT 14.69 2.32 14.95 2.48 ;
      RECT 16.015 2.32 18.42 2.48 ;
      RECT 0.19 2.48 0.35 3.045 ;
      RECT 2.105 2.48 2.265 3.28 ;
      RECT 7.435 2.48 7.66 2.635 ;
      RECT 11.13 2.48 11.29 2.66 ;
      RECT 14.74 2.48 14.9 2.66 ;
      RECT 16.015 2.48 16.175 3.07 ;
      RECT 18.26 2.48 18.42 3.045 ;
      RECT 7.435 2.635 7.725 2.845 ;
      RECT 13.995 2.635 14.285 2.845 ;
      RECT 15.08 2.635 15.37 2.66 ;
      RECT 0.53 2.66 1.47 2.82 ;
      RECT 4.73 2.66 6.02 2.82 ;
      RECT 7.955 2.66 9.38 2.82 ;
      RECT 10.02 2.66 10.28 2.82 ;
      RECT 11.13 2.66 11.68 2.82 ;
      RECT 12.195 2.66 12.81 2.82 ;
      RECT 14.74 2.66 15.37 2.82 ;
      RECT 17.805 2.66 18.065 2.82 ;
      RECT 19.725 2.66 20.795 2.82 ;
      RECT 1.31 2.82 1.47 3.02 ;
      RECT 4.73 2.82 4.89 3.28 ;
      RECT 5.86 2.82 6.02 3.07 ;
      RECT 7.955 2.82 8.115 3.28 ;
      RECT 9.22 2.82 9.38 3.07 ;
      RECT 10.07 2.82 10.23 3.07 ;
      RECT 11.52 2.82 11.68 3.07 ;
      RECT 12.195 2.82 12.355 3.045 ;
      RECT 15.08 2.82 15.37 2.845 ;
      RECT 17.855 2.82 18.015 3.045 ;
      RECT 19.725 2.82 19.885 3.28 ;
      RECT 20.635 2.82 20.795 3.07 ;
      RECT 15.145 2.845 15.305 3.07 ;
      RECT 2.89 2.875 3.05 3.045 ;
      RECT 7.03 2.875 7.19 3.045 ;
      RECT 19.045 2.875 19.205 3.045 ;
      RECT 1.31 3.02 1.755 3.23 ;
      RECT 6.265 3.02 6.425 3.045 ;
      RECT 9.7 3.02 9.86 3.07 ;
      RECT 10.44 3.02 10.6 3.045 ;
      RECT 12.87 3.02 13.23 3.28 ;
      RECT 15.625 3.02 15.785 3.07 ;
      RECT 17.485 3.02 17.645 3.045 ;
      RECT 21.115 3.02 21.275 3.07 ;
      RECT 21.895 3.02 22.055 3.07 ;
      RECT 0.125 3.045 0.415 3.255 ;
      RECT 2.825 3.045 3.115 3.255 ;
      RECT 6.2 3.045 6.49 3.07 ;
      RECT 6.965 3.045 7.255 3.255 ;
      RECT 10.44 3.045 10.95 3.07 ;
      RECT 12.13 3.045 12.42 3.07 ;
      RECT 13.585 3.045 13.875 3.255 ;
      RECT 17.42 3.045 18.015 3.23 ;
      RECT 18.195 3.045 18.485 3.255 ;
      RECT 18.98 3.045 19.27 3.255 ;
      RECT 5.86 3.07 6.49 3.23 ;
      RECT 9.22 3.07 9.86 3.23 ;
      RECT 10.07 3.07 10.95 3.23 ;
      RECT 11.52 3.07 12.42 3.23 ;
      RECT 15.145 3.07 16.175 3.23 ;
      RECT 20.635 3.07 21.275 3.23 ;
      RECT 21.895 3.07 22.79 3.23 ;
      RECT 1.595 3.23 1.755 3.28 ;
      RECT 6.2 3.23 6.49 3.255 ;
      RECT 9.7 3.23 9.86 3.28 ;
      RECT 10.44 3.23 10.95 3.255 ;
      RECT 12.13 3.23 12.42 3.255 ;
      RECT 15.625 3.23 15.785 3.28 ;
      RECT 17.42 3.23 17.71 3.255 ;
      RECT 21.115 3.23 21.275 3.28 ;
      RECT 21.895 3.23 22.055 3.28 ;
      RECT 0.19 3.255 0.35 3.28 ;
      RECT 2.89 3.255 3.05 3.28 ;
      RECT 6.265 3.255 6.425 3.28 ;
      RECT 7.03 3.255 7.19 3.28 ;
      RECT 10.44 3.255 10.6 3.28 ;
      RECT 12.195 3.255 12.355 3.28 ;
      RECT 13.65 3.255 13.81 3.28 ;
      RECT 17.485 3.255 17.645 3.28 ;
      RECT 18.26 3.255 18.42 3.28 ;
      RECT 19.045 3.255 19.205 3.28 ;
    LAYER Metal2 ;
      RECT 0.17 0.435 0.37 3.345 ;
      RECT 2.87 0.435 3.07 3.345 ;
      RECT 6.245 0.435 6.445 3.345 ;
      RECT 7.01 0.435 7.21 3.345 ;
      RECT 7.48 0.435 7.68 2.935 ;
      RECT 10.705 0.435 10.905 3.345 ;
      RECT 12.175 0.435 12.375 3.345 ;
      RECT 12.95 0.435 13.15 3.345 ;
      RECT 13.63 0.435 13.83 3.345 ;
      RECT 15.125 0.435 15.325 2.935 ;
      RECT 17.465 0.435 17.665 3.345 ;
      RECT 18.24 0.435 18.44 3.345 ;
      RECT 19.025 0.435 19.225 3.345 ;
      RECT 14.04 0.845 14.24 2.935 ;
  END
END ks_sync2r_1

END LIBRARY
