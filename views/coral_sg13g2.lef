VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE coral_dh_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END coral_dh_site

MACRO coral_iso_and_lo_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_iso_and_lo_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.26 4.22 3.46 6.22 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 4.22 3.94 6.22 ;
    END
  END ISO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 8.16 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.18 4.22 5.38 6.7 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 2.31 6.47 2.61 6.77 ;
      RECT 2.38 6.425 2.54 6.47 ;
      RECT 2.86 4.7 3.02 6.95 ;
      RECT 2.86 6.95 5.02 7.11 ;
      RECT 3.21 5.15 3.51 5.45 ;
      RECT 3.57 6.47 3.87 6.77 ;
      RECT 3.64 6.425 3.8 6.47 ;
      RECT 3.69 4.22 5.85 4.4 ;
      RECT 3.69 4.4 3.85 4.96 ;
      RECT 3.69 5.15 3.99 5.45 ;
      RECT 3.99 5.22 4.265 5.38 ;
      RECT 4.42 6.12 4.58 6.685 ;
      RECT 4.52 4.7 4.68 5.38 ;
      RECT 4.68 5.22 5.36 5.38 ;
      RECT 5.13 6.405 5.43 6.705 ;
      RECT 5.2 5.38 5.36 6.405 ;
      RECT 5.35 4.4 5.51 4.96 ;
      RECT 5.69 4.4 5.85 7.34 ;
    LAYER Metal2 ;
      RECT 2.27 6.43 2.65 6.81 ;
      RECT 3.53 6.43 3.91 6.81 ;
  END
END coral_iso_and_lo_x1

MACRO coral_ls_dn_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_dn_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.72 5.76 3.49 6 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 8.16 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 0.6 2.96 3.03 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 2.38 4 2.54 6.865 ;
      RECT 2.38 6.865 4.45 7.12 ;
      RECT 2.89 6.425 3.05 6.865 ;
      RECT 3.005 4.22 3.83 4.38 ;
      RECT 3.31 0.22 3.47 0.86 ;
      RECT 3.31 2.09 3.47 3.56 ;
      RECT 3.67 4.38 3.83 6.085 ;
      RECT 3.67 6.085 5.23 6.245 ;
      RECT 3.67 6.245 3.83 6.685 ;
      RECT 4.45 6.425 4.61 7.12 ;
      RECT 4.5 4.63 4.66 5.41 ;
      RECT 4.66 5.23 5.97 5.41 ;
      RECT 5.23 6.085 5.39 6.685 ;
      RECT 5.97 5.23 6.13 7.34 ;
  END
END coral_ls_dn_x1

MACRO coral_ls_up_lp_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_lp_x1 0 0 ;
  SIZE 11.52 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.14 10.405 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 11.52 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0 7.34 11.52 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.6 5.255 3.94 6.7 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 4.49 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.165 1.14 2.45 1.81 ;
      RECT 1.68 4.58 1.84 5.18 ;
      RECT 2.4 6.425 2.56 6.47 ;
      RECT 2.4 6.47 2.88 6.77 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.51 4.58 2.67 6.15 ;
      RECT 2.67 5.99 6.81 6.15 ;
      RECT 2.85 5.32 3.59 5.48 ;
      RECT 2.88 6.425 3.04 6.77 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 3.59 5.25 3.89 5.55 ;
      RECT 3.59 6.405 3.89 6.705 ;
      RECT 3.61 4.7 3.77 5.25 ;
      RECT 3.89 5.32 8.28 5.48 ;
      RECT 4.37 6.47 4.67 6.77 ;
      RECT 4.44 6.33 4.6 6.47 ;
      RECT 4.49 4.22 4.65 4.96 ;
      RECT 5.43 6.95 7.38 7.12 ;
      RECT 5.82 6.15 5.98 6.59 ;
      RECT 6.53 6.47 6.83 6.77 ;
      RECT 6.6 6.425 6.76 6.47 ;
      RECT 7.38 5.99 9.78 6.15 ;
      RECT 7.38 6.15 7.54 7.12 ;
      RECT 8.69 6.47 8.99 6.77 ;
      RECT 8.76 6.33 8.92 6.47 ;
      RECT 9.78 4.69 9.94 6.15 ;
      RECT 10.61 4.69 10.77 7.34 ;
    LAYER Metal2 ;
      RECT 2.53 6.43 2.91 6.81 ;
      RECT 4.325 6.43 4.71 6.81 ;
      RECT 6.49 6.43 6.87 6.81 ;
      RECT 8.645 6.43 9.03 6.81 ;
  END
END coral_ls_up_lp_x1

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
