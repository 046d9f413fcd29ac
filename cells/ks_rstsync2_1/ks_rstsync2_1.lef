# ks_rstsync2_1: written by kiln_sync.views from the layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ks_rstsync2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ks_rstsync2_1 0 0 ;
  SIZE 22.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.595 0.5 21.755 0.96 ;
        RECT 20.345 0.96 21.755 1.12 ;
        RECT 20.345 1.12 20.505 1.64 ;
        RECT 20.685 1.12 21.755 1.25 ;
        RECT 20.345 1.64 20.845 1.8 ;
        RECT 20.685 1.8 20.845 2.66 ;
        RECT 20.685 2.66 21.185 2.82 ;
        RECT 21.025 2.82 21.185 3.07 ;
        RECT 21.595 3.02 21.755 3.07 ;
        RECT 21.025 3.07 21.755 3.23 ;
        RECT 21.595 3.23 21.755 3.28 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3874 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.315 1.3 18.99 1.46 ;
        RECT 18.83 1.46 18.99 1.64 ;
        RECT 14.865 1.64 15.125 1.8 ;
        RECT 18.83 1.64 19.38 1.8 ;
        RECT 14.915 1.8 15.075 1.98 ;
        RECT 19.22 1.8 19.38 2.32 ;
        RECT 14.915 1.98 16.525 2.14 ;
        RECT 16.365 2.14 16.525 2.32 ;
        RECT 16.365 2.32 20.165 2.48 ;
        RECT 18.83 2.48 20.165 2.61 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5434 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.525 1.3 16.135 1.46 ;
        RECT 14.525 1.46 14.685 1.64 ;
        RECT 15.975 1.46 16.135 1.64 ;
        RECT 2.235 1.64 2.73 1.8 ;
        RECT 6.065 1.64 14.685 1.8 ;
        RECT 15.975 1.64 18.56 1.8 ;
        RECT 2.57 1.8 2.73 1.98 ;
        RECT 6.065 1.8 6.225 1.98 ;
        RECT 13.73 1.8 14.685 1.93 ;
        RECT 2.57 1.98 6.225 2.14 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.19 3.02 0.35 3.56 ;
        RECT 2 3.02 2.16 3.56 ;
        RECT 3.25 3.02 3.41 3.56 ;
        RECT 6.455 3.02 6.615 3.56 ;
        RECT 8.845 3.02 9.005 3.56 ;
        RECT 12.455 3.02 12.615 3.56 ;
        RECT 14.07 3.02 14.23 3.56 ;
        RECT 18.01 3.02 18.17 3.56 ;
        RECT 20.685 3.02 20.845 3.56 ;
        RECT 0 3.56 22.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 22.08 0.22 ;
        RECT 2 0.22 2.16 0.76 ;
        RECT 7.785 0.22 7.945 0.76 ;
        RECT 9.235 0.22 9.395 0.76 ;
        RECT 12.455 0.22 12.615 0.76 ;
        RECT 14.525 0.22 14.685 0.76 ;
        RECT 19.22 0.22 19.38 0.76 ;
        RECT 21.025 0.22 21.185 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.845 0.5 1.005 0.525 ;
      RECT 3.98 0.5 4.14 0.525 ;
      RECT 4.745 0.5 4.905 0.525 ;
      RECT 8.725 0.5 8.885 0.525 ;
      RECT 9.775 0.5 10.135 0.76 ;
      RECT 10.685 0.5 10.845 0.525 ;
      RECT 11.365 0.5 11.525 0.525 ;
      RECT 14.015 0.5 14.175 0.55 ;
      RECT 15.2 0.5 15.36 0.525 ;
      RECT 15.975 0.5 16.135 0.525 ;
      RECT 16.76 0.5 16.92 0.525 ;
      RECT 20.345 0.5 20.505 0.55 ;
      RECT 0.78 0.525 1.07 0.735 ;
      RECT 3.915 0.525 4.205 0.735 ;
      RECT 4.68 0.525 4.97 0.735 ;
      RECT 5.15 0.525 5.44 0.55 ;
      RECT 8.375 0.525 8.885 0.55 ;
      RECT 10.62 0.525 10.91 0.55 ;
      RECT 11.3 0.525 11.59 0.735 ;
      RECT 12.795 0.525 13.085 0.55 ;
      RECT 15.135 0.525 15.425 0.55 ;
      RECT 15.91 0.525 16.2 0.735 ;
      RECT 16.695 0.525 16.985 0.55 ;
      RECT 5.15 0.55 7.575 0.71 ;
      RECT 8.375 0.55 9.005 0.735 ;
      RECT 10.315 0.55 10.91 0.735 ;
      RECT 12.795 0.55 14.175 0.71 ;
      RECT 14.915 0.55 15.425 0.735 ;
      RECT 16.695 0.55 18.99 0.71 ;
      RECT 20.005 0.55 20.505 0.71 ;
      RECT 5.15 0.71 5.44 0.735 ;
      RECT 7.415 0.71 7.575 0.96 ;
      RECT 12.795 0.71 13.085 0.735 ;
      RECT 14.015 0.71 14.175 0.76 ;
      RECT 16.695 0.71 16.985 0.735 ;
      RECT 18.83 0.71 18.99 0.96 ;
      RECT 20.005 0.71 20.165 1.98 ;
      RECT 20.345 0.71 20.505 0.76 ;
      RECT 0.845 0.735 1.005 0.96 ;
      RECT 3.98 0.735 4.14 0.905 ;
      RECT 4.745 0.735 4.905 1.64 ;
      RECT 5.215 0.735 5.375 1.3 ;
      RECT 8.725 0.735 9.005 0.76 ;
      RECT 10.315 0.735 10.475 1.3 ;
      RECT 10.685 0.735 10.845 0.76 ;
      RECT 11.365 0.735 11.525 0.905 ;
      RECT 14.915 0.735 15.36 0.76 ;
      RECT 15.975 0.735 16.135 0.905 ;
      RECT 16.76 0.735 16.92 0.76 ;
      RECT 8.845 0.76 9.005 0.96 ;
      RECT 14.915 0.76 15.075 0.96 ;
      RECT 11.71 0.935 12 1.3 ;
      RECT 0.845 0.96 3.41 1.12 ;
      RECT 7.415 0.96 8.315 1.12 ;
      RECT 8.845 0.96 9.785 1.12 ;
      RECT 14.07 0.96 15.075 1.12 ;
      RECT 18.83 0.96 19.38 1.12 ;
      RECT 3.25 1.12 3.41 1.3 ;
      RECT 8.155 1.12 8.315 1.3 ;
      RECT 9.625 1.12 9.785 1.3 ;
      RECT 14.07 1.12 14.23 1.3 ;
      RECT 19.22 1.12 19.38 1.3 ;
      RECT 0.475 1.3 3.07 1.46 ;
      RECT 3.25 1.3 3.8 1.46 ;
      RECT 3.98 1.3 4.56 1.46 ;
      RECT 5.165 1.3 5.425 1.46 ;
      RECT 5.67 1.3 7.625 1.46 ;
      RECT 8.155 1.3 9.445 1.46 ;
      RECT 9.625 1.3 10.475 1.46 ;
      RECT 10.92 1.3 14.23 1.46 ;
      RECT 19.17 1.3 19.43 1.46 ;
      RECT 0.475 1.46 0.635 2.66 ;
      RECT 2.91 1.46 3.07 1.64 ;
      RECT 3.98 1.46 4.14 1.64 ;
      RECT 5.67 1.46 5.83 1.64 ;
      RECT 0.845 1.64 1.925 1.8 ;
      RECT 2.91 1.64 4.14 1.8 ;
      RECT 4.745 1.64 5.83 1.8 ;
      RECT 0.845 1.8 1.005 2.32 ;
      RECT 1.185 1.98 2.16 2.14 ;
      RECT 6.405 1.98 7.995 2.14 ;
      RECT 11.365 1.98 13.55 2.14 ;
      RECT 17.675 1.98 19.04 2.14 ;
      RECT 19.56 1.98 20.505 2.14 ;
      RECT 2 2.14 2.16 2.32 ;
      RECT 11.365 2.14 11.525 3.045 ;
      RECT 20.345 2.14 20.505 3.07 ;
      RECT 0.845 2.32 1.395 2.48 ;
      RECT 2 2.32 5.375 2.48 ;
      RECT 5.62 2.32 9.005 2.48 ;
      RECT 11.725 2.32 11.985 2.635 ;
      RECT 12.405 2.32 12.665 2.48 ;
      RECT 13.73 2.32 16.135 2.48 ;
      RECT 1.235 2.48 1.395 2.66 ;
      RECT 5.15 2.48 5.375 2.635 ;
      RECT 8.845 2.48 9.005 2.66 ;
      RECT 12.455 2.48 12.615 2.66 ;
      RECT 13.73 2.48 13.89 3.07 ;
      RECT 15.975 2.48 16.135 3.045 ;
      RECT 5.15 2.635 5.44 2.845 ;
      RECT 11.71 2.635 12 2.845 ;
      RECT 12.795 2.635 13.085 2.66 ;
      RECT 0.425 2.66 0.685 2.82 ;
      RECT 1.235 2.66 3.75 2.82 ;
      RECT 5.67 2.66 7.095 2.82 ;
      RECT 7.735 2.66 7.995 2.82 ;
      RECT 8.845 2.66 9.395 2.82 ;
      RECT 9.91 2.66 10.525 2.82 ;
      RECT 12.455 2.66 13.085 2.82 ;
      RECT 15.52 2.66 15.78 2.82 ;
      RECT 17.44 2.66 18.51 2.82 ;
      RECT 2.57 2.82 2.73 3.28 ;
      RECT 3.59 2.82 3.75 3.045 ;
      RECT 5.67 2.82 5.83 3.28 ;
      RECT 6.935 2.82 7.095 3.07 ;
      RECT 7.785 2.82 7.945 3.07 ;
      RECT 9.235 2.82 9.395 3.07 ;
      RECT 9.91 2.82 10.07 3.045 ;
      RECT 12.795 2.82 13.085 2.845 ;
      RECT 15.57 2.82 15.73 3.045 ;
      RECT 17.44 2.82 17.6 3.28 ;
      RECT 18.35 2.82 18.51 3.07 ;
      RECT 12.86 2.845 13.02 3.07 ;
      RECT 4.745 2.875 4.905 3.045 ;
      RECT 16.76 2.875 16.92 3.045 ;
      RECT 0.745 3.02 1.105 3.28 ;
      RECT 3.98 3.02 4.14 3.045 ;
      RECT 7.415 3.02 7.575 3.07 ;
      RECT 8.155 3.02 8.315 3.045 ;
      RECT 10.585 3.02 10.945 3.28 ;
      RECT 13.34 3.02 13.5 3.07 ;
      RECT 15.2 3.02 15.36 3.045 ;
      RECT 18.83 3.02 18.99 3.07 ;
      RECT 19.61 3.02 19.77 3.07 ;
      RECT 3.59 3.045 4.205 3.23 ;
      RECT 4.68 3.045 4.97 3.255 ;
      RECT 8.155 3.045 8.665 3.07 ;
      RECT 9.845 3.045 10.135 3.07 ;
      RECT 11.3 3.045 11.59 3.255 ;
      RECT 15.135 3.045 15.73 3.23 ;
      RECT 15.91 3.045 16.2 3.255 ;
      RECT 16.695 3.045 16.985 3.255 ;
      RECT 6.935 3.07 7.575 3.23 ;
      RECT 7.785 3.07 8.665 3.23 ;
      RECT 9.235 3.07 10.135 3.23 ;
      RECT 12.86 3.07 13.89 3.23 ;
      RECT 18.35 3.07 18.99 3.23 ;
      RECT 19.61 3.07 20.505 3.23 ;
      RECT 3.915 3.23 4.205 3.255 ;
      RECT 7.415 3.23 7.575 3.28 ;
      RECT 8.155 3.23 8.665 3.255 ;
      RECT 9.845 3.23 10.135 3.255 ;
      RECT 13.34 3.23 13.5 3.28 ;
      RECT 15.135 3.23 15.425 3.255 ;
      RECT 18.83 3.23 18.99 3.28 ;
      RECT 19.61 3.23 19.77 3.28 ;
      RECT 3.98 3.255 4.14 3.28 ;
      RECT 4.745 3.255 4.905 3.28 ;
      RECT 8.155 3.255 8.315 3.28 ;
      RECT 9.91 3.255 10.07 3.28 ;
      RECT 11.365 3.255 11.525 3.28 ;
      RECT 15.2 3.255 15.36 3.28 ;
      RECT 15.975 3.255 16.135 3.28 ;
      RECT 16.76 3.255 16.92 3.28 ;
    LAYER Metal2 ;
      RECT 0.825 0.435 1.025 3.345 ;
      RECT 3.96 0.435 4.16 3.345 ;
      RECT 4.725 0.435 4.925 3.345 ;
      RECT 5.195 0.435 5.395 2.935 ;
      RECT 8.42 0.435 8.62 3.345 ;
      RECT 9.89 0.435 10.09 3.345 ;
      RECT 10.665 0.435 10.865 3.345 ;
      RECT 11.345 0.435 11.545 3.345 ;
      RECT 12.84 0.435 13.04 2.935 ;
      RECT 15.18 0.435 15.38 3.345 ;
      RECT 15.955 0.435 16.155 3.345 ;
      RECT 16.74 0.435 16.94 3.345 ;
      RECT 11.755 0.845 11.955 2.935 ;
  END
END ks_rstsync2_1

END LIBRARY
