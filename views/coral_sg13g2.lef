VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE coral_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END coral_dh_site

MACRO coral_ls_up_xc_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_xc_x1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.14 8.915 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 9.6 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 4.835 5.18 6.7 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.32 4.22 4.155 4.4 ;
      RECT 0.32 4.4 0.48 7.34 ;
      RECT 0.685 1.14 2.45 1.81 ;
      RECT 1.15 4.6 1.31 6.17 ;
      RECT 1.15 6.17 1.31 6.56 ;
      RECT 1.31 6.01 6.54 6.17 ;
      RECT 2.25 6.47 2.55 6.77 ;
      RECT 2.32 6.425 2.48 6.47 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.8 6.17 2.96 6.685 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 4.11 6.47 4.41 6.77 ;
      RECT 4.13 6.95 6.92 7.12 ;
      RECT 4.155 4.22 4.315 5.28 ;
      RECT 4.18 6.425 4.34 6.47 ;
      RECT 4.89 4.83 4.985 5.13 ;
      RECT 4.89 6.405 5.19 6.705 ;
      RECT 4.985 4.68 5.145 5.28 ;
      RECT 5.145 4.83 5.19 5.13 ;
      RECT 5.67 6.47 5.97 6.77 ;
      RECT 5.74 6.425 5.9 6.47 ;
      RECT 6.92 6.425 8.29 6.685 ;
      RECT 6.92 6.685 7.08 7.12 ;
      RECT 8.29 4.6 8.45 6.685 ;
      RECT 9.12 4.6 9.28 7.34 ;
    LAYER Metal2 ;
      RECT 2.21 6.43 2.59 6.81 ;
      RECT 4.07 6.43 4.45 6.81 ;
      RECT 5.63 6.43 6.01 6.81 ;
  END
END coral_ls_up_xc_x1

MACRO coral_tap_dh
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN coral_tap_dh 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 4.8 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0 7.34 4.8 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.295 6.255 2.505 6.855 ;
    LAYER Metal2 ;
      RECT 2.21 6.43 2.59 6.81 ;
  END
END coral_tap_dh

END LIBRARY
