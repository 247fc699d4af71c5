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
                RECT 0.145 1.445 0.555 1.615 ; 
                RECT 0.385 1.615 0.555 1.955 ; 
        END 
    END A 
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
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.429  ;
        PORT 
            LAYER li1 ;
                RECT 0.595 0.425 0.765 1.105 ; 
                RECT 0.595 1.105 1.005 1.275 ; 
                RECT 0.595 2.125 1.005 2.295 ; 
                RECT 0.595 2.295 0.765 3.655 ; 
                RECT 0.835 1.275 1.005 2.125 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ; 
            RECT 0.000 3.995 1.380 4.165 ; 
            RECT 0.175 0.085 0.345 1.275 ; 
            RECT 0.175 2.805 0.345 3.995 ; 
    END 
END yolt__inv_1 
END LIBRARY 

