# ks_sync2r_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_sync2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_sync2r_1 0 0 ;
  SIZE 24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.65 0.5 23.81 0.96 ;
        RECT 22.515 0.96 23.81 1.25 ;
        RECT 22.515 1.25 22.675 1.64 ;
        RECT 22.515 1.64 23.525 1.8 ;
        RECT 23.365 1.8 23.525 3.02 ;
        RECT 23.365 3.02 23.81 3.23 ;
        RECT 23.65 3.23 23.81 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3874 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.22 0.96 20.34 1.12 ;
        RECT 19.22 1.12 19.38 1.3 ;
        RECT 20.18 1.12 20.34 1.3 ;
        RECT 18.38 1.3 19.38 1.46 ;
        RECT 20.18 1.3 21.07 1.46 ;
        RECT 20.91 1.46 21.07 1.64 ;
        RECT 16.895 1.64 17.155 1.8 ;
        RECT 20.91 1.64 22.335 1.8 ;
        RECT 16.945 1.8 17.105 1.98 ;
        RECT 20.91 1.8 21.07 1.98 ;
        RECT 22.175 1.8 22.335 1.98 ;
        RECT 16.945 1.98 18.305 2.14 ;
        RECT 19.505 1.98 21.07 2.14 ;
        RECT 22.175 1.98 23.185 2.27 ;
        RECT 18.145 2.14 18.305 2.32 ;
        RECT 19.505 2.14 19.665 2.32 ;
        RECT 18.145 2.32 19.665 2.48 ;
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
      ANTENNAGATEAREA 0.5148 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.555 1.3 17.495 1.46 ;
        RECT 16.555 1.46 16.715 1.64 ;
        RECT 17.335 1.46 17.495 1.64 ;
        RECT 11.055 1.64 16.715 1.8 ;
        RECT 17.335 1.64 20.73 1.8 ;
        RECT 11.055 1.8 11.215 1.98 ;
        RECT 15.59 1.8 16.715 1.93 ;
        RECT 4.44 1.98 11.215 2.14 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.97 3.02 1.13 3.56 ;
        RECT 4.1 3.02 4.26 3.56 ;
        RECT 5.285 3.02 5.445 3.56 ;
        RECT 8.2 3.02 8.36 3.56 ;
        RECT 10.55 3.02 10.71 3.56 ;
        RECT 14.315 3.02 14.475 3.56 ;
        RECT 16.215 3.02 16.375 3.56 ;
        RECT 20.18 3.02 20.34 3.56 ;
        RECT 22.52 3.02 22.68 3.56 ;
        RECT 0 3.56 24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24 0.22 ;
        RECT 0.97 0.22 1.13 0.76 ;
        RECT 4.1 0.22 4.26 0.76 ;
        RECT 9.41 0.22 9.57 0.76 ;
        RECT 11.055 0.22 11.215 0.76 ;
        RECT 14.315 0.22 14.475 0.76 ;
        RECT 16.555 0.22 16.715 0.76 ;
        RECT 21.3 0.22 21.46 0.76 ;
        RECT 23.025 0.22 23.185 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.19 0.5 0.35 0.525 ;
      RECT 1.595 0.5 1.755 1.3 ;
      RECT 2.105 0.5 2.265 2.32 ;
      RECT 2.89 0.5 3.05 0.525 ;
      RECT 6.015 0.5 6.175 0.525 ;
      RECT 6.865 0.5 7.025 0.525 ;
      RECT 10.545 0.5 10.705 0.55 ;
      RECT 11.595 0.5 11.955 0.76 ;
      RECT 12.54 0.5 12.7 0.525 ;
      RECT 13.33 0.5 13.49 0.525 ;
      RECT 15.875 0.5 16.035 0.55 ;
      RECT 17.335 0.5 17.495 0.525 ;
      RECT 18.145 0.5 18.305 0.525 ;
      RECT 18.825 0.5 18.985 0.525 ;
      RECT 22.515 0.5 22.675 0.55 ;
      RECT 0.125 0.525 0.415 0.735 ;
      RECT 2.825 0.525 3.115 0.735 ;
      RECT 5.95 0.525 6.24 0.735 ;
      RECT 6.8 0.525 7.09 0.55 ;
      RECT 10 0.525 10.29 0.55 ;
      RECT 12.475 0.525 12.765 0.55 ;
      RECT 13.265 0.525 13.555 0.735 ;
      RECT 14.655 0.525 14.945 0.55 ;
      RECT 17.27 0.525 17.56 0.55 ;
      RECT 18.08 0.525 18.37 0.735 ;
      RECT 18.76 0.525 19.05 0.55 ;
      RECT 6.8 0.55 8.7 0.71 ;
      RECT 10 0.55 10.705 0.71 ;
      RECT 12.135 0.55 12.765 0.71 ;
      RECT 14.655 0.55 16.035 0.71 ;
      RECT 16.945 0.55 17.9 0.71 ;
      RECT 18.76 0.55 20.68 0.71 ;
      RECT 21.78 0.55 22.675 0.71 ;
      RECT 6.8 0.71 7.09 0.735 ;
      RECT 8.54 0.71 8.7 0.96 ;
      RECT 10 0.71 10.29 0.735 ;
      RECT 10.545 0.71 10.705 0.96 ;
      RECT 12.135 0.71 12.295 1.3 ;
      RECT 12.475 0.71 12.765 0.735 ;
      RECT 14.655 0.71 14.945 0.735 ;
      RECT 15.875 0.71 16.035 0.76 ;
      RECT 16.945 0.71 17.56 0.735 ;
      RECT 17.74 0.71 17.9 0.96 ;
      RECT 18.76 0.71 19.05 0.735 ;
      RECT 20.52 0.71 20.68 0.96 ;
      RECT 21.78 0.71 21.94 1.3 ;
      RECT 22.515 0.71 22.675 0.76 ;
      RECT 0.19 0.735 0.35 0.905 ;
      RECT 2.89 0.735 3.05 0.96 ;
      RECT 6.015 0.735 6.175 0.905 ;
      RECT 6.865 0.735 7.025 0.76 ;
      RECT 12.54 0.735 12.7 0.76 ;
      RECT 13.33 0.735 13.49 0.905 ;
      RECT 16.945 0.735 17.105 0.96 ;
      RECT 17.335 0.735 17.495 0.76 ;
      RECT 18.145 0.735 18.305 0.905 ;
      RECT 18.825 0.735 18.985 0.76 ;
      RECT 2.89 0.96 5.445 1.12 ;
      RECT 8.54 0.96 9.94 1.12 ;
      RECT 10.545 0.96 11.605 1.12 ;
      RECT 16.215 0.96 17.105 1.12 ;
      RECT 17.69 0.96 17.95 1.12 ;
      RECT 20.52 0.96 21.46 1.12 ;
      RECT 5.285 1.12 5.445 1.3 ;
      RECT 9.78 1.12 9.94 1.3 ;
      RECT 11.445 1.12 11.605 1.3 ;
      RECT 16.215 1.12 16.375 1.3 ;
      RECT 21.3 1.12 21.46 1.3 ;
      RECT 0.58 1.3 1.755 1.46 ;
      RECT 2.84 1.3 4.94 1.46 ;
      RECT 5.285 1.3 5.835 1.46 ;
      RECT 6.015 1.3 6.595 1.46 ;
      RECT 6.815 1.3 9.57 1.46 ;
      RECT 9.78 1.3 10.275 1.46 ;
      RECT 11.445 1.3 12.295 1.46 ;
      RECT 12.49 1.3 16.375 1.46 ;
      RECT 21.25 1.3 21.51 1.46 ;
      RECT 21.73 1.3 21.99 1.46 ;
      RECT 0.58 1.46 0.74 1.64 ;
      RECT 2.89 1.46 3.05 1.64 ;
      RECT 4.78 1.46 4.94 1.64 ;
      RECT 6.015 1.46 6.175 1.64 ;
      RECT 9.41 1.46 9.57 1.64 ;
      RECT 0.53 1.64 0.79 1.8 ;
      RECT 2.495 1.64 3.05 1.8 ;
      RECT 3.23 1.64 4.26 1.8 ;
      RECT 4.78 1.64 7.555 1.8 ;
      RECT 7.865 1.64 9.23 1.8 ;
      RECT 9.41 1.64 10.755 1.8 ;
      RECT 2.495 1.8 2.655 2.66 ;
      RECT 3.23 1.8 3.39 1.98 ;
      RECT 4.1 1.8 4.26 2.32 ;
      RECT 3.18 1.98 3.44 2.14 ;
      RECT 3.66 1.98 3.92 2.14 ;
      RECT 11.395 1.98 11.655 2.14 ;
      RECT 13.72 1.98 15.41 2.14 ;
      RECT 21.73 1.98 21.99 2.14 ;
      RECT 3.71 2.14 3.87 2.66 ;
      RECT 11.445 2.14 11.605 2.32 ;
      RECT 13.72 2.14 13.88 2.66 ;
      RECT 21.78 2.14 21.94 2.32 ;
      RECT 0.19 2.32 2.265 2.48 ;
      RECT 4.1 2.32 6.595 2.48 ;
      RECT 7.295 2.32 10.71 2.48 ;
      RECT 11.445 2.32 13.54 2.48 ;
      RECT 14.265 2.32 14.525 2.48 ;
      RECT 16.945 2.32 17.9 2.48 ;
      RECT 19.845 2.32 21.94 2.48 ;
      RECT 0.19 2.48 0.35 3.045 ;
      RECT 2.105 2.48 2.265 3.28 ;
      RECT 10.55 2.48 10.71 2.66 ;
      RECT 14.315 2.48 14.475 2.66 ;
      RECT 16.945 2.48 17.105 2.66 ;
      RECT 17.74 2.48 17.9 3.07 ;
      RECT 21.78 2.48 21.94 3.28 ;
      RECT 14.655 2.635 14.945 2.66 ;
      RECT 0.53 2.66 1.47 2.82 ;
      RECT 2.445 2.66 2.705 2.82 ;
      RECT 3.71 2.66 5.785 2.82 ;
      RECT 7.63 2.66 8.7 2.82 ;
      RECT 9.36 2.66 9.62 2.82 ;
      RECT 10.55 2.66 11.215 2.82 ;
      RECT 12.085 2.66 12.345 2.82 ;
      RECT 13.33 2.66 13.88 2.82 ;
      RECT 14.315 2.66 14.945 2.82 ;
      RECT 15.875 2.66 17.105 2.82 ;
      RECT 19.505 2.66 20.68 2.82 ;
      RECT 1.31 2.82 1.47 3.02 ;
      RECT 4.775 2.82 4.935 3.28 ;
      RECT 5.625 2.82 5.785 3.045 ;
      RECT 7.63 2.82 7.79 3.28 ;
      RECT 8.54 2.82 8.7 3.07 ;
      RECT 9.41 2.82 9.57 3.07 ;
      RECT 11.055 2.82 11.215 3.07 ;
      RECT 12.135 2.82 12.295 3.07 ;
      RECT 13.33 2.82 13.49 3.045 ;
      RECT 14.655 2.82 14.945 2.845 ;
      RECT 15.875 2.82 16.035 3.07 ;
      RECT 19.505 2.82 19.665 3.28 ;
      RECT 20.52 2.82 20.68 3.07 ;
      RECT 14.72 2.845 14.88 3.07 ;
      RECT 2.89 2.875 3.05 3.045 ;
      RECT 6.865 2.875 7.025 3.045 ;
      RECT 12.54 2.875 12.7 3.045 ;
      RECT 17.335 2.875 17.495 3.045 ;
      RECT 18.825 2.875 18.985 3.045 ;
      RECT 1.31 3.02 1.755 3.23 ;
      RECT 6.015 3.02 6.175 3.045 ;
      RECT 9.02 3.02 9.18 3.07 ;
      RECT 9.78 3.02 9.94 3.045 ;
      RECT 11.73 3.02 11.89 3.045 ;
      RECT 15.2 3.02 15.36 3.07 ;
      RECT 18.145 3.02 18.305 3.045 ;
      RECT 20.91 3.02 21.07 3.07 ;
      RECT 0.125 3.045 0.415 3.255 ;
      RECT 2.825 3.045 3.115 3.255 ;
      RECT 5.625 3.045 6.24 3.23 ;
      RECT 6.8 3.045 7.09 3.255 ;
      RECT 9.78 3.045 10.29 3.07 ;
      RECT 11.665 3.045 11.955 3.07 ;
      RECT 12.475 3.045 12.765 3.255 ;
      RECT 13.265 3.045 13.555 3.255 ;
      RECT 17.27 3.045 17.56 3.255 ;
      RECT 18.08 3.045 18.37 3.07 ;
      RECT 18.76 3.045 19.05 3.255 ;
      RECT 8.54 3.07 9.18 3.23 ;
      RECT 9.41 3.07 10.29 3.23 ;
      RECT 11.055 3.07 12.295 3.23 ;
      RECT 14.72 3.07 16.035 3.23 ;
      RECT 17.74 3.07 18.37 3.23 ;
      RECT 20.52 3.07 21.07 3.23 ;
      RECT 1.595 3.23 1.755 3.28 ;
      RECT 5.95 3.23 6.24 3.255 ;
      RECT 9.02 3.23 9.18 3.28 ;
      RECT 9.78 3.23 10.29 3.255 ;
      RECT 11.665 3.23 11.955 3.255 ;
      RECT 15.2 3.23 15.36 3.28 ;
      RECT 18.08 3.23 18.37 3.255 ;
      RECT 20.91 3.23 21.07 3.28 ;
      RECT 0.19 3.255 0.35 3.28 ;
      RECT 2.89 3.255 3.05 3.28 ;
      RECT 6.015 3.255 6.175 3.28 ;
      RECT 6.865 3.255 7.025 3.28 ;
      RECT 9.78 3.255 9.94 3.28 ;
      RECT 11.73 3.255 11.89 3.28 ;
      RECT 12.54 3.255 12.7 3.28 ;
      RECT 13.33 3.255 13.49 3.28 ;
      RECT 17.335 3.255 17.495 3.28 ;
      RECT 18.145 3.255 18.305 3.28 ;
      RECT 18.825 3.255 18.985 3.28 ;
    LAYER Metal2 ;
      RECT 0.17 0.435 0.37 3.345 ;
      RECT 2.87 0.435 3.07 3.345 ;
      RECT 5.995 0.435 6.195 3.345 ;
      RECT 6.845 0.435 7.045 3.345 ;
      RECT 10.045 0.435 10.245 3.345 ;
      RECT 11.71 0.435 11.91 3.345 ;
      RECT 12.52 0.435 12.72 3.345 ;
      RECT 13.31 0.435 13.51 3.345 ;
      RECT 14.7 0.435 14.9 2.935 ;
      RECT 17.315 0.435 17.515 3.345 ;
      RECT 18.125 0.435 18.325 3.345 ;
      RECT 18.805 0.435 19.005 3.345 ;
  END
END ks_sync2r_1

END LIBRARY
