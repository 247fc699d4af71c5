# Written by yolt from tspcff_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__tspcff_1 
    CLASS CORE  ;
    FOREIGN yolt__tspcff_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.140 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.39  ;
        PORT 
            LAYER li1 ;
                RECT 1.745 1.445 1.915 1.785 ; 
                RECT 1.745 1.785 3.275 1.955 ; 
                RECT 3.105 1.445 3.275 1.785 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.1605  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 2.125 0.975 2.295 ; 
                RECT 0.805 2.295 0.975 2.635 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.2782  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 2.805 0.345 2.975 ; 
                RECT 0.175 0.765 0.345 1.275 ; 
                RECT 0.175 2.125 0.345 2.805 ; 
                RECT 0.175 2.975 0.345 3.655 ; 
            LAYER met1 ;
                RECT 0.115 1.075 0.405 1.305 ; 
                RECT 0.115 2.095 0.405 2.325 ; 
                RECT 0.190 1.305 0.330 2.095 ; 
            LAYER mcon ;
                RECT 0.175 1.105 0.345 1.275 ; 
                RECT 0.175 2.125 0.345 2.295 ; 
        END 
    END Q 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 4.140 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
                RECT 0.605 -0.085 0.775 0.085 ; 
                RECT 1.065 -0.085 1.235 0.085 ; 
                RECT 1.525 -0.085 1.695 0.085 ; 
                RECT 1.985 -0.085 2.155 0.085 ; 
                RECT 2.445 -0.085 2.615 0.085 ; 
                RECT 2.905 -0.085 3.075 0.085 ; 
                RECT 3.365 -0.085 3.535 0.085 ; 
                RECT 3.825 -0.085 3.995 0.085 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 4.140 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 4.330 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 4.140 4.320 ; 
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
                RECT 0.605 3.995 0.775 4.165 ; 
                RECT 1.065 3.995 1.235 4.165 ; 
                RECT 1.525 3.995 1.695 4.165 ; 
                RECT 1.985 3.995 2.155 4.165 ; 
                RECT 2.445 3.995 2.615 4.165 ; 
                RECT 2.905 3.995 3.075 4.165 ; 
                RECT 3.365 3.995 3.535 4.165 ; 
                RECT 3.825 3.995 3.995 4.165 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 4.140 0.085 ; 
            RECT 0.000 3.995 4.140 4.165 ; 
            RECT 0.385 1.445 0.765 1.615 ; 
            RECT 0.385 1.615 0.555 1.955 ; 
            RECT 0.595 0.085 0.765 1.275 ; 
            RECT 0.595 2.805 0.765 3.995 ; 
            RECT 1.015 0.765 1.185 1.785 ; 
            RECT 1.015 1.785 1.465 1.955 ; 
            RECT 1.015 2.805 1.705 2.975 ; 
            RECT 1.015 2.975 1.185 3.655 ; 
            RECT 1.295 1.955 1.465 2.465 ; 
            RECT 1.295 2.465 2.335 2.635 ; 
            RECT 1.535 0.085 1.705 1.275 ; 
            RECT 1.535 2.975 1.705 3.655 ; 
            RECT 1.955 0.425 2.125 1.275 ; 
            RECT 1.955 2.635 2.125 3.655 ; 
            RECT 2.165 2.125 2.335 2.465 ; 
            RECT 2.375 0.425 2.545 1.275 ; 
            RECT 2.895 0.425 3.065 1.275 ; 
            RECT 2.895 2.465 3.695 2.635 ; 
            RECT 2.895 2.635 3.065 3.655 ; 
            RECT 3.315 0.425 3.485 1.275 ; 
            RECT 3.315 2.125 3.695 2.465 ; 
            RECT 3.315 2.805 3.485 3.995 ; 
            RECT 3.735 0.085 3.905 1.275 ; 
            RECT 3.735 2.805 3.905 3.655 ; 
        LAYER met1 ;
            RECT 0.535 1.415 0.825 1.460 ; 
            RECT 0.535 1.460 3.050 1.600 ; 
            RECT 0.535 1.600 0.825 1.645 ; 
            RECT 2.315 0.735 2.685 0.780 ; 
            RECT 2.315 0.780 3.470 0.920 ; 
            RECT 2.315 0.920 2.685 0.965 ; 
            RECT 2.835 1.075 3.125 1.305 ; 
            RECT 2.910 1.305 3.050 1.460 ; 
            RECT 2.910 1.600 3.050 2.820 ; 
            RECT 2.910 2.820 3.965 2.960 ; 
            RECT 3.255 2.095 3.545 2.325 ; 
            RECT 3.330 0.920 3.470 2.095 ; 
            RECT 3.675 2.775 3.965 2.820 ; 
            RECT 3.675 2.960 3.965 3.005 ; 
        LAYER mcon ;
            RECT 2.375 0.765 2.545 0.935 ; 
            RECT 2.895 1.105 3.065 1.275 ; 
            RECT 0.595 1.445 0.765 1.615 ; 
            RECT 3.315 2.125 3.485 2.295 ; 
            RECT 3.735 2.805 3.905 2.975 ; 
    END 
END yolt__tspcff_1 
END LIBRARY 

