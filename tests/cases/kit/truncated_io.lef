# Case: a truncated file; it stops inside the second macro, before its END.
VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    SIZE 80.000 BY 180.000 ;
  PIN pad
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
