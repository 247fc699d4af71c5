VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO yolt__cuts
  CLASS CORE ;
  FOREIGN yolt__cuts 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE yolt12t ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.425 0.545 ;
      LAYER met1 ;
        RECT 0.315 2.775 0.605 3.005 ;
      LAYER mcon ;
        RECT 0.375 2.805 0.545 2.975 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
      LAYER mcon ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 3.995 0.775 4.165 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.375 0.425 0.545 1.955 ;
    LAYER met1 ;
      RECT 0.315 1.075 0.605 1.305 ;
    LAYER mcon ;
      RECT 0.375 1.105 0.545 1.275 ;
  END
END yolt__cuts
END LIBRARY
