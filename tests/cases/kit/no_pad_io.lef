# Case: a garbled pad library; it holds no macro of class PAD INPUT, OUTPUT or INOUT.
VERSION 5.7 ;

MACRO pad_filler
    CLASS PAD SPACER ;
    SIZE 5.000 BY 180.000 ;
END pad_filler

MACRO pad_vdd
    CLASS PAD POWER ;
    SIZE 80.000 BY 180.000 ;
END pad_vdd

END LIBRARY
