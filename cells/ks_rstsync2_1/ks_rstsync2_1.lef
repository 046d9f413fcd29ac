# ks_rstsync2_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_rstsync2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_rstsync2_1 0 0 ;
  SIZE 21.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.745 0.5 20.905 0.96 ;
        RECT 19.665 0.96 20.905 1.25 ;
        RECT 19.665 1.25 19.825 2.66 ;
        RECT 19.665 2.66 20.335 2.82 ;
        RECT 20.175 2.82 20.335 3.07 ;
        RECT 20.745 3.02 20.905 3.07 ;
        RECT 20.175 3.07 20.905 3.23 ;
        RECT 20.745 3.23 20.905 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3874 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.595 0.55 18.31 0.71 ;
        RECT 16.595 0.71 16.755 1.3 ;
        RECT 18.15 0.71 18.31 0.96 ;
        RECT 18.15 0.96 18.7 1.12 ;
        RECT 18.54 1.12 18.7 1.98 ;
        RECT 15.51 1.3 16.755 1.46 ;
        RECT 15.51 1.46 15.67 1.64 ;
        RECT 14.4 1.64 15.67 1.8 ;
        RECT 17.33 1.98 19.09 2.14 ;
        RECT 17.33 2.14 17.49 2.32 ;
        RECT 17.67 2.14 19.09 2.27 ;
        RECT 16.545 2.32 17.49 2.48 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5434 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.3 4.175 1.46 ;
        RECT 4.015 1.46 4.175 1.98 ;
        RECT 16.99 1.64 17.88 1.8 ;
        RECT 16.99 1.8 17.15 1.98 ;
        RECT 4.015 1.98 4.905 2.14 ;
        RECT 6.67 1.98 17.15 2.14 ;
        RECT 4.745 2.14 4.905 2.32 ;
        RECT 6.67 2.14 6.83 2.32 ;
        RECT 11.605 2.14 12.955 2.27 ;
        RECT 4.745 2.32 6.83 2.48 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 3.02 0.35 3.56 ;
        RECT 2.06 3.02 2.22 3.56 ;
        RECT 3.615 3.02 3.775 3.56 ;
        RECT 7.83 3.02 7.99 3.56 ;
        RECT 9.16 3.02 9.32 3.56 ;
        RECT 11.975 3.02 12.135 3.56 ;
        RECT 13.825 3.02 13.985 3.56 ;
        RECT 17.33 3.02 17.49 3.56 ;
        RECT 19.67 3.02 19.83 3.56 ;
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
        RECT 2.06 0.22 2.22 0.76 ;
        RECT 4.015 0.22 4.175 0.76 ;
        RECT 9.04 0.22 9.2 0.76 ;
        RECT 11.975 0.22 12.135 0.76 ;
        RECT 14.165 0.22 14.325 0.76 ;
        RECT 18.54 0.22 18.7 0.76 ;
        RECT 20.175 0.22 20.335 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0.5 1.005 0.525 ;
      RECT 3.505 0.5 3.665 0.96 ;
      RECT 4.745 0.5 4.905 0.525 ;
      RECT 5.705 0.5 5.865 0.525 ;
      RECT 6.385 0.5 6.545 0.525 ;
      RECT 10.03 0.5 10.19 0.525 ;
      RECT 10.82 0.5 10.98 0.525 ;
      RECT 13.42 0.5 13.58 0.55 ;
      RECT 14.735 0.5 14.895 0.525 ;
      RECT 15.51 0.5 15.67 0.525 ;
      RECT 16.19 0.5 16.35 0.525 ;
      RECT 19.665 0.5 19.825 0.55 ;
      RECT 0.78 0.525 1.07 0.735 ;
      RECT 1.59 0.525 1.88 0.55 ;
      RECT 2.475 0.525 2.765 0.735 ;
      RECT 4.68 0.525 4.97 0.55 ;
      RECT 5.64 0.525 5.93 0.735 ;
      RECT 6.32 0.525 6.61 0.55 ;
      RECT 9.965 0.525 10.255 0.735 ;
      RECT 10.755 0.525 11.045 0.55 ;
      RECT 14.67 0.525 14.96 0.735 ;
      RECT 15.445 0.525 15.735 0.55 ;
      RECT 16.125 0.525 16.415 0.735 ;
      RECT 1.25 0.55 1.88 0.71 ;
      RECT 4.68 0.55 5.385 0.71 ;
      RECT 6.32 0.55 8.81 0.71 ;
      RECT 10.755 0.55 11.37 0.735 ;
      RECT 12.315 0.55 13.58 0.71 ;
      RECT 15.14 0.55 15.735 0.735 ;
      RECT 19.325 0.55 19.825 0.71 ;
      RECT 1.25 0.71 1.41 1.3 ;
      RECT 1.59 0.71 1.88 0.735 ;
      RECT 4.68 0.71 4.97 0.735 ;
      RECT 5.225 0.71 5.385 0.96 ;
      RECT 6.32 0.71 6.61 0.735 ;
      RECT 8.65 0.71 8.81 0.96 ;
      RECT 12.315 0.71 12.475 0.96 ;
      RECT 13.42 0.71 13.58 1.275 ;
      RECT 19.325 0.71 19.485 1.3 ;
      RECT 19.665 0.71 19.825 0.76 ;
      RECT 0.845 0.735 1.005 0.905 ;
      RECT 2.54 0.735 2.7 0.96 ;
      RECT 4.745 0.735 4.905 0.76 ;
      RECT 5.705 0.735 5.865 0.905 ;
      RECT 6.385 0.735 6.545 0.76 ;
      RECT 10.03 0.735 10.19 0.905 ;
      RECT 10.82 0.735 10.98 0.76 ;
      RECT 11.21 0.735 11.37 1.64 ;
      RECT 14.735 0.735 14.895 0.905 ;
      RECT 15.14 0.735 15.3 1.3 ;
      RECT 15.51 0.735 15.67 0.76 ;
      RECT 16.19 0.735 16.35 0.905 ;
      RECT 2.06 0.96 4.515 1.12 ;
      RECT 5.175 0.96 5.435 1.12 ;
      RECT 8.65 0.96 9.71 1.12 ;
      RECT 11.605 0.96 12.475 1.12 ;
      RECT 2.06 1.12 2.22 1.3 ;
      RECT 4.355 1.12 4.515 1.64 ;
      RECT 9.55 1.12 9.71 1.3 ;
      RECT 11.605 1.12 11.765 1.3 ;
      RECT 13.355 1.275 13.645 1.3 ;
      RECT 0.795 1.3 1.46 1.46 ;
      RECT 2.01 1.3 2.27 1.46 ;
      RECT 4.695 1.3 6.88 1.46 ;
      RECT 7.1 1.3 9.32 1.46 ;
      RECT 9.5 1.3 9.76 1.46 ;
      RECT 10.03 1.3 11.03 1.46 ;
      RECT 11.555 1.3 11.815 1.46 ;
      RECT 13.355 1.3 15.3 1.46 ;
      RECT 16.94 1.3 18.36 1.46 ;
      RECT 18.88 1.3 19.485 1.46 ;
      RECT 0.845 1.46 1.005 2.32 ;
      RECT 5.705 1.46 5.865 1.64 ;
      RECT 6.67 1.46 6.83 1.64 ;
      RECT 9.16 1.46 9.32 1.64 ;
      RECT 10.03 1.46 10.19 1.64 ;
      RECT 13.355 1.46 13.645 1.485 ;
      RECT 19.325 1.46 19.485 2.66 ;
      RECT 1.25 1.64 3.825 1.8 ;
      RECT 4.355 1.64 5.435 1.8 ;
      RECT 5.655 1.64 5.915 1.8 ;
      RECT 6.67 1.64 8.86 1.8 ;
      RECT 9.16 1.64 10.24 1.8 ;
      RECT 11.21 1.64 13.005 1.8 ;
      RECT 1.25 1.8 1.41 1.98 ;
      RECT 1.2 1.98 1.46 2.14 ;
      RECT 1.655 1.98 3.145 2.14 ;
      RECT 1.655 2.14 1.815 2.32 ;
      RECT 0.475 2.32 1.005 2.48 ;
      RECT 1.25 2.32 1.815 2.48 ;
      RECT 2.06 2.32 3.095 2.48 ;
      RECT 7.495 2.32 8.81 2.48 ;
      RECT 8.99 2.32 11.42 2.48 ;
      RECT 13.135 2.32 14.325 2.48 ;
      RECT 15.09 2.32 15.35 2.48 ;
      RECT 0.475 2.48 0.635 2.66 ;
      RECT 1.25 2.48 1.41 3.07 ;
      RECT 2.06 2.48 2.22 2.66 ;
      RECT 2.935 2.48 3.095 2.66 ;
      RECT 8.65 2.48 8.81 2.66 ;
      RECT 11.21 2.48 11.37 2.66 ;
      RECT 13.135 2.48 13.295 2.66 ;
      RECT 14.165 2.48 14.325 3.07 ;
      RECT 15.14 2.48 15.3 2.66 ;
      RECT 0.425 2.66 0.685 2.82 ;
      RECT 1.655 2.66 2.22 2.82 ;
      RECT 2.935 2.66 4.175 2.82 ;
      RECT 5.175 2.66 5.435 2.82 ;
      RECT 7.15 2.66 8.33 2.82 ;
      RECT 8.65 2.66 9.71 2.82 ;
      RECT 11.21 2.66 13.295 2.82 ;
      RECT 14.735 2.66 15.3 2.82 ;
      RECT 16.19 2.66 18.75 2.82 ;
      RECT 18.93 2.66 19.485 2.82 ;
      RECT 1.655 2.82 1.815 3.045 ;
      RECT 4.015 2.82 4.175 3.07 ;
      RECT 5.225 2.82 5.385 3.07 ;
      RECT 7.15 2.82 7.31 3.28 ;
      RECT 8.17 2.82 8.33 3.07 ;
      RECT 9.55 2.82 9.71 3.07 ;
      RECT 14.735 2.82 14.895 3.045 ;
      RECT 16.19 2.82 16.35 3.045 ;
      RECT 17.67 2.82 17.83 3.07 ;
      RECT 18.93 2.82 19.09 3.28 ;
      RECT 6.385 2.875 6.545 3.045 ;
      RECT 10.82 2.875 10.98 3.045 ;
      RECT 15.51 2.875 15.67 3.045 ;
      RECT 0.845 3.02 1.005 3.045 ;
      RECT 2.935 3.02 3.095 3.045 ;
      RECT 4.745 3.02 4.905 3.045 ;
      RECT 5.705 3.02 5.865 3.045 ;
      RECT 8.65 3.02 8.81 3.07 ;
      RECT 10.03 3.02 10.19 3.045 ;
      RECT 12.795 3.02 12.955 3.07 ;
      RECT 18.15 3.02 18.31 3.07 ;
      RECT 0.78 3.045 1.07 3.07 ;
      RECT 1.59 3.045 1.88 3.255 ;
      RECT 2.475 3.045 3.095 3.255 ;
      RECT 4.68 3.045 4.97 3.07 ;
      RECT 5.64 3.045 5.93 3.07 ;
      RECT 6.32 3.045 6.61 3.255 ;
      RECT 9.965 3.045 10.255 3.07 ;
      RECT 10.755 3.045 11.045 3.255 ;
      RECT 13.355 3.045 13.645 3.07 ;
      RECT 14.67 3.045 14.96 3.07 ;
      RECT 15.445 3.045 15.735 3.255 ;
      RECT 16.125 3.045 16.415 3.255 ;
      RECT 0.78 3.07 1.41 3.23 ;
      RECT 4.015 3.07 4.97 3.23 ;
      RECT 5.225 3.07 5.93 3.23 ;
      RECT 8.17 3.07 8.81 3.23 ;
      RECT 9.55 3.07 10.255 3.23 ;
      RECT 12.795 3.07 13.645 3.23 ;
      RECT 14.165 3.07 14.96 3.23 ;
      RECT 17.67 3.07 18.31 3.23 ;
      RECT 0.78 3.23 1.07 3.255 ;
      RECT 4.68 3.23 4.97 3.255 ;
      RECT 5.64 3.23 5.93 3.255 ;
      RECT 8.65 3.23 8.81 3.28 ;
      RECT 9.965 3.23 10.255 3.255 ;
      RECT 12.795 3.23 12.955 3.28 ;
      RECT 13.355 3.23 13.645 3.255 ;
      RECT 14.67 3.23 14.96 3.255 ;
      RECT 18.15 3.23 18.31 3.28 ;
      RECT 0.845 3.255 1.005 3.28 ;
      RECT 2.935 3.255 3.095 3.28 ;
      RECT 4.745 3.255 4.905 3.28 ;
      RECT 5.705 3.255 5.865 3.28 ;
      RECT 6.385 3.255 6.545 3.28 ;
      RECT 10.03 3.255 10.19 3.28 ;
      RECT 10.82 3.255 10.98 3.28 ;
      RECT 14.735 3.255 14.895 3.28 ;
      RECT 15.51 3.255 15.67 3.28 ;
      RECT 16.19 3.255 16.35 3.28 ;
    LAYER Metal2 ;
      RECT 0.825 0.435 1.025 3.345 ;
      RECT 1.635 0.435 1.835 3.345 ;
      RECT 2.52 0.435 2.72 3.345 ;
      RECT 4.725 0.435 4.925 3.345 ;
      RECT 5.685 0.435 5.885 3.345 ;
      RECT 6.365 0.435 6.565 3.345 ;
      RECT 10.01 0.435 10.21 3.345 ;
      RECT 10.8 0.435 11 3.345 ;
      RECT 14.715 0.435 14.915 3.345 ;
      RECT 15.49 0.435 15.69 3.345 ;
      RECT 16.17 0.435 16.37 3.345 ;
      RECT 13.4 1.185 13.6 3.345 ;
  END
END ks_rstsync2_1

END LIBRARY
