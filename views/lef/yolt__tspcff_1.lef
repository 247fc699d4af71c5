# Written by yolt from tspcff_1.sp (yolt cell)
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO yolt__tspcff_1 
    CLASS CORE  ;
    FOREIGN yolt__tspcff_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.140 BY 4.080 ;
    SYMMETRY X Y ;
    SITE yolt12t ;
    PIN CLK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.2865  ;
        PORT 
            LAYER li1 ;
                RECT 0.860 2.125 1.030 2.465 ; 
                RECT 0.860 2.465 2.155 2.635 ; 
                RECT 1.985 1.785 2.390 1.955 ; 
                RECT 1.985 1.955 2.155 2.465 ; 
                RECT 2.220 1.445 2.390 1.785 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.189  ;
        PORT 
            LAYER li1 ;
                RECT 2.695 2.125 2.865 2.295 ; 
                RECT 2.695 2.295 3.755 2.465 ; 
                RECT 2.695 2.465 2.865 2.635 ; 
                RECT 3.365 2.125 3.755 2.295 ; 
                RECT 3.585 2.465 3.755 2.635 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.429  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.425 0.345 0.595 ; 
                RECT 0.175 0.595 0.345 1.275 ; 
                RECT 0.175 2.125 0.345 3.655 ; 
            LAYER met1 ;
                RECT 0.115 1.075 0.405 1.305 ; 
                RECT 0.115 2.095 0.405 2.325 ; 
                RECT 0.190 1.305 0.330 2.095 ; 
            LAYER mcon ;
                RECT 0.175 1.105 0.345 1.275 ; 
                RECT 0.175 2.125 0.345 2.295 ; 
        END 
    END Q 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 4.140 0.240 ; 
            LAYER mcon ;
                RECT 0.145 -0.085 0.315 0.085 ; 
                RECT 0.605 -0.085 0.775 0.085 ; 
                RECT 1.065 -0.085 1.235 0.085 ; 
                RECT 1.525 -0.085 1.695 0.085 ; 
                RECT 1.985 -0.085 2.155 0.085 ; 
                RECT 2.445 -0.085 2.615 0.085 ; 
                RECT 2.905 -0.085 3.075 0.085 ; 
                RECT 3.365 -0.085 3.535 0.085 ; 
                RECT 3.825 -0.085 3.995 0.085 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.000 4.140 1.765 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.765 4.330 4.270 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.840 4.140 4.320 ; 
            LAYER mcon ;
                RECT 0.145 3.995 0.315 4.165 ; 
                RECT 0.605 3.995 0.775 4.165 ; 
                RECT 1.065 3.995 1.235 4.165 ; 
                RECT 1.525 3.995 1.695 4.165 ; 
                RECT 1.985 3.995 2.155 4.165 ; 
                RECT 2.445 3.995 2.615 4.165 ; 
                RECT 2.905 3.995 3.075 4.165 ; 
                RECT 3.365 3.995 3.535 4.165 ; 
                RECT 3.825 3.995 3.995 4.165 ; 
        END 
    END VPWR 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 4.140 0.085 ; 
            RECT 0.000 3.995 4.140 4.165 ; 
            RECT 0.385 1.445 0.555 1.785 ; 
            RECT 0.385 1.785 0.765 1.955 ; 
            RECT 0.595 0.085 0.765 1.275 ; 
            RECT 0.595 2.805 0.765 3.995 ; 
            RECT 1.070 0.765 1.240 1.275 ; 
            RECT 1.070 2.805 1.240 3.315 ; 
            RECT 1.280 1.445 1.450 1.785 ; 
            RECT 1.280 1.785 1.660 1.955 ; 
            RECT 1.490 0.765 1.660 1.275 ; 
            RECT 1.490 1.955 1.660 2.295 ; 
            RECT 2.010 0.765 2.180 1.275 ; 
            RECT 2.010 2.805 2.180 3.315 ; 
            RECT 2.430 0.765 2.600 1.275 ; 
            RECT 2.430 2.805 2.600 3.315 ; 
            RECT 2.905 0.765 3.075 1.275 ; 
            RECT 2.905 2.805 3.075 3.995 ; 
            RECT 3.140 1.445 3.310 1.955 ; 
            RECT 3.375 0.085 3.545 1.275 ; 
            RECT 3.375 2.805 3.545 3.315 ; 
            RECT 3.795 0.765 3.965 1.275 ; 
        LAYER met1 ;
            RECT 0.535 1.755 0.825 1.985 ; 
            RECT 0.610 0.780 2.240 0.920 ; 
            RECT 0.610 0.920 0.750 1.755 ; 
            RECT 0.610 1.985 0.750 3.160 ; 
            RECT 0.610 3.160 1.645 3.300 ; 
            RECT 1.010 2.775 1.300 3.005 ; 
            RECT 1.085 1.800 1.435 1.940 ; 
            RECT 1.085 1.940 1.225 2.775 ; 
            RECT 1.295 1.630 1.680 1.770 ; 
            RECT 1.295 1.770 1.435 1.800 ; 
            RECT 1.430 1.075 1.720 1.305 ; 
            RECT 1.430 2.095 1.720 2.325 ; 
            RECT 1.505 1.305 1.645 1.460 ; 
            RECT 1.505 1.460 3.370 1.600 ; 
            RECT 1.505 1.600 1.680 1.630 ; 
            RECT 1.505 2.325 1.645 2.480 ; 
            RECT 1.505 2.480 3.950 2.620 ; 
            RECT 1.505 2.820 3.605 2.960 ; 
            RECT 1.505 2.960 1.645 3.160 ; 
            RECT 1.910 0.735 2.240 0.780 ; 
            RECT 1.910 0.920 2.240 0.965 ; 
            RECT 1.950 3.115 2.240 3.160 ; 
            RECT 1.950 3.160 3.950 3.300 ; 
            RECT 1.950 3.300 2.240 3.345 ; 
            RECT 3.060 1.415 3.370 1.460 ; 
            RECT 3.060 1.600 3.370 1.645 ; 
            RECT 3.295 2.775 3.605 2.820 ; 
            RECT 3.295 2.960 3.605 3.005 ; 
            RECT 3.735 1.075 4.025 1.305 ; 
            RECT 3.810 1.305 3.950 2.480 ; 
            RECT 3.810 2.620 3.950 3.160 ; 
        LAYER mcon ;
            RECT 2.010 0.765 2.180 0.935 ; 
            RECT 1.490 1.105 1.660 1.275 ; 
            RECT 3.795 1.105 3.965 1.275 ; 
            RECT 3.140 1.445 3.310 1.615 ; 
            RECT 0.595 1.785 0.765 1.955 ; 
            RECT 1.490 2.125 1.660 2.295 ; 
            RECT 1.070 2.805 1.240 2.975 ; 
            RECT 3.375 2.805 3.545 2.975 ; 
            RECT 2.010 3.145 2.180 3.315 ; 
    END 
END yolt__tspcff_1 
END LIBRARY 

