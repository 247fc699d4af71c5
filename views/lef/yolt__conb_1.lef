# Written by yolt from conb_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__conb_1 
    CLASS CORE  ;
    FOREIGN yolt__conb_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.126  ;
        ANTENNADIFFAREA 0.2352  ;
        PORT 
            LAYER li1 ;
                RECT 0.375 1.785 1.695 1.955 ; 
                RECT 0.375 1.955 0.545 3.315 ; 
                RECT 0.605 1.445 0.775 1.785 ; 
                RECT 1.295 2.805 1.695 2.975 ; 
                RECT 1.295 2.975 1.465 3.315 ; 
                RECT 1.525 1.955 1.695 2.805 ; 
        END 
    END HI 
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.126  ;
        ANTENNADIFFAREA 0.2352  ;
        PORT 
            LAYER li1 ;
                RECT 0.375 0.765 0.545 1.275 ; 
                RECT 1.065 2.125 1.235 2.635 ; 
                RECT 1.295 0.765 1.465 1.275 ; 
            LAYER met1 ;
                RECT 0.315 0.735 0.620 0.780 ; 
                RECT 0.315 0.780 1.525 0.920 ; 
                RECT 0.315 0.920 0.620 0.965 ; 
                RECT 1.005 2.095 1.295 2.325 ; 
                RECT 1.080 0.920 1.525 0.965 ; 
                RECT 1.080 0.965 1.220 2.095 ; 
                RECT 1.220 0.735 1.525 0.780 ; 
        END 
    END LO 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 1.840 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 2.030 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 1.840 4.320 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.000 3.995 1.840 4.165 ; 
            RECT 0.835 0.085 1.005 1.275 ; 
            RECT 0.835 2.805 1.005 3.995 ; 
    END 
END yolt__conb_1 
END LIBRARY 

