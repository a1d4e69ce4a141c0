# Case: two pad macros that disagree on width, so no single pad pitch exists.
VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END pad_in

MACRO pad_out_wide
    CLASS PAD OUTPUT ;
    SIZE 90.000 BY 180.000 ;
END pad_out_wide

END LIBRARY
