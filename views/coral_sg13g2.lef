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

MACRO coral_ls_up_fb_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_fb_x1 0 0 ;
  SIZE 11.04 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.14 9.875 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 11.04 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0 7.34 11.04 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 4.685 6.1 6.63 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 6.76 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.165 1.14 2.45 1.81 ;
      RECT 1.68 4.6 1.84 6.15 ;
      RECT 1.68 6.15 1.84 6.56 ;
      RECT 1.84 5.99 4.3 6.15 ;
      RECT 2.42 6.47 2.72 6.77 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.49 6.425 2.65 6.47 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 2.97 6.15 3.13 6.685 ;
      RECT 3.31 6.95 7.54 7.12 ;
      RECT 3.68 6.47 3.98 6.77 ;
      RECT 3.7 4.4 3.86 4.96 ;
      RECT 3.75 6.425 3.91 6.47 ;
      RECT 4.53 4.7 4.74 6.685 ;
      RECT 4.74 5.605 5.65 5.765 ;
      RECT 4.93 6.47 5.23 6.77 ;
      RECT 5 6.355 5.16 6.47 ;
      RECT 5.81 4.68 6.11 4.98 ;
      RECT 5.81 6.335 6.11 6.635 ;
      RECT 5.88 5.99 6.04 6.335 ;
      RECT 6.04 5.99 8.09 6.15 ;
      RECT 6.69 6.47 6.99 6.77 ;
      RECT 6.76 4.22 6.92 4.96 ;
      RECT 6.76 6.355 6.92 6.47 ;
      RECT 7.54 6.33 7.7 7.12 ;
      RECT 8.32 5.99 9.2 6.15 ;
      RECT 8.32 6.15 8.48 6.59 ;
      RECT 9.2 4.6 9.36 6.56 ;
      RECT 10.13 4.6 10.29 7.34 ;
    LAYER Metal2 ;
      RECT 2.38 6.43 2.76 6.81 ;
      RECT 3.64 6.43 4.02 6.81 ;
      RECT 4.89 6.43 5.27 6.81 ;
      RECT 6.65 6.43 7.03 6.81 ;
  END
END coral_ls_up_fb_x1

MACRO coral_ls_up_kp_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_kp_x1 0 0 ;
  SIZE 13.92 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.165 1.14 6.955 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.92 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 13.92 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.92 0.22 ;
        RECT 0 7.34 13.92 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.315 5.93 5.635 6.21 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 7.64 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.68 4.6 1.84 6.15 ;
      RECT 1.68 6.15 1.84 6.56 ;
      RECT 1.84 5.99 2.97 6.15 ;
      RECT 2.42 6.47 2.72 6.77 ;
      RECT 2.49 6.425 2.65 6.47 ;
      RECT 2.97 5.99 3.13 6.685 ;
      RECT 3.31 5.92 3.61 6.22 ;
      RECT 3.75 6.425 3.91 6.95 ;
      RECT 3.75 6.95 11.08 7.12 ;
      RECT 4.46 6.47 4.76 6.77 ;
      RECT 4.53 4.4 4.69 4.96 ;
      RECT 4.53 6.355 4.69 6.47 ;
      RECT 5.34 5.92 5.64 6.22 ;
      RECT 5.41 4.7 5.57 5.92 ;
      RECT 5.41 6.22 5.57 6.615 ;
      RECT 6.22 6.47 6.52 6.77 ;
      RECT 6.29 6.355 6.45 6.47 ;
      RECT 6.57 5.51 6.83 5.67 ;
      RECT 6.62 5.17 6.78 5.51 ;
      RECT 6.62 5.67 6.78 5.99 ;
      RECT 6.62 5.99 6.92 6.15 ;
      RECT 6.625 0.22 6.785 0.86 ;
      RECT 6.625 2.09 6.785 3.56 ;
      RECT 6.76 4.7 6.92 5.17 ;
      RECT 6.76 6.15 6.92 6.685 ;
      RECT 6.78 5.17 8.44 5.33 ;
      RECT 7.1 5.99 8.92 6.15 ;
      RECT 7.135 0.6 7.295 3.03 ;
      RECT 7.295 1.14 12.755 1.81 ;
      RECT 7.47 6.47 7.77 6.77 ;
      RECT 7.54 6.355 7.7 6.47 ;
      RECT 7.64 4.22 7.8 4.96 ;
      RECT 8.92 5.51 12.08 5.67 ;
      RECT 8.92 5.67 9.08 6.615 ;
      RECT 9.63 6.47 9.93 6.77 ;
      RECT 9.7 6.33 9.86 6.47 ;
      RECT 11.08 6.33 11.24 7.12 ;
      RECT 12.08 4.6 12.24 6.56 ;
      RECT 13.01 4.6 13.17 7.34 ;
    LAYER Metal2 ;
      RECT 2.38 6.43 2.76 6.81 ;
      RECT 4.42 6.43 4.8 6.81 ;
      RECT 6.18 6.43 6.56 6.81 ;
      RECT 7.43 6.43 7.81 6.81 ;
      RECT 9.585 6.43 9.97 6.81 ;
  END
END coral_ls_up_kp_x1

MACRO coral_ls_up_lp_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_lp_x1 0 0 ;
  SIZE 12 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.14 10.835 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 12 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0 7.34 12 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.7 5.255 3.98 6.63 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 4.64 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.165 1.14 2.45 1.81 ;
      RECT 1.68 4.58 1.84 5.18 ;
      RECT 2.4 6.425 2.56 6.47 ;
      RECT 2.4 6.47 2.88 6.77 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.61 4.58 2.77 6.15 ;
      RECT 2.77 5.99 7.01 6.15 ;
      RECT 2.88 6.355 3.04 6.77 ;
      RECT 2.95 5.32 3.69 5.48 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 3.69 5.25 3.99 5.55 ;
      RECT 3.69 6.335 3.99 6.635 ;
      RECT 3.76 4.7 3.92 5.25 ;
      RECT 3.99 5.32 8.48 5.48 ;
      RECT 4.57 6.47 4.87 6.77 ;
      RECT 4.64 4.22 4.8 4.96 ;
      RECT 4.64 6.33 4.8 6.47 ;
      RECT 5.63 6.95 7.58 7.12 ;
      RECT 6.02 6.15 6.18 6.59 ;
      RECT 6.73 6.47 7.03 6.77 ;
      RECT 6.8 6.425 6.96 6.47 ;
      RECT 7.58 5.99 10.16 6.15 ;
      RECT 7.58 6.15 7.74 7.12 ;
      RECT 8.89 6.47 9.19 6.77 ;
      RECT 8.96 6.33 9.12 6.47 ;
      RECT 10.16 4.6 10.32 6.56 ;
      RECT 11.09 4.6 11.25 7.34 ;
    LAYER Metal2 ;
      RECT 2.53 6.43 2.91 6.81 ;
      RECT 4.53 6.43 4.91 6.81 ;
      RECT 6.69 6.43 7.07 6.81 ;
      RECT 8.845 6.43 9.23 6.81 ;
  END
END coral_ls_up_lp_x1

MACRO coral_ls_up_mirror_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_mirror_x1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.14 6.035 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 7.2 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.62 5.11 2.02 6.055 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 5.36 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.165 1.14 2.45 1.81 ;
      RECT 1.61 5.105 1.91 5.405 ;
      RECT 1.61 5.76 1.91 5.99 ;
      RECT 1.61 5.99 1.91 6.06 ;
      RECT 1.68 4.6 1.84 5.105 ;
      RECT 1.68 5.405 1.84 5.76 ;
      RECT 1.68 6.06 1.84 6.56 ;
      RECT 1.91 5.83 2.97 5.99 ;
      RECT 2.42 6.47 2.72 6.77 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.49 6.425 2.65 6.47 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 2.97 5.83 3.13 6.685 ;
      RECT 3.68 6.47 3.98 6.77 ;
      RECT 3.7 6.95 4.69 7.12 ;
      RECT 3.75 6.425 3.91 6.47 ;
      RECT 4.43 4.745 4.69 5.83 ;
      RECT 4.43 5.83 6.29 5.99 ;
      RECT 4.43 5.99 4.69 6.95 ;
      RECT 5.36 4.22 5.52 5.345 ;
      RECT 6.29 4.645 6.45 5.99 ;
    LAYER Metal2 ;
      RECT 2.38 6.43 2.76 6.81 ;
      RECT 3.64 6.43 4.02 6.81 ;
  END
END coral_ls_up_mirror_x1

MACRO coral_ls_up_nfb_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN coral_ls_up_nfb_x1 0 0 ;
  SIZE 12 BY 7.56 ;
  SYMMETRY Y ;
  SITE coral_dh_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.5 4.7 1.91 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.52 12 6.92 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 0 7.34 12 7.78 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.7 5.255 3.98 6.63 ;
    END
  END X
  OBS
    LAYER Metal1 ;
      RECT 0.75 4.22 4.64 4.4 ;
      RECT 0.75 4.4 0.91 7.34 ;
      RECT 1.165 1.04 2.45 1.28 ;
      RECT 1.68 4.58 1.84 5.18 ;
      RECT 2.4 6.425 2.56 6.47 ;
      RECT 2.4 6.47 2.88 6.77 ;
      RECT 2.45 0.6 2.61 3.03 ;
      RECT 2.61 1.04 4.43 1.28 ;
      RECT 2.61 4.58 2.77 6.15 ;
      RECT 2.77 5.99 7.01 6.15 ;
      RECT 2.88 6.355 3.04 6.77 ;
      RECT 2.95 5.32 3.69 5.48 ;
      RECT 2.96 0.22 3.12 0.86 ;
      RECT 2.96 2.09 3.12 3.56 ;
      RECT 3.69 5.25 3.99 5.55 ;
      RECT 3.69 6.335 3.99 6.635 ;
      RECT 3.76 4.7 3.92 5.25 ;
      RECT 3.99 5.32 8.48 5.48 ;
      RECT 4.37 0.22 4.53 0.86 ;
      RECT 4.37 2.09 4.53 3.56 ;
      RECT 4.57 6.47 4.87 6.77 ;
      RECT 4.64 4.22 4.8 4.96 ;
      RECT 4.64 6.33 4.8 6.47 ;
      RECT 4.88 0.6 5.04 3.03 ;
      RECT 5.04 1.14 10.835 1.81 ;
      RECT 5.63 6.95 7.58 7.12 ;
      RECT 6.02 6.15 6.18 6.59 ;
      RECT 6.73 6.47 7.03 6.77 ;
      RECT 6.8 6.425 6.96 6.47 ;
      RECT 7.58 5.99 10.16 6.15 ;
      RECT 7.58 6.15 7.74 7.12 ;
      RECT 8.89 6.47 9.19 6.77 ;
      RECT 8.96 6.355 9.12 6.47 ;
      RECT 10.16 4.6 10.32 6.56 ;
      RECT 11.09 4.6 11.25 7.34 ;
    LAYER Metal2 ;
      RECT 2.53 6.43 2.91 6.81 ;
      RECT 4.53 6.43 4.91 6.81 ;
      RECT 6.69 6.43 7.07 6.81 ;
      RECT 8.845 6.43 9.23 6.81 ;
  END
END coral_ls_up_nfb_x1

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
