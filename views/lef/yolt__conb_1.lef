# Written by yolt from conb_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__conb_1 
    CLASS CORE  ;
    FOREIGN yolt__conb_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.126  ;
        ANTENNADIFFAREA 0.1134  ;
        PORT 
            LAYER li1 ;
                RECT 0.385 1.445 0.555 1.955 ; 
                RECT 0.595 2.805 0.765 3.485 ; 
                RECT 0.595 3.485 0.775 3.655 ; 
            LAYER met1 ;
                RECT 0.325 1.755 0.615 1.985 ; 
                RECT 0.400 1.985 0.540 2.775 ; 
                RECT 0.400 2.775 0.825 2.960 ; 
                RECT 0.535 2.960 0.825 3.005 ; 
            LAYER mcon ;
                RECT 0.385 1.785 0.555 1.955 ; 
                RECT 0.595 2.805 0.765 2.975 ; 
        END 
    END HI 
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.126  ;
        ANTENNADIFFAREA 0.1134  ;
        PORT 
            LAYER li1 ;
                RECT 0.595 0.425 0.775 0.595 ; 
                RECT 0.595 0.595 0.765 1.275 ; 
                RECT 0.805 2.125 0.975 2.635 ; 
            LAYER met1 ;
                RECT 0.535 1.075 0.825 1.305 ; 
                RECT 0.610 1.305 0.750 1.460 ; 
                RECT 0.610 1.460 0.960 1.600 ; 
                RECT 0.745 2.095 1.035 2.325 ; 
                RECT 0.820 1.600 0.960 2.095 ; 
            LAYER mcon ;
                RECT 0.595 1.105 0.765 1.275 ; 
                RECT 0.805 2.125 0.975 2.295 ; 
        END 
    END LO 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
                RECT 0.605 -0.085 0.775 0.085 ; 
                RECT 1.065 -0.085 1.235 0.085 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 1.380 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 1.570 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 1.380 4.320 ; 
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
                RECT 0.605 3.995 0.775 4.165 ; 
                RECT 1.065 3.995 1.235 4.165 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.000 3.995 1.380 4.165 ; 
            RECT 0.175 0.085 0.345 1.275 ; 
            RECT 0.175 2.805 0.345 3.995 ; 
            RECT 1.015 0.085 1.185 1.275 ; 
            RECT 1.015 2.805 1.185 3.995 ; 
    END 
END yolt__conb_1 
END LIBRARY 

