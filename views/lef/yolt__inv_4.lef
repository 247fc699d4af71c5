# Written by yolt from inv_4.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__inv_4 
    CLASS CORE  ;
    FOREIGN yolt__inv_4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.99  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 1.445 1.695 1.615 ; 
                RECT 0.605 1.615 0.775 2.125 ; 
                RECT 0.605 2.125 2.155 2.295 ; 
                RECT 1.065 2.295 1.235 2.635 ; 
                RECT 1.525 1.615 1.695 1.955 ; 
                RECT 1.985 2.295 2.155 2.635 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.760 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 2.760 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 2.950 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 2.760 4.320 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 1.409575  ;
        PORT 
            LAYER li1 ;
                RECT 0.375 2.805 0.545 3.655 ; 
                RECT 1.295 0.425 1.465 1.275 ; 
                RECT 1.295 2.805 1.465 3.655 ; 
                RECT 2.215 0.425 2.385 1.785 ; 
                RECT 2.215 1.785 2.615 1.955 ; 
                RECT 2.215 2.805 2.615 2.975 ; 
                RECT 2.215 2.975 2.385 3.655 ; 
                RECT 2.445 1.955 2.615 2.805 ; 
            LAYER met1 ;
                RECT 0.315 2.775 0.620 2.820 ; 
                RECT 0.315 2.820 2.445 2.960 ; 
                RECT 0.315 2.960 0.620 3.005 ; 
                RECT 1.220 2.775 1.540 2.820 ; 
                RECT 1.220 2.960 1.540 3.005 ; 
                RECT 1.235 0.395 1.540 0.440 ; 
                RECT 1.235 0.440 2.445 0.580 ; 
                RECT 1.235 0.580 1.540 0.625 ; 
                RECT 2.140 0.395 2.445 0.440 ; 
                RECT 2.140 0.580 2.445 0.625 ; 
                RECT 2.140 2.775 2.445 2.820 ; 
                RECT 2.140 2.960 2.445 3.005 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.000 3.995 2.760 4.165 ; 
            RECT 0.835 0.085 1.005 1.275 ; 
            RECT 0.835 2.805 1.005 3.995 ; 
            RECT 1.755 0.085 1.925 1.275 ; 
            RECT 1.755 2.805 1.925 3.995 ; 
    END 
END yolt__inv_4 
END LIBRARY 

