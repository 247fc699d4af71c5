# Written by yolt from inv_4.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__inv_4 
    CLASS CORE  ;
    FOREIGN yolt__inv_4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.99  ;
        PORT 
            LAYER li1 ;
                RECT 0.385 1.445 0.555 2.125 ; 
                RECT 0.385 2.125 0.975 2.295 ; 
                RECT 0.805 1.785 1.450 1.955 ; 
                RECT 0.805 1.955 0.975 2.125 ; 
                RECT 0.805 2.295 0.975 2.635 ; 
                RECT 1.280 1.445 1.450 1.785 ; 
                RECT 1.280 1.955 1.450 2.125 ; 
                RECT 1.280 2.125 1.870 2.295 ; 
                RECT 1.700 2.295 1.870 2.635 ; 
        END 
    END A 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
                RECT 0.605 -0.085 0.775 0.085 ; 
                RECT 1.065 -0.085 1.235 0.085 ; 
                RECT 1.525 -0.085 1.695 0.085 ; 
                RECT 1.985 -0.085 2.155 0.085 ; 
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
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
                RECT 0.605 3.995 0.775 4.165 ; 
                RECT 1.065 3.995 1.235 4.165 ; 
                RECT 1.525 3.995 1.695 4.165 ; 
                RECT 1.985 3.995 2.155 4.165 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 1.047275  ;
        PORT 
            LAYER li1 ;
                RECT 0.595 2.805 0.775 2.975 ; 
                RECT 0.595 2.975 0.765 3.655 ; 
                RECT 1.015 0.425 1.185 1.275 ; 
                RECT 1.490 2.805 1.660 3.655 ; 
                RECT 1.910 0.425 2.080 1.275 ; 
            LAYER met1 ;
                RECT 0.545 2.775 0.835 2.820 ; 
                RECT 0.545 2.820 1.720 2.960 ; 
                RECT 0.545 2.960 0.835 3.005 ; 
                RECT 0.620 1.120 2.140 1.260 ; 
                RECT 0.620 1.260 0.760 2.775 ; 
                RECT 0.955 1.075 1.295 1.120 ; 
                RECT 0.955 1.260 1.295 1.305 ; 
                RECT 1.430 2.775 1.720 2.820 ; 
                RECT 1.430 2.960 1.720 3.005 ; 
                RECT 1.850 1.075 2.140 1.120 ; 
                RECT 1.850 1.260 2.140 1.305 ; 
            LAYER mcon ;
                RECT 1.015 1.105 1.185 1.275 ; 
                RECT 1.910 1.105 2.080 1.275 ; 
                RECT 0.605 2.805 0.775 2.975 ; 
                RECT 1.490 2.805 1.660 2.975 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.300 0.085 ; 
            RECT 0.000 3.995 2.300 4.165 ; 
            RECT 0.175 2.805 0.345 3.995 ; 
            RECT 0.595 0.085 0.765 1.275 ; 
            RECT 1.015 2.805 1.185 3.995 ; 
            RECT 1.490 0.085 1.660 1.275 ; 
            RECT 1.910 2.805 2.080 3.995 ; 
    END 
END yolt__inv_4 
END LIBRARY 

