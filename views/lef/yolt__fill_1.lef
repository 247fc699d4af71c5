# Written by yolt from fill_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__fill_1 
    CLASS CORE SPACER ;
    FOREIGN yolt__fill_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.460 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 0.460 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 0.460 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 0.650 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 0.460 4.320 ; 
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 0.460 0.085 ; 
            RECT 0.000 3.995 0.460 4.165 ; 
    END 
END yolt__fill_1 
END LIBRARY 

