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
        RECT 3.06 1.14 8.485 1.81 ;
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
        RECT 4.96 4.835 5.38 6.7 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 4.215 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.115 1.14 2.45 1.81 ;
      RECT 1.58 4.6 1.74 6.17 ;
      RECT 1.58 6.17 1.74 6.56 ;
      RECT 1.74 6.01 6.6 6.17 ;
      RECT 2.32 6.47 2.62 6.77 ;
      RECT 2.39 6.425 2.55 6.47 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.87 6.17 3.03 6.685 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 4.17 6.47 4.47 6.77 ;
      RECT 4.19 6.95 6.98 7.12 ;
      RECT 4.215 4.22 4.375 5.28 ;
      RECT 4.24 6.425 4.4 6.47 ;
      RECT 4.95 4.83 5.045 5.13 ;
      RECT 4.95 6.405 5.25 6.705 ;
      RECT 5.045 4.68 5.205 5.28 ;
      RECT 5.205 4.83 5.25 5.13 ;
      RECT 5.73 6.47 6.03 6.77 ;
      RECT 5.8 6.425 5.96 6.47 ;
      RECT 6.98 6.425 7.86 6.685 ;
      RECT 6.98 6.685 7.14 7.12 ;
      RECT 7.86 4.6 8.02 6.685 ;
      RECT 8.69 4.6 8.85 7.34 ;
    LAYER Metal2 ;
      RECT 2.28 6.43 2.66 6.81 ;
      RECT 4.13 6.43 4.51 6.81 ;
      RECT 5.69 6.43 6.07 6.81 ;
  END
END coral_ls_up_xc_x1

MACRO coral_tap_dh
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN coral_tap_dh 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 5.28 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0 7.34 5.28 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.535 6.255 2.745 6.855 ;
    LAYER Metal2 ;
      RECT 2.45 6.43 2.83 6.81 ;
  END
END coral_tap_dh

END LIBRARY
