# Written by besize lef (besize/lef.py) from the cells of commit f4041cb. The split cases place their cells on it.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cbspal_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.14 ;
END cbspal_site

MACRO cbspal_and2d
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_and2d 0 0 ;
  SIZE 19.2 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3 4.94 9.025 5.14 ;
        RECT 10.655 5.36 16.2 5.56 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3 5.36 10.22 5.56 ;
        RECT 10.175 4.94 16.2 5.14 ;
        RECT 10.22 5.14 10.42 5.56 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3 6.2 9.025 6.4 ;
        RECT 10.655 5.78 16.2 5.98 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3 5.78 10.22 5.98 ;
        RECT 10.175 6.2 16.2 6.4 ;
        RECT 10.22 5.78 10.42 6.2 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.505 4.1 9.505 4.3 ;
        RECT 10.175 4.52 10.945 4.72 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.255 4.52 9.74 4.72 ;
        RECT 9.74 4.055 9.94 4.72 ;
        RECT 9.94 4.1 16.695 4.3 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.26 19.2 3.46 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.84 19.2 3.04 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 19.2 2.2 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 19.2 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 1.22 0.22 1.48 1.55 ;
        RECT 7.3 0.22 7.56 1.55 ;
        RECT 9.47 0.22 9.73 1.55 ;
        RECT 11.64 0.22 11.9 1.55 ;
        RECT 17.72 0.22 17.98 1.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.375 0.735 0.665 0.945 ;
      RECT 0.39 0.695 0.65 0.735 ;
      RECT 0.39 0.945 0.65 1.55 ;
      RECT 0.73 1.76 1.14 1.92 ;
      RECT 0.83 1.735 1.04 1.76 ;
      RECT 0.83 1.92 1.04 2.245 ;
      RECT 1.56 1.76 1.97 1.92 ;
      RECT 1.66 1.735 1.87 1.76 ;
      RECT 1.66 1.92 1.87 2.245 ;
      RECT 2.035 1.155 2.325 1.365 ;
      RECT 2.05 1.115 2.31 1.155 ;
      RECT 2.05 1.365 2.31 1.55 ;
      RECT 2.545 0.69 2.86 1.55 ;
      RECT 2.545 4.055 2.755 4.345 ;
      RECT 2.55 1.55 2.75 4.055 ;
      RECT 2.94 1.76 3.045 1.92 ;
      RECT 3 6.195 3.29 6.405 ;
      RECT 3.045 1.74 3.245 6.195 ;
      RECT 3.245 1.76 3.35 1.92 ;
      RECT 3.415 0.735 3.705 0.945 ;
      RECT 3.43 0.69 3.69 0.735 ;
      RECT 3.43 0.945 3.69 1.55 ;
      RECT 3.77 1.76 3.875 1.92 ;
      RECT 3.83 5.355 4.12 5.565 ;
      RECT 3.875 1.74 4.075 5.355 ;
      RECT 4.075 1.76 4.18 1.92 ;
      RECT 4.245 0.735 4.535 0.945 ;
      RECT 4.26 0.69 4.52 0.735 ;
      RECT 4.26 0.945 4.52 1.55 ;
      RECT 4.6 1.76 4.705 1.92 ;
      RECT 4.66 5.775 4.95 5.985 ;
      RECT 4.705 1.74 4.905 5.775 ;
      RECT 4.905 1.76 5.01 1.92 ;
      RECT 5.075 1.155 5.365 1.365 ;
      RECT 5.09 0.69 5.35 1.155 ;
      RECT 5.09 1.365 5.35 1.55 ;
      RECT 5.43 1.76 5.535 1.92 ;
      RECT 5.49 5.775 5.78 5.985 ;
      RECT 5.535 1.74 5.735 5.775 ;
      RECT 5.535 5.985 5.735 6.4 ;
      RECT 5.735 1.76 5.84 1.92 ;
      RECT 5.92 0.69 6.235 1.39 ;
      RECT 5.92 1.39 6.73 1.55 ;
      RECT 5.985 4.095 6.275 4.305 ;
      RECT 6.03 1.55 6.23 2.48 ;
      RECT 6.03 2.48 8.15 2.68 ;
      RECT 6.03 2.68 6.23 4.095 ;
      RECT 6.81 1.76 7.22 1.92 ;
      RECT 6.91 1.735 7.12 1.76 ;
      RECT 6.91 1.92 7.12 2.245 ;
      RECT 7.34 2.93 7.6 3.79 ;
      RECT 7.47 4 9.03 4.16 ;
      RECT 7.64 1.76 8.05 1.92 ;
      RECT 7.745 1.92 7.945 2.48 ;
      RECT 8.115 0.735 8.405 0.945 ;
      RECT 8.12 2.93 8.38 3.79 ;
      RECT 8.13 0.695 8.39 0.735 ;
      RECT 8.13 0.945 8.39 1.55 ;
      RECT 8.15 2.48 8.35 2.93 ;
      RECT 8.255 4.515 8.545 4.725 ;
      RECT 8.295 4.16 8.505 4.515 ;
      RECT 8.625 0.735 8.915 0.945 ;
      RECT 8.64 0.695 8.9 0.735 ;
      RECT 8.64 0.945 8.9 1.55 ;
      RECT 8.735 4.935 9.025 4.94 ;
      RECT 8.735 4.94 9.215 5.14 ;
      RECT 8.735 5.14 9.025 5.145 ;
      RECT 8.735 6.195 9.025 6.2 ;
      RECT 8.735 6.2 9.215 6.4 ;
      RECT 8.735 6.4 9.025 6.405 ;
      RECT 8.77 1.76 9.495 1.92 ;
      RECT 8.9 2.93 9.16 3.79 ;
      RECT 9.215 4.025 9.505 4.345 ;
      RECT 9.215 4.895 9.505 5.185 ;
      RECT 9.215 6.155 9.505 6.445 ;
      RECT 9.28 4.345 9.44 4.54 ;
      RECT 9.28 4.54 10.175 4.7 ;
      RECT 9.28 5.185 9.44 5.38 ;
      RECT 9.28 5.38 10.655 5.54 ;
      RECT 9.28 5.8 10.655 5.96 ;
      RECT 9.28 5.96 9.44 6.155 ;
      RECT 9.45 3.23 9.75 3.55 ;
      RECT 9.455 2.835 9.745 3.045 ;
      RECT 9.495 1.735 9.705 2.835 ;
      RECT 9.695 4.025 9.985 4.345 ;
      RECT 9.695 4.895 9.985 4.94 ;
      RECT 9.695 4.94 10.175 5.14 ;
      RECT 9.695 5.14 9.985 5.185 ;
      RECT 9.695 6.155 9.985 6.2 ;
      RECT 9.695 6.2 10.175 6.4 ;
      RECT 9.695 6.4 9.985 6.445 ;
      RECT 9.705 1.76 10.43 1.92 ;
      RECT 10.04 2.93 10.3 3.79 ;
      RECT 10.17 4 11.73 4.16 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.175 4.935 10.465 5.145 ;
      RECT 10.175 6.195 10.465 6.405 ;
      RECT 10.285 0.735 10.575 0.945 ;
      RECT 10.3 0.695 10.56 0.735 ;
      RECT 10.3 0.945 10.56 1.55 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.655 5.355 10.945 5.565 ;
      RECT 10.655 5.775 10.945 5.985 ;
      RECT 10.695 4.16 10.905 4.515 ;
      RECT 10.795 0.735 11.085 0.945 ;
      RECT 10.81 0.695 11.07 0.735 ;
      RECT 10.81 0.945 11.07 1.55 ;
      RECT 10.82 2.93 11.08 3.79 ;
      RECT 10.85 2.48 12.97 2.68 ;
      RECT 10.85 2.68 11.05 2.93 ;
      RECT 11.15 1.76 11.56 1.92 ;
      RECT 11.255 1.92 11.455 2.48 ;
      RECT 11.6 2.93 11.86 3.79 ;
      RECT 11.98 1.76 12.39 1.92 ;
      RECT 12.08 1.735 12.29 1.76 ;
      RECT 12.08 1.92 12.29 2.245 ;
      RECT 12.47 1.39 13.28 1.55 ;
      RECT 12.925 4.095 13.215 4.305 ;
      RECT 12.965 0.69 13.28 1.39 ;
      RECT 12.97 1.55 13.17 4.095 ;
      RECT 13.36 1.76 13.465 1.92 ;
      RECT 13.42 4.935 13.71 5.145 ;
      RECT 13.465 1.74 13.665 4.935 ;
      RECT 13.465 5.145 13.665 5.56 ;
      RECT 13.665 1.76 13.77 1.92 ;
      RECT 13.835 1.155 14.125 1.365 ;
      RECT 13.85 0.69 14.11 1.155 ;
      RECT 13.85 1.365 14.11 1.55 ;
      RECT 14.19 1.76 14.295 1.92 ;
      RECT 14.25 5.355 14.54 5.565 ;
      RECT 14.295 1.74 14.495 5.355 ;
      RECT 14.495 1.76 14.6 1.92 ;
      RECT 14.665 0.735 14.955 0.945 ;
      RECT 14.68 0.69 14.94 0.735 ;
      RECT 14.68 0.945 14.94 1.55 ;
      RECT 15.02 1.76 15.125 1.92 ;
      RECT 15.08 5.775 15.37 5.985 ;
      RECT 15.125 1.74 15.325 5.775 ;
      RECT 15.325 1.76 15.43 1.92 ;
      RECT 15.495 0.735 15.785 0.945 ;
      RECT 15.51 0.69 15.77 0.735 ;
      RECT 15.51 0.945 15.77 1.55 ;
      RECT 15.85 1.76 15.955 1.92 ;
      RECT 15.91 5.355 16.2 5.565 ;
      RECT 15.955 1.74 16.155 5.355 ;
      RECT 16.155 1.76 16.26 1.92 ;
      RECT 16.34 0.69 16.655 1.55 ;
      RECT 16.445 4.055 16.655 4.345 ;
      RECT 16.45 1.55 16.65 4.055 ;
      RECT 16.875 1.155 17.165 1.365 ;
      RECT 16.89 1.115 17.15 1.155 ;
      RECT 16.89 1.365 17.15 1.55 ;
      RECT 17.23 1.76 17.64 1.92 ;
      RECT 17.33 1.735 17.54 1.76 ;
      RECT 17.33 1.92 17.54 2.245 ;
      RECT 18.06 1.76 18.47 1.92 ;
      RECT 18.16 1.735 18.37 1.76 ;
      RECT 18.16 1.92 18.37 2.245 ;
      RECT 18.535 0.735 18.825 0.945 ;
      RECT 18.55 0.695 18.81 0.735 ;
      RECT 18.55 0.945 18.81 1.55 ;
    LAYER Metal2 ;
      RECT 0.375 0.74 3.705 0.94 ;
      RECT 2.035 1.16 5.365 1.36 ;
      RECT 4.245 0.74 14.955 0.94 ;
      RECT 13.835 1.16 17.165 1.36 ;
      RECT 15.495 0.74 18.825 0.94 ;
  END
END cbspal_and2d

MACRO cbspal_bufd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_bufd 0 0 ;
  SIZE 9.6 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.375 5.78 8.08 5.98 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.52 5.78 4.225 5.98 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.11 4.1 4.705 4.3 ;
        RECT 5.375 4.52 6.145 4.72 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.455 4.52 4.94 4.72 ;
        RECT 4.94 4.055 5.14 4.72 ;
        RECT 5.14 4.1 7.49 4.3 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.26 9.6 3.46 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.84 9.6 3.04 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 9.6 2.2 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 9.6 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 3.33 0.22 3.59 1.55 ;
        RECT 4.67 0.22 4.93 1.55 ;
        RECT 6.01 0.22 6.27 1.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.735 1.395 0.945 ;
      RECT 1.12 0.69 1.38 0.735 ;
      RECT 1.12 0.945 1.38 1.55 ;
      RECT 1.46 1.76 1.565 1.92 ;
      RECT 1.52 5.775 1.81 5.985 ;
      RECT 1.565 1.74 1.765 5.775 ;
      RECT 1.765 1.76 1.87 1.92 ;
      RECT 1.95 0.69 2.21 1.39 ;
      RECT 1.95 1.39 2.76 1.55 ;
      RECT 2.11 4.095 2.4 4.305 ;
      RECT 2.15 2.58 3.35 2.68 ;
      RECT 2.15 2.68 2.36 4.095 ;
      RECT 2.155 2.48 3.35 2.58 ;
      RECT 2.255 1.55 2.455 2.48 ;
      RECT 2.54 2.93 2.8 3.79 ;
      RECT 2.67 4 4.23 4.16 ;
      RECT 2.84 1.76 3.25 1.92 ;
      RECT 2.94 1.735 3.15 1.76 ;
      RECT 2.94 1.92 3.15 2.245 ;
      RECT 3.32 2.93 3.58 3.79 ;
      RECT 3.35 2.48 3.55 2.93 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.495 4.16 3.705 4.515 ;
      RECT 3.825 0.735 4.115 0.945 ;
      RECT 3.84 0.695 4.1 0.735 ;
      RECT 3.84 0.945 4.1 1.55 ;
      RECT 3.935 5.775 4.225 5.78 ;
      RECT 3.935 5.78 4.415 5.98 ;
      RECT 3.935 5.98 4.225 5.985 ;
      RECT 3.97 1.76 4.695 1.92 ;
      RECT 4.1 2.93 4.36 3.79 ;
      RECT 4.415 4.025 4.705 4.345 ;
      RECT 4.415 5.735 4.705 6.025 ;
      RECT 4.48 4.345 4.64 4.54 ;
      RECT 4.48 4.54 5.375 4.7 ;
      RECT 4.65 3.23 4.95 3.55 ;
      RECT 4.655 2.835 4.945 3.045 ;
      RECT 4.695 1.735 4.905 2.835 ;
      RECT 4.895 4.025 5.185 4.345 ;
      RECT 4.895 5.735 5.185 5.78 ;
      RECT 4.895 5.78 5.375 5.98 ;
      RECT 4.895 5.98 5.185 6.025 ;
      RECT 4.905 1.76 5.63 1.92 ;
      RECT 5.24 2.93 5.5 3.79 ;
      RECT 5.37 4 6.93 4.16 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.375 5.775 5.665 5.985 ;
      RECT 5.485 0.735 5.775 0.945 ;
      RECT 5.5 0.695 5.76 0.735 ;
      RECT 5.5 0.945 5.76 1.55 ;
      RECT 5.855 4.515 6.145 4.725 ;
      RECT 5.895 4.16 6.105 4.515 ;
      RECT 6.02 2.93 6.28 3.79 ;
      RECT 6.05 2.48 7.445 2.58 ;
      RECT 6.05 2.58 7.45 2.68 ;
      RECT 6.05 2.68 6.25 2.93 ;
      RECT 6.35 1.76 6.76 1.92 ;
      RECT 6.45 1.735 6.66 1.76 ;
      RECT 6.45 1.92 6.66 2.245 ;
      RECT 6.8 2.93 7.06 3.79 ;
      RECT 6.84 1.39 7.65 1.55 ;
      RECT 7.145 1.55 7.345 2.48 ;
      RECT 7.2 4.095 7.49 4.305 ;
      RECT 7.24 2.68 7.45 4.095 ;
      RECT 7.39 0.69 7.65 1.39 ;
      RECT 7.73 1.76 7.835 1.92 ;
      RECT 7.79 5.775 8.08 5.985 ;
      RECT 7.835 1.74 8.035 5.775 ;
      RECT 8.035 1.76 8.14 1.92 ;
      RECT 8.205 0.735 8.495 0.945 ;
      RECT 8.22 0.69 8.48 0.735 ;
      RECT 8.22 0.945 8.48 1.55 ;
    LAYER Metal2 ;
      RECT 1.105 0.74 8.495 0.94 ;
  END
END cbspal_bufd

MACRO cbspal_xor2d
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_xor2d 0 0 ;
  SIZE 17.28 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.87 4.94 8.065 5.14 ;
        RECT 9.695 5.36 14.41 5.56 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.87 5.36 9.26 5.56 ;
        RECT 9.215 4.94 14.41 5.14 ;
        RECT 9.26 5.14 9.46 5.56 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.7 6.2 8.065 6.4 ;
        RECT 9.695 5.78 13.58 5.98 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.7 5.78 9.26 5.98 ;
        RECT 9.215 6.2 13.58 6.4 ;
        RECT 9.26 5.78 9.46 6.2 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.375 4.1 8.545 4.3 ;
        RECT 9.215 4.52 9.985 4.72 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.295 4.52 8.78 4.72 ;
        RECT 8.78 4.055 8.98 4.72 ;
        RECT 8.98 4.1 14.905 4.3 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.26 17.28 3.46 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.84 17.28 3.04 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 17.28 2.2 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 17.28 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.09 0.22 1.35 1.55 ;
        RECT 7.17 0.22 7.43 1.55 ;
        RECT 8.51 0.22 8.77 1.55 ;
        RECT 9.85 0.22 10.11 1.55 ;
        RECT 15.93 0.22 16.19 1.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.245 0.735 0.535 0.945 ;
      RECT 0.26 0.695 0.52 0.735 ;
      RECT 0.26 0.945 0.52 1.55 ;
      RECT 0.6 1.76 1.01 1.92 ;
      RECT 0.7 1.735 0.91 1.76 ;
      RECT 0.7 1.92 0.91 2.245 ;
      RECT 1.43 1.76 1.84 1.92 ;
      RECT 1.53 1.735 1.74 1.76 ;
      RECT 1.53 1.92 1.74 2.245 ;
      RECT 1.905 1.155 2.195 1.365 ;
      RECT 1.92 1.115 2.18 1.155 ;
      RECT 1.92 1.365 2.18 1.55 ;
      RECT 2.415 0.69 2.73 1.55 ;
      RECT 2.415 4.055 2.625 4.345 ;
      RECT 2.42 1.55 2.62 4.055 ;
      RECT 2.81 1.76 2.915 1.92 ;
      RECT 2.87 4.935 3.16 5.145 ;
      RECT 2.915 1.74 3.115 4.935 ;
      RECT 3.115 1.76 3.22 1.92 ;
      RECT 3.285 0.735 3.575 0.945 ;
      RECT 3.3 0.69 3.56 0.735 ;
      RECT 3.3 0.945 3.56 1.55 ;
      RECT 3.64 1.76 3.745 1.92 ;
      RECT 3.7 6.195 3.99 6.405 ;
      RECT 3.745 1.74 3.945 6.195 ;
      RECT 3.945 1.76 4.05 1.92 ;
      RECT 4.115 0.735 4.405 0.945 ;
      RECT 4.13 0.69 4.39 0.735 ;
      RECT 4.13 0.945 4.39 1.55 ;
      RECT 4.47 1.76 4.575 1.92 ;
      RECT 4.53 5.775 4.82 5.985 ;
      RECT 4.575 1.74 4.775 5.775 ;
      RECT 4.775 1.76 4.88 1.92 ;
      RECT 4.945 1.155 5.235 1.365 ;
      RECT 4.96 0.69 5.22 1.155 ;
      RECT 4.96 1.365 5.22 1.55 ;
      RECT 5.3 1.76 5.405 1.92 ;
      RECT 5.36 5.355 5.65 5.565 ;
      RECT 5.405 1.74 5.605 5.355 ;
      RECT 5.605 1.76 5.71 1.92 ;
      RECT 5.79 0.69 6.105 1.39 ;
      RECT 5.79 1.39 6.6 1.55 ;
      RECT 5.855 4.095 6.145 4.305 ;
      RECT 5.9 1.55 6.1 2.48 ;
      RECT 5.9 2.48 7.19 2.68 ;
      RECT 5.9 2.68 6.1 4.095 ;
      RECT 6.38 2.93 6.64 3.79 ;
      RECT 6.51 4 8.07 4.16 ;
      RECT 6.68 1.76 7.09 1.92 ;
      RECT 6.78 1.735 6.99 1.76 ;
      RECT 6.78 1.92 6.99 2.245 ;
      RECT 7.16 2.93 7.42 3.79 ;
      RECT 7.19 2.48 7.39 2.93 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.335 4.16 7.545 4.515 ;
      RECT 7.665 0.735 7.955 0.945 ;
      RECT 7.68 0.695 7.94 0.735 ;
      RECT 7.68 0.945 7.94 1.55 ;
      RECT 7.775 4.935 8.065 4.94 ;
      RECT 7.775 4.94 8.255 5.14 ;
      RECT 7.775 5.14 8.065 5.145 ;
      RECT 7.775 6.195 8.065 6.2 ;
      RECT 7.775 6.2 8.255 6.4 ;
      RECT 7.775 6.4 8.065 6.405 ;
      RECT 7.81 1.76 8.535 1.92 ;
      RECT 7.94 2.93 8.2 3.79 ;
      RECT 8.255 4.025 8.545 4.345 ;
      RECT 8.255 4.895 8.545 5.185 ;
      RECT 8.255 6.155 8.545 6.445 ;
      RECT 8.32 4.345 8.48 4.54 ;
      RECT 8.32 4.54 9.215 4.7 ;
      RECT 8.32 5.185 8.48 5.38 ;
      RECT 8.32 5.38 9.695 5.54 ;
      RECT 8.32 5.8 9.695 5.96 ;
      RECT 8.32 5.96 8.48 6.155 ;
      RECT 8.49 3.23 8.79 3.55 ;
      RECT 8.495 2.835 8.785 3.045 ;
      RECT 8.535 1.735 8.745 2.835 ;
      RECT 8.735 4.025 9.025 4.345 ;
      RECT 8.735 4.895 9.025 4.94 ;
      RECT 8.735 4.94 9.215 5.14 ;
      RECT 8.735 5.14 9.025 5.185 ;
      RECT 8.735 6.155 9.025 6.2 ;
      RECT 8.735 6.2 9.215 6.4 ;
      RECT 8.735 6.4 9.025 6.445 ;
      RECT 8.745 1.76 9.47 1.92 ;
      RECT 9.08 2.93 9.34 3.79 ;
      RECT 9.21 4 10.77 4.16 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.215 4.935 9.505 5.145 ;
      RECT 9.215 6.195 9.505 6.405 ;
      RECT 9.325 0.735 9.615 0.945 ;
      RECT 9.34 0.695 9.6 0.735 ;
      RECT 9.34 0.945 9.6 1.55 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.695 5.355 9.985 5.565 ;
      RECT 9.695 5.775 9.985 5.985 ;
      RECT 9.735 4.16 9.945 4.515 ;
      RECT 9.86 2.93 10.12 3.79 ;
      RECT 9.89 2.48 11.18 2.68 ;
      RECT 9.89 2.68 10.09 2.93 ;
      RECT 10.19 1.76 10.6 1.92 ;
      RECT 10.29 1.735 10.5 1.76 ;
      RECT 10.29 1.92 10.5 2.245 ;
      RECT 10.64 2.93 10.9 3.79 ;
      RECT 10.68 1.39 11.49 1.55 ;
      RECT 11.135 4.095 11.425 4.305 ;
      RECT 11.175 0.69 11.49 1.39 ;
      RECT 11.18 1.55 11.38 4.095 ;
      RECT 11.57 1.76 11.675 1.92 ;
      RECT 11.63 5.355 11.92 5.565 ;
      RECT 11.675 1.74 11.875 5.355 ;
      RECT 11.875 1.76 11.98 1.92 ;
      RECT 12.045 1.155 12.335 1.365 ;
      RECT 12.06 0.69 12.32 1.155 ;
      RECT 12.06 1.365 12.32 1.55 ;
      RECT 12.4 1.76 12.505 1.92 ;
      RECT 12.46 6.195 12.75 6.405 ;
      RECT 12.505 1.74 12.705 6.195 ;
      RECT 12.705 1.76 12.81 1.92 ;
      RECT 12.875 0.735 13.165 0.945 ;
      RECT 12.89 0.69 13.15 0.735 ;
      RECT 12.89 0.945 13.15 1.55 ;
      RECT 13.23 1.76 13.335 1.92 ;
      RECT 13.29 5.775 13.58 5.985 ;
      RECT 13.335 1.74 13.535 5.775 ;
      RECT 13.535 1.76 13.64 1.92 ;
      RECT 13.705 0.735 13.995 0.945 ;
      RECT 13.72 0.69 13.98 0.735 ;
      RECT 13.72 0.945 13.98 1.55 ;
      RECT 14.06 1.76 14.165 1.92 ;
      RECT 14.12 4.935 14.41 5.145 ;
      RECT 14.165 1.74 14.365 4.935 ;
      RECT 14.365 1.76 14.47 1.92 ;
      RECT 14.55 0.69 14.865 1.55 ;
      RECT 14.655 4.055 14.865 4.345 ;
      RECT 14.66 1.55 14.86 4.055 ;
      RECT 15.085 1.155 15.375 1.365 ;
      RECT 15.1 1.115 15.36 1.155 ;
      RECT 15.1 1.365 15.36 1.55 ;
      RECT 15.44 1.76 15.85 1.92 ;
      RECT 15.54 1.735 15.75 1.76 ;
      RECT 15.54 1.92 15.75 2.245 ;
      RECT 16.27 1.76 16.68 1.92 ;
      RECT 16.37 1.735 16.58 1.76 ;
      RECT 16.37 1.92 16.58 2.245 ;
      RECT 16.745 0.735 17.035 0.945 ;
      RECT 16.76 0.695 17.02 0.735 ;
      RECT 16.76 0.945 17.02 1.55 ;
    LAYER Metal2 ;
      RECT 0.245 0.74 3.575 0.94 ;
      RECT 1.905 1.16 5.235 1.36 ;
      RECT 4.115 0.74 13.165 0.94 ;
      RECT 12.045 1.16 15.375 1.36 ;
      RECT 13.705 0.74 17.035 0.94 ;
  END
END cbspal_xor2d

MACRO fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_2 0 0 ;
  SIZE 0.96 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 0.96 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END fill_2

MACRO fill_3
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_3 0 0 ;
  SIZE 1.44 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 1.44 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END fill_3

MACRO hv_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_x1 0 0 ;
  SIZE 2.4 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.76 1.1 1.92 ;
        RECT 1.02 2.56 1.1 2.72 ;
        RECT 1.055 2.375 1.1 2.56 ;
        RECT 1.1 1.74 1.3 2.74 ;
        RECT 1.3 1.76 1.405 1.92 ;
        RECT 1.3 2.375 1.345 2.56 ;
        RECT 1.3 2.56 1.38 2.72 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.46 2.93 1.785 3.215 ;
        RECT 1.46 3.215 1.825 3.505 ;
        RECT 1.46 3.505 1.72 3.99 ;
        RECT 1.485 1.09 1.785 1.55 ;
        RECT 1.585 1.55 1.785 2.93 ;
    END
  END Y
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 2.4 7.36 ;
        RECT 0.68 2.93 0.94 6.92 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.655 0.22 0.915 1.55 ;
    END
  END VSS
END hv_inv_x1

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 1.92 BY 7.14 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.92 1.92 7.36 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END tap

END LIBRARY
