# Written by yolt from inv_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__inv_1 
    CLASS CORE  ;
    FOREIGN yolt__inv_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 4.080 ;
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
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ; 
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
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.462  ;
        PORT 
            LAYER li1 ;
                RECT 0.835 0.425 1.005 1.105 ; 
                RECT 0.835 1.105 1.235 1.275 ; 
                RECT 0.835 2.125 1.235 2.295 ; 
                RECT 0.835 2.295 1.005 3.655 ; 
                RECT 1.065 1.275 1.235 2.125 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.000 3.995 1.380 4.165 ; 
            RECT 0.375 0.085 0.545 1.275 ; 
            RECT 0.375 2.805 0.545 3.995 ; 
    END 
END yolt__inv_1 
END LIBRARY 

