# Written by yolt from nand2_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__nand2_1 
    CLASS CORE  ;
    FOREIGN yolt__nand2_1 0.000 0.000 ;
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
        ANTENNADIFFAREA 0.742  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 1.105 0.545 1.275 ; 
                RECT 0.145 1.275 0.315 2.805 ; 
                RECT 0.145 2.805 0.545 2.975 ; 
                RECT 0.375 0.425 0.545 1.105 ; 
                RECT 0.375 2.975 0.545 3.655 ; 
                RECT 1.295 2.805 1.465 3.655 ; 
            LAYER met1 ;
                RECT 0.315 2.775 0.620 2.820 ; 
                RECT 0.315 2.820 1.525 2.960 ; 
                RECT 0.315 2.960 0.620 3.005 ; 
                RECT 1.220 2.775 1.525 2.820 ; 
                RECT 1.220 2.960 1.525 3.005 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.000 3.995 1.840 4.165 ; 
            RECT 0.835 0.425 1.005 1.275 ; 
            RECT 0.835 2.805 1.005 3.995 ; 
            RECT 1.295 0.085 1.465 1.275 ; 
    END 
END yolt__nand2_1 
END LIBRARY 

