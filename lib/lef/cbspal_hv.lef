VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cbspal_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.3 ;
END cbspal_site

MACRO cbspal_and2d
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_and2d 0 0 ;
  SIZE 17.28 BY 6.3 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.85 2.02 10.955 2.18 ;
        RECT 10.955 2 11.155 4.52 ;
        RECT 10.955 4.52 12.575 4.72 ;
        RECT 11.155 2.02 11.26 2.18 ;
        RECT 12.51 2.02 12.615 2.18 ;
        RECT 12.575 4.475 12.865 4.765 ;
        RECT 12.615 2 12.815 4.475 ;
        RECT 12.815 2.02 12.92 2.18 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.85 2.02 4.955 2.18 ;
        RECT 4.895 4.475 5.185 4.765 ;
        RECT 4.91 3.255 5.2 3.465 ;
        RECT 4.955 2 5.155 3.255 ;
        RECT 4.955 3.465 5.155 4.475 ;
        RECT 5.155 2.02 5.26 2.18 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 4.895 4.225 5.185 ;
        RECT 4.02 2.02 4.125 2.18 ;
        RECT 4.08 4.095 4.125 4.305 ;
        RECT 4.125 2 4.225 4.895 ;
        RECT 4.225 2 4.325 5.14 ;
        RECT 4.325 2.02 4.43 2.18 ;
        RECT 4.325 4.095 4.37 4.305 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.68 2.02 6.92 2.18 ;
        RECT 5.785 2 5.985 2.02 ;
        RECT 5.785 2.18 5.985 2.795 ;
        RECT 5.785 2.795 5.855 3.04 ;
        RECT 5.855 2.795 6.145 3.085 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 4.475 7.07 4.765 ;
        RECT 6.985 1.575 7.275 1.71 ;
        RECT 6.985 1.71 7.3 1.785 ;
        RECT 7 0.95 7.26 1.575 ;
        RECT 7 1.785 7.3 1.81 ;
        RECT 7.07 3.23 7.33 5.09 ;
        RECT 7.1 1.81 7.3 3.23 ;
        RECT 7.3 2.84 9.38 3.04 ;
        RECT 9.38 2.86 9.46 3.02 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.41 5.3 7.49 5.46 ;
        RECT 7.49 5.28 8.255 5.48 ;
        RECT 8.255 5.28 8.545 5.605 ;
        RECT 8.545 5.28 8.73 5.56 ;
        RECT 8.73 5.28 9.64 5.48 ;
        RECT 9.54 3.23 9.64 5.28 ;
        RECT 9.64 1.71 9.955 1.785 ;
        RECT 9.64 1.785 9.94 1.81 ;
        RECT 9.64 1.81 9.84 3.33 ;
        RECT 9.64 3.33 9.77 5.48 ;
        RECT 9.665 1.575 9.955 1.71 ;
        RECT 9.68 0.95 9.94 1.575 ;
        RECT 9.77 3.33 9.8 5.38 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.68 17.28 3.88 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 17.28 2.2 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.42 17.28 2.62 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 17.28 6.52 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.17 0.22 0.43 1.81 ;
        RECT 2.34 0.22 2.6 1.81 ;
        RECT 8.34 0.22 8.6 1.81 ;
        RECT 14.34 0.22 14.6 1.81 ;
        RECT 16.51 0.22 16.77 1.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.51 2.02 0.92 2.18 ;
      RECT 0.61 2.375 0.82 2.665 ;
      RECT 0.615 2 0.815 2.02 ;
      RECT 0.615 2.18 0.815 2.375 ;
      RECT 0.985 1.575 1.275 1.785 ;
      RECT 1 1.45 1.26 1.575 ;
      RECT 1 1.785 1.26 1.81 ;
      RECT 1.495 0.735 1.785 0.945 ;
      RECT 1.51 0.695 1.77 0.735 ;
      RECT 1.51 0.945 1.77 1.81 ;
      RECT 1.85 2.02 2.26 2.18 ;
      RECT 1.95 2.375 2.16 2.665 ;
      RECT 1.955 2 2.155 2.02 ;
      RECT 1.955 2.18 2.155 2.375 ;
      RECT 2.68 2.02 3.09 2.18 ;
      RECT 2.78 2.375 2.99 2.665 ;
      RECT 2.785 2 2.985 2.02 ;
      RECT 2.785 2.18 2.985 2.375 ;
      RECT 3.155 1.155 3.445 1.365 ;
      RECT 3.17 1.115 3.43 1.155 ;
      RECT 3.17 1.365 3.43 1.81 ;
      RECT 3.665 1.575 3.955 1.785 ;
      RECT 3.68 0.95 3.94 1.575 ;
      RECT 3.68 1.785 3.94 1.81 ;
      RECT 4.495 0.735 4.785 0.945 ;
      RECT 4.51 0.695 4.77 0.735 ;
      RECT 4.51 0.945 4.77 1.81 ;
      RECT 5.325 0.735 5.615 0.945 ;
      RECT 5.34 0.695 5.6 0.735 ;
      RECT 5.34 0.945 5.6 1.81 ;
      RECT 6.155 1.155 6.445 1.365 ;
      RECT 6.17 0.95 6.43 1.155 ;
      RECT 6.17 1.365 6.43 1.81 ;
      RECT 7.495 0.735 7.785 0.945 ;
      RECT 7.51 0.695 7.77 0.735 ;
      RECT 7.51 0.945 7.77 1.81 ;
      RECT 7.64 2.02 8.325 2.18 ;
      RECT 7.85 3.23 8.11 5.09 ;
      RECT 8.325 1.995 8.615 2.205 ;
      RECT 8.615 2.02 9.3 2.18 ;
      RECT 8.76 3.23 9.02 5.09 ;
      RECT 9.155 0.735 9.445 0.945 ;
      RECT 9.17 0.695 9.43 0.735 ;
      RECT 9.17 0.945 9.43 1.81 ;
      RECT 10.02 2.02 10.125 2.18 ;
      RECT 10.08 3.255 10.37 3.465 ;
      RECT 10.125 2 10.325 3.255 ;
      RECT 10.325 2.02 10.43 2.18 ;
      RECT 10.495 1.155 10.785 1.365 ;
      RECT 10.51 0.95 10.77 1.155 ;
      RECT 10.51 1.365 10.77 1.81 ;
      RECT 11.325 0.735 11.615 0.945 ;
      RECT 11.34 0.695 11.6 0.735 ;
      RECT 11.34 0.945 11.6 1.81 ;
      RECT 11.68 2.02 11.785 2.18 ;
      RECT 11.74 4.095 12.03 4.305 ;
      RECT 11.785 2 11.985 4.095 ;
      RECT 11.985 2.02 12.09 2.18 ;
      RECT 12.155 0.735 12.445 0.945 ;
      RECT 12.17 0.695 12.43 0.735 ;
      RECT 12.17 0.945 12.43 1.81 ;
      RECT 12.985 1.575 13.275 1.785 ;
      RECT 13 0.95 13.26 1.575 ;
      RECT 13 1.785 13.26 1.81 ;
      RECT 13.495 1.155 13.785 1.365 ;
      RECT 13.51 1.115 13.77 1.155 ;
      RECT 13.51 1.365 13.77 1.81 ;
      RECT 13.85 2.02 14.26 2.18 ;
      RECT 13.95 2.375 14.16 2.665 ;
      RECT 13.955 2 14.155 2.02 ;
      RECT 13.955 2.18 14.155 2.375 ;
      RECT 14.68 2.02 15.09 2.18 ;
      RECT 14.78 2.375 14.99 2.665 ;
      RECT 14.785 2 14.985 2.02 ;
      RECT 14.785 2.18 14.985 2.375 ;
      RECT 15.155 0.735 15.445 0.945 ;
      RECT 15.17 0.695 15.43 0.735 ;
      RECT 15.17 0.945 15.43 1.81 ;
      RECT 15.665 1.575 15.955 1.785 ;
      RECT 15.68 1.45 15.94 1.575 ;
      RECT 15.68 1.785 15.94 1.81 ;
      RECT 16.02 2.02 16.43 2.18 ;
      RECT 16.12 2.375 16.33 2.665 ;
      RECT 16.125 2 16.325 2.02 ;
      RECT 16.125 2.18 16.325 2.375 ;
    LAYER Metal2 ;
      RECT 0.985 1.58 7.275 1.78 ;
      RECT 1.495 0.74 4.785 0.94 ;
      RECT 3.155 1.16 6.445 1.36 ;
      RECT 4.08 4.1 12.03 4.3 ;
      RECT 4.91 3.26 10.37 3.46 ;
      RECT 5.325 0.74 11.615 0.94 ;
      RECT 9.665 1.58 15.955 1.78 ;
      RECT 10.495 1.16 13.785 1.36 ;
      RECT 12.155 0.74 15.445 0.94 ;
  END
END cbspal_and2d

MACRO cbspal_bufd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_bufd 0 0 ;
  SIZE 7.68 BY 6.3 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 0.695 4.705 0.985 ;
        RECT 4.46 0.56 4.705 0.695 ;
        RECT 4.705 0.56 5.665 0.76 ;
        RECT 5.665 0.58 5.77 0.74 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.85 0.58 1.955 0.74 ;
        RECT 1.955 0.56 2.975 0.76 ;
        RECT 2.975 0.56 3.22 0.695 ;
        RECT 2.975 0.695 3.265 0.985 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.45 1.51 1.81 ;
        RECT 1.51 0.95 1.77 5.09 ;
        RECT 1.77 1.535 1.825 1.825 ;
        RECT 1.77 2.84 5.69 3.04 ;
        RECT 5.69 2.86 5.77 3.02 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.85 5.3 1.93 5.46 ;
        RECT 1.93 5.28 5.85 5.48 ;
        RECT 5.85 0.95 6.11 1.81 ;
        RECT 5.85 1.81 6.145 1.825 ;
        RECT 5.85 1.825 6.11 2.42 ;
        RECT 5.85 2.42 6.3 2.62 ;
        RECT 5.85 3.23 6.11 3.3 ;
        RECT 5.85 3.3 6.08 5.48 ;
        RECT 6.08 3.3 6.3 3.5 ;
        RECT 6.08 3.5 6.11 5.38 ;
        RECT 6.11 1.45 6.62 1.81 ;
        RECT 6.3 2.42 6.5 3.5 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.68 7.68 3.88 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 7.68 2.2 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.42 7.68 2.62 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 7.68 6.52 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.17 0.22 0.43 1.81 ;
        RECT 3.68 0.22 3.94 1.81 ;
        RECT 7.19 0.22 7.45 1.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.51 2.02 0.615 2.18 ;
      RECT 0.57 2.415 0.86 2.625 ;
      RECT 0.615 2 0.815 2.415 ;
      RECT 0.815 2.02 0.92 2.18 ;
      RECT 2.29 3.23 2.55 5.09 ;
      RECT 2.34 0.95 2.6 2.42 ;
      RECT 2.34 2.42 5.02 2.62 ;
      RECT 2.6 1.45 3.11 1.81 ;
      RECT 2.98 2.02 3.665 2.18 ;
      RECT 3.665 1.995 3.955 2.205 ;
      RECT 3.955 2.02 4.64 2.18 ;
      RECT 4.51 1.45 5.02 1.81 ;
      RECT 5.02 0.95 5.28 2.62 ;
      RECT 5.07 3.23 5.33 5.09 ;
      RECT 6.7 2.02 6.805 2.18 ;
      RECT 6.76 2.415 7.05 2.625 ;
      RECT 6.805 2 7.005 2.415 ;
      RECT 7.005 2.02 7.11 2.18 ;
  END
END cbspal_bufd

MACRO cbspal_xor2d
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cbspal_xor2d 0 0 ;
  SIZE 17.28 BY 6.3 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 4.055 4.125 4.345 ;
        RECT 4.02 2.02 4.125 2.18 ;
        RECT 4.08 4.935 4.37 5.145 ;
        RECT 4.125 2 4.325 4.935 ;
        RECT 4.325 2.02 4.43 2.18 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.02 2.02 10.125 2.18 ;
        RECT 10.08 2.835 10.125 3.045 ;
        RECT 10.125 2 10.175 5.56 ;
        RECT 10.175 2 10.325 5.315 ;
        RECT 10.175 5.315 10.465 5.605 ;
        RECT 10.325 2.02 10.43 2.18 ;
        RECT 10.325 2.835 10.37 3.045 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.85 2.02 10.955 2.18 ;
        RECT 10.91 3.255 10.955 3.465 ;
        RECT 10.955 2 11.135 4.72 ;
        RECT 11.135 2 11.155 4.765 ;
        RECT 11.155 2.02 11.26 2.18 ;
        RECT 11.155 3.255 11.2 3.465 ;
        RECT 11.155 4.475 11.425 4.765 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 2.795 11.785 3.085 ;
        RECT 11.68 2.02 11.785 2.18 ;
        RECT 11.74 4.095 12.03 4.305 ;
        RECT 11.785 2 11.985 4.095 ;
        RECT 11.985 2.02 12.09 2.18 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 4.475 7.07 4.765 ;
        RECT 6.985 1.575 7.275 1.71 ;
        RECT 6.985 1.71 7.3 1.785 ;
        RECT 7 0.95 7.26 1.575 ;
        RECT 7 1.785 7.3 1.81 ;
        RECT 7.07 3.23 7.33 5.09 ;
        RECT 7.1 1.81 7.3 3.23 ;
        RECT 7.3 2.84 9.38 3.04 ;
        RECT 9.38 2.86 9.46 3.02 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.41 5.3 7.49 5.46 ;
        RECT 7.49 5.28 8.255 5.48 ;
        RECT 8.255 5.28 8.545 5.605 ;
        RECT 8.545 5.28 8.73 5.56 ;
        RECT 8.73 5.28 9.64 5.48 ;
        RECT 9.54 3.23 9.64 5.28 ;
        RECT 9.64 1.71 9.955 1.785 ;
        RECT 9.64 1.785 9.94 1.81 ;
        RECT 9.64 1.81 9.84 3.33 ;
        RECT 9.64 3.33 9.77 5.48 ;
        RECT 9.665 1.575 9.955 1.71 ;
        RECT 9.68 0.95 9.94 1.575 ;
        RECT 9.77 3.33 9.8 5.38 ;
    END
  END Y_N
  PIN PC1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 3.68 17.28 3.88 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 17.28 2.2 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.42 17.28 2.62 ;
    END
  END DIS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 17.28 6.52 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.17 0.22 0.43 1.81 ;
        RECT 2.34 0.22 2.6 1.81 ;
        RECT 8.34 0.22 8.6 1.81 ;
        RECT 14.34 0.22 14.6 1.81 ;
        RECT 16.51 0.22 16.77 1.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.51 2.02 0.92 2.18 ;
      RECT 0.61 2.375 0.82 2.665 ;
      RECT 0.615 2 0.815 2.02 ;
      RECT 0.615 2.18 0.815 2.375 ;
      RECT 0.985 1.575 1.275 1.785 ;
      RECT 1 1.45 1.26 1.575 ;
      RECT 1 1.785 1.26 1.81 ;
      RECT 1.495 0.735 1.785 0.945 ;
      RECT 1.51 0.695 1.77 0.735 ;
      RECT 1.51 0.945 1.77 1.81 ;
      RECT 1.85 2.02 2.26 2.18 ;
      RECT 1.95 2.375 2.16 2.665 ;
      RECT 1.955 2 2.155 2.02 ;
      RECT 1.955 2.18 2.155 2.375 ;
      RECT 2.68 2.02 3.09 2.18 ;
      RECT 2.78 2.375 2.99 2.665 ;
      RECT 2.785 2 2.985 2.02 ;
      RECT 2.785 2.18 2.985 2.375 ;
      RECT 3.155 1.155 3.445 1.365 ;
      RECT 3.17 1.115 3.43 1.155 ;
      RECT 3.17 1.365 3.43 1.81 ;
      RECT 3.665 1.575 3.955 1.785 ;
      RECT 3.68 0.95 3.94 1.575 ;
      RECT 3.68 1.785 3.94 1.81 ;
      RECT 4.495 0.735 4.785 0.945 ;
      RECT 4.51 0.695 4.77 0.735 ;
      RECT 4.51 0.945 4.77 1.81 ;
      RECT 4.85 2.02 4.955 2.18 ;
      RECT 4.91 3.255 5.2 3.465 ;
      RECT 4.955 2 5.155 3.255 ;
      RECT 5.155 2.02 5.26 2.18 ;
      RECT 5.325 0.735 5.615 0.945 ;
      RECT 5.34 0.695 5.6 0.735 ;
      RECT 5.34 0.945 5.6 1.81 ;
      RECT 5.68 2.02 5.785 2.18 ;
      RECT 5.74 4.095 6.03 4.305 ;
      RECT 5.785 2 5.985 4.095 ;
      RECT 5.985 2.02 6.09 2.18 ;
      RECT 6.155 1.155 6.445 1.365 ;
      RECT 6.17 0.95 6.43 1.155 ;
      RECT 6.17 1.365 6.43 1.81 ;
      RECT 6.51 2.02 6.615 2.18 ;
      RECT 6.57 2.835 6.86 3.045 ;
      RECT 6.615 2 6.815 2.835 ;
      RECT 6.815 2.02 6.92 2.18 ;
      RECT 7.495 0.735 7.785 0.945 ;
      RECT 7.51 0.695 7.77 0.735 ;
      RECT 7.51 0.945 7.77 1.81 ;
      RECT 7.64 2.02 8.325 2.18 ;
      RECT 7.85 3.23 8.11 5.09 ;
      RECT 8.325 1.995 8.615 2.205 ;
      RECT 8.615 2.02 9.3 2.18 ;
      RECT 8.76 3.23 9.02 5.09 ;
      RECT 9.155 0.735 9.445 0.945 ;
      RECT 9.17 0.695 9.43 0.735 ;
      RECT 9.17 0.945 9.43 1.81 ;
      RECT 10.495 1.155 10.785 1.365 ;
      RECT 10.51 0.95 10.77 1.155 ;
      RECT 10.51 1.365 10.77 1.81 ;
      RECT 11.325 0.735 11.615 0.945 ;
      RECT 11.34 0.695 11.6 0.735 ;
      RECT 11.34 0.945 11.6 1.81 ;
      RECT 12.155 0.735 12.445 0.945 ;
      RECT 12.17 0.695 12.43 0.735 ;
      RECT 12.17 0.945 12.43 1.81 ;
      RECT 12.51 2.02 12.615 2.18 ;
      RECT 12.57 4.935 12.86 5.145 ;
      RECT 12.615 2 12.815 4.935 ;
      RECT 12.815 2.02 12.92 2.18 ;
      RECT 12.985 1.575 13.275 1.785 ;
      RECT 13 0.95 13.26 1.575 ;
      RECT 13 1.785 13.26 1.81 ;
      RECT 13.495 1.155 13.785 1.365 ;
      RECT 13.51 1.115 13.77 1.155 ;
      RECT 13.51 1.365 13.77 1.81 ;
      RECT 13.85 2.02 14.26 2.18 ;
      RECT 13.95 2.375 14.16 2.665 ;
      RECT 13.955 2 14.155 2.02 ;
      RECT 13.955 2.18 14.155 2.375 ;
      RECT 14.68 2.02 15.09 2.18 ;
      RECT 14.78 2.375 14.99 2.665 ;
      RECT 14.785 2 14.985 2.02 ;
      RECT 14.785 2.18 14.985 2.375 ;
      RECT 15.155 0.735 15.445 0.945 ;
      RECT 15.17 0.695 15.43 0.735 ;
      RECT 15.17 0.945 15.43 1.81 ;
      RECT 15.665 1.575 15.955 1.785 ;
      RECT 15.68 1.45 15.94 1.575 ;
      RECT 15.68 1.785 15.94 1.81 ;
      RECT 16.02 2.02 16.43 2.18 ;
      RECT 16.12 2.375 16.33 2.665 ;
      RECT 16.125 2 16.325 2.02 ;
      RECT 16.125 2.18 16.325 2.375 ;
    LAYER Metal2 ;
      RECT 0.985 1.58 7.275 1.78 ;
      RECT 1.495 0.74 4.785 0.94 ;
      RECT 3.155 1.16 6.445 1.36 ;
      RECT 4.08 4.94 12.86 5.14 ;
      RECT 4.91 3.26 11.2 3.46 ;
      RECT 5.325 0.74 11.615 0.94 ;
      RECT 5.74 4.1 12.03 4.3 ;
      RECT 6.57 2.84 10.37 3.04 ;
      RECT 9.665 1.58 15.955 1.78 ;
      RECT 10.495 1.16 13.785 1.36 ;
      RECT 12.155 0.74 15.445 0.94 ;
  END
END cbspal_xor2d

MACRO hv_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hv_inv_x1 0 0 ;
  SIZE 1.44 BY 6.3 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.515 2.02 0.62 2.18 ;
        RECT 0.54 2.86 0.62 3.02 ;
        RECT 0.575 2.375 0.865 2.665 ;
        RECT 0.62 2 0.82 2.375 ;
        RECT 0.62 2.665 0.82 3.04 ;
        RECT 0.82 2.02 0.925 2.18 ;
        RECT 0.82 2.86 0.9 3.02 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 3.23 1.105 4.29 ;
        RECT 1.005 1.35 1.305 1.81 ;
        RECT 1.055 2.375 1.345 2.665 ;
        RECT 1.105 1.81 1.305 2.375 ;
        RECT 1.105 2.665 1.305 3.53 ;
        RECT 1.105 3.53 1.24 4.29 ;
    END
  END Y
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 1.44 6.52 ;
        RECT 0.2 3.23 0.46 6.08 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.175 0.22 0.435 1.81 ;
    END
  END VSS
END hv_inv_x1

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.48 BY 6.3 ;
  SYMMETRY X Y ;
  SITE cbspal_site ;
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.08 0.48 6.52 ;
    END
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END tap

END LIBRARY
