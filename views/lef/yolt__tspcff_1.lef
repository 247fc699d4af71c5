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
        ANTENNAGATEAREA 0.252  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 2.465 0.975 2.635 ; 
                RECT 0.805 1.955 0.975 2.465 ; 
                RECT 2.165 1.445 2.335 1.955 ; 
            LAYER met1 ;
                RECT 0.745 1.925 2.395 1.940 ; 
                RECT 0.745 1.940 1.035 2.155 ; 
                RECT 0.820 1.800 2.395 1.925 ; 
                RECT 2.105 1.755 2.395 1.800 ; 
                RECT 2.105 1.940 2.395 1.985 ; 
            LAYER mcon ;
                RECT 2.165 1.785 2.335 1.955 ; 
                RECT 0.805 1.955 0.975 2.125 ; 
        END 
    END CLK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.126  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 1.785 0.555 1.955 ; 
                RECT 0.385 1.445 0.555 1.785 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.429  ;
        PORT 
            LAYER li1 ;
                RECT 3.735 0.425 3.905 1.275 ; 
                RECT 3.735 2.125 3.995 2.295 ; 
                RECT 3.735 2.295 3.905 3.655 ; 
            LAYER met1 ;
                RECT 3.675 1.075 3.965 1.305 ; 
                RECT 3.750 1.305 3.890 1.460 ; 
                RECT 3.750 1.460 3.980 1.600 ; 
                RECT 3.765 2.095 4.055 2.325 ; 
                RECT 3.840 1.600 3.980 2.095 ; 
            LAYER mcon ;
                RECT 3.735 1.105 3.905 1.275 ; 
                RECT 3.825 2.125 3.995 2.295 ; 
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
            RECT 0.175 0.765 0.345 1.275 ; 
            RECT 0.175 2.805 0.345 3.995 ; 
            RECT 0.595 0.085 0.765 1.275 ; 
            RECT 0.595 2.805 0.765 3.315 ; 
            RECT 0.805 1.445 1.395 1.615 ; 
            RECT 1.015 0.765 1.185 1.275 ; 
            RECT 1.015 2.805 1.395 2.975 ; 
            RECT 1.015 2.975 1.185 3.315 ; 
            RECT 1.225 1.615 1.395 2.805 ; 
            RECT 1.435 0.765 1.605 1.275 ; 
            RECT 1.740 1.445 1.910 2.465 ; 
            RECT 1.740 2.465 2.755 2.635 ; 
            RECT 1.955 0.765 2.125 1.275 ; 
            RECT 1.955 2.635 2.125 3.315 ; 
            RECT 2.375 0.765 2.545 1.275 ; 
            RECT 2.375 2.805 2.545 3.995 ; 
            RECT 2.585 2.125 2.755 2.465 ; 
            RECT 2.795 0.085 2.965 1.275 ; 
            RECT 2.795 2.805 2.965 3.315 ; 
            RECT 3.315 0.085 3.485 1.275 ; 
            RECT 3.315 2.975 3.485 3.995 ; 
            RECT 3.365 1.785 3.695 1.955 ; 
            RECT 3.525 1.445 3.695 1.785 ; 
        LAYER met1 ;
            RECT 0.115 0.905 0.405 1.120 ; 
            RECT 0.115 1.120 0.540 1.135 ; 
            RECT 0.190 1.135 0.540 1.260 ; 
            RECT 0.400 1.260 0.540 1.460 ; 
            RECT 0.400 1.460 1.035 1.600 ; 
            RECT 0.745 1.415 1.035 1.460 ; 
            RECT 0.745 1.600 1.035 1.645 ; 
            RECT 1.375 0.905 1.665 1.135 ; 
            RECT 1.450 1.135 1.590 1.415 ; 
            RECT 1.450 1.415 1.970 1.600 ; 
            RECT 1.590 1.600 1.970 1.645 ; 
            RECT 1.895 0.905 2.185 1.120 ; 
            RECT 1.895 1.120 2.320 1.135 ; 
            RECT 1.970 1.135 2.320 1.260 ; 
            RECT 2.180 1.260 2.320 1.460 ; 
            RECT 2.180 1.460 2.740 1.600 ; 
            RECT 2.600 1.600 2.740 1.800 ; 
            RECT 2.600 1.800 3.595 1.940 ; 
            RECT 2.735 2.775 3.025 3.005 ; 
            RECT 2.810 1.940 2.950 2.775 ; 
            RECT 3.265 1.755 3.595 1.800 ; 
            RECT 3.265 1.940 3.595 1.985 ; 
        LAYER mcon ;
            RECT 0.175 0.935 0.345 1.105 ; 
            RECT 1.435 0.935 1.605 1.105 ; 
            RECT 1.955 0.935 2.125 1.105 ; 
            RECT 0.805 1.445 0.975 1.615 ; 
            RECT 1.740 1.445 1.910 1.615 ; 
            RECT 3.365 1.785 3.535 1.955 ; 
            RECT 2.795 2.805 2.965 2.975 ; 
    END 
END yolt__tspcff_1 
END LIBRARY 

