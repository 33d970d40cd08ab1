VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cbspal_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.3 ;
END cbspal_site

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
        RECT 0.105 3.68 7.575 3.88 ;
    END
  END PC1
  PIN PC3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 2 7.575 2.2 ;
    END
  END PC3
  PIN DIS
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 2.42 7.575 2.62 ;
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
