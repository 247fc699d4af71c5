# Test input for yolt char: the size of yolt__inv_1 only
MACRO yolt__inv_1
    CLASS CORE ;
    SIZE 1.380 BY 4.080 ;
    SITE yolt12t ;
END yolt__inv_1
