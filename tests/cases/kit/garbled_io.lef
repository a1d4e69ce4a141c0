# Case: a garbled file; a pad macro's SIZE line does not parse.
VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    SIZE 8O.000 BY 180.000 ;
END pad_out

END LIBRARY
