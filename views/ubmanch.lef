VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ubm_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END ubm_dh

MACRO ubm_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_aoi21_x1 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.88 0.585 2.665 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.88 1.545 2.665 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.735 1.065 6.445 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.735 0.585 6.445 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.37 0.52 1.53 ;
      RECT 0.11 5.98 0.375 6.14 ;
      RECT 0.36 0.55 0.52 1.37 ;
      RECT 0.36 2.95 0.52 3.56 ;
      RECT 0.36 4.35 0.52 5.735 ;
      RECT 0.36 5.735 0.375 5.98 ;
      RECT 0.36 6.14 0.375 6.445 ;
      RECT 0.36 6.445 0.52 7.01 ;
      RECT 0.585 1.88 0.69 2.04 ;
      RECT 0.765 5.98 0.855 6.14 ;
      RECT 0.87 1.37 1.81 1.53 ;
      RECT 0.87 1.53 1.03 3.21 ;
      RECT 0.87 4.35 1.03 4.78 ;
      RECT 0.87 4.78 1.81 4.94 ;
      RECT 0.87 4.94 1.03 5.29 ;
      RECT 0.87 6.75 1.03 7.34 ;
      RECT 1.21 1.88 1.335 2.04 ;
      RECT 1.38 0.22 1.54 1.15 ;
      RECT 1.38 2.95 1.54 3.56 ;
  END
END ubm_aoi21_x1

MACRO ubm_aoi21_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_aoi21_x2 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 1.68 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.88 1.065 6.865 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.025 2.245 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.15 ;
      RECT 0.37 1.86 1.55 2.02 ;
      RECT 0.37 2.02 0.53 3.21 ;
      RECT 0.37 4.35 0.53 5.54 ;
      RECT 0.37 5.54 1.55 5.7 ;
      RECT 0.37 6.41 0.53 7.34 ;
      RECT 0.605 1.52 0.855 1.68 ;
      RECT 0.88 2.27 1.04 3.56 ;
      RECT 0.88 4 1.04 5.29 ;
      RECT 1.065 5.88 1.315 6.04 ;
      RECT 1.39 0.55 1.55 1.18 ;
      RECT 1.39 1.18 2.365 1.34 ;
      RECT 1.39 2.02 1.55 3.21 ;
      RECT 1.39 4.35 1.55 5.54 ;
      RECT 1.39 6.22 2.365 6.38 ;
      RECT 1.39 6.38 1.55 7.01 ;
      RECT 1.75 1.72 1.815 1.88 ;
      RECT 2.205 0.22 2.365 0.81 ;
      RECT 2.205 1.34 2.365 1.535 ;
      RECT 2.205 1.535 2.295 2.245 ;
      RECT 2.205 2.245 2.365 3.21 ;
      RECT 2.205 4.35 2.365 5.68 ;
      RECT 2.205 5.68 2.7 5.84 ;
      RECT 2.205 5.84 2.365 6.22 ;
      RECT 2.205 6.75 2.365 7.34 ;
      RECT 2.505 1.72 2.7 1.88 ;
  END
END ubm_aoi21_x2

MACRO ubm_oai21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_oai21_x1 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.83 1.065 2.665 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.83 1.545 2.665 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.315 1.065 6.025 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.735 0.585 6.445 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.88 0.52 2.04 ;
      RECT 0.11 5.98 0.375 6.14 ;
      RECT 0.36 0.22 0.52 1.15 ;
      RECT 0.36 2.04 0.52 3.21 ;
      RECT 0.36 4.35 0.52 5.735 ;
      RECT 0.36 5.735 0.375 5.98 ;
      RECT 0.36 6.14 0.375 6.445 ;
      RECT 0.36 6.445 0.52 7.01 ;
      RECT 0.72 1.83 0.855 2.09 ;
      RECT 0.765 5.865 0.855 6.025 ;
      RECT 0.87 0.55 1.03 1.07 ;
      RECT 0.87 1.07 1.71 1.23 ;
      RECT 0.87 4 1.03 4.95 ;
      RECT 0.87 6.41 1.03 6.78 ;
      RECT 0.87 6.78 1.81 6.94 ;
      RECT 0.87 6.94 1.03 7.01 ;
      RECT 1.26 1.83 1.335 2.09 ;
      RECT 1.38 0.22 1.54 0.81 ;
      RECT 1.38 2.95 1.54 3.56 ;
      RECT 1.55 1.23 1.71 1.36 ;
      RECT 1.55 1.36 1.81 1.52 ;
  END
END ubm_oai21_x1

MACRO ubm_oai21_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_oai21_x2 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.88 1.065 2.665 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 4.895 1.065 5.68 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 0.695 2.025 1.58 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 1.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.55 0.53 1.54 ;
      RECT 0.37 1.54 1.575 1.7 ;
      RECT 0.37 2.27 0.53 3.56 ;
      RECT 0.37 4 0.53 5.29 ;
      RECT 0.37 5.86 1.575 6.02 ;
      RECT 0.37 6.02 0.53 7.01 ;
      RECT 0.605 1.88 0.855 2.04 ;
      RECT 0.88 0.22 1.04 1.15 ;
      RECT 0.88 6.41 1.04 7.34 ;
      RECT 1.065 5.52 1.23 5.68 ;
      RECT 1.415 0.55 1.575 1.54 ;
      RECT 1.415 1.88 2.365 2.04 ;
      RECT 1.415 2.04 1.575 3.21 ;
      RECT 1.415 4.35 1.575 5.52 ;
      RECT 1.415 5.52 2.365 5.68 ;
      RECT 1.415 6.02 1.575 7.01 ;
      RECT 1.755 1.42 1.815 1.58 ;
      RECT 2.205 0.55 2.365 0.695 ;
      RECT 2.205 0.695 2.295 1.58 ;
      RECT 2.205 1.58 2.365 1.88 ;
      RECT 2.205 2.27 2.365 3.56 ;
      RECT 2.205 4 2.365 5.29 ;
      RECT 2.205 5.68 2.365 5.98 ;
      RECT 2.205 5.98 2.7 6.14 ;
      RECT 2.205 6.14 2.365 7.01 ;
      RECT 2.505 1.42 2.7 1.58 ;
  END
END ubm_oai21_x2

MACRO ubm_dn_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dn_aoi21_x1 0 0 ;
  SIZE 2.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.955 1.545 2.665 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.895 0.585 5.605 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.895 2.025 5.605 ;
    END
  END B1
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.44 0.585 2.245 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 4.895 1.545 5.605 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0 7.34 2.88 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.02 2.36 1.18 ;
      RECT 0.11 5.98 0.52 6.14 ;
      RECT 0.36 0.48 0.52 1.02 ;
      RECT 0.36 4 0.52 4.54 ;
      RECT 0.36 6.14 0.52 7.01 ;
      RECT 0.4 1.42 1.905 1.44 ;
      RECT 0.425 5.605 0.685 5.64 ;
      RECT 0.585 1.44 1.905 1.58 ;
      RECT 0.585 5.48 0.685 5.605 ;
      RECT 0.87 0.22 1.03 0.795 ;
      RECT 0.87 4.26 1.03 7.01 ;
      RECT 1.105 2.02 1.335 2.18 ;
      RECT 1.44 0.22 1.6 0.795 ;
      RECT 1.44 4.26 1.6 4.895 ;
      RECT 1.44 5.605 1.6 7.01 ;
      RECT 1.545 4.895 1.6 5.605 ;
      RECT 1.785 5.48 1.815 5.605 ;
      RECT 1.785 5.605 2.045 5.64 ;
      RECT 1.95 0.48 2.11 1.02 ;
      RECT 1.95 4 2.11 4.67 ;
      RECT 1.95 5.98 2.36 6.14 ;
      RECT 1.95 6.14 2.11 7.01 ;
      RECT 2.025 5.48 2.045 5.605 ;
  END
END ubm_dn_aoi21_x1

MACRO ubm_dn_nand4_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dn_nand4_x1 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.025 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.955 2.505 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.115 2.985 1.825 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.955 3.465 2.665 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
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
      RECT 0.4 4.26 0.56 5.315 ;
      RECT 0.4 6.025 1.61 6.14 ;
      RECT 0.585 0.72 4.525 0.88 ;
      RECT 0.585 5.98 1.61 6.025 ;
      RECT 0.91 4 1.07 4.67 ;
      RECT 1.45 4.26 1.61 5.62 ;
      RECT 1.45 5.62 2.15 5.78 ;
      RECT 1.45 6.14 1.61 7.01 ;
      RECT 1.685 1.39 1.815 1.55 ;
      RECT 1.99 5.78 2.15 7.01 ;
      RECT 2.195 2.23 2.295 2.39 ;
      RECT 2.5 5.62 3.71 5.78 ;
      RECT 2.5 5.78 2.66 7.01 ;
      RECT 2.705 1.39 2.775 1.55 ;
      RECT 3.01 5.98 4.73 6.14 ;
      RECT 3.01 6.14 3.17 7.01 ;
      RECT 3.215 2.23 3.255 2.39 ;
      RECT 3.465 2.23 3.475 2.39 ;
      RECT 3.55 4.26 3.71 5.62 ;
      RECT 4.06 4 4.22 4.54 ;
      RECT 4.06 6.41 4.22 7.34 ;
      RECT 4.57 4.26 4.73 5.98 ;
  END
END ubm_dn_nand4_x1

MACRO ubm_dn_nand6_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dn_nand6_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.025 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.955 2.505 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.115 2.985 1.825 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.955 3.465 2.665 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.115 3.945 1.825 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.955 4.425 2.665 ;
    END
  END F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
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
  OBS
    LAYER Metal1 ;
      RECT 0.4 4.26 0.56 5.315 ;
      RECT 0.4 6.025 1.61 6.14 ;
      RECT 0.585 0.72 7.075 0.88 ;
      RECT 0.585 5.98 1.61 6.025 ;
      RECT 0.91 4 1.07 4.67 ;
      RECT 1.45 4.26 1.61 5.62 ;
      RECT 1.45 5.62 2.15 5.78 ;
      RECT 1.45 6.14 1.61 7.01 ;
      RECT 1.685 1.39 1.815 1.55 ;
      RECT 1.99 5.78 2.15 7.01 ;
      RECT 2.195 2.23 2.295 2.39 ;
      RECT 2.5 4.9 4.73 5.06 ;
      RECT 2.5 5.06 2.66 7.01 ;
      RECT 2.705 1.39 2.775 1.55 ;
      RECT 3.01 5.26 5.75 5.42 ;
      RECT 3.01 5.42 3.17 7.01 ;
      RECT 3.215 2.23 3.255 2.39 ;
      RECT 3.465 2.23 3.475 2.39 ;
      RECT 3.52 5.62 6.26 5.78 ;
      RECT 3.52 5.78 3.68 7.01 ;
      RECT 3.725 1.39 3.735 1.55 ;
      RECT 3.945 1.39 3.985 1.55 ;
      RECT 4.03 5.98 7.28 6.14 ;
      RECT 4.03 6.14 4.19 7.01 ;
      RECT 4.425 2.23 4.495 2.39 ;
      RECT 4.57 4.26 4.73 4.9 ;
      RECT 5.08 4 5.24 4.54 ;
      RECT 5.08 6.41 5.24 7.34 ;
      RECT 5.59 4.26 5.75 5.26 ;
      RECT 6.1 4.26 6.26 5.62 ;
      RECT 6.61 4 6.77 4.54 ;
      RECT 7.12 4.26 7.28 5.98 ;
  END
END ubm_dn_nand6_x1

MACRO ubm_dn_nand8_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dn_nand8_x1 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.115 3.465 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.955 3.945 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.115 4.425 1.825 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.955 4.905 2.665 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 1.115 5.385 1.825 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.955 5.865 2.665 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 1.115 6.345 1.825 ;
    END
  END G
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.955 6.825 2.665 ;
    END
  END H
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 4.26 0.56 5.315 ;
      RECT 0.4 6.025 3.14 6.14 ;
      RECT 0.585 0.72 9.625 0.88 ;
      RECT 0.585 5.98 3.14 6.025 ;
      RECT 0.91 4 1.07 4.67 ;
      RECT 1.45 4.26 1.61 5.62 ;
      RECT 1.45 5.62 3.68 5.78 ;
      RECT 1.96 4.26 2.12 5.26 ;
      RECT 1.96 5.26 4.19 5.42 ;
      RECT 2.47 4 2.63 4.54 ;
      RECT 2.98 4.26 3.14 4.9 ;
      RECT 2.98 4.9 4.7 5.06 ;
      RECT 2.98 6.14 3.14 7.01 ;
      RECT 3.215 1.39 3.255 1.55 ;
      RECT 3.465 1.39 3.475 1.55 ;
      RECT 3.52 5.78 3.68 7.01 ;
      RECT 3.725 2.23 3.735 2.39 ;
      RECT 3.945 2.23 3.985 2.39 ;
      RECT 4.03 5.42 4.19 7.01 ;
      RECT 4.425 1.39 4.495 1.55 ;
      RECT 4.54 5.06 4.7 7.01 ;
      RECT 4.905 2.23 5.005 2.39 ;
      RECT 5.05 4.9 7.28 5.06 ;
      RECT 5.05 5.06 5.21 7.01 ;
      RECT 5.385 1.39 5.515 1.55 ;
      RECT 5.56 5.26 8.3 5.42 ;
      RECT 5.56 5.42 5.72 7.01 ;
      RECT 5.865 2.23 6.025 2.39 ;
      RECT 6.07 5.62 8.81 5.78 ;
      RECT 6.07 5.78 6.23 7.01 ;
      RECT 6.345 1.39 6.535 1.55 ;
      RECT 6.58 5.98 9.83 6.14 ;
      RECT 6.58 6.14 6.74 7.01 ;
      RECT 6.825 2.23 7.045 2.39 ;
      RECT 7.12 4.26 7.28 4.9 ;
      RECT 7.63 4 7.79 4.54 ;
      RECT 7.63 6.41 7.79 7.34 ;
      RECT 8.14 4.26 8.3 5.26 ;
      RECT 8.65 4.26 8.81 5.62 ;
      RECT 9.16 4 9.32 4.54 ;
      RECT 9.67 4.26 9.83 5.98 ;
  END
END ubm_dn_nand8_x1

MACRO ubm_dp_oai21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dp_oai21_x1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.535 2.985 2.245 ;
    END
  END B1
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 2.375 2.025 3.085 ;
    END
  END CLKB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 1.405 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0 7.34 3.84 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.12 2.295 1.28 ;
      RECT 0.11 5.58 0.52 5.74 ;
      RECT 0.36 4.35 0.52 5.58 ;
      RECT 0.585 1.82 0.725 1.98 ;
      RECT 0.87 4.35 1.03 5.93 ;
      RECT 0.87 5.93 1.54 6.09 ;
      RECT 1.175 1.82 1.335 1.98 ;
      RECT 1.38 0.48 1.54 1.12 ;
      RECT 1.38 4.35 1.54 5.53 ;
      RECT 1.38 5.53 2.62 5.69 ;
      RECT 1.38 6.09 1.54 7.08 ;
      RECT 1.615 2.52 1.815 2.68 ;
      RECT 1.725 6.38 2.335 6.54 ;
      RECT 1.92 0.22 2.08 0.795 ;
      RECT 1.92 4 2.08 4.67 ;
      RECT 1.92 6.8 2.08 7.34 ;
      RECT 2.125 5.88 2.385 6.04 ;
      RECT 2.175 6.04 2.335 6.38 ;
      RECT 2.46 4.35 2.62 5.53 ;
      RECT 2.505 1.12 3.38 1.28 ;
      RECT 2.665 1.82 2.775 1.98 ;
      RECT 2.97 4.35 3.13 5.58 ;
      RECT 2.97 5.58 3.38 5.74 ;
  END
END ubm_dp_oai21_x1

MACRO ubm_dp_nor4_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dp_nor4_x1 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.955 3.465 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.115 2.985 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.955 2.505 2.665 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.025 1.825 ;
    END
  END D
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLKB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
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
      RECT 0.4 6.025 0.56 7.08 ;
      RECT 0.585 0.72 4.525 0.88 ;
      RECT 0.585 5.48 1.64 5.64 ;
      RECT 0.91 6.765 1.07 7.34 ;
      RECT 1.48 4.35 1.64 5.48 ;
      RECT 1.48 5.82 2.15 5.98 ;
      RECT 1.48 5.98 1.64 7.08 ;
      RECT 1.685 1.39 1.815 1.55 ;
      RECT 1.99 4.35 2.15 5.82 ;
      RECT 2.195 2.23 2.295 2.39 ;
      RECT 2.5 4.35 2.66 5.82 ;
      RECT 2.5 5.82 3.68 5.98 ;
      RECT 2.705 1.39 2.775 1.55 ;
      RECT 3.01 4.35 3.17 5.48 ;
      RECT 3.01 5.48 4.73 5.64 ;
      RECT 3.215 2.23 3.255 2.39 ;
      RECT 3.465 2.23 3.475 2.39 ;
      RECT 3.52 5.98 3.68 7.08 ;
      RECT 4.03 4 4.19 5.29 ;
      RECT 4.03 6.8 4.19 7.34 ;
      RECT 4.57 5.64 4.73 7.08 ;
  END
END ubm_dp_nor4_x1

MACRO ubm_dp_nor6_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dp_nor6_x1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.955 4.425 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.115 3.945 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.955 3.465 2.665 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.115 2.985 1.825 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.955 2.505 2.665 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.115 2.025 1.825 ;
    END
  END F
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLKB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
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
  OBS
    LAYER Metal1 ;
      RECT 0.4 6.025 0.56 7.08 ;
      RECT 0.585 0.72 7.075 0.88 ;
      RECT 0.585 5.48 1.64 5.64 ;
      RECT 0.91 6.765 1.07 7.34 ;
      RECT 1.48 4.35 1.64 5.48 ;
      RECT 1.48 5.82 2.15 5.98 ;
      RECT 1.48 5.98 1.64 7.08 ;
      RECT 1.685 1.39 1.815 1.55 ;
      RECT 1.99 4.35 2.15 5.82 ;
      RECT 2.195 2.23 2.295 2.39 ;
      RECT 2.5 4.35 2.66 6.5 ;
      RECT 2.5 6.5 4.7 6.66 ;
      RECT 2.705 1.39 2.775 1.55 ;
      RECT 3.01 4.35 3.17 6.16 ;
      RECT 3.01 6.16 5.75 6.32 ;
      RECT 3.215 2.23 3.255 2.39 ;
      RECT 3.465 2.23 3.475 2.39 ;
      RECT 3.52 4.35 3.68 5.82 ;
      RECT 3.52 5.82 6.26 5.98 ;
      RECT 3.725 1.39 3.735 1.55 ;
      RECT 3.945 1.39 3.985 1.55 ;
      RECT 4.03 4.35 4.19 5.48 ;
      RECT 4.03 5.48 7.28 5.64 ;
      RECT 4.425 2.23 4.495 2.39 ;
      RECT 4.54 6.66 4.7 7.08 ;
      RECT 5.05 4 5.21 5.29 ;
      RECT 5.05 6.8 5.21 7.34 ;
      RECT 5.59 6.32 5.75 7.08 ;
      RECT 6.1 5.98 6.26 7.08 ;
      RECT 6.61 6.8 6.77 7.34 ;
      RECT 7.12 5.64 7.28 7.08 ;
  END
END ubm_dp_nor6_x1

MACRO ubm_dp_nor8_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_dp_nor8_x1 0 0 ;
  SIZE 10.56 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 1.955 6.825 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 1.115 6.345 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.955 5.865 2.665 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 1.115 5.385 1.825 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.955 4.905 2.665 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.115 4.425 1.825 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.955 3.945 2.665 ;
    END
  END G
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.115 3.465 1.825 ;
    END
  END H
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END CLKB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 6.025 0.56 7.08 ;
      RECT 0.585 0.72 9.625 0.88 ;
      RECT 0.585 5.48 3.17 5.64 ;
      RECT 0.91 6.765 1.07 7.34 ;
      RECT 1.45 5.82 3.68 5.98 ;
      RECT 1.45 5.98 1.61 7.08 ;
      RECT 1.96 6.16 4.19 6.32 ;
      RECT 1.96 6.32 2.12 7.08 ;
      RECT 2.47 6.8 2.63 7.34 ;
      RECT 3.01 4.35 3.17 5.48 ;
      RECT 3.01 6.5 4.7 6.66 ;
      RECT 3.01 6.66 3.17 7.08 ;
      RECT 3.215 1.39 3.255 1.55 ;
      RECT 3.465 1.39 3.475 1.55 ;
      RECT 3.52 4.35 3.68 5.82 ;
      RECT 3.725 2.23 3.735 2.39 ;
      RECT 3.945 2.23 3.985 2.39 ;
      RECT 4.03 4.35 4.19 6.16 ;
      RECT 4.425 1.39 4.495 1.55 ;
      RECT 4.54 4.35 4.7 6.5 ;
      RECT 4.905 2.23 5.005 2.39 ;
      RECT 5.05 4.35 5.21 6.5 ;
      RECT 5.05 6.5 7.25 6.66 ;
      RECT 5.385 1.39 5.515 1.55 ;
      RECT 5.56 4.35 5.72 6.16 ;
      RECT 5.56 6.16 8.3 6.32 ;
      RECT 5.865 2.23 6.025 2.39 ;
      RECT 6.07 4.35 6.23 5.82 ;
      RECT 6.07 5.82 8.81 5.98 ;
      RECT 6.345 1.39 6.535 1.55 ;
      RECT 6.58 4.35 6.74 5.48 ;
      RECT 6.58 5.48 9.83 5.64 ;
      RECT 6.825 2.23 7.045 2.39 ;
      RECT 7.09 6.66 7.25 7.08 ;
      RECT 7.6 4 7.76 5.29 ;
      RECT 7.6 6.8 7.76 7.34 ;
      RECT 8.14 6.32 8.3 7.08 ;
      RECT 8.65 5.98 8.81 7.08 ;
      RECT 9.16 6.8 9.32 7.34 ;
      RECT 9.67 5.64 9.83 7.08 ;
  END
END ubm_dp_nor8_x1

MACRO ubm_bn_aoi21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_bn_aoi21_x1 0 0 ;
  SIZE 24.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.375 1.545 3.085 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.895 0.585 5.605 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.895 2.505 5.185 ;
    END
  END B1
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.36 6.345 3.09 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.33 4 ;
        RECT 5.89 4 6.33 5.025 ;
        RECT 5.89 5.025 13.79 5.465 ;
        RECT 13.35 3.56 14.49 4 ;
        RECT 13.35 4 13.79 5.025 ;
        RECT 14.05 4 14.49 5.025 ;
        RECT 14.05 5.025 21.95 5.465 ;
        RECT 21.51 3.56 24.96 4 ;
        RECT 21.51 4 21.95 5.025 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 0 7.34 24.96 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.02 2.59 1.18 ;
      RECT 0.11 5.98 0.49 6.14 ;
      RECT 0.33 0.48 0.49 1.02 ;
      RECT 0.33 6.14 0.49 7.01 ;
      RECT 0.435 5.605 0.695 5.64 ;
      RECT 0.585 1.64 5.055 1.8 ;
      RECT 0.585 5.48 0.695 5.605 ;
      RECT 0.84 0.22 1 0.795 ;
      RECT 1.045 2.42 1.335 2.58 ;
      RECT 1.38 0.22 1.54 0.795 ;
      RECT 1.38 4.26 1.54 5.64 ;
      RECT 1.38 5.64 2.78 5.8 ;
      RECT 1.38 5.8 1.54 7.01 ;
      RECT 1.725 5.02 1.815 5.18 ;
      RECT 1.89 0.48 2.05 1.02 ;
      RECT 1.89 4 2.05 4.54 ;
      RECT 1.89 5.98 2.3 6.14 ;
      RECT 1.89 6.14 2.05 7.01 ;
      RECT 2.43 0.48 2.59 1.02 ;
      RECT 2.62 5.8 2.78 6.52 ;
      RECT 2.62 6.52 24.315 6.68 ;
      RECT 2.685 5.3 3.38 5.46 ;
      RECT 2.97 0.48 3.13 1.3 ;
      RECT 2.97 1.3 4.75 1.46 ;
      RECT 2.97 2.27 3.13 3.56 ;
      RECT 3.22 5.46 3.38 5.92 ;
      RECT 3.22 5.92 23.805 6.08 ;
      RECT 3.48 1.98 6.8 2.14 ;
      RECT 3.48 2.14 3.64 3.21 ;
      RECT 4.02 2.34 6.32 2.36 ;
      RECT 4.02 2.36 6.135 2.5 ;
      RECT 4.02 2.5 4.18 3.3 ;
      RECT 4.59 0.48 4.75 1.3 ;
      RECT 4.59 2.5 4.75 3.3 ;
      RECT 5.1 0.48 5.26 0.97 ;
      RECT 5.1 0.97 9.92 1.13 ;
      RECT 5.1 2.89 5.26 3.56 ;
      RECT 6.33 3.56 13.35 4 ;
      RECT 6.345 2.8 16.43 2.96 ;
      RECT 6.64 2.14 6.8 2.33 ;
      RECT 6.64 2.33 8.865 2.49 ;
      RECT 9.49 2.77 10.19 2.8 ;
      RECT 9.49 2.96 10.19 3.56 ;
      RECT 9.49 4 10.19 4.325 ;
      RECT 9.76 1.13 9.92 2.295 ;
      RECT 9.76 4.805 9.92 5.025 ;
      RECT 14.49 3.56 21.51 4 ;
      RECT 16.27 2.96 16.43 3.56 ;
      RECT 16.27 4 16.43 4.605 ;
      RECT 16.27 4.605 17.075 4.765 ;
      RECT 16.67 0.22 16.83 3.22 ;
      RECT 16.67 3.22 18.35 3.38 ;
      RECT 17.65 2.77 18.35 3.22 ;
      RECT 17.65 3.38 18.35 3.56 ;
      RECT 17.65 4 18.35 4.325 ;
      RECT 17.92 1.3 24.52 1.46 ;
      RECT 17.92 1.46 18.08 2.295 ;
      RECT 18.925 4.605 19.68 4.765 ;
      RECT 18.975 2.33 19.33 2.49 ;
      RECT 19.17 1.9 23.5 2.06 ;
      RECT 19.17 2.06 19.33 2.33 ;
      RECT 19.52 2.52 22.585 2.68 ;
      RECT 19.52 2.68 19.68 3.56 ;
      RECT 19.52 4 19.68 4.605 ;
      RECT 22.26 0.22 22.42 0.76 ;
      RECT 22.26 3.02 22.42 3.56 ;
      RECT 22.77 0.48 22.93 0.96 ;
      RECT 22.77 0.96 23.145 1.12 ;
      RECT 22.77 2.24 23.145 2.4 ;
      RECT 22.77 2.4 22.93 3.3 ;
      RECT 23.34 0.48 23.5 1.3 ;
      RECT 23.34 2.06 23.5 3.21 ;
      RECT 23.85 0.22 24.01 0.76 ;
      RECT 24.36 0.48 24.52 1.3 ;
      RECT 24.36 2.27 24.52 3.56 ;
    LAYER Via1 ;
      RECT 9.54 2.835 9.73 3.025 ;
      RECT 9.54 3.245 9.73 3.435 ;
      RECT 9.54 3.655 9.73 3.845 ;
      RECT 9.54 4.065 9.73 4.255 ;
      RECT 9.95 2.835 10.14 3.025 ;
      RECT 9.95 3.245 10.14 3.435 ;
      RECT 9.95 3.655 10.14 3.845 ;
      RECT 9.95 4.065 10.14 4.255 ;
      RECT 17.7 2.835 17.89 3.025 ;
      RECT 17.7 3.245 17.89 3.435 ;
      RECT 17.7 3.655 17.89 3.845 ;
      RECT 17.7 4.065 17.89 4.255 ;
      RECT 18.11 2.835 18.3 3.025 ;
      RECT 18.11 3.245 18.3 3.435 ;
      RECT 18.11 3.655 18.3 3.845 ;
      RECT 18.11 4.065 18.3 4.255 ;
    LAYER Metal2 ;
      RECT 8.915 2.77 10.765 4.325 ;
      RECT 17.075 2.77 18.925 4.325 ;
  END
END ubm_bn_aoi21_x1

MACRO ubm_bp_oai21_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_bp_oai21_x1 0 0 ;
  SIZE 24.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.375 1.545 3.085 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 2.375 0.585 3.085 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 2.375 2.505 3.085 ;
    END
  END B1
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 6.155 2.025 6.445 ;
    END
  END CLKB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.36 6.345 3.09 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.33 4 ;
        RECT 5.89 4 6.33 5.025 ;
        RECT 5.89 5.025 13.79 5.465 ;
        RECT 13.35 3.56 14.49 4 ;
        RECT 13.35 4 13.79 5.025 ;
        RECT 14.05 4 14.49 5.025 ;
        RECT 14.05 5.025 21.95 5.465 ;
        RECT 21.51 3.56 24.96 4 ;
        RECT 21.51 4 21.95 5.025 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 0 7.34 24.96 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.87 6.8 2.03 ;
      RECT 0.11 5.58 0.52 5.74 ;
      RECT 0.36 4.35 0.52 5.58 ;
      RECT 0.585 2.47 0.725 2.63 ;
      RECT 0.975 2.47 1.335 2.63 ;
      RECT 1.18 4.35 1.34 5.53 ;
      RECT 1.18 5.53 2.42 5.69 ;
      RECT 1.415 1.12 4.27 1.28 ;
      RECT 1.72 4 1.88 4.67 ;
      RECT 2.025 6.22 4.84 6.38 ;
      RECT 2.26 4.35 2.42 5.53 ;
      RECT 2.505 2.47 2.725 2.63 ;
      RECT 2.77 4.35 2.93 5.58 ;
      RECT 2.77 5.58 3.18 5.74 ;
      RECT 3.52 1.52 5.63 1.68 ;
      RECT 3.52 2.22 4.115 2.38 ;
      RECT 3.955 0.22 4.115 0.795 ;
      RECT 3.955 2.38 4.115 3.3 ;
      RECT 4.11 1.07 4.27 1.12 ;
      RECT 4.11 1.28 4.27 1.33 ;
      RECT 4.16 5.8 5.195 5.96 ;
      RECT 4.495 0.48 4.655 1.52 ;
      RECT 4.495 2.03 4.655 3.21 ;
      RECT 4.495 4 4.655 4.67 ;
      RECT 4.495 6.8 4.655 7.34 ;
      RECT 4.68 6.17 4.84 6.22 ;
      RECT 4.68 6.38 4.84 6.43 ;
      RECT 5.035 0.48 5.195 0.87 ;
      RECT 5.035 0.87 9.92 1.03 ;
      RECT 5.035 2.22 6.32 2.36 ;
      RECT 5.035 2.36 6.135 2.38 ;
      RECT 5.035 2.38 5.195 3.21 ;
      RECT 5.035 4.26 5.195 5.8 ;
      RECT 5.035 5.96 5.195 6.52 ;
      RECT 5.035 6.52 24.315 6.68 ;
      RECT 5.035 6.68 5.195 7.08 ;
      RECT 6.33 3.56 13.35 4 ;
      RECT 6.345 2.8 16.43 2.96 ;
      RECT 6.64 2.03 6.8 2.33 ;
      RECT 6.64 2.33 8.865 2.49 ;
      RECT 9.49 2.77 10.19 2.8 ;
      RECT 9.49 2.96 10.19 3.56 ;
      RECT 9.49 4 10.19 4.325 ;
      RECT 9.76 1.03 9.92 2.295 ;
      RECT 9.76 4.805 9.92 5.025 ;
      RECT 14.49 3.56 21.51 4 ;
      RECT 16.27 2.96 16.43 3.56 ;
      RECT 16.27 4 16.43 4.605 ;
      RECT 16.27 4.605 17.075 4.765 ;
      RECT 16.67 0.22 16.83 3.22 ;
      RECT 16.67 3.22 18.35 3.38 ;
      RECT 17.65 2.77 18.35 3.22 ;
      RECT 17.65 3.38 18.35 3.56 ;
      RECT 17.65 4 18.35 4.325 ;
      RECT 17.92 1.3 24.52 1.46 ;
      RECT 17.92 1.46 18.08 2.295 ;
      RECT 18.925 4.605 19.68 4.765 ;
      RECT 18.975 2.33 19.33 2.49 ;
      RECT 19.17 1.9 23.5 2.06 ;
      RECT 19.17 2.06 19.33 2.33 ;
      RECT 19.52 2.52 22.585 2.68 ;
      RECT 19.52 2.68 19.68 3.56 ;
      RECT 19.52 4 19.68 4.605 ;
      RECT 22.26 0.22 22.42 0.76 ;
      RECT 22.26 3.02 22.42 3.56 ;
      RECT 22.77 0.48 22.93 0.96 ;
      RECT 22.77 0.96 23.145 1.12 ;
      RECT 22.77 2.24 23.145 2.4 ;
      RECT 22.77 2.4 22.93 3.3 ;
      RECT 23.005 5.92 23.805 6.08 ;
      RECT 23.34 0.48 23.5 1.3 ;
      RECT 23.34 2.06 23.5 3.21 ;
      RECT 23.85 0.22 24.01 0.76 ;
      RECT 24.36 0.48 24.52 1.3 ;
      RECT 24.36 2.27 24.52 3.56 ;
    LAYER Via1 ;
      RECT 9.54 2.835 9.73 3.025 ;
      RECT 9.54 3.245 9.73 3.435 ;
      RECT 9.54 3.655 9.73 3.845 ;
      RECT 9.54 4.065 9.73 4.255 ;
      RECT 9.95 2.835 10.14 3.025 ;
      RECT 9.95 3.245 10.14 3.435 ;
      RECT 9.95 3.655 10.14 3.845 ;
      RECT 9.95 4.065 10.14 4.255 ;
      RECT 17.7 2.835 17.89 3.025 ;
      RECT 17.7 3.245 17.89 3.435 ;
      RECT 17.7 3.655 17.89 3.845 ;
      RECT 17.7 4.065 17.89 4.255 ;
      RECT 18.11 2.835 18.3 3.025 ;
      RECT 18.11 3.245 18.3 3.435 ;
      RECT 18.11 3.655 18.3 3.845 ;
      RECT 18.11 4.065 18.3 4.255 ;
    LAYER Metal2 ;
      RECT 8.915 2.77 10.765 4.325 ;
      RECT 17.075 2.77 18.925 4.325 ;
  END
END ubm_bp_oai21_x1

MACRO ubm_pckbuf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_pckbuf_x1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 4.895 1.545 5.605 ;
    END
  END CK
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 2.245 ;
    END
  END CLK
  PIN CLKB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.315 0.585 6.025 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.55 0.56 1.535 ;
      RECT 0.4 2.245 0.56 3.21 ;
      RECT 0.4 4.35 0.56 5.315 ;
      RECT 0.4 6.025 0.56 7.01 ;
      RECT 0.785 1.42 1.65 1.58 ;
      RECT 0.785 6.02 2.73 6.18 ;
      RECT 0.95 0.22 1.11 1.15 ;
      RECT 0.95 2.27 1.11 3.56 ;
      RECT 0.95 4 1.11 5.29 ;
      RECT 0.95 6.41 1.11 7.34 ;
      RECT 1.295 5.28 1.335 5.44 ;
      RECT 1.295 6.38 1.65 6.54 ;
      RECT 1.49 0.48 1.65 1.42 ;
      RECT 1.49 1.58 1.65 3.3 ;
      RECT 1.49 6.54 1.65 7.08 ;
      RECT 1.545 5.28 2.19 5.44 ;
      RECT 2.03 4.26 2.19 5.28 ;
      RECT 2.03 6.18 2.19 7.08 ;
      RECT 2.415 6.83 2.575 7.34 ;
      RECT 2.57 4.26 2.73 6.02 ;
  END
END ubm_pckbuf_x1

MACRO ubm_carry4_st
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_carry4_st 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 5.735 6.825 6.445 ;
    END
  END G0
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 1.88 6.345 2.665 ;
    END
  END P0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 5.315 4.905 6.025 ;
    END
  END G1
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 1.83 4.905 2.665 ;
    END
  END P1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 5.735 2.985 6.445 ;
    END
  END G2
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.88 2.505 2.665 ;
    END
  END P2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 5.315 1.065 6.025 ;
    END
  END G3
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.83 1.065 2.665 ;
    END
  END P3
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 1.88 7.305 2.665 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 5.735 0.585 6.445 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.88 0.52 2.04 ;
      RECT 0.11 5.98 0.375 6.14 ;
      RECT 0.36 0.22 0.52 1.15 ;
      RECT 0.36 2.04 0.52 3.21 ;
      RECT 0.36 4.35 0.52 5.735 ;
      RECT 0.36 5.735 0.375 5.98 ;
      RECT 0.36 6.14 0.375 6.445 ;
      RECT 0.36 6.445 0.52 7.01 ;
      RECT 0.72 1.83 0.855 2.09 ;
      RECT 0.765 5.865 0.855 6.025 ;
      RECT 0.87 0.55 1.03 1.07 ;
      RECT 0.87 1.07 1.71 1.23 ;
      RECT 0.87 4 1.03 4.95 ;
      RECT 0.87 6.41 1.03 6.78 ;
      RECT 0.87 6.78 1.81 6.94 ;
      RECT 0.87 6.94 1.03 7.01 ;
      RECT 1.26 1.83 1.42 1.88 ;
      RECT 1.26 1.88 2.11 2.04 ;
      RECT 1.26 2.04 1.42 2.09 ;
      RECT 1.38 0.22 1.54 0.81 ;
      RECT 1.38 2.27 1.54 3.56 ;
      RECT 1.55 1.23 1.71 1.31 ;
      RECT 1.55 1.31 1.76 1.52 ;
      RECT 1.6 1.52 1.76 1.57 ;
      RECT 1.95 1.37 2.44 1.53 ;
      RECT 1.95 1.53 2.11 1.88 ;
      RECT 2.03 5.98 2.44 6.14 ;
      RECT 2.28 0.55 2.44 1.37 ;
      RECT 2.28 2.95 2.44 3.56 ;
      RECT 2.28 4.35 2.44 5.98 ;
      RECT 2.28 6.14 2.44 7.01 ;
      RECT 2.505 1.88 2.61 2.04 ;
      RECT 2.685 5.98 2.775 6.14 ;
      RECT 2.79 1.37 3.73 1.53 ;
      RECT 2.79 1.53 2.95 3.21 ;
      RECT 2.79 4.35 2.95 4.78 ;
      RECT 2.79 4.78 3.73 4.94 ;
      RECT 2.79 4.94 2.95 5.29 ;
      RECT 2.79 6.75 2.95 7.34 ;
      RECT 3.13 1.88 4.36 2.04 ;
      RECT 3.3 0.22 3.46 1.15 ;
      RECT 3.3 2.27 3.46 3.56 ;
      RECT 3.95 5.98 4.36 6.14 ;
      RECT 4.2 0.22 4.36 1.15 ;
      RECT 4.2 2.04 4.36 3.21 ;
      RECT 4.2 4.35 4.36 5.98 ;
      RECT 4.2 6.14 4.36 7.01 ;
      RECT 4.56 1.83 4.695 2.09 ;
      RECT 4.605 5.865 4.695 6.025 ;
      RECT 4.71 0.55 4.87 1.07 ;
      RECT 4.71 1.07 5.55 1.23 ;
      RECT 4.71 4 4.87 4.95 ;
      RECT 4.71 6.41 4.87 6.78 ;
      RECT 4.71 6.78 5.65 6.94 ;
      RECT 4.71 6.94 4.87 7.01 ;
      RECT 5.1 1.83 5.26 1.88 ;
      RECT 5.1 1.88 5.95 2.04 ;
      RECT 5.1 2.04 5.26 2.09 ;
      RECT 5.22 0.22 5.38 0.81 ;
      RECT 5.22 2.27 5.38 3.56 ;
      RECT 5.39 1.23 5.55 1.31 ;
      RECT 5.39 1.31 5.6 1.52 ;
      RECT 5.44 1.52 5.6 1.57 ;
      RECT 5.79 1.37 6.28 1.53 ;
      RECT 5.79 1.53 5.95 1.88 ;
      RECT 5.87 5.98 6.28 6.14 ;
      RECT 6.12 0.55 6.28 1.37 ;
      RECT 6.12 2.95 6.28 3.56 ;
      RECT 6.12 4.35 6.28 5.98 ;
      RECT 6.12 6.14 6.28 7.01 ;
      RECT 6.345 1.88 6.45 2.04 ;
      RECT 6.525 5.98 6.615 6.14 ;
      RECT 6.63 1.37 7.57 1.53 ;
      RECT 6.63 1.53 6.79 3.21 ;
      RECT 6.63 4.35 6.79 4.78 ;
      RECT 6.63 4.78 7.57 4.94 ;
      RECT 6.63 4.94 6.79 5.29 ;
      RECT 6.63 6.75 6.79 7.34 ;
      RECT 6.97 1.88 7.095 2.04 ;
      RECT 7.14 0.22 7.3 1.15 ;
      RECT 7.14 2.95 7.3 3.56 ;
  END
END ubm_carry4_st

MACRO ubm_carry4_dyn
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ubm_carry4_dyn 0 0 ;
  SIZE 13.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ubm_dh ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 4.895 2.025 5.605 ;
    END
  END G0
  PIN P0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 2.245 ;
    END
  END P0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.535 5.865 2.245 ;
    END
  END G1
  PIN P1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.535 4.425 2.245 ;
    END
  END P1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 4.895 8.745 5.605 ;
    END
  END G2
  PIN P2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.055 1.535 8.265 2.245 ;
    END
  END P2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.375 1.535 12.585 2.245 ;
    END
  END G3
  PIN P3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.935 1.535 11.145 2.245 ;
    END
  END P3
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 4.895 0.585 5.605 ;
    END
  END CI
  PIN CLKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.415 2.375 11.625 3.085 ;
    END
  END CLKB
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 2.375 0.585 3.34 ;
    END
  END CLK
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.895 0.695 12.105 1.405 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0 7.34 13.44 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.02 2.36 1.18 ;
      RECT 0.11 5.98 0.52 6.14 ;
      RECT 0.36 0.48 0.52 1.02 ;
      RECT 0.36 4 0.52 4.54 ;
      RECT 0.36 6.14 0.52 7.01 ;
      RECT 0.425 5.605 0.685 5.64 ;
      RECT 0.585 3.18 8.625 3.34 ;
      RECT 0.585 5.48 0.685 5.605 ;
      RECT 0.87 0.22 1.03 0.795 ;
      RECT 0.87 4.26 1.03 7.01 ;
      RECT 1.105 2.02 1.335 2.18 ;
      RECT 1.44 0.22 1.6 0.795 ;
      RECT 1.44 4.26 1.6 6.03 ;
      RECT 1.44 6.03 3.42 6.19 ;
      RECT 1.44 6.19 1.6 7.01 ;
      RECT 1.785 5.48 1.815 5.605 ;
      RECT 1.785 5.605 2.045 5.64 ;
      RECT 1.95 0.48 2.11 1.02 ;
      RECT 1.95 4 2.11 4.67 ;
      RECT 1.95 6.41 2.11 6.63 ;
      RECT 1.95 6.63 2.53 6.79 ;
      RECT 1.95 6.79 2.11 7.01 ;
      RECT 2.025 5.48 2.045 5.605 ;
      RECT 2.99 1.12 6.26 1.28 ;
      RECT 2.99 5.58 3.4 5.74 ;
      RECT 3.24 4.35 3.4 5.58 ;
      RECT 3.26 6.19 3.42 6.28 ;
      RECT 3.26 6.28 3.705 6.44 ;
      RECT 3.75 4.35 3.91 5.93 ;
      RECT 3.75 5.93 4.42 6.09 ;
      RECT 4.055 1.82 4.215 1.98 ;
      RECT 4.26 0.48 4.42 1.12 ;
      RECT 4.26 4.35 4.42 5.53 ;
      RECT 4.26 5.53 5.5 5.69 ;
      RECT 4.26 6.09 4.42 7.08 ;
      RECT 4.495 2.76 11.415 2.92 ;
      RECT 4.605 6.38 5.215 6.54 ;
      RECT 4.8 0.22 4.96 0.795 ;
      RECT 4.8 4 4.96 4.67 ;
      RECT 4.8 6.8 4.96 7.34 ;
      RECT 5.005 5.88 5.265 6.04 ;
      RECT 5.055 6.04 5.215 6.38 ;
      RECT 5.34 4.35 5.5 5.53 ;
      RECT 5.545 1.82 5.655 1.98 ;
      RECT 5.85 4.35 6.01 5.58 ;
      RECT 5.85 5.58 7.405 5.64 ;
      RECT 5.85 5.64 7.355 5.74 ;
      RECT 6.83 1.02 9.08 1.18 ;
      RECT 6.83 5.98 7.24 6.14 ;
      RECT 7.08 0.48 7.24 1.02 ;
      RECT 7.08 4 7.24 4.54 ;
      RECT 7.08 6.14 7.24 7.01 ;
      RECT 7.145 5.48 7.405 5.58 ;
      RECT 7.59 0.22 7.75 0.795 ;
      RECT 7.59 4.26 7.75 7.01 ;
      RECT 7.825 2.02 8.055 2.18 ;
      RECT 8.16 0.22 8.32 0.795 ;
      RECT 8.16 4.26 8.32 6.03 ;
      RECT 8.16 6.03 10.14 6.19 ;
      RECT 8.16 6.19 8.32 7.01 ;
      RECT 8.505 5.48 8.535 5.605 ;
      RECT 8.505 5.605 8.765 5.64 ;
      RECT 8.67 0.48 8.83 1.02 ;
      RECT 8.67 4 8.83 4.67 ;
      RECT 8.67 6.41 8.83 6.63 ;
      RECT 8.67 6.63 9.25 6.79 ;
      RECT 8.67 6.79 8.83 7.01 ;
      RECT 8.745 5.48 8.765 5.605 ;
      RECT 9.71 1.12 11.895 1.28 ;
      RECT 9.71 5.58 10.12 5.74 ;
      RECT 9.96 4.35 10.12 5.58 ;
      RECT 9.98 6.19 10.14 6.28 ;
      RECT 9.98 6.28 10.425 6.44 ;
      RECT 10.47 4.35 10.63 5.93 ;
      RECT 10.47 5.93 11.14 6.09 ;
      RECT 10.775 1.82 10.935 1.98 ;
      RECT 10.98 0.48 11.14 1.12 ;
      RECT 10.98 4.35 11.14 5.53 ;
      RECT 10.98 5.53 12.22 5.69 ;
      RECT 10.98 6.09 11.14 7.08 ;
      RECT 11.325 6.38 11.935 6.54 ;
      RECT 11.52 0.22 11.68 0.795 ;
      RECT 11.52 4 11.68 4.67 ;
      RECT 11.52 6.8 11.68 7.34 ;
      RECT 11.725 5.88 11.985 6.04 ;
      RECT 11.775 6.04 11.935 6.38 ;
      RECT 12.06 4.35 12.22 5.53 ;
      RECT 12.105 1.12 12.98 1.28 ;
      RECT 12.265 1.82 12.375 1.98 ;
      RECT 12.57 4.35 12.73 5.58 ;
      RECT 12.57 5.58 12.98 5.74 ;
  END
END ubm_carry4_dyn
END LIBRARY
