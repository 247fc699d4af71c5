# Test input for yolt char: the size of yolt__conb_1 only
MACRO yolt__conb_1
    CLASS CORE ;
    SIZE 1.840 BY 4.080 ;
    SITE yolt12t ;
END yolt__conb_1
