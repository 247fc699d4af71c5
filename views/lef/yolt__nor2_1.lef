# Written by yolt from nor2_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__nor2_1 
    CLASS CORE  ;
    FOREIGN yolt__nor2_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.2475  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 1.445 0.775 1.955 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.2475  ;
        PORT 
            LAYER li1 ;
                RECT 1.065 2.125 1.235 2.635 ; 
        END 
    END B 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.644  ;
        PORT 
            LAYER li1 ;
                RECT 0.375 0.425 0.545 1.275 ; 
                RECT 1.295 0.425 1.465 1.785 ; 
                RECT 1.295 1.785 1.695 1.955 ; 
                RECT 1.295 2.805 1.695 2.975 ; 
                RECT 1.295 2.975 1.465 3.655 ; 
                RECT 1.525 1.955 1.695 2.805 ; 
            LAYER met1 ;
                RECT 0.315 0.395 0.620 0.440 ; 
                RECT 0.315 0.440 1.525 0.580 ; 
                RECT 0.315 0.580 0.620 0.625 ; 
                RECT 1.220 0.395 1.525 0.440 ; 
                RECT 1.220 0.580 1.525 0.625 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.000 3.995 1.840 4.165 ; 
            RECT 0.375 2.805 0.545 3.995 ; 
            RECT 0.835 0.085 1.005 1.275 ; 
            RECT 0.835 2.805 1.005 3.655 ; 
    END 
END yolt__nor2_1 
END LIBRARY 

