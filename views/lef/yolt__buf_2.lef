# Written by yolt from buf_2.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__buf_2 
    CLASS CORE  ;
    FOREIGN yolt__buf_2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.159  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 1.785 0.555 1.955 ; 
                RECT 0.385 1.445 0.555 1.785 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
                RECT 0.605 -0.085 0.775 0.085 ; 
                RECT 1.065 -0.085 1.235 0.085 ; 
                RECT 1.525 -0.085 1.695 0.085 ; 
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
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
                RECT 0.605 3.995 0.775 4.165 ; 
                RECT 1.065 3.995 1.235 4.165 ; 
                RECT 1.525 3.995 1.695 4.165 ; 
        END 
    END VPWR 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.4455  ;
        PORT 
            LAYER li1 ;
                RECT 1.065 0.425 1.240 0.595 ; 
                RECT 1.070 0.595 1.240 1.275 ; 
                RECT 1.070 2.805 1.240 3.655 ; 
            LAYER met1 ;
                RECT 1.010 1.075 1.300 1.305 ; 
                RECT 1.010 2.775 1.300 3.005 ; 
                RECT 1.085 1.305 1.225 2.775 ; 
            LAYER mcon ;
                RECT 1.070 1.105 1.240 1.275 ; 
                RECT 1.070 2.805 1.240 2.975 ; 
        END 
    END X 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.000 3.995 1.840 4.165 ; 
            RECT 0.175 0.765 0.345 1.275 ; 
            RECT 0.175 2.465 1.030 2.635 ; 
            RECT 0.175 2.635 0.345 3.315 ; 
            RECT 0.595 0.085 0.765 1.275 ; 
            RECT 0.595 2.125 1.030 2.465 ; 
            RECT 0.595 2.805 0.765 3.995 ; 
            RECT 0.860 1.785 1.450 1.955 ; 
            RECT 0.860 1.955 1.030 2.125 ; 
            RECT 1.280 1.445 1.450 1.785 ; 
            RECT 1.490 0.085 1.660 1.275 ; 
            RECT 1.490 2.805 1.660 3.995 ; 
        LAYER met1 ;
            RECT 0.115 0.905 0.405 1.120 ; 
            RECT 0.115 1.120 0.750 1.135 ; 
            RECT 0.190 1.135 0.750 1.260 ; 
            RECT 0.535 2.095 0.825 2.325 ; 
            RECT 0.610 1.260 0.750 2.095 ; 
        LAYER mcon ;
            RECT 0.175 0.935 0.345 1.105 ; 
            RECT 0.595 2.125 0.765 2.295 ; 
    END 
END yolt__buf_2 
END LIBRARY 

