# Written by yolt from buf_2.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__buf_2 
    CLASS CORE  ;
    FOREIGN yolt__buf_2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.159  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 1.445 0.775 1.955 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 2.300 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 2.490 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 2.300 4.320 ; 
        END 
    END VPWR 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.5115  ;
        PORT 
            LAYER li1 ;
                RECT 1.295 0.425 1.465 1.275 ; 
                RECT 1.295 2.805 1.465 3.655 ; 
                RECT 1.525 2.295 1.695 2.635 ; 
            LAYER met1 ;
                RECT 1.235 1.075 1.525 1.305 ; 
                RECT 1.235 2.775 1.525 3.005 ; 
                RECT 1.310 1.305 1.450 2.265 ; 
                RECT 1.310 2.265 1.755 2.495 ; 
                RECT 1.310 2.495 1.450 2.775 ; 
        END 
    END X 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.300 0.085 ; 
            RECT 0.000 3.995 2.300 4.165 ; 
            RECT 0.145 1.105 0.545 1.275 ; 
            RECT 0.145 1.275 0.315 2.465 ; 
            RECT 0.145 2.465 1.235 2.635 ; 
            RECT 0.375 0.765 0.545 1.105 ; 
            RECT 0.375 2.635 0.545 3.315 ; 
            RECT 0.835 0.085 1.005 1.275 ; 
            RECT 0.835 2.805 1.005 3.995 ; 
            RECT 1.065 1.785 1.695 1.955 ; 
            RECT 1.065 1.955 1.235 2.465 ; 
            RECT 1.525 1.445 1.695 1.785 ; 
            RECT 1.755 0.085 1.925 1.275 ; 
            RECT 1.755 2.805 1.925 3.995 ; 
    END 
END yolt__buf_2 
END LIBRARY 

